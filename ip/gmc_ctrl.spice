.subckt gmc_ctrl vdd vss bias_en ldo_en clamp bias_on bias_off ldo_on ldo_off clamp_on clamp_off

* BIAS LANE
* Every pfet is L = 2 because lvt pfets at L = 1 and 0.5 leak 5 and 60 times more per um
* at ff and 85 C. The other lanes repeat these sizes.
* input pair
xp_bias_neg bias_neg bias_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_bias_neg bias_neg bias_en vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_bias_pos bias_pos bias_neg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_bias_pos bias_pos bias_neg vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias_on pfet gate driver
* The output pfet and nfet have separate gate drivers. The pfet gate rises slowly on
* its small pull-up, so a falling edge passes a short crowbar that the output nfet wins.
xp_bias_on_pgate bias_on_pgate bias_pos vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_bias_on_pgate bias_on_pgate bias_pos vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bias_on nfet gate driver
xp_bias_on_ngate bias_on_ngate bias_pos vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_bias_on_ngate bias_on_ngate bias_pos vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias_on output, 1.4 ns rise into 0.5 pF at ss and 0 C
xp_bias_on bias_on bias_on_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn_bias_on bias_on bias_on_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* bias_off pfet gate driver
xp_bias_off_pgate bias_off_pgate bias_neg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_bias_off_pgate bias_off_pgate bias_neg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bias_off nfet gate driver
xp_bias_off_ngate bias_off_ngate bias_neg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_bias_off_ngate bias_off_ngate bias_neg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias_off output
xp_bias_off bias_off bias_off_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn_bias_off bias_off bias_off_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* LDO LANE
* input pair
xp_ldo_neg ldo_neg ldo_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ldo_neg ldo_neg ldo_en vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ldo_pos ldo_pos ldo_neg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ldo_pos ldo_pos ldo_neg vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ldo_on gate drivers
xp_ldo_on_pgate ldo_on_pgate ldo_pos vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_ldo_on_pgate ldo_on_pgate ldo_pos vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_ldo_on_ngate ldo_on_ngate ldo_pos vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ldo_on_ngate ldo_on_ngate ldo_pos vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ldo_on output
xp_ldo_on ldo_on ldo_on_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn_ldo_on ldo_on ldo_on_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ldo_off gate drivers
xp_ldo_off_pgate ldo_off_pgate ldo_neg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_ldo_off_pgate ldo_off_pgate ldo_neg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_ldo_off_ngate ldo_off_ngate ldo_neg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ldo_off_ngate ldo_off_ngate ldo_neg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ldo_off output
xp_ldo_off ldo_off ldo_off_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn_ldo_off ldo_off ldo_off_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CLAMP LANE
* input pair
xp_clamp_neg clamp_neg clamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_clamp_neg clamp_neg clamp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_clamp_pos clamp_pos clamp_neg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_clamp_pos clamp_pos clamp_neg vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp_on gate drivers
xp_clamp_on_pgate clamp_on_pgate clamp_pos vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_clamp_on_pgate clamp_on_pgate clamp_pos vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_clamp_on_ngate clamp_on_ngate clamp_pos vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_clamp_on_ngate clamp_on_ngate clamp_pos vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp_on output
xp_clamp_on clamp_on clamp_on_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn_clamp_on clamp_on clamp_on_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* clamp_off gate drivers
xp_clamp_off_pgate clamp_off_pgate clamp_neg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_clamp_off_pgate clamp_off_pgate clamp_neg vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_clamp_off_ngate clamp_off_ngate clamp_neg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_clamp_off_ngate clamp_off_ngate clamp_neg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp_off output
xp_clamp_off clamp_off clamp_off_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn_clamp_off clamp_off clamp_off_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends gmc_ctrl
