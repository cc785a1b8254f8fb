* COMMON-MODE REFERENCE
* A diode-connected copy of a balanced inverter on vdd_f sits at the switching
* point of every inverter in the cells, so the driving stage and the clamps see
* the filter's own common mode over corners and codes. nf=4 bins it like the
* drawn cells' four fingers.
.subckt gmc_vcm vdd_f vss vcm
xn vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.7 nf=4 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp vcm vcm vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=4 ad=4.35 as=8.7 pd=30.58 ps=61.16
.ends gmc_vcm
