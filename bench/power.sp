power: active power at the trimmed codes, sequencer as kit cells in transistors, clock running
.include ../ip/alk_gmc_baseband.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/gmc_sequencer_gates.spice
.param force_f=-1 force_q=-1 start_offset=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* CLOCK AND POWER-DOWN PIN
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_src pd 50

* SEQUENCER
xseq clk pd seq_bias_en seq_ldo_en seq_clamp ready vdd 0 gmc_sequencer_gates

* The search runs AC analyses from a DC point at which the sequencer is still in
* power-down. wake holds the macro awake until it is set low before the transient.
* These gates run from their own supply, so their current is not counted.
vbench vbench 0 {vdd}
vwake wake 0 {vdd}
xwake_bias seq_bias_en wake 0 0 vbench vbench bias_en sky130_fd_sc_hd__or2_1
xwake_ldo seq_ldo_en wake 0 0 vbench vbench ldo_en sky130_fd_sc_hd__or2_1
xwake_clamp wake seq_clamp 0 0 vbench vbench clamp sky130_fd_sc_hd__and2b_1

* TRIM PINS, SET BY THE SEARCH
vf0 ftrim0 0 0
vf1 ftrim1 0 0
vf2 ftrim2 0 0
vf3 ftrim3 0 0
vf4 ftrim4 0 0
vf5 ftrim5 0 0
vq0 qtrim0 0 0
vq1 qtrim1 0 0
vq2 qtrim2 0 0
vq3 qtrim3 0 0
vq4 qtrim4 0 0
vq5 qtrim5 0 0
vforce_f nforce_f 0 {force_f}
vforce_q nforce_q 0 {force_q}
vstart_offset nstart_offset 0 {start_offset}

* INPUT, 200 OHM A SIDE, CM AT VCM
ecm in_cm 0 vcm 0 1
vsp in_p in_cm dc 0 ac 0.5
vsn in_n in_cm dc 0 ac -0.5
rsp in_p inp 200
rsn in_n inn 200

* NEXT STAGE
cload_p outp 0 0.2p
cload_n outn 0 0.2p

xdut vdd 0 vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp alk_gmc_baseband

.control
source bench/trim_search.ngs
echo "ftrim = $trim_f"
echo "qtrim = $trim_q"

* wake up, then average over 25 clock periods after ready
alter vwake dc = 0
save i(vdd) vdd ready
tran 1n 3u
meas tran ready_at when v(ready)=0.8 rise=1
let supply = -v(vdd)*i(vdd)
meas tran supply_power avg supply from=2.5u to=3u
if ready_at > 2.4e-6
  echo "power: ready at $&ready_at s, too late for the window"
  quit 1
end
let p_mw = supply_power*1e3
print p_mw
.endc
.end
