* NAUTA CELLS
* Every inverter is one nfet and one pfet at L = 0.7 um with Wp/Wn = 5, the vcm
* replica included, so all of them share one switching point. The two cells
* differ only in width (gm_q 1.475 times the unit), and every width is a multiple
* of 0.01 um so that both fingers of a device stay on the grid. nf=4 makes the
* models bin each device by its finger, as the drawn core's four fingers are.
.subckt gmc_nauta_unit inp inn outp outn vdd_f vdd_q vss
* balanced pair
* Wp/Wn = 5 keeps the pair's cubic term within 0.8 /V^2 of zero at every
* corner. The widths are 1.25 times the old series stack's, for the passband
* gain's spread over mismatch. A longer L matches as well but costs about 1 dB
* of selectivity at ff_hot.
xbal_p_n outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=4 ad=0.87 as=1.74 pd=6.58 ps=13.16
xbal_p_p outn inp vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=4 ad=4.35 as=8.7 pd=30.58 ps=61.16
xbal_n_n outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=4 ad=0.87 as=1.74 pd=6.58 ps=13.16
xbal_n_p outp inn vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=4 ad=4.35 as=8.7 pd=30.58 ps=61.16

* common-mode diodes
xcm_p_n outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.7 nf=4 ad=0.435 as=0.87 pd=3.58 ps=7.16
xcm_p_p outp outp vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=15 l=0.7 nf=4 ad=2.175 as=4.35 pd=15.58 ps=31.16
xcm_n_n outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.7 nf=4 ad=0.435 as=0.87 pd=3.58 ps=7.16
xcm_n_p outn outn vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=15 l=0.7 nf=4 ad=2.175 as=4.35 pd=15.58 ps=31.16

* negative resistance on vdd_q
* 1.18 times the diodes, which puts the mean offset code of the trim near -3
* at tt, the middle of the search window.
xneg_p_n outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.54 l=0.7 nf=4 ad=0.5133 as=1.0266 pd=4.12 ps=8.24
xneg_p_p outp outn vdd_q vdd_q sky130_fd_pr__pfet_01v8_lvt w=17.7 l=0.7 nf=4 ad=2.5665 as=5.133 pd=18.28 ps=36.56
xneg_n_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=3.54 l=0.7 nf=4 ad=0.5133 as=1.0266 pd=4.12 ps=8.24
xneg_n_p outn outp vdd_q vdd_q sky130_fd_pr__pfet_01v8_lvt w=17.7 l=0.7 nf=4 ad=2.5665 as=5.133 pd=18.28 ps=36.56
.ends gmc_nauta_unit

.subckt gmc_nauta_q inp inn outp outn vdd_f vdd_q vss
* The tuning loop leaves the cells' residual conductance slightly negative, about
* -0.018 Gm at the threshold code, and A carries 3.48 cells of it. 1.475 times the
* unit gives Q = 0.707 there, so the cutoff equals w0.
* balanced pair
xbal_p_n outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=8.85 l=0.7 nf=4 ad=1.2832 as=2.5665 pd=9.43 ps=18.86
xbal_p_p outn inp vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=44.25 l=0.7 nf=4 ad=6.4162 as=12.8325 pd=44.83 ps=89.66
xbal_n_n outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=8.85 l=0.7 nf=4 ad=1.2832 as=2.5665 pd=9.43 ps=18.86
xbal_n_p outp inn vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=44.25 l=0.7 nf=4 ad=6.4162 as=12.8325 pd=44.83 ps=89.66

* common-mode diodes
xcm_p_n outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.43 l=0.7 nf=4 ad=0.6423 as=1.2847 pd=5.01 ps=10.02
xcm_p_p outp outp vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=22.15 l=0.7 nf=4 ad=3.2117 as=6.4235 pd=22.73 ps=45.46
xcm_n_n outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.43 l=0.7 nf=4 ad=0.6423 as=1.2847 pd=5.01 ps=10.02
xcm_n_p outn outn vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=22.15 l=0.7 nf=4 ad=3.2117 as=6.4235 pd=22.73 ps=45.46

* negative resistance on vdd_q
xneg_p_n outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.22 l=0.7 nf=4 ad=0.7569 as=1.5138 pd=5.8 ps=11.6
xneg_p_p outp outn vdd_q vdd_q sky130_fd_pr__pfet_01v8_lvt w=26.1 l=0.7 nf=4 ad=3.7845 as=7.569 pd=26.68 ps=53.36
xneg_n_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=5.22 l=0.7 nf=4 ad=0.7569 as=1.5138 pd=5.8 ps=11.6
xneg_n_p outn outp vdd_q vdd_q sky130_fd_pr__pfet_01v8_lvt w=26.1 l=0.7 nf=4 ad=3.7845 as=7.569 pd=26.68 ps=53.36
.ends gmc_nauta_q

* CLAMP SWITCH
.subckt gmc_clamp node vcm on off vdd_f vss
xn node on vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp node off vcm vdd_f sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gmc_clamp

* BIQUAD CORE
.subckt gmc_core inp inn outp outn a_p a_n vcm clamp_on clamp_off vdd_f vdd_q vss

* transconductors
xgm_in inp inn a_p a_n vdd_f vdd_q vss gmc_nauta_unit
xgm_ab a_p a_n outp outn vdd_f vdd_q vss gmc_nauta_unit
* inputs crossed for the negative feedback of the loop
xgm_ba outn outp a_p a_n vdd_f vdd_q vss gmc_nauta_unit
* wired as a resistor across A
xgm_q a_n a_p a_p a_n vdd_f vdd_q vss gmc_nauta_q

* integrating capacitors, two crossed halves each
* The drawn core's wiring loads A more than B, so A's halves are sized on the
* extracted netlist, where both nodes see 4.96 pF at tt with B's 0.2 pF load.
* The capacitors are 1.1 times the old ones against 1.25 times for the widths,
* which leaves ftrim about 12 codes below the top at ss_cold.
xcfa1 a_p a_n sky130_fd_pr__cap_mim_m3_1 w=21.84 l=21.84
xcfa2 a_n a_p sky130_fd_pr__cap_mim_m3_1 w=21.84 l=21.84
xcfb1 outp outn sky130_fd_pr__cap_mim_m3_1 w=22.79 l=22.79
xcfb2 outn outp sky130_fd_pr__cap_mim_m3_1 w=22.79 l=22.79

* precharge to vcm
xcl_ap a_p vcm clamp_on clamp_off vdd_f vss gmc_clamp
xcl_an a_n vcm clamp_on clamp_off vdd_f vss gmc_clamp
xcl_bp outp vcm clamp_on clamp_off vdd_f vss gmc_clamp
xcl_bn outn vcm clamp_on clamp_off vdd_f vss gmc_clamp
.ends gmc_core
