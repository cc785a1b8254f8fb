.include gmc_core.spice

* COMPARATOR GAIN STAGE
* The input pfets sit in a well at vdd. Their body effect lifts the tail by about
* 0.2 V when the nodes are near 0.4 V (ff_hot, vdd_f at 0.8 V), which keeps the
* pair out of triode, and it fades near 0.75 V (ss_cold, code 63), where the tail
* needs the headroom.
.subckt gmc_master_stage inp inn outp outn pbias foot vdd vss win_p=4 win_n=4
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, half the reference
xin_p outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={win_p} l=0.35 ad={0.29*win_p} as={0.29*win_p} pd={2*win_p+0.58} ps={2*win_p+0.58}
xin_n outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w={win_n} l=0.35 ad={0.29*win_n} as={0.29*win_n} pd={2*win_n+0.58} ps={2*win_n+0.58}
* diode loads with cross-coupled devices at 0.75 of their width, for a gain near 3
* with low-impedance outputs
xdiode_p outp outp foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_n outn outn foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_p outp outn foot vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcross_n outn outp foot vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends gmc_master_stage

* ZERO-CROSSING COMPARATOR
* Two linear stages and a current-mirror output, so that the delay hardly depends
* on the swing. win_p and win_n are the widths of the first pair, which lets the
* level comparator be the same circuit with a built-in offset.
.subckt gmc_master_cmp inp inn out pbias en vdd vss win_p=4 win_n=4
xfirst inp inn first_p first_n pbias foot vdd vss gmc_master_stage win_p={win_p} win_n={win_n}
xsecond first_p first_n second_p second_n pbias foot vdd vss gmc_master_stage

* hysteresis
* While the output is high, a copy of 2 % of the diode current is drawn from
* first_n, which holds the output for a few mV past the crossing.
xhyst_copy hyst first_n foot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhyst_on first_n high hyst vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage
* L = 0.7 on the pfet mirror gives it the output resistance that puts the flip
* point within a mV of zero.
xsink_mid mid second_n foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_flip flip second_p foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_mid mid mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_flip flip mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic output, low while off
xp_high high flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_high high flip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_low low high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_low low high vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_out out low vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_out out low vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down
* The foot cuts every path to vss and the output stage is held at vdd, so the
* output is a defined low. Every pfet that is then off with its drain away from
* vdd has L = 1 or more, because lvt pfets at L = 0.35 leak about 0.4 uA/um at
* ff_hot.
xfoot foot en vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold_mid mid en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_flip flip en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gmc_master_cmp

* MASTER OSCILLATOR
.subckt gmc_master vdd vss vdd_f vdd_q vcm master_en master_leg mclk_a mclk_b mlevel

* ENABLE
* en_b drives the gates of both supply switches, about 4 pF.
xp_en_b en_b master_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_en_b en_b master_en vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_en en en_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 2 for its leakage while off
xn_en en en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RELEASE
* While off, the nodes are grounded, because a clamp to vcm would feed the
* unpowered cells' nfets from vcm. Once the rails are on, the vcm clamps settle
* the nodes for a few ns and open, and the kick follows them.
xp_hold hold en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_hold hold en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_hold_b hold_b hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_hold_b hold_b hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* settle is high from en until hold_b
xp_settle_en settle_stack en_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_settle settle hold_b settle_stack vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_settle_en settle en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_settle settle hold_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_settle_b settle_b settle vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_settle_b settle_b settle vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* kick lines
xp_kick_n kick_n hold_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_kick_n kick_n hold_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp_kick_p kick_p kick_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_kick_p kick_p kick_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SUPPLY SWITCHES
* At most 1.6 mV across each at ff_hot at the trimmed codes, against 2 mV
xsw_f cell_f en_b vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=145 as=145 pd=1000 ps=1000
xsw_q cell_q en_b vdd_q vdd_q sky130_fd_pr__pfet_01v8_lvt w=350 l=0.35 ad=50.75 as=50.75 pd=350 ps=350

* TWO-INTEGRATOR LOOP
xgm_ab a_p a_n b_p b_n cell_f cell_q vss gmc_nauta_unit
* inputs crossed for the negative feedback of the loop
xgm_ba b_n b_p a_p a_n cell_f cell_q vss gmc_nauta_unit

* integrating capacitors, two crossed halves each
* 1.8 % above the filter's node capacitance, because the threshold code leaves the
* cells' residual conductance near -0.02 Gm, which lowers the filter's w0 by that
* much while the master, damped alike at both nodes, stays at Gm/C.
xca1 a_p a_n sky130_fd_pr__cap_mim_m3_1 w=24.23 l=24.23
xca2 a_n a_p sky130_fd_pr__cap_mim_m3_1 w=24.23 l=24.23
xcb1 b_p b_n sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xcb2 b_n b_p sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* estimated wiring, given up once the block is drawn
cwire_ap a_p vss 20f
cwire_an a_n vss 20f
cwire_bp b_p vss 20f
cwire_bn b_n vss 20f

* CLAMPS AND KICK
xground_ap a_p en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xground_an a_n en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xground_bp b_p en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xground_bn b_n en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl_ap a_p vcm settle settle_b vdd_f vss gmc_clamp
xcl_an a_n vcm settle settle_b vdd_f vss gmc_clamp
xcl_bp b_p vcm settle settle_b vdd_f vss gmc_clamp
xcl_bn b_n vcm settle settle_b vdd_f vss gmc_clamp
* about 14 mV across A at tt when both kick lines have switched
xck_p kick_p a_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xck_n kick_n a_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* NEGATIVE-CONDUCTANCE LEG
xp_leg_nand leg_b master_leg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_leg_nand_en leg_b en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_leg_nand leg_b master_leg leg_stack vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_leg_nand_en leg_stack en vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_leg leg leg_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 2 for its leakage while off
xn_leg leg leg_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switches
xleg_top_a leg_top_a leg_b cell_q cell_q sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg_bot_a leg_bot_a leg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg_top_b leg_top_b leg_b cell_q cell_q sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg_bot_b leg_bot_b leg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled inverters, the negative resistors' Wp/Wn at about an eighth of their width
xleg_ap_n a_p a_n leg_bot_a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleg_ap_p a_p a_n leg_top_a cell_q sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.7 ad=0.61 as=0.61 pd=4.78 ps=4.78
xleg_an_n a_n a_p leg_bot_a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleg_an_p a_n a_p leg_top_a cell_q sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.7 ad=0.61 as=0.61 pd=4.78 ps=4.78
xleg_bp_n b_p b_n leg_bot_b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleg_bp_p b_p b_n leg_top_b cell_q sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.7 ad=0.61 as=0.61 pd=4.78 ps=4.78
xleg_bn_n b_n b_p leg_bot_b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleg_bn_p b_n b_p leg_top_b cell_q sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.7 ad=0.61 as=0.61 pd=4.78 ps=4.78

* COMPARATOR BIAS
* 10 uA at tt from vdd less one pfet threshold, with no other stable state
xp_ref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_ref pbias ref_bot vss sky130_fd_pr__res_high_po_0p35 l=100
xn_ref ref_bot en vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ref_off pbias en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COMPARATORS
xcmp_a a_p a_n mclk_a pbias en vdd vss gmc_master_cmp
xcmp_b b_p b_n mclk_b pbias en vdd vss gmc_master_cmp
* A first pair of 1.8 to 1 puts the level at 35 to 45 mV of a 20 MHz swing.
xcmp_level a_p a_n mlevel pbias en vdd vss gmc_master_cmp win_p=7.2 win_n=4
.ends gmc_master
