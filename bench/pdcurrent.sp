pdcurrent: supply current in power-down with the clock held, digital top as kit cells in transistors
.include ../ip/alk_gmc_baseband.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/gmc_digital_gates.spice

* SUPPLY UP WITH PD HIGH
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd_src 0 pwl(0 0 1u {vdd})
rpd pd_src pd 50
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

* DIGITAL TOP
xdigital clk pd low low low low low low low f_high low low low low low f_high
+ low low low low low low low low low mclk_a mclk_b mlevel
+ bias_en ldo_en clamp ready master_en master_leg
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5 cal_busy
+ vdd 0 gmc_digital_gates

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
* The circuit is static once the supply is up, so a 20 ns step serves.
save i(vdd) ready clamp master_en
tran 20n 10u
meas tran idd avg i(vdd) from=8u to=10u
meas tran clamp_end find v(clamp) at=10u
meas tran ready_end find v(ready) at=10u
meas tran master_en_end find v(master_en) at=10u
let idd_ua = -idd*1e6
print idd_ua clamp_end ready_end master_en_end
.endc
.end
