.include gmc_core.spice

* COMPARATOR GAIN STAGE
* Diode loads with cross-coupled devices at 0.75 of their width give a gain near 3
* with low-impedance outputs. The input pfets sit in a well at vdd.
.subckt gmc_master_stage inp inn outp outn pbias foot vdd vss
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, half the reference
xin_p outn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_n outp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_p outp outp foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_n outn outn foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_p outp outn foot vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcross_n outn outp foot vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends gmc_master_stage

* STORED COMPARATOR
* Each gain stage takes its input through capacitors and is closed in unity feedback
* while its reset is high, which stores its offset. The resets open in signal order,
* so each stage's offset and its switches' charge are stored by the next stage. What
* is left is the last stage's share, divided by the gain of the two before it.
.subckt gmc_master_cmp inp inn step out pbias reset_first reset_second reset_third live en vdd vss

* first stage
* The level's reference is step times the ratio of the step and input capacitors.
* The zero-crossing comparators tie step to vss, so all three load their nodes alike.
xcin_p gate_p inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 297 fF, the gates keep 93 % of the swing
xcin_n gate_n inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcstep_n gate_n step sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35 $ 4.7 fF, 28 mV from a step of 1.8 V
xcstep_p gate_p vss sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
xfirst gate_p gate_n first_p first_n pbias foot vdd vss gmc_master_stage
xreset_first_p gate_p reset_first first_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least charge
xreset_first_n gate_n reset_first first_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
xcsecond_p second_in_p first_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about three gates
xcsecond_n second_in_n first_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xsecond second_in_p second_in_n second_p second_n pbias foot vdd vss gmc_master_stage
xreset_second_p second_in_p reset_second second_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_second_n second_in_n reset_second second_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third stage
xcthird_p third_in_p second_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcthird_n third_in_n second_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xthird third_in_p third_in_n third_p third_n pbias foot vdd vss gmc_master_stage
xreset_third_p third_in_p reset_third third_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_third_n third_in_n reset_third third_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis
* Once live, a copy of about 7 % of a diode's current is drawn from the third
* stage's output on the side that holds the present state.
xhyst_copy_n hyst_n third_n foot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhyst_live_n hyst_on_n live hyst_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhyst_on_n third_n high hyst_on_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhyst_copy_p hyst_p third_p foot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhyst_live_p hyst_on_p live hyst_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhyst_on_p third_p low hyst_on_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
xsink_mid mid third_n foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_flip flip third_p foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_mid mid mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_flip flip mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic output, low until live
xp_high high flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 2 for its leakage while off
xn_high high flip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_low_high low high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_low_live low live vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_low_high low high low_stack vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_low_live low_stack live vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_out out low vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_out out low vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down
* The foot cuts every path to vss and the output stage is held at vdd.
xfoot foot en vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold_mid mid en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_flip flip en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gmc_master_cmp

* STORAGE DELAY
* A copy of the comparator reference charges ramp from the fall of start_b, and
* done_b falls where ramp passes the inverter's threshold.
.subckt gmc_master_delay start_b done_b pbias vdd vss size=2
xp_source top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 uA
xp_switch ramp start_b top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_clear ramp start_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w={size} l={size}
xp_done done_b ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_done done_b ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gmc_master_delay

* COMPARATORS WITH THEIR REFERENCE AND STORAGE SEQUENCE
* After en rises the master's nodes are clamped to vcm while the comparators store
* their offsets. settle opens the clamps, kick_p and kick_n kick the nodes and step
* the level's reference, and live lets the outputs through about 20 ns later.
.subckt gmc_master_sense a_p a_n b_p b_n en mclk_a mclk_b mlevel settle settle_b kick_p kick_n vdd vss

