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
* Biased at the amplifier's own tail and drain voltages after each operating point.
xreplica_f replica_drain_f tap_f replica_tail_f replica_tail_f sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vreplica_tail_f replica_tail_f 0 1.2
vreplica_drain_f replica_drain_f 0 0.6
xreplica_q replica_drain_q tap_q replica_tail_q replica_tail_q sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vreplica_tail_q replica_tail_q 0 1.2
vreplica_drain_q replica_drain_q 0 0.6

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

  foreach rail f q
    alter lbreak_f = 1e-12
    alter cinject_f = 1e-21
    alter lbreak_q = 1e-12
    alter cinject_q = 1e-21
    alter lbreak_{$rail} = 1e9
    alter cinject_{$rail} = 1
    op
    let tail = v(xldo_{$rail}.tail)
    let drain = v(xldo_{$rail}.dfb)
    alter vreplica_tail_{$rail} dc = $&tail
    alter vreplica_drain_{$rail} dc = $&drain
    op
    let rail_v = v(vdd_{$rail})
    echo "{$rail}_{$load}_rail_v = $&rail_v"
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
