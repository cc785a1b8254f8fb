.subckt gmc_trim_mux in0 in1 out sel sel_b vdd vss
xn0 in0 sel_b out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest lvt device with a model
xp0 in0 sel out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 in1 sel out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 in1 sel_b out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gmc_trim_mux

.subckt gmc_trim top tap vss vdd c0 c1 c2 c3 c4 c5

* SETPOINTS
* The regulator holds tap at vref, so the resistance below tap k is rbelow(k).
.param vref=0.6 vlow=0.8 vstep={0.745/63} $ top at 1.545 V leaves 3 sigma of amplifier offset above 1.5 V
.param rtot=180k $ shortest segment 1.1 um, where 120 kOhm leaves 0.35 um
.func vset(k) {vlow + k*vstep}
.func rbelow(k) {vref*rtot/vset(k)}

* SEGMENT LENGTH
* Every instance carries one contact head of 345.8 Ohm um over (W + 0.155 um) and 0.247 um
* of body beyond its drawn length. Both come off before dividing by the sheet resistance.
.param wseg=1.41 rsheet=325
.param weff={wseg - 0.001}
.param rhead={345.8312/(weff + 0.1558)}
.func lseg(r) {(r - rhead)*weff/rsheet - 0.247}

* LADDER
* The two long ends are split into equal pieces so that they fold like the rest.
xrtop0 top upper1 vss sky130_fd_pr__res_high_po_1p41 l={lseg((rtot - rbelow(0))/4)}
xrtop1 upper1 upper2 vss sky130_fd_pr__res_high_po_1p41 l={lseg((rtot - rbelow(0))/4)}
xrtop2 upper2 upper3 vss sky130_fd_pr__res_high_po_1p41 l={lseg((rtot - rbelow(0))/4)}
xrtop3 upper3 tap0 vss sky130_fd_pr__res_high_po_1p41 l={lseg((rtot - rbelow(0))/4)}
xr0 tap0 tap1 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(0) - rbelow(1))}
xr1 tap1 tap2 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(1) - rbelow(2))}
xr2 tap2 tap3 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(2) - rbelow(3))}
xr3 tap3 tap4 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(3) - rbelow(4))}
xr4 tap4 tap5 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(4) - rbelow(5))}
xr5 tap5 tap6 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(5) - rbelow(6))}
xr6 tap6 tap7 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(6) - rbelow(7))}
xr7 tap7 tap8 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(7) - rbelow(8))}
xr8 tap8 tap9 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(8) - rbelow(9))}
xr9 tap9 tap10 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(9) - rbelow(10))}
xr10 tap10 tap11 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(10) - rbelow(11))}
xr11 tap11 tap12 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(11) - rbelow(12))}
xr12 tap12 tap13 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(12) - rbelow(13))}
xr13 tap13 tap14 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(13) - rbelow(14))}
xr14 tap14 tap15 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(14) - rbelow(15))}
xr15 tap15 tap16 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(15) - rbelow(16))}
xr16 tap16 tap17 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(16) - rbelow(17))}
xr17 tap17 tap18 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(17) - rbelow(18))}
xr18 tap18 tap19 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(18) - rbelow(19))}
xr19 tap19 tap20 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(19) - rbelow(20))}
xr20 tap20 tap21 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(20) - rbelow(21))}
xr21 tap21 tap22 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(21) - rbelow(22))}
xr22 tap22 tap23 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(22) - rbelow(23))}
xr23 tap23 tap24 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(23) - rbelow(24))}
xr24 tap24 tap25 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(24) - rbelow(25))}
xr25 tap25 tap26 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(25) - rbelow(26))}
xr26 tap26 tap27 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(26) - rbelow(27))}
xr27 tap27 tap28 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(27) - rbelow(28))}
xr28 tap28 tap29 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(28) - rbelow(29))}
xr29 tap29 tap30 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(29) - rbelow(30))}
xr30 tap30 tap31 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(30) - rbelow(31))}
xr31 tap31 tap32 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(31) - rbelow(32))}
xr32 tap32 tap33 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(32) - rbelow(33))}
xr33 tap33 tap34 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(33) - rbelow(34))}
xr34 tap34 tap35 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(34) - rbelow(35))}
xr35 tap35 tap36 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(35) - rbelow(36))}
xr36 tap36 tap37 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(36) - rbelow(37))}
xr37 tap37 tap38 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(37) - rbelow(38))}
xr38 tap38 tap39 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(38) - rbelow(39))}
xr39 tap39 tap40 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(39) - rbelow(40))}
xr40 tap40 tap41 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(40) - rbelow(41))}
xr41 tap41 tap42 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(41) - rbelow(42))}
xr42 tap42 tap43 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(42) - rbelow(43))}
xr43 tap43 tap44 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(43) - rbelow(44))}
xr44 tap44 tap45 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(44) - rbelow(45))}
xr45 tap45 tap46 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(45) - rbelow(46))}
xr46 tap46 tap47 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(46) - rbelow(47))}
xr47 tap47 tap48 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(47) - rbelow(48))}
xr48 tap48 tap49 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(48) - rbelow(49))}
xr49 tap49 tap50 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(49) - rbelow(50))}
xr50 tap50 tap51 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(50) - rbelow(51))}
xr51 tap51 tap52 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(51) - rbelow(52))}
xr52 tap52 tap53 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(52) - rbelow(53))}
xr53 tap53 tap54 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(53) - rbelow(54))}
xr54 tap54 tap55 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(54) - rbelow(55))}
xr55 tap55 tap56 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(55) - rbelow(56))}
xr56 tap56 tap57 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(56) - rbelow(57))}
xr57 tap57 tap58 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(57) - rbelow(58))}
xr58 tap58 tap59 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(58) - rbelow(59))}
xr59 tap59 tap60 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(59) - rbelow(60))}
xr60 tap60 tap61 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(60) - rbelow(61))}
xr61 tap61 tap62 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(61) - rbelow(62))}
xr62 tap62 tap63 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(62) - rbelow(63))}
xrbot0 tap63 lower1 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(63)/6)}
xrbot1 lower1 lower2 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(63)/6)}
xrbot2 lower2 lower3 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(63)/6)}
xrbot3 lower3 lower4 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(63)/6)}
xrbot4 lower4 lower5 vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(63)/6)}
xrbot5 lower5 vss vss sky130_fd_pr__res_high_po_1p41 l={lseg(rbelow(63)/6)}