* enable
xp_en_b en_b en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_en_b en_b en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference
* 10 uA at tt from vdd less one pfet threshold, with no other stable state
xp_ref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_ref pbias ref_bot vss sky130_fd_pr__res_high_po_0p35 l=100
xn_ref ref_bot en vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ref_off pbias en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage sequence
* The first delay is the longest, since the nodes come up from ground and must
* settle at vcm before the input resets open. The resets are high while off.
xdelay_first en_b reset_first pbias vdd vss gmc_master_delay size=5 $ about 90 ns at tt
xdelay_second reset_first reset_second pbias vdd vss gmc_master_delay $ about 20 ns each
xdelay_third reset_second reset_third pbias vdd vss gmc_master_delay
xdelay_release reset_third release_b pbias vdd vss gmc_master_delay
xdelay_live release_b live_b pbias vdd vss gmc_master_delay
xp_live live live_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 2 for its leakage while off
xn_live live live_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamps and kick
* settle is high from en to the release. kick_p rises on a weak pull-up, so the
* clamps are open before most of the kick arrives.
xp_settle_en settle_b en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_settle_release settle_b release_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_settle_en settle_b en settle_stack vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_settle_release settle_stack release_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_settle settle settle_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 2 for its leakage while off
xn_settle settle settle_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_kick_p kick_p settle vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_kick_p kick_p settle vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_kick_n kick_n kick_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_kick_n kick_n kick_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparators
xcmp_a a_p a_n vss mclk_a pbias reset_first reset_second reset_third live en vdd vss gmc_master_cmp
xcmp_b b_p b_n vss mclk_b pbias reset_first reset_second reset_third live en vdd vss gmc_master_cmp
xcmp_level a_p a_n kick_p mlevel pbias reset_first reset_second reset_third live en vdd vss gmc_master_cmp
.ends gmc_master_sense

* MASTER OSCILLATOR
.subckt gmc_master vdd vss vdd_f vdd_q vcm master_en master_leg mclk_a mclk_b mlevel

* ENABLE
* en_b drives the gates of both supply switches, about 4 pF.
xp_en_b en_b master_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_en_b en_b master_en vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_en en en_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 2 for its leakage while off
xn_en en en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* much while the master, damped alike at both nodes, stays at Gm/C. The halves
* give up the 9 fF at A and 5 fF at B that the comparators' inputs add.
xca1 a_p a_n sky130_fd_pr__cap_mim_m3_1 w=24.21 l=24.21
xca2 a_n a_p sky130_fd_pr__cap_mim_m3_1 w=24.21 l=24.21
xcb1 b_p b_n sky130_fd_pr__cap_mim_m3_1 w=24.29 l=24.29
xcb2 b_n b_p sky130_fd_pr__cap_mim_m3_1 w=24.29 l=24.29

* estimated wiring, given up once the block is drawn
cwire_ap a_p vss 20f
cwire_an a_n vss 20f
cwire_bp b_p vss 20f
cwire_bn b_n vss 20f

* CLAMPS AND KICK
* While off, the nodes are grounded, because a clamp to vcm would feed the
* unpowered cells' nfets from vcm. The vcm clamps hold them from en to the release.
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

* COMPARATORS
xsense a_p a_n b_p b_n en mclk_a mclk_b mlevel settle settle_b kick_p kick_n vdd vss gmc_master_sense

* LEG LATCH
* mlevel sets tripped at once, and master_leg low clears it. armed is low while
* tripped or mlevel is high.
xp_clear clear master_leg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_clear clear master_leg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_tripped_clear tripped_stack clear vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_tripped_armed tripped armed tripped_stack vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_tripped_clear tripped clear vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_tripped_armed tripped armed vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_armed_level armed_stack mlevel vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_armed_tripped armed tripped armed_stack vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_armed_level armed mlevel vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_armed_tripped armed tripped vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NEGATIVE-CONDUCTANCE LEG
* on only while master_leg is high, the latch is armed and the master is enabled
xp_leg_nand leg_b master_leg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_leg_nand_armed leg_b armed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_leg_nand_en leg_b en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_leg_nand leg_b master_leg leg_stack vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_leg_nand_armed leg_stack armed leg_stack_en vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_leg_nand_en leg_stack_en en vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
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
.ends gmc_master
