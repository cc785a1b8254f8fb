* INVERTER
* Two nfets and two pfets in series, each at L = 0.35 um, the pfets in an n-well on
* their own supply. The stack has the gm of one device pair at twice the length
* and twice the width, so four times the gate area for the same current, which
* halves its Vt mismatch. It keeps the switching point of the short devices, so
* every inverter of a cell sits at the same common mode.
.subckt gmc_inv in out vdd vss wn=2.4 wp=7.2
xn1 out in sn vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 sn in vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 out in sp vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 sp in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gmc_inv

* NAUTA CELL
* scale sets the width of all six inverters (1 for the unit cell).
.subckt gmc_nauta inp inn outp outn vdd_f vdd_q vss scale=1

* balanced pair, unit gm 0.54 mS near vdd_f = 1.17 V at tt
* Wp/Wn = 3 keeps the pair's cubic term between -1.1 and 0 /V^2 over the corners.
* The widths, and the capacitors with them, are 1.5 times what the cutoff needs,
* because the passband gain's spread over mismatch falls as the square root of
* the gate area.
xbal_p inp outn vdd_f vss gmc_inv wn={7.2*scale} wp={21.6*scale}
xbal_n inn outp vdd_f vss gmc_inv wn={7.2*scale} wp={21.6*scale}

* common-mode diodes, half the pair's width
xcm_p outp outp vdd_f vss gmc_inv wn={3.6*scale} wp={10.8*scale}
xcm_n outn outn vdd_f vss gmc_inv wn={3.6*scale} wp={10.8*scale}

* negative resistance on vdd_q
* 1.1 times the diodes, so that they also cancel the drain conductance of the
* whole cell at vdd_q = vdd_f at tt; the offset code trims what is left.
xneg_p outn outp vdd_q vss gmc_inv wn={3.96*scale} wp={11.88*scale}
xneg_n outp outn vdd_q vss gmc_inv wn={3.96*scale} wp={11.88*scale}
.ends gmc_nauta

* CLAMP SWITCH
.subckt gmc_clamp node vcm on off vdd_f vss
xn node on vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp node off vcm vdd_f sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gmc_clamp

* BIQUAD CORE
.subckt gmc_core inp inn outp outn a_p a_n vcm clamp_on clamp_off vdd_f vdd_q vss

* transconductors
* 3% above the unit: at the trimmed Q the residual conductance at B still costs
* G_A g_B / Gm^2, about 3% of the DC gain, and gm_in makes it up
xgm_in inp inn a_p a_n vdd_f vdd_q vss gmc_nauta scale=1.03
xgm_ab a_p a_n outp outn vdd_f vdd_q vss gmc_nauta scale=1
* inputs crossed for the negative feedback of the loop
xgm_ba outn outp a_p a_n vdd_f vdd_q vss gmc_nauta scale=1
* wired as a resistor across A, so Q = 0.75 at zero residual conductance
xgm_q a_n a_p a_p a_n vdd_f vdd_q vss gmc_nauta scale=1.3333

* integrating capacitors, two crossed halves each
* A carries the gates of 3.33 cells' diodes and negative resistors, more than B
* with its 0.2 pF output load, so A is the smaller and both nodes see about
* 4.3 pF a side.
xcfa1 a_p a_n sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcfa2 a_n a_p sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcfb1 outp outn sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xcfb2 outn outp sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8

* precharge to vcm
xcl_ap a_p vcm clamp_on clamp_off vdd_f vss gmc_clamp
xcl_an a_n vcm clamp_on clamp_off vdd_f vss gmc_clamp
xcl_bp outp vcm clamp_on clamp_off vdd_f vss gmc_clamp
xcl_bn outn vcm clamp_on clamp_off vdd_f vss gmc_clamp
.ends gmc_core
