* COMMON-MODE REFERENCE
* A diode-connected copy of a balanced inverter on vdd_f sits at the switching
* point of every inverter in the cells, so the driving stage and the clamps see
* the filter's own common mode over corners and codes.
.subckt gmc_vcm vdd_f vss vcm
xn1 vcm vcm sn vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98
xn2 sn vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98
xp1 vcm vcm sp vdd_f sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 ad=6.264 as=6.264 pd=43.78 ps=43.78
xp2 sp vcm vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.35 ad=6.264 as=6.264 pd=43.78 ps=43.78
.ends gmc_vcm
