.subckt gmc_bias vdd vss en en_b ib_f ib_q

* BETA MULTIPLIER CORE
* pfet unit, 5 uA at tt
* L = 1 rather than 2 because gate_p sets the start-up time, and L = 2 made it three times slower.
xp_diode gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_mirror gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet unit, 5 uA at tt
xn_diode gate_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four units against one
xn_wide1 gate_p gate_n degen vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_wide2 gate_p gate_n degen vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_wide3 gate_p gate_n degen vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_wide4 gate_p gate_n degen vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA per output at tt
xr_degen degen vss vss sky130_fd_pr__res_high_po w=1 l=64

* OUTPUT MIRRORS
* two units each, 10 uA at tt
xp_f1 ib_f gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_f2 ib_f gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_q1 ib_q gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_q2 ib_q gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
xp_off gate_p en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_off gate_n en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* Power-down sets idle high, so the kick pulls gate_p down as soon as en rises. The copy of
* the reference branch then clears idle against the hold pfet, and the latch leaves this
* section without current once the reference runs.
xp_set idle en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 3.5 to 8 uA, between the settled branch current and the branch current with the kick on
xp_hold idle held vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_copy idle gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* held inverter
xp_held held idle vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_held held idle vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L = 2 keeps the output overshoot at start-up near 3x
xn_kick gate_p idle kick vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn_kick_en kick en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends gmc_bias
