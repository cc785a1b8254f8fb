power_analog: supply power of the analog top in the ready step, digital top in d_cosim
.include ../ip/alk_gmc_baseband.spice
.param force_f=-1 force_q=-1 start_offset=0
.option klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* CLOCK AND POWER-DOWN PIN
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_src pd 50

* DIGITAL TOP IN D_COSIM
* cal and loop_on are held low, so the tuner stays idle and the codes follow the
* pins. The pins also drive the ladders straight, because the search probes by AC
* analysis and a cosimulated block holds no DC point of its own.
vlow low 0 0
abridge_in [clk pd mclk_a mclk_b mlevel low
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5]
+ [clk_d pd_d mclk_a_d mclk_b_d mlevel_d low_d
+ fpin0_d fpin1_d fpin2_d fpin3_d fpin4_d fpin5_d qpin0_d qpin1_d qpin2_d qpin3_d qpin4_d qpin5_d] to_digital
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
adigital [mlevel_d mclk_b_d mclk_a_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+ qpin5_d qpin4_d qpin3_d qpin2_d qpin1_d qpin0_d fpin5_d fpin4_d fpin3_d fpin2_d fpin1_d fpin0_d
+ low_d low_d pd_d clk_d]
+ [cal_busy_d code_q5_d code_q4_d code_q3_d code_q2_d code_q1_d code_q0_d
+ code_f5_d code_f4_d code_f3_d code_f2_d code_f1_d code_f0_d
+ master_leg_d master_en_d ready_d clamp_d ldo_en_d bias_en_d] digital
.model digital d_cosim simulation="$ROOT/build/logic/gmc_digital_cosim.so" delay=400p

* The search runs AC analyses from a DC point at which the sequencer is still in
* power-down. wake holds the macro awake until it is set low before the transient.
vwake wake 0 {vdd}
abridge_wake [wake] [wake_d] to_digital
aor_bias [bias_en_d wake_d] bias_en_o or2
aor_ldo [ldo_en_d wake_d] ldo_en_o or2
ainv_wake wake_d wake_n inv1
aand_clamp [clamp_d wake_n] clamp_o and2
.model or2 d_or rise_delay=10p fall_delay=10p
.model and2 d_and rise_delay=10p fall_delay=10p
.model inv1 d_inverter rise_delay=10p fall_delay=10p
abridge_out [bias_en_o ldo_en_o clamp_o ready_d master_en_d master_leg_d]
+ [bias_en ldo_en clamp ready master_en master_leg] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
cready ready 0 10f
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f

* TRIM PINS, SET BY THE SEARCH
vf0 ftrim0 0 0
vf1 ftrim1 0 0
vf2 ftrim2 0 0
vf3 ftrim3 0 0
vf4 ftrim4 0 0
vf5 ftrim5 0 0
vq0 qtrim0 0 0
vq1 qtrim1 0 0
vq2 qtrim2 0 0
vq3 qtrim3 0 0
vq4 qtrim4 0 0
vq5 qtrim5 0 0
vforce_f nforce_f 0 {force_f}
vforce_q nforce_q 0 {force_q}
vstart_offset nstart_offset 0 {start_offset}

* INPUT AT VCM THROUGH 200 OHM
ecm in_cm 0 vcm 0 1
vsp in_p in_cm dc 0 ac 0.5
vsn in_n in_cm dc 0 ac -0.5
rsp in_p inp 200
rsn in_n inn 200

* NEXT STAGE
cload_p outp 0 0.2p
cload_n outn 0 0.2p

xdut vdd 0 vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp
+ master_en master_leg mclk_a mclk_b mlevel alk_gmc_baseband

.control
source bench/trim_search.ngs
* wake up, then average over 25 clock periods after ready
alter vwake dc = 0
save i(vdd) vdd ready
tran 1n 3u
meas tran ready_at when v(ready)=0.8 rise=1
let supply = -v(vdd)*i(vdd)
meas tran supply_power avg supply from=2.5u to=3u
if ready_at > 2.4e-6
  echo "power_analog: ready at $&ready_at s, too late for the window"
  quit 1
end
let p_mw = supply_power*1e3
let ready_us = ready_at*1e6
echo "power_analog p_mw $&p_mw ready_us $&ready_us ftrim $trim_f qtrim $trim_q"
.endc
.end
