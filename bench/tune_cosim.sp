tune_cosim: one calibration on transistors, digital top in d_cosim, from power-down to ready
.include ../ip/alk_gmc_baseband.spice
.param ftrim_pin=38 qtrim_pin=37 fadj=0 qadj=0 cal_at=1.8u stop=40u
.csparam stop={stop}
.option klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* CLOCK, POWER-DOWN, LOOP AND CAL PINS
* The supply comes up with pd high and loop_on low, so the codes follow the pins
* until the first calibration.
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_src pd 50
vloop loop_src 0 pwl(0 0 40n 0 40.2n {vdd})
rloop loop_src loop_on 50
vcal cal_src 0 pwl(0 0 {cal_at} 0 {cal_at + 0.2n} {vdd})
rcal cal_src cal 50

* STATIC PINS OF THE DIGITAL TOP
vf0 fpin0 0 {vdd*(floor(ftrim_pin/1) - 2*floor(ftrim_pin/2))}
vf1 fpin1 0 {vdd*(floor(ftrim_pin/2) - 2*floor(ftrim_pin/4))}
vf2 fpin2 0 {vdd*(floor(ftrim_pin/4) - 2*floor(ftrim_pin/8))}
vf3 fpin3 0 {vdd*(floor(ftrim_pin/8) - 2*floor(ftrim_pin/16))}
vf4 fpin4 0 {vdd*(floor(ftrim_pin/16) - 2*floor(ftrim_pin/32))}
vf5 fpin5 0 {vdd*(floor(ftrim_pin/32) - 2*floor(ftrim_pin/64))}
vq0 qpin0 0 {vdd*(floor(qtrim_pin/1) - 2*floor(qtrim_pin/2))}
vq1 qpin1 0 {vdd*(floor(qtrim_pin/2) - 2*floor(qtrim_pin/4))}
vq2 qpin2 0 {vdd*(floor(qtrim_pin/4) - 2*floor(qtrim_pin/8))}
vq3 qpin3 0 {vdd*(floor(qtrim_pin/8) - 2*floor(qtrim_pin/16))}
vq4 qpin4 0 {vdd*(floor(qtrim_pin/16) - 2*floor(qtrim_pin/32))}
vq5 qpin5 0 {vdd*(floor(qtrim_pin/32) - 2*floor(qtrim_pin/64))}
* fadj and qadj in two's complement
.param fadj_code={fadj + 32*(fadj < 0)} qadj_code={qadj + 16*(qadj < 0)}
vfa0 fadj0 0 {vdd*(floor(fadj_code/1) - 2*floor(fadj_code/2))}
vfa1 fadj1 0 {vdd*(floor(fadj_code/2) - 2*floor(fadj_code/4))}
vfa2 fadj2 0 {vdd*(floor(fadj_code/4) - 2*floor(fadj_code/8))}
vfa3 fadj3 0 {vdd*(floor(fadj_code/8) - 2*floor(fadj_code/16))}
vfa4 fadj4 0 {vdd*(floor(fadj_code/16) - 2*floor(fadj_code/32))}
vqa0 qadj0 0 {vdd*(floor(qadj_code/1) - 2*floor(qadj_code/2))}
vqa1 qadj1 0 {vdd*(floor(qadj_code/2) - 2*floor(qadj_code/4))}
vqa2 qadj2 0 {vdd*(floor(qadj_code/4) - 2*floor(qadj_code/8))}
vqa3 qadj3 0 {vdd*(floor(qadj_code/8) - 2*floor(qadj_code/16))}

* DIGITAL TOP IN D_COSIM
* Its codes drive the ladders and its master pins the master, as in the macro.
abridge_in [clk pd cal loop_on mclk_a mclk_b mlevel
+ fpin0 fpin1 fpin2 fpin3 fpin4 fpin5 qpin0 qpin1 qpin2 qpin3 qpin4 qpin5
+ fadj0 fadj1 fadj2 fadj3 fadj4 qadj0 qadj1 qadj2 qadj3]
+ [clk_d pd_d cal_d loop_on_d mclk_a_d mclk_b_d mlevel_d
+ fpin0_d fpin1_d fpin2_d fpin3_d fpin4_d fpin5_d qpin0_d qpin1_d qpin2_d qpin3_d qpin4_d qpin5_d
+ fadj0_d fadj1_d fadj2_d fadj3_d fadj4_d qadj0_d qadj1_d qadj2_d qadj3_d] to_digital
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
adigital [mlevel_d mclk_b_d mclk_a_d qadj3_d qadj2_d qadj1_d qadj0_d
+ fadj4_d fadj3_d fadj2_d fadj1_d fadj0_d
+ qpin5_d qpin4_d qpin3_d qpin2_d qpin1_d qpin0_d fpin5_d fpin4_d fpin3_d fpin2_d fpin1_d fpin0_d
+ loop_on_d cal_d pd_d clk_d]
+ [cal_busy_d code_q5_d code_q4_d code_q3_d code_q2_d code_q1_d code_q0_d
+ code_f5_d code_f4_d code_f3_d code_f2_d code_f1_d code_f0_d
+ master_leg_d master_en_d ready_d clamp_d ldo_en_d bias_en_d] digital
.model digital d_cosim simulation="$ROOT/build/logic/gmc_digital_cosim.so" delay=400p
abridge_out [bias_en_d ldo_en_d clamp_d ready_d master_en_d master_leg_d cal_busy_d
+ code_f0_d code_f1_d code_f2_d code_f3_d code_f4_d code_f5_d
+ code_q0_d code_q1_d code_q2_d code_q3_d code_q4_d code_q5_d]
+ [bias_en ldo_en clamp ready master_en master_leg cal_busy
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
cready ready 0 10f
ccal_busy cal_busy 0 10f
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f

* INPUT AT VCM THROUGH 200 OHM, NEXT STAGE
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

.control
save pd cal ready cal_busy master_en master_leg mlevel
save ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
save xdut.vdd_f xdut.vdd_q
let x = const.stop
set stop = "$&x"
tran 0.5n $stop
let rail_f = v(xdut.vdd_f)
let rail_q = v(xdut.vdd_q)
set wr_singlescale
set wr_vecnames
wrdata tune_cosim.dat pd cal ready cal_busy master_en master_leg mlevel ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5 rail_f rail_q
.endc
.end
