power_digital: supply power of the digital top as kit cells in transistors, clock running
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/gmc_digital_gates.spice
.option klu

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND POWER-DOWN PIN
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
rpd pd_src pd 50

* PINS
* cal, loop_on, fadj and qadj are low and the master is off, so the tuner stays
* idle, as it does in the ready step.
vlow low 0 0
xdigital clk pd low low low low low low low low low low low low low low
+ low low low low low low low low low low low low
+ bias_en ldo_en clamp ready master_en master_leg
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5 cal_busy
+ vdd 0 gmc_digital_gates

* NEXT STAGES
* the input gates of the control buffers, the master's enable inverters and the
* ladders' code inverters
cbias_en bias_en 0 10f
cldo_en ldo_en 0 10f
cclamp clamp 0 10f
cready ready 0 10f
cmaster_en master_en 0 10f
cmaster_leg master_leg 0 10f
cf0 ftrim0 0 10f
cf1 ftrim1 0 10f
cf2 ftrim2 0 10f
cf3 ftrim3 0 10f
cf4 ftrim4 0 10f
cf5 ftrim5 0 10f
cq0 qtrim0 0 10f
cq1 qtrim1 0 10f
cq2 qtrim2 0 10f
cq3 qtrim3 0 10f
cq4 qtrim4 0 10f
cq5 qtrim5 0 10f
ccal_busy cal_busy 0 10f

.control
* The kit's cells cost about 15 CPU minutes a simulated microsecond, so the power
* is averaged over ten clock periods while the sequencer counts its first steps.
* That switches more flops than the ready step, where only the clock runs.
save i(vdd) vdd
tran 1n 0.3u
let supply = -v(vdd)*i(vdd)
meas tran supply_power avg supply from=0.1u to=0.3u
let p_mw = supply_power*1e3
echo "power_digital p_mw $&p_mw"
.endc
.end