* CODE COMPLEMENTS
* The pfets are 1 um long because at 0.35 um each one leaks 0.36 uA at ff_hot in power-down.
xninv0 c0_b c0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv0 c0_b c0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xninv1 c1_b c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv1 c1_b c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xninv2 c2_b c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv2 c2_b c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xninv3 c3_b c3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv3 c3_b c3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xninv4 c4_b c4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv4 c4_b c4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xninv5 c5_b c5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv5 c5_b c5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SELECTION TREE
xmux1_0 tap0 tap1 mux1_0 c0 c0_b vdd vss gmc_trim_mux
xmux1_1 tap2 tap3 mux1_1 c0 c0_b vdd vss gmc_trim_mux
xmux1_2 tap4 tap5 mux1_2 c0 c0_b vdd vss gmc_trim_mux
xmux1_3 tap6 tap7 mux1_3 c0 c0_b vdd vss gmc_trim_mux
xmux1_4 tap8 tap9 mux1_4 c0 c0_b vdd vss gmc_trim_mux
xmux1_5 tap10 tap11 mux1_5 c0 c0_b vdd vss gmc_trim_mux
xmux1_6 tap12 tap13 mux1_6 c0 c0_b vdd vss gmc_trim_mux
xmux1_7 tap14 tap15 mux1_7 c0 c0_b vdd vss gmc_trim_mux
xmux1_8 tap16 tap17 mux1_8 c0 c0_b vdd vss gmc_trim_mux
xmux1_9 tap18 tap19 mux1_9 c0 c0_b vdd vss gmc_trim_mux
xmux1_10 tap20 tap21 mux1_10 c0 c0_b vdd vss gmc_trim_mux
xmux1_11 tap22 tap23 mux1_11 c0 c0_b vdd vss gmc_trim_mux
xmux1_12 tap24 tap25 mux1_12 c0 c0_b vdd vss gmc_trim_mux
xmux1_13 tap26 tap27 mux1_13 c0 c0_b vdd vss gmc_trim_mux
xmux1_14 tap28 tap29 mux1_14 c0 c0_b vdd vss gmc_trim_mux
xmux1_15 tap30 tap31 mux1_15 c0 c0_b vdd vss gmc_trim_mux
xmux1_16 tap32 tap33 mux1_16 c0 c0_b vdd vss gmc_trim_mux
xmux1_17 tap34 tap35 mux1_17 c0 c0_b vdd vss gmc_trim_mux
xmux1_18 tap36 tap37 mux1_18 c0 c0_b vdd vss gmc_trim_mux
xmux1_19 tap38 tap39 mux1_19 c0 c0_b vdd vss gmc_trim_mux
xmux1_20 tap40 tap41 mux1_20 c0 c0_b vdd vss gmc_trim_mux
xmux1_21 tap42 tap43 mux1_21 c0 c0_b vdd vss gmc_trim_mux
xmux1_22 tap44 tap45 mux1_22 c0 c0_b vdd vss gmc_trim_mux
xmux1_23 tap46 tap47 mux1_23 c0 c0_b vdd vss gmc_trim_mux
xmux1_24 tap48 tap49 mux1_24 c0 c0_b vdd vss gmc_trim_mux
xmux1_25 tap50 tap51 mux1_25 c0 c0_b vdd vss gmc_trim_mux
xmux1_26 tap52 tap53 mux1_26 c0 c0_b vdd vss gmc_trim_mux
xmux1_27 tap54 tap55 mux1_27 c0 c0_b vdd vss gmc_trim_mux
xmux1_28 tap56 tap57 mux1_28 c0 c0_b vdd vss gmc_trim_mux
xmux1_29 tap58 tap59 mux1_29 c0 c0_b vdd vss gmc_trim_mux
xmux1_30 tap60 tap61 mux1_30 c0 c0_b vdd vss gmc_trim_mux
xmux1_31 tap62 tap63 mux1_31 c0 c0_b vdd vss gmc_trim_mux

