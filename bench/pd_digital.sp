pd_digital: supply current of the digital top as kit cells in transistors, power-down, clock held
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/gmc_digital_gates.spice
.option klu

* SUPPLY UP WITH PD HIGH
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd_src 0 pwl(0 0 1u {vdd})
rpd pd_src pd 50

* CLOCK HELD LOW
vclk clk_src 0 0
rclk clk_src clk 50

* PINS
* The trim pins carry code 32, and cal, loop_on, fadj and qadj are low, as in
* pd_analog. The master's outputs are low while it is off.
vlow low 0 0
vf_high f_high 0 pwl(0 0 1u {vdd})
xdigital clk pd low low low low low low low f_high low low low low low f_high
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
* static once the supply is up, so a 20 ns step serves
save i(vdd) clamp
tran 20n 3u
meas tran idd avg i(vdd) from=2u to=3u
meas tran clamp_end find v(clamp) at=3u
let idd_ua = -idd*1e6
echo "pd_digital idd_ua $&idd_ua clamp_end $&clamp_end"
.endc
.end
