master_release_core: one release of the master on the macro's own rails, with the filter core
.include ../ip/alk_gmc_baseband.spice
.include ../ip/gmc_master.spice
.include master_rule.sp
* codes of the count at ss_cold, ftrim and threshold - 2
.param ftrim=55 qtrim=52
.param release=105.5n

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

* MACRO, INPUT AT VCM, NEXT STAGE
ecm in_cm 0 vcm 0 1
rsp in_cm inp 200
rsn in_cm inn 200
cload_p outp 0 0.2p
cload_n outn 0 0.2p
* The macro's own master stays off, and the copy below runs on its rails, so its
* supply currents can be sensed apart.
vtop_master_off top_master_off 0 0

xdut vdd 0 vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp
+ top_master_off top_master_off top_mclk_a top_mclk_b top_mlevel alk_gmc_baseband

* MASTER
xmaster vdd 0 xdut.vdd_f xdut.vdd_q vcm master_en master_leg mclk_a mclk_b mlevel gmc_master
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f

* CLOCK, RELEASE AND LEG RULE
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
ren en_src master_en 50
xrule clk mlevel master_en vdd vdd leg_src master_rule
rleg leg_src master_leg 50

.control
save xmaster.a_p xmaster.a_n mclk_a
tran 0.5n 2.6055u
let va = v(xmaster.a_p) - v(xmaster.a_n)
meas tran swing_max max va from=0.6u to=2.6u
meas tran swing_min min va from=0.6u to=2.6u
let swing_max_mv = swing_max*1e3
let swing_min_mv = swing_min*1e3
print swing_max_mv swing_min_mv
.endc
.end
