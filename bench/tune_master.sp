tune_master: one release of the master on the macro's own rails, codes held on the pins
.include ../ip/alk_gmc_baseband.spice
.include master_rule.sp
.param ftrim=40 qtrim=39 leg_rule=0 stop=1u until_level=0 step=1n
.param release=25.5n clock_period=20n
.csparam stop={stop}
.csparam step={step}
.csparam until_level={until_level}
.csparam vdd={vdd}
.option klu
* reltol of 3e-3 spares a quarter of the time points and moves the frequency by 1e-5
* and the residual by 3e-4 of their values against the default
.option reltol=3e-3

* SUPPLY, REFERENCE AND ENABLES
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k
vbias_en bias_en 0 {vdd}
vldo_en ldo_en 0 {vdd}
vclamp clamp 0 0

* TRIM PINS
vf0 ftrim0 0 {vdd*(floor(ftrim/1) - 2*floor(ftrim/2))}
vf1 ftrim1 0 {vdd*(floor(ftrim/2) - 2*floor(ftrim/4))}
vf2 ftrim2 0 {vdd*(floor(ftrim/4) - 2*floor(ftrim/8))}
vf3 ftrim3 0 {vdd*(floor(ftrim/8) - 2*floor(ftrim/16))}
vf4 ftrim4 0 {vdd*(floor(ftrim/16) - 2*floor(ftrim/32))}
vf5 ftrim5 0 {vdd*(floor(ftrim/32) - 2*floor(ftrim/64))}
vq0 qtrim0 0 {vdd*(floor(qtrim/1) - 2*floor(qtrim/2))}
vq1 qtrim1 0 {vdd*(floor(qtrim/2) - 2*floor(qtrim/4))}
vq2 qtrim2 0 {vdd*(floor(qtrim/4) - 2*floor(qtrim/8))}
vq3 qtrim3 0 {vdd*(floor(qtrim/8) - 2*floor(qtrim/16))}
vq4 qtrim4 0 {vdd*(floor(qtrim/16) - 2*floor(qtrim/32))}
vq5 qtrim5 0 {vdd*(floor(qtrim/32) - 2*floor(qtrim/64))}

* MACRO, INPUT AT VCM THROUGH 200 OHM, NEXT STAGE
* The core stays in. Its capacitance on the rails sets the dip that the master's
* supply switches cause at each release, and with it the first 0.3 us of the envelope.
ecm in_cm 0 vcm 0 1
rsp in_cm inp 200
rsn in_cm inn 200
cload_p outp 0 0.2p
cload_n outn 0 0.2p
xdut vdd 0 vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp
+ master_en master_leg mclk_a mclk_b mlevel alk_gmc_baseband
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f

* CLOCK, RELEASE AND LEG RULE
* The release follows a clock edge by 0.5 ns, as from a flop of the tuner. With the
* leg held off the clock has nothing to do, and a period longer than the run spares
* its edges, which cost about 15 % of a release.
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p {clock_period/2 - 200p} {clock_period})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {release} 0 {release + 0.2n} {vdd})
ren en_src master_en 50
vrule rule 0 {vdd*leg_rule}
xrule clk mlevel master_en rule vdd leg_src master_rule
rleg leg_src master_leg 50

.control
save xdut.xmaster.a_p xdut.xmaster.a_n xdut.xmaster.b_p xdut.xmaster.b_n
save mclk_a mclk_b mlevel master_leg master_en xdut.vdd_f xdut.vdd_q xdut.xmaster.settle
let x = const.stop
set stop = "$&x"
let x = const.step
set step = "$&x"

* A level run ends at the first rise of mlevel, which ngspice reports as an
* interrupted transient.
let x = const.vdd/2
set half = "$&x"
let x = const.until_level
if x > 0
  stop when v(mlevel) > $half
end
tran $step $stop

let va = v(xdut.xmaster.a_p) - v(xdut.xmaster.a_n)
let vb = v(xdut.xmaster.b_p) - v(xdut.xmaster.b_n)
let leg = v(master_leg)
let en = v(master_en)
let rail_f = v(xdut.vdd_f)
let rail_q = v(xdut.vdd_q)
* The master's clamps open where settle falls, once the comparators have stored
* their offsets.
let settle = v(xdut.xmaster.settle)
set wr_singlescale
set wr_vecnames
wrdata tune_master.dat va vb mclk_a mclk_b mlevel leg en rail_f rail_q settle
.endc
.end
