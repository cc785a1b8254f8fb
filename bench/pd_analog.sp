pd_analog: supply current of the analog top in power-down, digital top in d_cosim, clock held
.include ../ip/alk_gmc_baseband.spice
.option klu

* SUPPLY UP WITH PD HIGH
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 {vdd}
vref_src vref_src 0 pwl(0 0 1u 0.6)
rref vref_src vref 10k

* CLOCK HELD LOW
vclk clk_src 0 0
rclk clk_src clk 50

* PINS
* The trim pins carry code 32, and cal, loop_on, fadj and qadj are low, so the
* codes follow the pins.
vlow low 0 0
vf_high f_high 0 pwl(0 0 1u {vdd})

* DIGITAL TOP IN D_COSIM
* It draws no current of its own. Its kit cells are the deck pd_digital.
abridge_in [clk pd mclk_a mclk_b mlevel low f_high] [clk_d pd_d mclk_a_d mclk_b_d mlevel_d low_d high_d] to_digital
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
adigital [mlevel_d mclk_b_d mclk_a_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ high_d low_d low_d low_d low_d low_d high_d low_d low_d low_d low_d low_d
+ low_d low_d pd_d clk_d]
+ [cal_busy_d code_q5_d code_q4_d code_q3_d code_q2_d code_q1_d code_q0_d
+ code_f5_d code_f4_d code_f3_d code_f2_d code_f1_d code_f0_d
+ master_leg_d master_en_d ready_d clamp_d ldo_en_d bias_en_d] digital
.model digital d_cosim simulation="$ROOT/build/logic/gmc_digital_cosim.so" delay=400p

abridge_out [bias_en_d ldo_en_d clamp_d ready_d master_en_d master_leg_d
+ code_f0_d code_f1_d code_f2_d code_f3_d code_f4_d code_f5_d
+ code_q0_d code_q1_d code_q2_d code_q3_d code_q4_d code_q5_d]
+ [bias_en ldo_en clamp ready master_en master_leg
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
cready ready 0 10f
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f

* INPUT AT VCM THROUGH 200 OHM
ecm in_cm 0 vcm 0 1
rsp in_cm inp 200
rsn in_cm inn 200

* NEXT STAGE
cload_p outp 0 0.2p
cload_n outn 0 0.2p

xdut vdd 0 vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp
+ master_en master_leg mclk_a mclk_b mlevel alk_gmc_baseband

.control
* static once the supply is up, so a 20 ns step serves
save i(vdd) ready clamp master_en
tran 20n 10u
meas tran idd avg i(vdd) from=8u to=10u
meas tran clamp_end find v(clamp) at=10u
meas tran ready_end find v(ready) at=10u
meas tran master_en_end find v(master_en) at=10u
let idd_ua = -idd*1e6
echo "pd_analog idd_ua $&idd_ua clamp_end $&clamp_end ready_end $&ready_end master_en_end $&master_en_end"
.endc
.end
