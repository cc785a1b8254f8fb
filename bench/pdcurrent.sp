pdcurrent: supply current in power-down with the clock held, sequencer as kit cells in transistors
.include ../ip/alk_gmc_baseband.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/gmc_sequencer_gates.spice

* SUPPLY UP WITH PD HIGH
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd_src 0 pwl(0 0 1u {vdd})
rpd pd_src pd 50
vref_src vref_src 0 pwl(0 0 1u 0.6)
rref vref_src vref 10k

* CLOCK HELD LOW
vclk clk_src 0 0
rclk clk_src clk 50

* SEQUENCER
xseq clk pd bias_en ldo_en clamp ready vdd 0 gmc_sequencer_gates

* TRIM PINS AT CODE 32
vf_low f_low 0 0
vf_high f_high 0 pwl(0 0 1u {vdd})

* INPUT AT VCM THROUGH 200 OHM
ecm in_cm 0 vcm 0 1
rsp in_cm inp 200
rsn in_cm inn 200

* NEXT STAGE
cload_p outp 0 0.2p
cload_n outn 0 0.2p

xdut vdd 0 vref inp inn outp outn vcm
+ f_low f_low f_low f_low f_low f_high
+ f_low f_low f_low f_low f_low f_high
+ bias_en ldo_en clamp alk_gmc_baseband

.control
save i(vdd) ready clamp
tran 2n 10u
meas tran idd avg i(vdd) from=8u to=10u
meas tran clamp_end find v(clamp) at=10u
meas tran ready_end find v(ready) at=10u
let idd_ua = -idd*1e6
print idd_ua clamp_end ready_end
.endc
.end
