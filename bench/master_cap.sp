master_cap: node capacitance of the filter core and of the master at the tt rails
.include ../ip/alk_gmc_baseband.spice
.include ../ip/gmc_master.spice
* The rails of the tt codes 40 and 38 from the search.
.param rail_f=1.2508 rail_q=1.2283

* RAILS AND COMMON MODE
vdd vdd 0 {vdd}
vdd_f vdd_f 0 {rail_f}
vdd_q vdd_q 0 {rail_q}
xvcm vdd_f 0 vcm gmc_vcm
ecm cm_copy 0 vcm 0 1

* CORE, CLAMPS OPEN
vclamp_on clamp_on 0 0
vclamp_off clamp_off 0 {vdd}
rinp cm_copy inp 200
rinn cm_copy inn 200
cload_p outp 0 0.2p
cload_n outn 0 0.2p
xcore inp inn outp outn a_p a_n vcm clamp_on clamp_off vdd_f vdd_q 0 gmc_core

* MASTER, RUNNING
ven en_src 0 {vdd}
ren en_src master_en 50
vleg leg_src 0 0
rleg leg_src master_leg 50
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f
xmaster vdd 0 vdd_f vdd_q vcm master_en master_leg mclk_a mclk_b mlevel gmc_master
* The leg latch is bistable at the operating point. Cleared, as the tuner leaves it.
.nodeset v(xmaster.tripped)=0

* DRIVES
* Each node pair is held at vcm by a drive on a copy of vcm, as in the model's core
* bench. hc drives B of the core, and ma and mb drive A and B of the master. The
* sense sources carry the currents that each block pushes into its node sides.
vha ha 0 0 ac 0
eap ap_drive cm_copy ha 0 1
ean an_drive cm_copy ha 0 -1
vsap a_p ap_drive 0
vsan a_n an_drive 0
vhb hb 0 0 ac 0
ebp bp_drive cm_copy hb 0 1
ebn bn_drive cm_copy hb 0 -1
vsbp outp bp_drive 0
vsbn outn bn_drive 0
vhma hma 0 0 ac 0
emap map_drive cm_copy hma 0 1
eman man_drive cm_copy hma 0 -1
vsmap xmaster.a_p map_drive 0
vsman xmaster.a_n man_drive 0
vhmb hmb 0 0 ac 0
embp mbp_drive cm_copy hmb 0 1
embn mbn_drive cm_copy hmb 0 -1
vsmbp xmaster.b_p mbp_drive 0
vsmbn xmaster.b_n mbn_drive 0

.control
op
let supply = v(vdd)
set supply_level = "$&supply"

* NODE ADMITTANCES AT 20 MHZ
* 1 V differential on one node pair with every other pair held. The imaginary part
* gives the node capacitance and the real part its conductance. Each plot is
* printed before the next analysis replaces it.
alter vha acmag = 0.5
ac lin 5 18e6 22e6
let c_filter_a_pf = imag(-(i(vsap)[2] - i(vsan)[2]))/(2*pi*20e6)*1e12
let y_fab = i(vsbp)[2] - i(vsbn)[2]
let gm_filter_ab_us = real(y_fab)*1e6
let c_filter_ab_pf = imag(y_fab)/(2*pi*20e6)*1e12
print c_filter_a_pf gm_filter_ab_us c_filter_ab_pf
alter vha acmag = 0

alter vhb acmag = 0.5
ac lin 5 18e6 22e6
let c_filter_b_pf = imag(-(i(vsbp)[2] - i(vsbn)[2]))/(2*pi*20e6)*1e12
let y_fba = i(vsap)[2] - i(vsan)[2]
let gm_filter_ba_us = real(y_fba)*1e6
let c_filter_ba_pf = imag(y_fba)/(2*pi*20e6)*1e12
print c_filter_b_pf gm_filter_ba_us c_filter_ba_pf
set filter_b = "$&c_filter_b_pf"
alter vhb acmag = 0

alter vhma acmag = 0.5
ac lin 5 18e6 22e6
let y_ma = -(i(vsmap)[2] - i(vsman)[2])
let c_master_a_pf = imag(y_ma)/(2*pi*20e6)*1e12
let g_master_a_us = real(y_ma)*1e6
let y_mab = i(vsmbp)[2] - i(vsmbn)[2]
let gm_master_ab_us = real(y_mab)*1e6
let c_master_ab_pf = imag(y_mab)/(2*pi*20e6)*1e12
print c_master_a_pf g_master_a_us gm_master_ab_us c_master_ab_pf
set master_a = "$&c_master_a_pf"
alter vhma acmag = 0

alter vhmb acmag = 0.5
ac lin 5 18e6 22e6
let y_mb = -(i(vsmbp)[2] - i(vsmbn)[2])
let c_master_b_pf = imag(y_mb)/(2*pi*20e6)*1e12
let g_master_b_us = real(y_mb)*1e6
let y_mba = i(vsmap)[2] - i(vsman)[2]
let gm_master_ba_us = real(y_mba)*1e6
let c_master_ba_pf = imag(y_mba)/(2*pi*20e6)*1e12
print c_master_b_pf g_master_b_us gm_master_ba_us c_master_ba_pf
let master_to_filter_b = sqrt($master_a*c_master_b_pf)/$filter_b
print master_to_filter_b

* LEG ON
alter vleg dc = $supply_level
ac lin 5 18e6 22e6
let y_mb = -(i(vsmbp)[2] - i(vsmbn)[2])
let c_master_b_leg_pf = imag(y_mb)/(2*pi*20e6)*1e12
let g_master_b_leg_us = real(y_mb)*1e6
print c_master_b_leg_pf g_master_b_leg_us
alter vhmb acmag = 0

alter vhma acmag = 0.5
ac lin 5 18e6 22e6
let y_ma = -(i(vsmap)[2] - i(vsman)[2])
let c_master_a_leg_pf = imag(y_ma)/(2*pi*20e6)*1e12
let g_master_a_leg_us = real(y_ma)*1e6
print c_master_a_leg_pf g_master_a_leg_us
.endc
.end
