power: active power at the trimmed codes, digital top as kit cells in transistors, clock running
.include ../ip/alk_gmc_baseband.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/gmc_digital_gates.spice
.param force_f=-1 force_q=-1 start_offset=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* CLOCK AND POWER-DOWN PIN
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_src pd 50

* DIGITAL TOP
* cal, loop_on, fadj and qadj are low, so the tuner stays idle and the codes that
* reach the ladders follow the pins through the digital top.
vlow low 0 0
xdigital clk pd low low pin_f0 pin_f1 pin_f2 pin_f3 pin_f4 pin_f5 pin_q0 pin_q1 pin_q2 pin_q3 pin_q4 pin_q5
+ low low low low low low low low low mclk_a mclk_b mlevel
+ seq_bias_en seq_ldo_en seq_clamp ready master_en master_leg
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5 cal_busy
+ vdd 0 gmc_digital_gates

* The search runs AC analyses from a DC point at which the sequencer is still in
* power-down, and wake holds the macro awake through the whole run. The digital
* top's kit cells cost about 15 CPU minutes a simulated microsecond, too much for
* a wake-up to the ready step, so the power is averaged while the sequencer counts
* its first steps. That switches more flops than the ready step, where only the
* clock runs. These gates run from their own supply, so their current is not counted.
vbench vbench 0 {vdd}
vwake wake 0 {vdd}
xwake_bias seq_bias_en wake 0 0 vbench vbench bias_en sky130_fd_sc_hd__or2_1
xwake_ldo seq_ldo_en wake 0 0 vbench vbench ldo_en sky130_fd_sc_hd__or2_1
xwake_clamp wake seq_clamp 0 0 vbench vbench clamp sky130_fd_sc_hd__and2b_1

* TRIM PINS, SET BY THE SEARCH
vf0 pin_f0 0 0
vf1 pin_f1 0 0
vf2 pin_f2 0 0
vf3 pin_f3 0 0
vf4 pin_f4 0 0
vf5 pin_f5 0 0
vq0 pin_q0 0 0
vq1 pin_q1 0 0
vq2 pin_q2 0 0
vq3 pin_q3 0 0
vq4 pin_q4 0 0
vq5 pin_q5 0 0
vforce_f nforce_f 0 {force_f}
vforce_q nforce_q 0 {force_q}
vstart_offset nstart_offset 0 {start_offset}

* INPUT, 200 OHM A SIDE, CM AT VCM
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
echo "ftrim = $trim_f"
echo "qtrim = $trim_q"

* pd falls at 100 ns and the first steps run, with the macro held awake
save i(vdd) vdd
tran 1n 0.5u
let supply = -v(vdd)*i(vdd)
meas tran supply_power avg supply from=0.2u to=0.5u
let p_mw = supply_power*1e3
print p_mw
.endc
.end
