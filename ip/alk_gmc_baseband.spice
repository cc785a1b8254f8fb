* ANALOG TOP
.include gmc_ctrl.spice
.include gmc_bias.spice
.include gmc_trim.spice
.include gmc_ldo.spice
.include gmc_vcm.spice
.include gmc_core.spice
.include gmc_master.spice

.subckt alk_gmc_baseband vdd vss vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp
+ master_en master_leg mclk_a mclk_b mlevel

* control and bias
xctrl vdd vss bias_en ldo_en clamp bias_on bias_off ldo_on ldo_off clamp_on clamp_off gmc_ctrl
xbias vdd vss bias_on bias_off ib_f ib_q gmc_bias

* cutoff rail
xtrim_f vdd_f tap_f vss vdd ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 gmc_trim
xldo_f vdd vss vref tap_f vdd_f ib_f ldo_on ldo_off gmc_ldo

* Q rail
xtrim_q vdd_q tap_q vss vdd qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5 gmc_trim
xldo_q vdd vss vref tap_q vdd_q ib_q ldo_on ldo_off gmc_ldo

* filter
xvcm vdd_f vss vcm gmc_vcm
xcore inp inn outp outn a_p a_n vcm clamp_on clamp_off vdd_f vdd_q vss gmc_core

* master oscillator on the filter's own rails
xmaster vdd vss vdd_f vdd_q vcm master_en master_leg mclk_a mclk_b mlevel gmc_master

* estimated loads of the rails outside the drawn core
cw_f vdd_f vss 50f
cw_q vdd_q vss 50f
.ends alk_gmc_baseband
