bias_startup: bias currents settled after the enable, from every node at 0 V
.include ../ip/alk_gmc_baseband.spice
.option klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* ENABLE FROM THE SEQUENCER'S CELL
ven enable_src 0 pwl(0 0 10n 0 10.2n {vdd})
ren enable_src enable 50

* BIAS WITH ITS CONTROL BUFFER
xctrl vdd 0 enable 0 0 bias_on bias_off ldo_on ldo_off clamp_on clamp_off gmc_ctrl
xbias vdd 0 bias_on bias_off ib_f_out ib_q_out gmc_bias
vmeas_f ib_f_out ib_f 0
vmeas_q ib_q_out ib_q 0

* NEXT STAGE, BOTH REGULATORS HELD OFF WITH THEIR LADDERS AT CODE 0
xldo_f vdd 0 vref tap_f vdd_f ib_f ldo_on ldo_off gmc_ldo
xtrim_f vdd_f tap_f 0 vdd 0 0 0 0 0 0 gmc_trim
xldo_q vdd 0 vref tap_q vdd_q ib_q ldo_on ldo_off gmc_ldo
xtrim_q vdd_q tap_q 0 vdd 0 0 0 0 0 0 gmc_trim

.control
* uic starts every node that no source holds at 0 V
save enable i(vmeas_f) i(vmeas_q)
tran 0.1n 410n uic
linearize enable i(vmeas_f) i(vmeas_q)
let i_f = i(vmeas_f)
let i_q = i(vmeas_q)
set wr_singlescale
set wr_vecnames
wrdata bias_startup.dat enable i_f i_q
.endc
.end
