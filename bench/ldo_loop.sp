ldo_loop: regulator return ratios at code 0 and code 63, broken at the amplifier input
.include ../ip/alk_gmc_baseband.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* SEQUENCER OUTPUTS HELD AWAKE, TRIM PINS FOLLOW THE SUPPLY
vbias_en bias_en vdd 0
vldo_en ldo_en vdd 0
vclamp clamp 0 0
ecode code 0 vdd 0 0

* INPUT AT VCM THROUGH 200 OHM
ecm in_cm 0 vcm 0 1
rsp in_cm inp 200
rsn in_cm inn 200

* NEXT STAGE
cload_p outp 0 0.2p
cload_n outn 0 0.2p

* MACRO WITH BOTH FEEDBACK TAPS BROUGHT OUT
* The same connections as alk_gmc_baseband, except that each regulator's amplifier
* input (fb_f, fb_q) is a node of its own, joined to its ladder tap (tap_f, tap_q)
* by a break that is closed or opened per run.
xctrl vdd 0 bias_en ldo_en clamp bias_on bias_off ldo_on ldo_off clamp_on clamp_off gmc_ctrl
xbias vdd 0 bias_on bias_off ib_f ib_q gmc_bias
xtrim_f vdd_f tap_f 0 vdd code code code code code code gmc_trim
xldo_f vdd 0 vref fb_f vdd_f ib_f ldo_on ldo_off gmc_ldo
xtrim_q vdd_q tap_q 0 vdd code code code code code code gmc_trim
xldo_q vdd 0 vref fb_q vdd_q ib_q ldo_on ldo_off gmc_ldo
xvcm vdd_f 0 vcm gmc_vcm
xcore inp inn outp outn a_p a_n vcm clamp_on clamp_off vdd_f vdd_q 0 gmc_core
* the master and its leg run at code 63, the heaviest load, and are off at code 0
xmaster vdd 0 vdd_f vdd_q vcm code code mclk_a mclk_b mlevel gmc_master
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f
cw_f vdd_f 0 50f
cw_q vdd_q 0 50f

* LOOP BREAKS
* Open: the inductor closes the loop at DC and the capacitor injects at the amplifier
* input. Closed: the inductor is a short and the capacitor is gone.
lbreak_f tap_f fb_f 1e-12
cinject_f inject_f fb_f 1e-21
vinject_f inject_f 0 dc 0 ac 1
lbreak_q tap_q fb_q 1e-12
cinject_q inject_q fb_q 1e-21
vinject_q inject_q 0 dc 0 ac 1

* REPLICA INPUT DEVICES ON THE RETURNED SIDE
* Sized as the amplifier's input pair. Tail and drain copy the amplifier's own through a
* 1 MOhm, 1 F low-pass, so they sit at its operating point without an op of their own
* and stay quiet over the sweep.
xreplica_f replica_drain_f tap_f replica_tail_f replica_tail_f sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
ecopy_tail_f copy_tail_f 0 xldo_f.tail 0 1
rcopy_tail_f copy_tail_f held_tail_f 1e6
ccopy_tail_f held_tail_f 0 1
ereplica_tail_f replica_tail_f 0 held_tail_f 0 1
ecopy_drain_f copy_drain_f 0 xldo_f.dfb 0 1
rcopy_drain_f copy_drain_f held_drain_f 1e6
ccopy_drain_f held_drain_f 0 1
ereplica_drain_f replica_drain_f 0 held_drain_f 0 1
xreplica_q replica_drain_q tap_q replica_tail_q replica_tail_q sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
ecopy_tail_q copy_tail_q 0 xldo_q.tail 0 1
rcopy_tail_q copy_tail_q held_tail_q 1e6
ccopy_tail_q held_tail_q 0 1
ereplica_tail_q replica_tail_q 0 held_tail_q 0 1
ecopy_drain_q copy_drain_q 0 xldo_q.dfb 0 1
rcopy_drain_q copy_drain_q held_drain_q 1e6
ccopy_drain_q held_drain_q 0 1
ereplica_drain_q replica_drain_q 0 held_drain_q 0 1

* OPERATING POINT GUESS
* Each op starts from the bias and regulator amplifier nodes of the tt operating point.
* Without them most ops of this macro fall back to gmin stepping, about 2.5 s each.
.nodeset v(xbias.gate_p)=1.066 v(xbias.gate_n)=0.686 v(xbias.degen)=0.102
.nodeset v(xbias.held)=1.8 v(xbias.idle)=0 v(xbias.kick)=0
.nodeset v(xldo_f.pbias)=1.131 v(xldo_f.nbias)=0.613 v(xldo_f.vbn)=0.796
.nodeset v(xldo_f.tail)=1.154 v(xldo_f.dfb)=0.756 v(xldo_f.dref)=0.756
.nodeset v(xldo_f.sfb)=0.235 v(xldo_f.sref)=0.235 v(xldo_f.sout)=0.238 v(xldo_f.smir)=0.236
.nodeset v(xldo_q.pbias)=1.131 v(xldo_q.nbias)=0.613 v(xldo_q.vbn)=0.796
.nodeset v(xldo_q.tail)=1.154 v(xldo_q.dfb)=0.756 v(xldo_q.dref)=0.756
.nodeset v(xldo_q.sfb)=0.235 v(xldo_q.sref)=0.235 v(xldo_q.sout)=0.238 v(xldo_q.smir)=0.236

.control
set wr_singlescale
set wr_vecnames
let code_high = 0
dowhile code_high < 2

  * code 0 is the lightest load and code 63 with the master running the heaviest
  if code_high = 0
    alter ecode gain = 0
    set load = light
  else
    alter ecode gain = 1
    set load = heavy
  end

  * the breaks leave the operating point alone, so one op serves both rails
  op
  let f_rail_v = v(vdd_f)
  let q_rail_v = v(vdd_q)
  echo "f_{$load}_rail_v = $&f_rail_v"
  echo "q_{$load}_rail_v = $&q_rail_v"

  foreach rail f q
    alter lbreak_f = 1e-12
    alter cinject_f = 1e-21
    alter lbreak_q = 1e-12
    alter cinject_q = 1e-21
    alter lbreak_{$rail} = 1e9
    alter cinject_{$rail} = 1
    ac dec 40 1e3 1e9
    let return = -v(tap_{$rail})/v(fb_{$rail})
    let re = real(return)
    let im = imag(return)
    wrdata {$rail}_{$load}.dat re im
  end
  let code_high = code_high + 1
end
.endc
.end
