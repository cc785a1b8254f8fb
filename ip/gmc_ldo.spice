.subckt gmc_ldo vdd vss ref fb out ib en en_b

* BIAS
xnib1 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA from the bias block
xnib2 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnon ib en nbias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnoff nbias en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpb pbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpvbn vbn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA
xnvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.2 V across the mirror devices

* MINIMUM LOAD
* About 30 uA keeps the pass device's output pole above the loop's unity gain when
* the rail carries only its ladder and 5 pF.
xnmin out nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR
xptail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA each
xptail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The pair is 16 um2 a side, where 4 um2 gave 22 mV of sigma at code 63. More area puts
* a pole at fb with the ladder's 50 kOhm and costs the light-load margin, so the top
* code is raised for the rest.
xpfb dfb fb tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, tail keeps 0.45 V at ss_cold 1.71 V
xpref dref ref tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS MIRRORS
* Both sides are cascoded alike so that every mirror device sits at the same 0.2 V. Without
* the cascodes the first stage gains about 50 and code 63 falls 17 mV under full load.
* The mirror devices are 2/4 rather than 4/2. Same area, but their lower gm refers less of
* their offset to the input, and a longer mirror would lower the pole at dfb.
xncfb dfb vbn sfb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ at 4/1 the cascodes added 2.5 mV of sigma at code 63
xndfb sfb dfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncout gate vbn sout vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnout sout dfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncref dref vbn sref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndref sref dref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmir pmir vbn smir vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmir smir dref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS MIRROR
xpmir pmir pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance
xpout gate pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PASS DEVICE
* At 0.15 um the pass device leaks 36 nA/um at ff_hot with its gate at vdd, so it is 0.18 um.
* Its width is three times what 150 mV of dropout needs, because its gain into the
* filter's load sets the loop bandwidth at 1.8 mA.
xpass out gate vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.18 ad=35 as=35 pd=40 ps=40 $ 24 fingers, 50 mV at 1.8 mA, ss_cold
xpgoff gate en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPENSATION
xrz gate comp vss sky130_fd_pr__res_high_po_1p41 l=100 $ 23 kOhm puts the zero in the left half plane
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

.ends gmc_ldo