xmux2_0 mux1_0 mux1_1 mux2_0 c1 c1_b vdd vss gmc_trim_mux
xmux2_1 mux1_2 mux1_3 mux2_1 c1 c1_b vdd vss gmc_trim_mux
xmux2_2 mux1_4 mux1_5 mux2_2 c1 c1_b vdd vss gmc_trim_mux
xmux2_3 mux1_6 mux1_7 mux2_3 c1 c1_b vdd vss gmc_trim_mux
xmux2_4 mux1_8 mux1_9 mux2_4 c1 c1_b vdd vss gmc_trim_mux
xmux2_5 mux1_10 mux1_11 mux2_5 c1 c1_b vdd vss gmc_trim_mux
xmux2_6 mux1_12 mux1_13 mux2_6 c1 c1_b vdd vss gmc_trim_mux
xmux2_7 mux1_14 mux1_15 mux2_7 c1 c1_b vdd vss gmc_trim_mux
xmux2_8 mux1_16 mux1_17 mux2_8 c1 c1_b vdd vss gmc_trim_mux
xmux2_9 mux1_18 mux1_19 mux2_9 c1 c1_b vdd vss gmc_trim_mux
xmux2_10 mux1_20 mux1_21 mux2_10 c1 c1_b vdd vss gmc_trim_mux
xmux2_11 mux1_22 mux1_23 mux2_11 c1 c1_b vdd vss gmc_trim_mux
xmux2_12 mux1_24 mux1_25 mux2_12 c1 c1_b vdd vss gmc_trim_mux
xmux2_13 mux1_26 mux1_27 mux2_13 c1 c1_b vdd vss gmc_trim_mux
xmux2_14 mux1_28 mux1_29 mux2_14 c1 c1_b vdd vss gmc_trim_mux
xmux2_15 mux1_30 mux1_31 mux2_15 c1 c1_b vdd vss gmc_trim_mux

xmux3_0 mux2_0 mux2_1 mux3_0 c2 c2_b vdd vss gmc_trim_mux
xmux3_1 mux2_2 mux2_3 mux3_1 c2 c2_b vdd vss gmc_trim_mux
xmux3_2 mux2_4 mux2_5 mux3_2 c2 c2_b vdd vss gmc_trim_mux
xmux3_3 mux2_6 mux2_7 mux3_3 c2 c2_b vdd vss gmc_trim_mux
xmux3_4 mux2_8 mux2_9 mux3_4 c2 c2_b vdd vss gmc_trim_mux
xmux3_5 mux2_10 mux2_11 mux3_5 c2 c2_b vdd vss gmc_trim_mux
xmux3_6 mux2_12 mux2_13 mux3_6 c2 c2_b vdd vss gmc_trim_mux
xmux3_7 mux2_14 mux2_15 mux3_7 c2 c2_b vdd vss gmc_trim_mux

xmux4_0 mux3_0 mux3_1 mux4_0 c3 c3_b vdd vss gmc_trim_mux
xmux4_1 mux3_2 mux3_3 mux4_1 c3 c3_b vdd vss gmc_trim_mux
xmux4_2 mux3_4 mux3_5 mux4_2 c3 c3_b vdd vss gmc_trim_mux
xmux4_3 mux3_6 mux3_7 mux4_3 c3 c3_b vdd vss gmc_trim_mux

xmux5_0 mux4_0 mux4_1 mux5_0 c4 c4_b vdd vss gmc_trim_mux
xmux5_1 mux4_2 mux4_3 mux5_1 c4 c4_b vdd vss gmc_trim_mux

xmux6_0 mux5_0 mux5_1 tap c5 c5_b vdd vss gmc_trim_mux

.ends gmc_trim
