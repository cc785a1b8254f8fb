ldo: regulator outputs at the end codes and dropout, with the whole macro and the running master as load
.include ../ip/alk_gmc_baseband.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* SEQUENCER OUTPUTS HELD AWAKE, LOGIC PINS FOLLOW THE SUPPLY
vbias_en bias_en vdd 0
vldo_en ldo_en vdd 0
vclamp clamp 0 0

* TRIM PINS
ef0 ftrim0 0 vdd 0 0
ef1 ftrim1 0 vdd 0 0
ef2 ftrim2 0 vdd 0 0
ef3 ftrim3 0 vdd 0 0
ef4 ftrim4 0 vdd 0 0
ef5 ftrim5 0 vdd 0 0
eq0 qtrim0 0 vdd 0 0
eq1 qtrim1 0 vdd 0 0
eq2 qtrim2 0 vdd 0 0
eq3 qtrim3 0 vdd 0 0
eq4 qtrim4 0 vdd 0 0
eq5 qtrim5 0 vdd 0 0

* INPUT AT VCM THROUGH 200 OHM
ecm in_cm 0 vcm 0 1
rsp in_cm inp 200
rsn in_cm inn 200

* NEXT STAGE
cload_p outp 0 0.2p
cload_n outn 0 0.2p

* MASTER RUNNING WITH ITS LEG ON, THE HEAVIEST LOAD OF EITHER RAIL
vmaster_en master_en vdd 0
vmaster_leg master_leg vdd 0
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f

xdut vdd 0 vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp
+ master_en master_leg mclk_a mclk_b mlevel alk_gmc_baseband

.control
* code 0 on both rails
op
let f_low_v = v(xdut.vdd_f)
let q_low_v = v(xdut.vdd_q)
print f_low_v q_low_v

* code 63 on both rails
alter ef0 gain = 1
alter ef1 gain = 1
alter ef2 gain = 1
alter ef3 gain = 1
alter ef4 gain = 1
alter ef5 gain = 1
alter eq0 gain = 1
alter eq1 gain = 1
alter eq2 gain = 1
alter eq3 gain = 1
alter eq4 gain = 1
alter eq5 gain = 1
op
let f_high_v = v(xdut.vdd_f)
let q_high_v = v(xdut.vdd_q)
let supply_ma = -i(vdd)*1e3
print f_high_v q_high_v supply_ma

* supply lowered at code 63
dc vdd 1.89 1.3 -0.01
let f = v(xdut.vdd_f)
let q = v(xdut.vdd_q)
set wr_singlescale
set wr_vecnames
wrdata ldo.dat vdd f q
.endc
.end
