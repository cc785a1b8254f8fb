# Design notes

Each entry is a failure that we met while designing, with its cause and the fix that went in. Figures from scratch runs were made outside CI on the block alone, with the kit's models at the named corner. Figures of the whole macro name their signoff command.

## Filter core

- **Cubic term of the balanced pair.** With Wp/Wn = 1.5 at L = 0.5 um the pair's cubic coefficient was -1.1 /V^2 at tt (expansive, from moderate inversion), about -46 dBc for one cell at full swing. Cause: the nfet and pfet do not cancel each other's curvature at that ratio and length. Fix: L = 0.35 um devices and Wp/Wn = 3.
- **Residual output conductance.** With the cross-coupled inverters equal to the diodes, a unit cell left 37 uS of output conductance at tt (about 0.1 Gm), so the Q could not reach 0.75 at offset 0. Cause: the drain conductance of the six inverters. Fix: cross-coupled inverters larger than the diodes (1.1 times in the series stack), which leaves under 1 uS at vdd_q = vdd_f at tt.
- **Passband gain over mismatch.** The first core, single devices at L = 0.35 um, gave -2.21 to 1.41 dB for the gain at 1 MHz over the 10 mismatch samples (mean and 3 sigma), against -1 to 1 dB. Scratch runs of 32 samples at fixed supplies split the spread about evenly between the balanced inverters and the diodes with their negative resistors, and a smaller share from the vcm replica. Cause: Vt mismatch of small devices, which moves the ratio of gm_in to gm_ba and the residual conductance at node B, which sets the DC gain through G_A g_B / Gm^2. Attempts, each with the whole macro and its search (`signoff sim ... ac --corner tt --samples 10`):
  - diodes and negative resistors at twice the length and width gave -1.95 to 0.68 dB. Their switching point moved 60 mV below the short balanced inverters', so gm_in and gm_ba saw different input common modes and the mean fell to -0.6 dB;
  - every inverter as two series devices at L = 0.35 um and twice the width, which keeps the switching point of the short devices at four times the gate area, gave -0.97 to 0.55 dB;
  - the same with the whole filter 1.5 times wider, capacitors included, gave -0.83 to 0.65 dB, which stayed the design until the single devices below. It costs about 0.2 mW and a larger regulator load.
- **vcm and the node common mode.** A vcm replica of another length than the balanced inverters put the input common mode up to 54 mV away from node A, which cost 0.6 dB of gain. Fix: the replica is a copy of a balanced inverter, and every inverter of a cell has the same switching point.
- **Stacked replica beside single-device cells.** With every inverter of the cells as one nfet and one pfet at L = 0.7 um (the stack's gate area and widths), tt trimmed to ftrim 35 and offset -3 with +0.68 dB at 1 MHz (`signoff sim signoff/alk_gmc_baseband.toml ac --corner tt`). Cause: the vcm replica was still a stack at L = 0.35 um, and the body effect of its upper devices put its switching point 66 mV above a single-device inverter at vdd_f = 1.19 V (scratch operating point), so gm_in again saw another common mode than gm_ba. Fix: the replica is a copy of a balanced inverter in single devices, which gave -0.03 dB.
- **Cubic term of single devices.** At Wp/Wn = 3 the single devices gave IM3 of -52.9, -50.7, -60.6 and -48.5 dBc at tt, ss_cold, ff_hot and ff_hot at 0 C (`twotone` at each corner, on a copy of the project with that core), against -56.6, -54.1, -49.8 and -51.0 dBc for the stack. DC sweeps of one cell at the Gm of the cutoff (scratch) gave a cubic coefficient of -0.69, -1.06, -0.20 and -0.97 /V^2 there, expansive at every corner. A larger Wp/Wn at the same gate area lowers it, and the macro's worst IM3 over the four conditions was -50.8, -51.6 and -51.8 dBc for Wp/Wn = 4, 5 and 6. Fix: Wp/Wn = 5, whose cell coefficient lies between -0.58 and +0.03 /V^2. It also lowered the spread of the cell's Gm over 40 scratch mismatch draws from 1.25% to 0.95%. It costs about 4 ftrim codes at ss_cold and 12% more vdd_f current.
- **Trimmed offset of single devices.** A single device at L = 0.7 um has less drain conductance than the stack, so with Wp/Wn = 5 and cross-coupled inverters at 1.1 times the diodes a unit cell left -0.008 Gm of residual conductance at vdd_q = vdd_f at tt (scratch). One offset code moves it by 0.022 Gm, so the trimmed offset would have sat near -1, close to the upper side of the new window. Fix: 1.18 times the diodes, which leaves -0.047 Gm at offset 0 and puts the mean offset of the mismatch samples near -3 (see Trim search).
- **Passband gain and cutoff over mismatch at the stack's gate area.** With Wp/Wn = 5 at L = 0.7 um and the stack's gate area, 10 samples gave -0.74 to 0.77 dB at 1 MHz and a cutoff of 19.40 to 20.78 MHz (`signoff sim signoff/alk_gmc_baseband.toml ac --corner tt --samples 10` on a copy of the project with that core). Copies in which the mismatch of one group of devices was switched off split the gain's variance about evenly between the balanced inverters and the diodes with the negative resistors, and the vcm replica added nothing that 10 samples could show. The trim adds a floor of its own, because one offset code moves the residual conductance at B, and with it the DC gain, by about 0.27 dB, and the descent can end a code either side. Attempts, each on a copy of the project:
  - L = 1 um at the same W/L, twice the gate area, gave -0.47 to 0.54 dB and 19.52 to 20.45 MHz over 10 samples and a gain sigma of 0.18 dB over 30. But the selectivity at ff_hot fell to 18.2 dB against 19.2 dB at L = 0.7 um (`function` and the `response` bench). With ideal rails (scratch) the stopband of the longer devices stood about 1 dB higher from 60 MHz up while the node capacitance stayed flat with frequency, so the loss comes with the gate area and not with the node loads;
  - widths and capacitors 1.5 times at L = 0.7 um gave -0.58 to 0.60 dB and 19.44 to 20.56 MHz over 10 samples;
  - widths 1.25 times gave -0.43 to 0.44 dB and 19.67 to 20.44 MHz over 10 samples, and this is the present design with the capacitors of the next entry.
- **Code range for the drawn core.** The first drawn core, of the L = 1 um sizes, trimmed 4 ftrim codes higher than its schematic at tt (Layout, below). At the stack's ratio of width to capacitance ss_cold trimmed to ftrim 54, and 30 samples of that drawn core at tt needed up to 5 codes more than its nominal, which together reach code 63. Fix: the capacitors are 1.1 times the stack's against 1.25 times for the widths, and the halves were resized so that both nodes see 4.66 pF at tt (within 1.1% at ss_cold and ff_hot, from the AC admittance of each node with the other held, scratch). ss_cold now trims to ftrim 51 on the schematic. The lower overdrive costs about 1.5 dB of IM3 and raises the noise by about 6%.
- **Single devices against the series stack.** Figures on the schematic. The stack's come from the last CI run, and the single devices' from `signoff sim signoff/alk_gmc_baseband.toml BENCH --corner C --samples 0 -j 1 --schematic --out build/core/...`, with `--samples 10 -j 4` for the mismatch rows and `--samples 30` for the 30-sample line.

  | Figure | Series stack | Single devices |
  |---|---|---|
  | Gain at 1 MHz over 10 samples, mean and 3 sigma (dB) | -0.69 to 0.56 | -0.65 to 0.61 |
  | Gain at 1 MHz over 30 samples (dB) | | -0.73 to 0.75 |
  | Cutoff over 10 samples (MHz) | 19.50 to 20.39 | 19.55 to 20.55 |
  | IM3 at tt, ss_cold, ff_hot (dBc) | -56.6, -54.1, -49.8 | -53.0, -50.0, -51.2 |
  | IM3 at ff, 0 C, 1.89 V (dBc) | -51.0 | -49.2 |
  | IM3 over 10 samples (dBc) | -60.9 to -52.0 | -54.2 to -50.7 |
  | Noise at tt, ss_cold, ff_hot (uV rms) | 115, 103, 139 | 134, 123, 158 |
  | Selectivity at tt, ss_cold, ff_hot (dB) | 18.8, 19.0, 19.1 | 18.6, 18.8, 18.5 |
  | Active power at tt (mW) | 1.09 | 1.11 |

  The selectivity follows the w0 that the descent leaves, 20.2 to 20.5 MHz at the three corners, since a w0 3% high costs about 0.5 dB at 60 MHz.
- **Q left high by the loop's residual conductance.** The tuning loop sets the offset at the threshold where the master starts to oscillate, which leaves the cells' residual conductance slightly negative instead of trimming Q from the lossy side. With gm_q at 1.33 times the unit (Q = 0.75 at zero residual) and gm_in at 1.05 times, Q would sit near 0.78 and the 5% of gm_in would become pure gain error. Fix: gm_in is the unit cell, and gm_q is 1.475 times the unit, which gives Q = 0.707 at the -0.018 Gm that the threshold code leaves on average at the three corners (-0.022, -0.025 and -0.013 Gm, master ratio record), since A carries 3.48 cells of it. A first step to 1.45 aimed the cutoff at Gm/C_eff rather than at w0 (Master oscillator, below). The static search still works with the resized cells: `make model` chose offsets of -1 at ss_cold and ff_hot (was -3 and -4) with gm_q at 1.45, and the master ratio bench chose offset -1 at all three corners with gm_q at 1.475.
- **Unequal node capacitance of the drawn core.** The extracted core had 5.08 pF at A against 4.96 pF at B at tt (`make model` before the resize), 2.4% apart, because the wiring of the drawn core loads A more than B. Equal schematic capacitances therefore leave Q 1.2% high and w0 below the Gm/C_eff that the master oscillates at. Fix: A's halves are sized on the extracted netlist, from 22.23 to 21.84 um, which gives 4.955 pF at A against 4.961 pF at B (scratch AC admittance of each node with the other held, on `signoff extract signoff/gmc_core.toml gmc_core`).

## Regulators and trim ladders

- **NMOS input pair.** An nfet pair had no tail headroom with 0.6 V inputs, since the lvt nfet needs 0.59 to 0.63 V of Vgs at 10 uA. Fix: a pfet lvt input pair.
- **Output swing of the first stage.** A pfet-input five-transistor stage tops out near 0.85 V, but the pass gate needs about 1.44 V at ff_hot with a light load. Fix: a current-mirror amplifier that swings close to both rails.
- **First-stage gain.** With plain mirrors the first stage gained about 46, because the lvt nfet output resistance is only 1 to 3.5 MOhm at 5 uA even at L = 2 to 8 um. Code 63 at 1.8 mA sat 17 mV low at tt. Fix: cascoded nfet mirrors on both sides and an L = 4 um pfet mirror, which leave 0.4 to 0.6 mV of input error.
- **Pass device leakage.** At L = 0.15 um the pass device leaked 3.6 uA at ff_hot with its gate at vdd. Fix: L = 0.18 um.
- **Code inverter leakage.** The trim inverters' pfets at L = 0.35 um leaked 0.36 uA each at ff_hot. Fix: L = 1 um.
- **Light-load margin.** With the ladder alone as load the margin was 51 to 54 degrees at 5 pF on the rail. Fix: a 30 uA minimum-load sink mirrored from the bias, off in power-down, and a 23 kOhm nulling resistor.
- **Feedforward capacitor across the ladder.** It evened out the unity-gain frequency over the codes, but start-up took 1.6 to 2.4 us because the rising rail coupled straight into the feedback node. Removed.
- **Unity-gain window.** The pass stage gains about 1 into the 12 mS filter load at 1.8 mA, and the feedback fraction differs 1.89 times between code 0 and code 63, so one Miller capacitor cannot hold both ends inside 2 to 4 MHz. With the amplifier of the entry on gate area below, the loop crosses at 1.7 to 2.5 MHz at code 63 and 5.1 to 8.1 MHz at code 0, with at least 63 degrees of margin. This is left as it is, since the margin is the figure that matters.
- **Ladder minimum segment.** At the budget's 120 kOhm the segment between codes 62 and 63 (0.30% of the total) needs 0.35 um of body, under the 0.5 um minimum. Fix: 180 kOhm, which gives it 1.1 um.
- **Top setpoint over mismatch.** Over 10 fixed-seed samples at tt and 1.71 V the cutoff rail at code 63 spread from 1.4605 to 1.5421 V (sigma 21.8 mV) and the Q rail with a sigma of 12.9 mV, so about a third of parts could not reach 1.5 V (design review, R26). Block runs of one regulator and its ladder over the same 10 seeds (scratch), each with the mismatch of one group of devices kept and the draws of the others scaled away through the kit's `mult`, put 15.4 mV of the output sigma on the 4/1 input pair, 16.5 mV on the 4/2 nfet mirrors, 5.4 mV on the pfet mirror, 0.7 mV on the cascodes and 1.3 mV on the ladder. Cause: the nfet mirrors sit in weak inversion with more gm than the input pair, so their offset reaches the input at about 1.7 times its own size, and the top code multiplies the input offset by 2.5.
- **Gate area against the light-load margin.** Every step of gate area in the amplifier cost phase margin at code 0, where the loop crosses highest (`ldo_loop` at tt on copies of the project). A 16/2 pair took the cutoff regulator from 86.8 to 67.0 degrees, 4/8 nfet mirrors to 64.1 and a 4/16 pfet mirror to 71.7, and the three together with 8/2 cascodes left 37.4 degrees (23.8 with a 32/2 pair). Cause: the pair's gate capacitance meets the ladder and the selection tree, about 50 kOhm, at fb, and long mirrors lower the poles at dfb and pmir. A nulling resistor of 11.5 to 46 kOhm instead of 23 kOhm gave 31 to 62 degrees, so it did not win the margin back. Fix: a 16/1 pair (four times the area, in weak inversion for more gm), nfet mirrors of 2/4 instead of 4/2 (the same area with less gm), 8/1 cascodes and the pfet mirror as it was. The block runs split the output sigma into 8.6, 5.0, 3.9, 0.9 and 1.3 mV, about 10.8 mV in all, and the margin at code 0 is 66.5 degrees at tt.
- **Top code.** At the old top of 1.509 V the rails would need a sigma of 2.4 mV, about 20 times this gate area, which the margin cannot give. The ladder now reaches 1.545 V in 63 steps of 11.83 mV from 0.80 V (11.27 mV before). The shortest segment keeps 1.1 um of body. The ftrim half-step and the threshold residue of the loop budget grow with the step, which takes its worst sum from 6.0 to about 6.2 %. Over 10 samples at tt and 1.71 V the cutoff rail at code 63 has a mean of 1.5429 V, a sigma of 10.5 mV and a 3-sigma low end of 1.5114 V, and the Q rail 1.5447 V, 6.4 mV and 1.5256 V (`signoff sim signoff/alk_gmc_baseband.toml ldo --corner tt --samples 10 -j 2 --at vdd=1.71 --out build/try/ldo_mc`). The corners at 1.71 V lie at most 2.1 mV below tt (ff_hot), so both rails keep at least 9 mV above 1.5 V at 3 sigma. Code 0 stays at 0.800 V with a sigma of 5.6 mV. The higher setpoint and its larger load raise the dropout at ff_hot from 77.7 to 88.2 mV.

## Trim search

- **Chosen codes not applied.** The first search picked ftrim from the -3 dB points of three neighbouring codes but left the last probed code on the pins, so the bench reported 21.4 MHz at a pair whose probe had given 19.7 MHz. Fix: the search ends with a probe of the chosen pair, which applies it and checks it for a right-half-plane pair.
- **Q step too coarse for the cutoff.** One offset step moves Q by about 6%, so stopping at the first code above the -3.01 dB ratio left Q anywhere between 0.707 and 0.75 and the -3 dB point up to 5.7% above w0. Fix: once the codes have settled, the search takes the pair of the neighbouring codes whose -3 dB point is nearest 20 MHz.
- **Result depends on the start.** From a start offset of +6 at tt the rounds kept moving and ended at ftrim 33 and offset -4, against ftrim 31 and offset -1 from -6 and 0 (doc/records/r1_start_offset.txt of the revision before). Cause: near the answer the two steps trade w0 against Q, and the pair that each rule leaves depends on the path. Fix: the last step descends over each pair and its eight neighbours on a cost of the cutoff error plus a quarter of the w0 error, both squared, so every start ends on the lowest pair of that cost.
- **Passband gain offset after the descent.** Aiming w0 at 20 MHz as well lowered the trimmed Q a little, and the gain at 1 MHz over mismatch went to -0.95 to 0.30 dB with a mean of -0.32 dB. Cause: the residual conductance at B that the trimmed Q leaves costs G_A g_B / Gm^2, about 3% of the DC gain. Fix: gm_in is 1.03 times the unit, which gives -0.69 to 0.56 dB.
- **Cutoff spread from the ftrim step.** With ftrim - 1, ftrim and ftrim + 1 at a held offset, the cutoff over mismatch was 19.45 to 20.87 MHz, because one ftrim step moves the cutoff about 4.4%. Fix: the last step moves the offset as well, which lands between the ftrim steps (19.50 to 20.39 MHz now).
- **Rounds that never settle.** At ss_cold, ff_hot and in 4 of 10 mismatch samples the two steps alternated between two pairs, and in one sample moved through three, so the search failed after three rounds. Cause: the offset also moves w0 by about half an ftrim step, since the residual conductance enters w0 and changes with the rail level. Fix: a round that repeats the round before last, or a third round that still moves, goes on to the last step from the pair of those rounds whose -3 dB point is nearest 20 MHz, so the result does not depend on where the search started.
- **Slow first bracket.** Interpolating from two probes at codes 16 and 44 needed ten more probes at ff_hot, where the code lies near 10. Fix: probe both ends of the range, which also proves that the target lies inside it, and interpolate within the bracket.
- **Two-point AC sweep.** `ac lin 2 1e6 20e6` returned one point in ngspice 45, so the 20 MHz point was missing. Fix: the probe sweeps 1 to 31 MHz in 0.25 MHz steps.
- **Probe count on the single-device core.** Unchanged, the search took 42 probes (2 min 20 s) at tt on the first single-device core, against 23 on the stack, because the rounds alternated and the later rounds and the descent simulated pairs that they had probed before. Stepping the offset up from a lower edge of -12 would add six probes to every round. Fix: the offset step starts from the pair at which ftrim was found and brackets the -3.01 dB crossing between two neighbouring codes, by interpolating the 20 MHz ratio or, while only one side is known, stepping at about 0.25 dB a code. The figures of every probed pair are kept in the constants plot, so no pair is simulated twice. The result is still the first code where the ratio rises through -3.01 dB, and on that core the search ended on the same pair after 20 probes. The present core takes 24, 23 and 25 probes at tt, ss_cold and ff_hot, and 12 to 40 (22 on average) over the 30 samples below.
- **Right-half-plane pair at the bottom of the range.** From a start offset of +6 the search stopped at its first probe, ftrim 0 and qtrim 6 at tt, which showed +174 degrees at 20 MHz. Cause: at a 0.80 V rail the cells are nearly idle, and with the cross-coupled inverters now 1.18 times the diodes, 67 mV more on vdd_q leaves the nodes with net negative conductance. Fix: a right-half-plane pair at the bottom of the range only marks the lower side of the bracket, as if its phase were -180 degrees. Any other probe that shows one still stops the search, and such a pair is never taken. From start offsets of -6 and +6 the search now ends on the same pair at tt, ss_cold and ff_hot (`ac` with `--at start_offset=-6` and `6` at each corner, on the schematic).
- **Offset window on the lossy side.** The stack's 10 samples at tt chose offsets of -5 to 0 against a lower edge at -6, and 30 samples chose -5 to +2 with 8 of them within two codes of that edge. More loss is always stable, so only the upper edge is bound by the stability at every corner. Fix: the lower edge is -12 and the upper edge stays at +6, and the cross-coupled inverters put the mean offset near the middle (Filter core). 30 fixed-seed samples at tt (`signoff sim signoff/alk_gmc_baseband.toml ac --corner tt --samples 30 -j 4 --schematic --out build/core/r13`) chose offsets from -8 to +1, with a mean of -3.4 and a sigma of 2.8 codes, so every sample lies at least 4 codes inside the lower edge and 5 inside the upper one. The nominal offsets are -4, -3 and -5 at tt, ss_cold and ff_hot. At the upper edge, +6 at each corner's ftrim, the 1 mV kick on node A has fallen to 1.9%, 4.7% and 0.4% of its peak 160 to 200 ns later at tt, ss_cold and ff_hot (design-review record r13_upper_edge). Those pairs are stable, but the slowest decay is at ss_cold, so the upper edge cannot move out.

## Sequencer

- **Sequence dropped after one step.** From a random synchroniser state of 10 the sequence advanced one step and fell back to power-down, which could give a one-cycle ready pulse. Cause: a plain two-flop chain passes through 01 from that state. Fix: the second flop holds once set and only pd clears it. The random-start test found it.
- **Unused states never drawn.** With consecutive seeds the low bits of successive `$random` draws were correlated, so the bias step was never drawn with the synchroniser released and a planted unused-count fault passed. Fix: the test uses the upper bits of each draw and 1000 starts, and also checks that an unused step or count is cleared in one cycle.
- **Unknown check in Icarus 13.** `$isunknown` on a concatenation returned 1 for known values. Fix: a reduction XOR compared with `1'bx`.
- **Twelve inverters on pd.** dfflibmap added one a flop and abc did not merge them. Fix: `opt` between dfflibmap and abc, 58 cells in all.
- **Silent vlnggen failure.** vlnggen exits 0 when Verilator fails. Fix: the Makefile removes the old library first and checks that the new one exists.
- **A shortened regulator step passed the settling check.** With the model's rails at ss_cold (about 0.58 us from `ldo_en` to 10 mV), a regulator step cut from 48 to 16 cycles still raises `ready` 560 ns after `ldo_en`. The output common mode is then 2.4 mV and the gain 0.08 dB from their settled values, inside 10 mV and 0.5 dB, so only the step table of the sequencer's bench failed. The planted logic fault is therefore a next-step slip that skips the regulator step, with which the settling check fails 71 times at ss_cold (up to 42.8 mV and 0.99 dB) and the step table 202 times at each corner.
- **OpenROAD crash in the slack script.** `sta::max_fanout_violation_count` and `check_setup` crashed with signal 11 unless `report_check_types` had run first. Fix: the script runs `report_check_types` first and does without `check_setup`.
- **Slow placement.** The flow's default NUM_CORES is every core, and on a loaded machine global placement of 92 instances took 32 s. Fix: NUM_CORES = 1, about 1 s.

## Tuner

The tuner (`rtl/gmc_tuner.sv`) sits beside the sequencer in the digital top `gmc_digital`. A rising edge of `cal`, taken through a two-flop synchroniser, starts one calibration when the sequencer is in its ready step, `loop_on` is high and no calibration runs. We chose an edge because a level left high would start a new calibration, with `ready` low for about 35 us, as soon as the last one ended, and a level raised before the ready step would start one later than it was asked for. The first threshold search holds `ftrim` at the start code, which is the last result once the tuner is calibrated and the pin code before that. Its first probe sits at the upper edge of the window (+6) with a wait of 22 cycles. The master's clamps open 0.10 to 0.23 us after `master_en` (Master oscillator), and wherever the master can oscillate at a useful rate it reaches the level within about 0.15 us more and the synchroniser passes it on within 0.04 us, so a start code where it does not fire is one where the master is stopped or slow, and the search moves to `ftrim` 32, where the master oscillates at every corner. The second threshold search starts at the first threshold and steps one code a probe, down while the master fires and up while it does not, so it reaches every code of the window and costs two probes when the threshold has not moved.

| Phase | Cycles at 50 MHz | Master | Leg |
|---|---|---|---|
| settle, before every probe | 25 | off | off |
| upper edge wait, first probe only | up to 22 | on | off |
| threshold wait, ends when mlevel is seen | up to 100 | on | off |
| frequency start, window, drain | 25, 64, 16 | on | held |
| read | 3 | off | off |
| release at the new codes | 25 | off | off |

The frequency search is a successive approximation from code 32 that keeps the code whose count lies nearest the target on the way, with a seventh probe at code 0 when every bit was dropped. Where the second threshold lies one code from the first, three more counts refine the result (below). Where it lies further away, a step search follows at the second threshold less 2. It counts the result first and then moves one code a count towards the target, until a count reaches the target or lies across it, and keeps the nearest code, a tie to the later. It stops after three counts (STEP_COUNTS) or at a code edge, so it costs at most 8 us. A local search is enough because the offset sets Q and leaves Gm/C alone, so the count at a code moves little with the threshold (3 counts at 55/53 at ss_cold, below, against about 4 a code), while the whole successive approximation again took 16 to 18.6 us. A step count at or past its bound counts as an unused state and sends the tuner to IDLE. The result is stored as the release starts, so `pd` during the release keeps it. The codes on the pins reach the outputs while the calibrated flag is clear, and `loop_on` low clears that flag at once.

| Figure | Value | Run |
|---|---|---|
| Starts from every pin code that end more than one step from the static start's codes, tt, ss_cold, ff_hot laws | 0, 0, 0 of 66 each | `signoff sim signoff/alk_gmc_baseband.toml logic --corner tt` |
| Longest calibration over those starts, tt, ss_cold, ff_hot laws (limit 40 us) | 31.28 (from 17/16), 37.22 (from 0/0), 38.82 us (from 2/1) | same |
| Starts with a step search, tt, ss_cold, ff_hot laws | 0, 0, 15 of 66 | same |
| Longest calibration of the nominal-law checks | 35.16 us | same |
| Counts of a 20 MHz master at six start delays | 102, 102, 103, 102, 102, 103 | same |
| CPU time of the whole logic bench (sequencer and tuner) | 138 s | same, `/usr/bin/time` |
| Cells of the digital top, sky130_fd_sc_hd (sequencer alone) | 829 (58) | `make logic` |
| MOSFETs of the gate netlist (sequencer alone) | 8719 (631) | same, counted from the cell subcircuits |
| Flops, of which in the master's clock domains | 121, 29 | same |
| Worst slack, slow and fast Liberty, 5% derate | 0.831 ns, 0.099 ns (both hold) | sign-off on a clean clone (`flow` bench) |
| Worst setup slack, slow and fast | 1.597 ns, 3.602 ns | same |
| Routing, DRC, antenna and electrical violations | 0 | same |

- **Counts lost from a slow master.** With a drain of 8 cycles between the window's end and the master's stop, a master at 9.4 MHz read 48 where its streams gave 49 edges in the window. Cause: the end of the window reaches a counter only after two edges of its own stream, 212 ns at that frequency, and the master had stopped before then. Fix: a drain of 16 cycles, so every count is exact above 6.25 MHz. Below that a count can only fall short, and it lies far under the lowest target of 86.
- **Master too fast at every code.** With laws that put every code above the target, the search ended on code 32 instead of 0. Cause: every count saturated at 124, all distances were equal, and the first probe was kept on the tie. Fix: a tie goes to the later probe, which is code 0 when every count saturates and code 63 when every count stays at zero.
- **Unknown qtrim at the start of a calibration.** The reset test saw `qtrim` unknown for an instant as `cal_busy` rose. Cause: the search bounds were loaded on the same edge, and their old contents were unknown. Fix: the search registers take their start values on every cycle while the tuner is idle, so only the output select changes as a calibration starts.
- **State machine recoded.** Yosys extracted the tuner's state machine and recoded it one-hot, which cost 4 flops and left the return of unused codes to IDLE to the tool. Fix: `fsm_encoding = "none"` on the state register, which keeps the 3-bit code and its unused value 7.
- **Search bounds outside the offset window.** Random bounds past +6 would keep a threshold probe, and the filter that shares its codes, beyond the stable edge. Fix: bounds outside -12 to +6, or a lower bound above the upper one, send every state to IDLE at the next edge. On a copy of the project without that rule, 10 of the 64 random tuner states of the testbench failed.
- **Clock root fanout.** The first routed digital top had one max fanout violation, the root buffer of `clk` driving all 16 leaf buffers against the limit of 10. Fix: `CTS_BUF_DISTANCE = 20`, which puts buffers on the branches of the tree.
- **Start code where the master cannot oscillate.** From an `ftrim` pin of 0 with the nominal laws, no threshold probe fired, the first threshold stayed at +6, and the second search, over three codes, reached only +5, so the result was ftrim 39 with an offset of +5 where the laws give -3 (design review, R29). Fix: the first probe sits at the upper edge with a short wait, now 22 cycles, and where it does not fire the search moves to `ftrim` 32. That costs 0.94 us instead of four full waits (R32). The laws of all three corners now end within one step of the static start's codes from every pin code (table above).
- **Upper-edge probe before the release.** With the comparators' storage sequence the master's clamps open 141, 223 and 97 ns after `master_en` at tt, ss_cold and ff_hot, and the upper-edge probe's wait of 10 cycles, 160 ns before the synchroniser, ended before the master could reach the level. No start fired there, and every calibration moved to `ftrim` 32, also from the static start, where the logic bench's nominal cases showed the first search at 32. The calibrations still ended within one step, but two of the first mismatch samples of `make tune` stopped, because the tuner's first threshold at 32 (+1) was not the one that the bench had found at the start code 38 (0). Fix: a wait of 22 cycles. The first search now runs at the start code wherever the master oscillates there, and the longest calibration from any start is 38.82 us (table above).
- **Slow master at a far start code.** At tt from `ftrim` 12 the master fired slowly at the first search's probes, which returned +3 where the answer's threshold is -1, and the second search over three codes around +3 could not reach it (R31). Fix: such a start code misses the upper edge's short wait and moves to 32, and the second search steps from the first threshold one code a probe until the master's answer changes, so it can reach the whole window. Where it ends more than one code from the first threshold, the counts are taken again at the second threshold less 2, now by the step search (above).
- **Second search widened by halves.** The first whole-window second search kept the three codes around the first threshold and continued with a binary search over the rest of the window where it ended on one side. At ss_cold from the pins 40/39 the first threshold is 0 and the second -2, and the binary search spent three full waits of 2.5 us on offsets far below. With the frequency search run again, the RTL run of the `tune` bench found no `ready` within its 50 us (`signoff sim signoff/alk_gmc_baseband.toml tune --corner ss_cold --samples 0 -j 1`, during this change). Fix: the second search steps one code a probe from the first threshold, which costs one full wait where the threshold moved down.
- **Calibration too long where the frequency search runs again.** With the laws of ss_cold the first threshold, found at a start code well below 55 where the master runs slowly, lies two codes above the second (0 against -2), so 43 of the 66 starts ran the frequency search twice, and the longest calibration was 47.24 us from 0/0. At ff_hot the threshold rises with falling `ftrim`, starts above about 50 gave -3 against -1, and the longest was 49.14 us from 51/50. Two frequency searches take 32 us of the 40 us. Fix: the step search from the result (above). The longest calibrations are now 39.00 us at ss_cold from 42/41 and 38.50 us at ff_hot from 51/50 (`sh bench/logic/logic.sh`). The margin of 1 us is less than one count (2.66 us), so a step search that needs its third count on transistors would pass 40 us. A first threshold search that starts at the pins' offset would save about 3 us more, by an estimate of the probe times from the same laws that was not run on the RTL.
- **Second threshold below the transistors' at ss_cold.** With the whole window open to the second search, the RTL against the ss_cold laws from 40/39 ends on 55/53 with threshold -2, after 45.70 us with the frequency search run twice. The laws put the residual at offset -2 and `ftrim` 55 at -0.0023 Gm, which reaches the level after about 1.5 us, but the master on transistors at 55/53 does not reach it within the 1.96 us wait, so the `tune` bench stops at its level check (`signoff sim signoff/alk_gmc_baseband.toml tune --corner ss_cold --samples 0 -j 1`). The old second search, held to the three codes around the first threshold (0), could only return -1, which hid the disagreement. Not mended. The threshold law is a tenth of a code off there, and a wait that ends this close to a crossing needs a law fitted at the answer's two offsets or a check that allows one code. At ff_hot the bench passed during this change (34.82 us), on an RTL whose second search had not yet become the walk, and tt has not been run again.
- **Verilator fault on a table of laws.** A localparam array of structs holding each corner's laws and name stopped Verilator 5.046 with an internal fault. Fix: a function returns each corner's laws.
- **Count above the threshold near the answer.** At ss_cold the master's threshold falls from offset 0 at `ftrim` 40 to about -2 at 55, so the counts, which sat at the first threshold less 2 at every code of the frequency search, lay above the threshold near the answer. There the swing grows with the leg off as well. At 55/53 it passed 0.5 V within the window, and the frequency rose with it from 19.59 MHz at 0.3 us to 20.46 MHz at 1.4 us, so the transistors counted 103 where the behavioural master, held near the level, counted 100 (`tune` bench at ss_cold, a run before this fix). Cause: one count offset for the whole search, taken at the start code. Fix: when the second threshold search ends on another offset than the first, the tuner counts its result and the codes either side again, OFFSET_BELOW under the second threshold, and keeps the nearest, a tie to the later. That costs three probes, 8 us, and only where the threshold moved. The tuner's testbench checks the refinement's probes and that it runs exactly when the two thresholds differ, and its longest calibration is now 35.12 us.
- **Run time of the flow.** The flow of the digital top took 316 s on one thread, against about 20 s for the sequencer alone. The router's pin access took 78 s in global routing and 79 s again inside the 164 s of detailed routing, and nearly all the rest of detailed routing went to its passes from 309 first violations down to none.
- **Size of the gate netlist.** The first digital top, before the refinement, had 659 cells and 7216 MOSFETs against 58 cells and 631 MOSFETs for the sequencer alone, and 45% of them are in the 108 flops. The whole macro's power and power-down benches simulate this netlist in transistors, and ngspice loads it far more slowly than its size suggests. Scratch decks with the kit's tt models, one thread, gave 7.9 s to read the sequencer's netlist, 16.3, 32.8 and 178 s to read the first 100, 200 and 400 cells of the digital top's, and no end within 900 s for the whole netlist. A run of the whole netlist to its operating point, reading included, had not ended after 1200 s. The reading time grows faster than the cell count, roughly as its square between 200 and 400 cells, so any bench that includes this netlist needs a measured budget before it lands. Not mended.

## Bias and control buffers

- **Floating start-up detector.** The first start-up sensed the reference with a pfet copy into a NOR node that had no pull-down while kicking. Coupling at the enable edge charged it to the NOR threshold, which gave 154 ns of settling at tt, and at longer latch lengths the reference never started. Fix: a node that is set in power-down and cleared by an nfet copy of the reference branch against a weak latched pfet, with the kick in series with an enable-gated nfet.
- **Slow mirror gate.** Mirror pfets at 4/2 settled in 95 to 100 ns because of the gate_p capacitance. Fix: 2/1, about 30 ns.
- **Start-up overshoot.** A kick device at L = 1 um gave 4.5 times the final output current. Fix: L = 2 um, about 3 times.
- **Crowbar in the buffers.** A 2/2 pfet-gate pull-up made the falling edge 3.2 ns at ff_hot. Fix: 6/2.
- **Buffer leakage.** Inner pfets at L = 1 um leaked 60 to 78 nA at ff_hot. Fix: L = 2 um.
- **Slow rise at ss_hot.** A 30/2 output pfet rose in 1.96 ns. Fix: 36/2 with a 12/0.5 nfet and a 6/0.5 pfet-gate pull-down, 1.72 ns.

## Layout

The core is drawn by `layout/gmc_core.tcl` from the kit's device generators. The four cells stand in signal order, each in its own substrate guard ring, with six ABBA rows (three nfet rows, two pfet rows in the vdd_f well, one in the vdd_q well). Four third-metal trunks per cell carry inp, inn, outp and outn, p nets left of the centre line and n nets right of it, and fourth-metal buses over the cells join them to the clamps and to the 2 x 2 capacitor block. The nfet rows put the p side inverter at the ends of each row and the pfet rows put the n side there, so every node reaches as many inner halves as outer ones.

- **Device widths doubled in LVS.** The first layout drew each device as two fingers of W/2, and netgen found every device at twice its width. Cause: each letter of an ABBA row is two fingers, so a device has four. Fix: fingers of W/4. The generator rounds each finger to 0.01 um, so a width that is not a multiple of 0.04 um is drawn slightly off (2.47 um gives fingers of 0.62 um, 0.4% wide). That is inside the 1% of LVS, but only just for fingers under 0.5 um.
- **No room for the drain straps.** At W/4 the diode nfet fingers were 0.90 um (unit) and 0.93 um (gm_in), under the 0.99 um that two second-metal drain straps over the diffusion need. Fix: the drain straps run under each row, between the diffusion and its tap rail, so any finger width down to the kit's minimum can be drawn.
- **N-well spacing (nwell.2a).** The vdd_q well stood 1.1 um from the vdd_f well. Cause: the pfet generator paints its own well 0.5 um beyond the diffusion on the gate-contact side. Fix: the script measures the generator's well and keeps 1.3 um from it.
- **Tap contact enclosure (licon.7).** The guard-ring corners and the ends of the tap rails enclosed their contacts by 0.115 um in both directions. Fix: 0.42 um wide taps, and contacts held 0.13 um from the ends.
- **vdd_f joined only through the well.** The rails of the balanced and diode pfet rows share one n-well, and their second-metal straps met nowhere else, so one of them reached vdd_f only through the well, which the sign-off flags as a hidden open. Fix: the two straps are joined in second metal at both ends of the row.
- **Capacitor row on a bus (capm.11, met3.2, met3.3d).** After the bus order became a_n, outn, outp, a_p, the upper row of capacitors stood 0.2 um from the a_p bus. Cause: the row was placed from the outp bus by name, which had been the top one. Fix: both rows are placed from the first and last bus of the list. On the buses the new order couples a_n to outn and a_p to outp (19 fF each), where the first order coupled a_p to both outputs.

The drawn core is 6204 um2 and its extraction carries 763 fF of wiring capacitance (`signoff run signoff/gmc_core.toml`). On the first drawn core, of the L = 1 um sizes, it split into 126 fF between the sides of A and 107 fF at B, and about 80 fF a side at A and 37 fF a side at B to the rails. About 40 fF of the side-to-side figure at each capacitor half is fourth metal over the bottom plate inside the capacitor, which Magic's extraction counts although the top plate lies between them (one 21.3 um half extracted alone shows 40.5 fF beside the device), so the extracted core is slightly pessimistic. The core alone at its bench rails gives 23.4 MHz on the schematic and 20.0 MHz extracted (`signoff sim signoff/gmc_core.toml core_ac --corner tt`, with and without `--schematic`). In the macro the drawn core trims to ftrim 39 and offset -3 at tt (20.06 MHz, +0.18 dB at 1 MHz) against ftrim 36 and offset -4 on the schematic (19.85 MHz, -0.05 dB), and to ftrim 55 at ss_cold against 51, which leaves 8 codes of range (`signoff sim signoff/alk_gmc_baseband.toml ac --corner C`, with and without `--schematic`).

## Model

- **Cutoff error from width-ratio scaling.** Scaling gm_in and gm_q from the unit cell by their width ratios, with one capacitance a node, left the model's cutoff 0.27%, 1.54% and 1.71% from the transistors' at tt, ss_cold and ff_hot. Cause: the drawn gm_q is 1.9% stronger than its width ratio at ss_cold, and the extracted core has transfer capacitances between the nodes (+38 fF from B to A, -18 fF from A to B, -47 fF from the input to A) from gate-drain capacitance and the cells' excess phase. Fix: gm_in is measured from the input, gm_q from the loss at A less the residual conductance, and the model carries a 2 x 2 capacitance matrix with the input feedthrough. The errors are now 0.07%, 0.51% and 0.16% (`make model`, doc/records/model.txt). The width ratios are printed beside the measured ones.
- **Node common mode that never settled.** Against a 1 mV band the node common mode took about 1.2 us to settle after the clamps opened. Cause: the two tones ripple the rails, vcm and the node common mode by about 1 mV at their 1 MHz beat. Fix: the common mode is taken against vcm and compared with itself one beat later, which gives about 7 ns.
- **Interleaved log lines.** ngspice notes on stderr ("Starting dynamic gmin stepping") landed inside the echoed figures when both streams went to one file. Fix: stdout and stderr go to separate files. The echo tag `trim` also matched the search's own `trim probe:` lines, so the tags are now `macro_` and `core_`.
- **IM3 of the model.** The model's IM3 at 200 mVpp a tone is -59.1, -58.8 and -70.9 dBc at tt, ss_cold and ff_hot against -54.6, -52.1 and -49.1 dBc on the transistors (`make model`), and the sweeps show the same 4 to 5.5 dB at tt from 100 to 400 mVpp (`make sweeps`). Cause: the model's only nonlinearity is the input cubic term of each cell, fitted from a DC sweep of the unit cell, and at ff_hot that term is nearly zero (a3 = -0.09 /V^2 against -0.35 /V^2 at tt), so other terms of the transistors set IM3 there. Not mended yet. The model's dynamic range (72 to 75 dB) is therefore an upper bound, and the item stands in `signoff/pending`.

## Benches

- **Run time of the long transients.** With the extracted core the sign-off took 24 min of the 30 on 8 cores, and the `wakeup` and `function` transients, which start last, ran 336 to 554 s each. Cause: their 0.1 ns print step also caps the time step, about 2000 points a period of 5 MHz. Fix: 0.2 ns. At tt `function` gave 19.215 dB of selectivity against 19.210, and at ss_cold `wakeup` gave 0.00911 mV and 0.00143 dB against 0.00912 mV and 0.00143 dB, in 212 s and 225 s against 400 s and 470 s in the CI run (`signoff sim` of each bench with the deck's step changed, one run alone).
- **Regulator sweep.** The supply sweep of `ldo` took half of that bench's time. Fix: 10 mV steps, since the dropout point is interpolated between steps. At tt the dropout moved from 34.763 to 34.778 mV and the bench from 342 s to 191 s for both of its runs.
- **Kit cells in transistors.** The digital top's gate netlist of that time (659 cells, 7216 MOSFETs) alone took 9.5 CPU minutes for 0.6 us with the clock running, and 6.3 min for 3 us in power-down at a 2 ns step (scratch decks with the kit's tt models, one thread). Each transistor of the kit's cells expands the whole set of binned model cards of its device, so a run that holds the netlist takes about 45 s to read it and 4.5 to 5 GB of memory. With the search's AC probes on the same netlist the `power` bench had not finished after 21 minutes and held 9.1 GB. Fix: `power` became a command bench with two decks, the analog top woken up to its ready step with the digital top in d_cosim, and the digital top's kit cells alone in transistors over ten clock periods while the sequencer counts its first steps, which switches more flops than the ready step. The sum is the row's figure: 1.41 mW at tt, 1.34 mW analog and 0.071 mW digital, in 5 min 22 s and 4.5 GB (`signoff sim signoff/alk_gmc_baseband.toml power --corner tt`).
- **Power-down transient.** The 2 ns step of `pdcurrent` gave 5000 points of a circuit that is static once the supply is up. Fix: 20 ns. On the sequencer's netlist it gave 0.22172 uA at ff_hot in both runs and 0.0015494 against 0.0015507 uA at ss_cold (`signoff sim signoff/alk_gmc_baseband.toml pdcurrent --corner ff_hot,ss_cold`, step changed on a copy). With the digital top's netlist the bench takes 3 min 54 s at ff_hot and gives 0.308 uA.
- **Memory of the gate-level runs.** With the tuner's refinement the gate netlist has 740 cells and 7920 MOSFETs, and each `pdcurrent` run held 5.3 GB and the `power` bench's digital deck 4.9 GB. In a CI run on a clean clone with eight simulations at a time, the three `pdcurrent` corners ran beside the three `wakeup` corners (1.1 to 1.5 GB each) and twotone samples, and the kernel ended the ss_cold run (ngspice exit code -9) as the digital deck of `power` grew, so that row had no figure. About 2.3 GB of the machine's 23.5 GB were held by paused runs outside CI then, but without them the sum still reaches about 25 GB. Cause: each kit transistor expands its device's binned model cards, about 0.67 MB a transistor, and sign-off starts the runs in the order of the rows, which puts the power-down corners and the power bench together. Fix: `.ci/run` runs six simulations at a time. The next CI run peaked at 20.1 GB with the three `pdcurrent` corners and the three `wakeup` corners together, 4.0 GB left. A larger digital top needs a leaner netlist of its cells.

- **CI over its time.** A CI run on a clean clone took 255.8 CPU minutes and 53 minutes on 8 cores, so a machine with two cores could not finish it within the 120 minutes a run may take. The two-tone bench took 61 CPU minutes over 13 runs, `ac` 27 over 13, `wakeup` 20.5 over 3, `model` 19.4 over 3 and `pdcurrent` 18 over 3. Causes: every operating point of the whole macro falls back to dynamic gmin stepping (direct Newton did not converge in 2000 iterations either) and took 3.3 s with the default sparse solver, the transients stepped at 0.1 or 0.2 ns, and `pdcurrent` held the digital top's kit cells in the same deck as the analog top for 10 us. Fixes, each checked at the same corner against the slower bench on this revision (`signoff sim` of one bench at one corner, one run alone or beside one other):
  - KLU in every deck but `noise`, where it breaks `.noise`. One operating point at tt takes 1.2 s against 3.3 s, and the search of `ac` at tt 28.9 s against 39.9 s, with the same probes, codes and figures (cutoff 20.26007 MHz, gain 0.25777 dB).
  - The kick of `ac` at 0.5 ns: peak 0.83221 against 0.83206 mV, decay ratio 8.58e-7 against 8.59e-7. With KLU the bench takes 57 s against 70 s at tt.
  - The two-tone transient at 1 ns: IM3 -55.055 against -55.054 dBc at tt (0.1 ns), -48.332 against -48.3 dBc at ff_hot and -51.118 against -51.1 dBc at ff, 0 C (the last CI run at 0.1 ns). A run takes 55 s against 194 s at 0.1 ns with KLU and about 280 s before.
  - `wakeup` and `function` at 0.5 ns: at tt 1.5655 us, 0.00117 mV and 0.00012 dB against 1.57 us, 0.0012 mV and 0.0001 dB, and a selectivity of 18.99 against 18.95 dB, in 164 s and 140 s.
  - `pdcurrent` sums the analog top with the digital top in d_cosim (10 us at 20 ns) and the digital top's kit cells alone (3 us at 20 ns), as `power` does. At ff_hot it gives 0.316 uA (0.242 analog, 0.074 digital) against 0.308 to 0.31 uA from the one deck, in 83 s against about 6 minutes. The parts differ from the one deck in the window of the digital part only.
  - The model bench's wake-up at 0.5 ns with KLU: at tt every figure of `doc/records/model.txt` within its last digit (cutoff error 0.11 %, dynamic range 72.8 dB, transistor IM3 -55.0 dBc, rails settled in 349.8 and 321.3 ns against 351 and 322 ns), in 268 s against 639 s for the macro's runs alone.
  - `power` with KLU: 1.4368 mW (1.3591 analog, 0.0777 digital) against 1.44 mW, in 245 s against 322 s.
- **Regulator operating points.** `ldo` took 165 s a run at tt and 190 s at ss_cold, and `ldo_loop` 55 s at tt, which made 10 mismatch samples of `ldo` about 30 CPU minutes. Every op of the macro fell back to gmin stepping, about 700 iterations and 2.5 s each, and the supply sweep of `ldo` did so at every one of its 60 points, even from the point before and with 500 iterations allowed. Block runs of one regulator with an ideal divider do the same with a pfet_01v8 or a pfet_01v8_lvt pass device, and the cause is not found. Fix: a `.nodeset` of the bias and amplifier nodes from the tt operating point, one op a supply step in place of the dc sweep, and in `ldo_loop` one op a load, with the replica's tail and drain copied from the amplifier through a low-pass rather than set by two more ops a rail. The supply falls in 40 mV steps and the 10 mV steps are filled in only where each rail crosses its 1 % point, so the dropout is that of a 10 mV sweep. Old and new decks on the same netlists (the design before the entry on gate area, `signoff sim signoff/alk_gmc_baseband.toml ldo --corner C --samples 0 -j 1` and likewise `ldo_loop`, CPU from `/usr/bin/time` over the corner's runs):

  | Figure | tt, old deck | tt, new deck | ss_cold, old | ss_cold, new | ff_hot, old | ff_hot, new |
  |---|---|---|---|---|---|---|
  | Cutoff rail at code 0 / 63 from 1.71 V (V) | 0.8008 / 1.5092 | 0.8008 / 1.5092 | 0.8004 / 1.5097 | 0.8004 / 1.5097 | 0.8032 / 1.5078 | 0.8032 / 1.5078 |
  | Q rail at code 0 / 63 from 1.71 V (V) | 0.8008 / 1.5098 | 0.8008 / 1.5098 | 0.8004 / 1.5101 | 0.8004 / 1.5101 | 0.8046 / 1.5094 | 0.8046 / 1.5094 |
  | Dropout, cutoff / Q (mV) | 48.704 / 21.604 | 48.705 / 21.610 | 28.285 / 12.740 | 28.289 / 12.745 | 77.695 / 34.441 | 77.683 / 34.436 |
  | Phase margin, cutoff / Q (deg) | 86.764 / 86.900 | 86.766 / 86.900 | 84.425 / 88.745 | 84.425 / 88.745 | 85.480 / 85.342 | 85.479 / 85.342 |
  | `ldo` CPU a run (s) | 165 | 37 | 190 | 36 | 86 | 13 |
  | `ldo_loop` CPU a run (s) | 54.5 | 9.8 | 38.4 | 29.9 | 32.8 | 15.1 |

  The dropout moves by up to 0.012 mV, because an op converges only to within reltol and the value at 1.89 V that sets the 1 % level moves with the path. The `.nodeset` values belong to the present amplifier, which converges more often, so on the present design `ldo` takes 13.5, 32.2 and 11.6 s a run at tt, ss_cold and ff_hot, 22.8 s a mismatch sample at tt, and `ldo_loop` 9.8, 24.4 and 14.6 s. The guess lets most ops converge directly at tt and ff_hot, but at ss_cold every op and on most mismatch samples about three ops in four still gmin-step, which is why those runs cost more. The values need updating when the amplifier's sizes change. A node that no longer exists only draws a warning.

- **CI within its budget.** With the fixes above and this revision's new rows (10 samples of `ldo`, `master_cmp` at three corners and over 10 samples, the tuner's starts from every pin code) `.ci/run` on a clean clone with an empty HOME took 28 min 36 s on 8 cores and 144.5 CPU minutes (`/usr/bin/time -v`: 8460.3 s user and 209.1 s system), against 35 minutes and 180 CPU minutes, and ended in SIGNOFF PASS for both configurations. The two calibrations on transistors of `make tune` at ss_cold and ff_hot ran beside it throughout, on two of the eight cores. The run before, on the same design, took 30 min 46 s and 158.1 CPU minutes with up to three other simulations beside it for its first 12 minutes. At the same CPU time a machine with 2 cores needs at least 73 minutes. The CPU minutes a bench, from the sampler of `.ci/run` over each run's folder (140.8 of the 144.5 minutes; the rest is the build, which runs before the sampler starts, and processes shorter than its one-second period):

  | Bench | Runs | CPU (min) | Last run before the fixes (min) |
  |---|---|---|---|
  | tune | 3 | 21.1 | |
  | twotone | 3 corners, 10 samples, ff at 0 C | 20.2 | 65 over 14 runs |
  | ac | 3 corners, 10 samples | 16.7 | 27 over 13 |
  | model | 3 | 16.0 | 19.4 |
  | wakeup | 3 | 10.4 | 20.5 |
  | ldo | 3 corners, 10 samples | 9.3 | 18 over 6, without the samples |
  | function | 3 and the typical row | 9.1 | |
  | pdcurrent | 3 | 7.1 | 18 |
  | outside any run folder (signoff itself, the tests and the rest of what ran in the clone's own folder) | | 6.2 | |
  | power | 1 | 4.9 | |
  | master_cmp | 3 corners, 10 samples | 4.6 | new |
  | noise | 3 | 3.2 | |
  | five planted faults and their copies' builds | | 8.2 | |
  | logic | 1 | 1.6 | |
  | ldo_loop | 3 | 1.2 | |
  | bias_startup | 3 | 0.9 | |
  | gmc_core (DRC, LVS, extraction, core_ac, its fault) | | under 0.1 | |

  The reserve is 35.5 CPU minutes to 180, and 55.5 to the 200 allowed once the regulators, ladders and master are drawn. Their extracted netlists enter every run of the whole macro: the trim ladders' 530 small MOSFETs already take about three quarters of a release's time in `tune` (Tuning loop), so the drawn ladders need a reduced extraction or a lumped view in the benches that only load them.

## Master oscillator

`gmc_master` is the two-integrator loop of two `gmc_nauta_unit` cells with no damping cell, on pfet switches from `vdd_f` and `vdd_q`. A small cross-coupled leg on each node adds about -0.065 Gm while `master_leg` is high and the leg latch is clear. Its capacitor halves (24.21 um at A, 24.29 um at B) give both nodes 5.06 pF at the tt rails, 1.8 % above the filter's, read from the AC admittance of each node with the others held (`master_cap`). Figures below come from scratch runs of the comparator or the master alone on ideal rails, unless they name a bench.

The comparators store their offsets. `gmc_master_sense` holds the three comparators, their res_high_po reference and the storage sequence, which five delay cells time from the rise of `master_en` with copies of the reference current. Each comparator is three gain stages, each a pfet pair on diode and cross-coupled loads with a gain near 3.5, and a mirror output. Every stage takes its input through MIM capacitors (297 fF from the master's nodes, 35 fF between stages) and is closed in unity feedback while its reset is high, which biases it at its own output common mode and stores its offset. The resets open in signal order, so each stage's offset and its switches' charge are stored by the next stage. What is left is the third stage's share divided by the gain of the first two. The master's clamps hold both node pairs at vcm from `master_en` until the release, where the kick lines switch, and the outputs and the hysteresis (about 2 mV) are switched in 20 ns later. Since the first stage's gates sit behind capacitors, the comparators do not see the nodes' common mode, which runs from 0.40 V at ff_hot to 0.75 V at ss_cold.

| Step, time after `master_en` rises (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| first, second and third resets open | 87, 105, 123 | 135, 164, 193 | 59, 72, 84 |
| release: clamps open, kick and level step | 141 | 223 | 97 |
| outputs live | 161 | 253 | 111 |

The times come from scratch runs of the `master_cmp` deck at each corner. At tt the nodes settle from ground to within 0.05 mV of each other about 80 ns after `master_en` (scratch release of the master on ideal rails), before the third reset opens, and the release at ss_cold still leaves 0.28 us before the count window opens.

The level comparator is the same circuit. A 4.7 fF capacitor from `kick_p` to its first stage's negative gate raises its trip point at the release by vdd times its ratio to the 297 fF input capacitor, 28 mV. The kick and the level are both charge steps from vdd, so their ratio is a ratio of capacitors. On a 20 MHz burst the level fires 8 to 16 mV above that reference, over the comparator's delay.

`mlevel` sets the leg latch, which takes the leg off at once, and `master_leg` low clears it. The tuner still catches `mlevel`, takes `master_leg` low after its synchroniser and raises it 8 cycles later, which arms the leg again. The held swing therefore ends within one cycle's growth of the level, at most 1.35 times it.

The `master_cmp` bench drives the comparators through 200 Ohm a side with the nodes grounded until `master_en` rises, as the master does. A ramp of 20 mV/us each way gives the trip points, and a 20 MHz burst rising from 10 to 70 mV over 1.6 us gives the level, each at node common modes of 0.40 and 0.75 V. A trip point of either comparator must lie within 6.5 mV of zero. That is a third of the 22.5 mV that the held swing keeps at ff_hot with the level at its 3-sigma low end, less about 1 mV for the offset of the master's own cells, which moves the oscillation's centre away from the stored zero. The level must lie between 23 mV (1.5 times the largest kick, 15.3 mV) and 50 mV, so that the held swing's top, at most 1.35 times the level, stays below 70 mV. At 70 mV the swing moves the free master's frequency by 0.071, 0.065 and -0.011 % at tt, ss_cold and ff_hot (`master_swing` on ideal rails at the threshold codes of the 16/1 ladders, `bash scripts/master_ratio.sh`, doc/records/master_ratio.txt).

| Figure (mV) | tt | ss_cold | ff_hot | tt, 10 samples, mean - 3 sigma to mean + 3 sigma |
|---|---|---|---|---|
| A rising / falling trip | 1.98 / -0.51 | 1.66 / -0.65 | 2.86 / -0.25 | 0.09 to 3.71 / -2.45 to 0.93 |
| B rising / falling trip | 1.98 / -0.51 | 1.66 / -0.65 | 2.86 / -0.25 | -0.58 to 4.41 / -2.61 to 1.37 |
| level on the burst, lower / higher common-mode end | 38.28 / 38.29 | 43.87 / 43.87 | 36.42 / 36.43 | 36.14 to 41.55 |

The corners come from `signoff sim signoff/alk_gmc_baseband.toml master_cmp --corner tt,ss_cold,ff_hot --samples 0 -j 1`, 67 CPU s for the three runs, and the samples from the same command at `--corner tt --samples 10`, 268 CPU s for eleven runs, each beside one other simulation.

Outside CI the bench ran once at the six crossings. The trip points lie between -0.66 and +2.85 mV, and the level between 32.7 mV (tt, res and cap low) and 45.7 mV (ss at 85 C, res and cap high). The level follows the MIM corner, by about 15 % each way at tt, because the step capacitor is small and its edges weigh more than the input capacitor's (`signoff sim doc/records/master.toml master_cmp --corner ss_cold_typ,ss_hot,ff_hot_1v71,ff_cold,tt_rc_high,tt_rc_low --samples 0 -j 2`, 129 CPU s for the six runs).

- **Nodes held at vcm while off.** With the cells cut off their rails and both nodes clamped to vcm, the macro's vcm fell from 0.645 to 0.571 V at tt, and the trimmed codes of the filter moved. Cause: the unpowered cells' nfets still conduct from nodes at vcm to vss, so the clamps fed them from vcm. Fix: nfets ground all four node sides while `master_en` is low, and the vcm clamps close only for the few ns between the rails coming on and the release. The nodes then settle to the cells' own common mode, and the kick follows the clamps. The kick is 13.6 mV at tt.
- **Latch loads in the comparator.** The first comparator had diode loads with cross-coupled devices at 1.2 times their width and a current-mirror output. It switched at +7.7 and -7.5 mV on a slow ramp at tt, and at +23 and +15 mV with the nodes at 0.40 V at ff_hot. Cause: the latch sets the hysteresis, and the output inverter switches far below the mirror's balance point (1.57 V at ff_hot), so a small imbalance does not move it. A second try with a mirror-loaded first stage and a common-source second stage gave edges 10 to 17 ns late and none below 40 mV of swing at 20 MHz, because the first stage's output swung to 0.88 V and slewed back through the gate of the second stage at a fraction of a uA. Fix: two linear stages with diode loads and cross-coupled devices at 0.75 of their width, then the mirror output, with the hysteresis from a 2 % copy of the diode current that the output switches in.
- **Input pair in triode at ff_hot.** With the input pfets' wells at their sources and the nodes at 0.40 V, the tail sat at 0.63 V against loads at 0.49 V, and at 20 mV of swing the rising edges came 12.8 ns and the falling edges 7.4 ns after the crossings. Fix: the input pfets' wells are at vdd. Their body effect lifts the tail by about 0.2 V at low input and fades near 0.75 V, where the tail needs the headroom. At 20 and 40 mV of swing the delays now lie within 0.9 ns of each other at tt, ss_cold and ff_hot (nodes at 0.40 V there), and the rising and falling edges within 0.7 ns.
- **Level of mlevel.** A first pair of 1.5 to 1 fired at 20 to 30 mV of a 20 MHz swing, 1.75 to 1 at 35 to 45 mV and 2 to 1 at 45 to 55 mV, over tt, ss_cold and ff_hot (two nodes at 0.40 V at ff_hot). The level is set by the pair's moderate inversion as much as by its ratio, so it moves fast with it. Fix: 1.8 to 1.
- **Leakage while off.** lvt pfets with the gate at the source and 1.89 V across them leak 400, 64, 5.7 and 1.1 nA/um at L = 0.35, 0.5, 1 and 2 um at ff_hot. Every pfet that is off while the master is off either has its gate above its source (the supply switches, whose gates go to vdd while their sources sit at `vdd_f` or `vdd_q`) or has L = 1 or 2 um, and each comparator's foot cuts its paths to vss.
- **Switch on vdd_q.** At 250 um the vdd_q switch dropped 2.06 mV at ff_hot with the leg on (59 uA), against 2 mV (`master_ratio`). Fix: 350 um, 1.47 mV. The vdd_f switch (1000 um) drops 1.51 mV there.
- **Master against the drawn filter.** With the unit cell written as single devices, the master counted 113, 113 and 107 at tt, ss_cold and ff_hot, and its frequency came out 7.6, 9.6 and 5.3 % above the filter's w0 at the threshold code (`scripts/master_ratio.sh` on the revision before). The capacitances agreed within 0.1 %, but the master's cells gave 683.7 uS at the tt rails against 642.2 uS for the filter's (`master_cap`). Cause: the layout draws each device as four fingers of W/4, and the kit's binned models give four nfet fingers of 1.5 um 13 % less transconductance than one nfet of 6 um. The extracted filter has the fingers and the master's schematic had the single devices. Fix: nf=4 on every device of the cells and of the vcm replica, which makes ngspice bin by finger as the extraction does and still passes LVS. The master's cells now give 637.3 uS against the filter's 640 uS (the switch drop).
- **Residual at the threshold code.** With fingered cells and capacitors equal to the filter's, the master ran 1.8, 1.7 and 1.9 % above the filter's w0 at the threshold code at tt, ss_cold and ff_hot, against 1 %. Cause: the threshold code leaves g_r at -0.022, -0.025 and -0.013 Gm, and the filter's w0 falls with it by the factor sqrt(1 + (G_q + g_A) g_B / Gm^2), while the master, with the same conductance at both nodes, stays at Gm/C. Fix: the master's capacitors are 1.8 % above the filter's node capacitance (halves of 24.23 and 24.3 um, 5.06 pF a node against 4.97 pF), and gm_q is 1.475 times the unit, so that Q is 0.707 at that residual and the cutoff lies at w0. The ratio is now 1.0013, 0.9998 and 1.0020, and the master against the cutoff at the same codes 0.990, 1.003 and 0.987 (`bash scripts/master_ratio.sh`, doc/records/master_ratio.txt).
- **Held swing.** The swing in the count window runs from 30 to 53, 29 to 47 and 36 to 63 mV at tt, ss_cold and ff_hot, above the 20 to 40 mV aimed at. mlevel fires near 40 mV, and the leg at about -0.065 Gm keeps the swing growing for the two to three cycles that the tuner's synchroniser takes. The frequency at that swing lies within 0.3 % of the leg-off threshold probes at 8 to 17 mV, which step at 1 ns against 0.5 ns for the count. The code below the threshold leaves -0.0013 and -0.0018 Gm at tt and ss_cold, so the count must stay at threshold - 2, where the swing decays with the leg off.
- **Cost of a release.** One release of 2.5 us at the ss_cold count codes, with the leg rule in XSPICE and a 0.5 ns step, takes 2.2 CPU minutes on the regulators and ladders alone and 3.2 with the filter core (`master_release` and `master_release_core`). The master alone on ideal rails ran 0.6 us in 3.7 s against 49 s on its regulators and ladders, so those blocks set the cost, and the XSPICE rule adds about 30 %. The whole ratio bench takes 7 to 11 CPU minutes a corner, most of it in two or three 2 us threshold probes.

- **Offsets of the first comparators.** The first comparators had first pairs of 4/0.35 um and no storage. Twenty samples of one alone at tt gave trip points with a sigma of 13.9 mV (-27.7 to +26.1 mV) and 4.8 mV of hysteresis, against a held swing of 21 to 67 mV, and two samples of the loop's record dropped edges. The level comparator, set by a width ratio of 7.2 to 4, had a DC trip with a sigma of 12.6 mV and a low end of 2.2 mV, below the kick. On a 20 MHz swing it fired 9 to 19 mV above its DC trip, and the leg stayed on for the tuner's synchroniser, so the held swing reached 47 to 67 mV (design review, R27, R28 and R34). Fix: the stored comparators, the level as a charge step and the leg latch above.
- **One reference for every reset.** The first stored comparator held each stage's inputs at a shared diode reference, vr, while its reset was high. vr carried about 2.6 pF of storage capacitors and was still near 0.04 V when the first resets opened 90 ns after `master_en`, so the stages were stored far from their operating points and neither comparator switched on the ramps (scratch `master_cmp` at tt). At 10 uA vr still reached only 0.18 V by then, limited by slew. Fix: each stage is closed in unity feedback, so it biases itself at its own output common mode from its own current and no shared reference is needed.
- **Two stored stages.** With two stored stages and the mirror output on the second, the trip points at tt were +2.98 and +0.31 mV, an offset of 1.6 mV (1.1 and 2.6 mV at ss_cold and ff_hot), and 10 samples gave a sigma of 1.1 mV on A and 2.0 mV on B. At 3 sigma that reaches about 7.4 mV against 6.5 mV. Cause: the mirror output switches at its inverter's threshold, some 15 mV of stage output away from balance, and that and the second stage's offset were divided by the first stage's gain alone. Fix: a third stored stage. The offsets are now 0.5 to 1.3 mV at the corners and the sigma 0.55 to 0.83 mV.
- **Level above its reference on the burst.** With a 6.3 fF step capacitor, 38 mV of reference, the level fired on the burst at 49.4 mV at tt and 55.0 mV at ss_cold, because the three stages and the output delay the comparator by about 10 ns near the swing's peak. Fix: 4.7 fF, 28 mV, which fires at 36.4 to 43.9 mV over the corners.
- **Leakage of the storage sequence.** The first storage sequence drew 427 nA at ff_hot with `master_en` low, against 17.6 nA of the first cut (scratch, the master alone on the ff_hot rails). Cause: the inverter that drives live had a pfet of L = 0.35 um that is off with its drain low. Fix: L = 2 um there, on the pull-up of settle and on the comparators' `high` pfets, 15.9 nA.
- **Leg latch at an operating point.** `master_cap` read the node conductance with the leg on as +3.18 uS instead of -38.4 uS, because the latch is bistable at an operating point and came up tripped. Fix: a nodeset clears it, as the tuner leaves it.
- **Ramp of the comparator bench.** The first ramp of `master_cmp` peaked at 0.7 us while the falling trip was sought from 1.1 us, so the 3 of 10 samples whose falling trip lies above zero gave no figure. Fix: the ramp peaks at 1.1 us.
- **Held swing with the latch.** On the stored comparators and the latch, the swing in the count window runs from 28.4 to 48.8, 28.9 to 53.0 and 24.3 to 43.6 mV at tt, ss_cold and ff_hot, against 30 to 53, 29 to 47 and 36 to 63 mV before, and on the 16/1 ladders at the codes 38/37, 53/52 and 19/18 from 26.0 to 45.2, 27.5 to 52.0 and 23.4 to 45.0 mV. The top now ends within a cycle of the level, and the bottom is lower because the leg stays off through the tuner's synchroniser as well as its 8 cycles. The master counts 103, 100 and 101 as before, its frequency lies 0.10, -0.04 and 0.22 % from the filter's w0 at the same codes, and it draws 15.9 nA from vdd at ff_hot while off, against 17.6 nA (`bash scripts/master_ratio.sh` on the old ladders, 16.1, 16.7 and 14.5 CPU minutes a corner against 11.9 to 12.2 before). On the 16/1 ladders it counts 102, 103 and 101, lies 0.02, -0.06 and 0.13 % from w0, and draws 15.9 nA at ff_hot while off (doc/records/master_ratio.txt, 13.3, 12.8 and 15.0 CPU minutes a corner). The rising edges of the clocks come 0.9 to 1.3 ns after the falling ones, from the L = 2 um pfet of `high`, which skews them by about a tenth of their spacing, as an offset of 3 mV would at that swing.

## Tuning loop

The `tune` bench (`bench/tune.py`) checks the loop at one corner in three parts, all through the sign-off netlist. Releases of the master on the macro's own rails (`bench/tune_master.sp`: the whole analog top, the codes on its pins, a bench-side copy of the tuner's leg rule in `bench/master_rule.sp`) give the laws of the behavioural master, which are written to `gmc_master_laws.svh` in the run folder. `gmc_digital` then calibrates once in Verilator against `gmc_master_model` with those laws (`bench/tune_tb.sv`), from `pd` falling through `cal` to `ready`, with `fadj` and `qadj` at 0. Last, the loop's codes go back to transistors: the master at the loop's threshold must reach the level within the tuner's wait and one code below must not, one count at the loop's `ftrim` and count offset is compared with the model's count at the same codes, and an AC of the whole macro at the loop's codes (`bench/tune_ac.sp`, the measurement of the `ac` bench) gives the cutoff and the gain at 1 MHz. A poor fit, an RTL run that does not end and a check that disagrees each stop the bench with a message and no figure.

The pins hold 38/37 before the calibration at every corner. A chip carries the static codes of its trim at 27 C, and 38/37 is what the bench search finds on the nominal part at tt (`signoff sim signoff/alk_gmc_baseband.toml ac --corner tt`, 20.11 MHz). From there ss_cold and ff_hot must move 15 and 19 codes, about what 85 K of temperature asks of a part. The tuner's timing and target are read from the localparams of `rtl/gmc_tuner.sv`. Every release steps at 1 ns.

The releases are chosen by the bench as it goes:

- Threshold at the start code. Leg off, one release at the pins' offset and more at neighbouring offsets until the residual changes sign. The residual is g_r/Gm = -rate/(2 pi f), from the half-cycle peaks of node A between 0.2 and 0.5 us after the release.
- Frequency. Leg held, at the first threshold that the tuner will find at the start code less 2, which is the offset of every count. One release at the start code, one 8 codes towards the target, one at the secant of both, then the code nearest the target on the law of those three, and its neighbour where that code was probed already. The frequency comes from the zero crossings of both nodes from 0.35 us over at least five periods, and a quadratic in `ftrim` is fitted to the four codes.
- Threshold at the answer, as at the start code.
- Leg, kick, start and level from the same releases. A held release whose leg stretches hold fewer than three peaks gives no leg. The leg is the growth while it is on less the residual of the law, the kick and start come from the envelope's line at the release, and the level lies between the last positive peak before `mlevel` rises and the first that makes it rise, at the start code.

The level checks run at the `ftrim` of the loop's last threshold probe, where it found its threshold, and the count check at the last count of the RTL run at the loop's `ftrim`. After a refinement (design notes, Tuner) the loop's `ftrim` can lie a code from the threshold probes, and the threshold carries over to it as it does on silicon. The code below the loop's threshold gets a 0.5 us release first, since its envelope nearly always decays and a decaying master cannot reach the level later. A release of the laws at the loop's codes stands in for a level check where it settles the answer. Otherwise the check runs up to the level or for the whole wait (1.96 us, the wait less the two-flop synchroniser).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Loop's codes ftrim / qtrim (threshold) | 38 / 37 (-1) | 53 / 52 (-1) | 19 / 18 (-1) |
| Cutoff, limit 19 to 21 (MHz) | 20.11 | 20.06 | 19.89 |
| Gain at 1 MHz, limit -1 to 1 (dB) | +0.24 | +0.34 | +0.09 |
| Calibration, cal to ready, limit 40 (us) | 28.68 | 37.36 | 35.30 |
| First threshold at the start code, threshold probes at ftrim | -1, 38 | 0, 53 | -2, 19 |
| Level at the threshold on transistors (us) | 0.56 | 0.64 | 0.72 |
| Count, transistors and model | 102, 102 | 103, 103 | 101, 101 |
| Frequency law at F_CODE (MHz), F_CODE | 19.95, 38 | 20.07, 53 | 19.65, 19 |
| F_SLOPE, F_CURVE | 0.0406, 1.7e-04 | 0.0423, 2.9e-04 | 0.0364, -2.4e-05 |
| Worst frequency point off the law (%) | 0.022 | 0.066 | 0.023 |
| THRESHOLD, THRESHOLD_SLOPE, RESIDUAL_STEP | -1.95, 0.000, 0.0222 | -2.04, -0.070, 0.0237 | -1.70, -0.046, 0.0182 |
| LEG, KICK (mV), START_NS, LEVEL (mV) | 0.066, 13.4, 145, 38.8 | 0.079, 13.4, 228, 29.1 | 0.067, 13.4, 100, 45.3 |
| Releases | 7 | 13 | 12 |
| CPU: laws, RTL, checks, AC, total (s) | 195, 10, 107, 13, 324 | 298, 11, 198, 13, 519 | 308, 11, 146, 12, 477 |

Each column comes from the `tune` bench of `make tune` on the 16/1 ladders, with the upper-edge wait of 22 cycles and the level of a cut release (below), three corners side by side beside the mismatch samples, the two calibrations on transistors and the corners' runs, about nine simulations on eight cores. The CPU time is the bench's own count of its children and itself. It moves by about 10 % between runs with the load of the machine: tt took 412 to 450 s over four runs with the same figures on the first comparators, and 405 to 452 s over three runs on the stored ones. The laws' level at ss_cold, 29.1 mV, is the one seen at the start code 38, where the master runs at 8.7 MHz.

At the six crossings the bench ended on 50/49, 45/43, 23/22, 30/29, 41/40 and 35/34 at ss_cold_typ, ss_hot, ff_hot_1v71, ff_cold, tt_rc_high and tt_rc_low, with cutoffs of 19.32, 19.72, 20.43, 20.57, 20.49 and 19.56 MHz, calibrations of 36.94, 39.00, 35.96, 36.32, 29.16 and 28.44 us, and counts within one of the model's (`bash scripts/loop_crossings.sh`, doc/records/loop_crossings.txt, four runs at a time).

- **Core left out of the releases.** Without the filter core on the rails, a release at ss_cold and 55/52 dipped vdd_f from 1.42 V to 0.34 V for about 2 ns and left it 53 mV low at 40 ns, against 0.97 V and 13 mV with the core (scratch releases of both). The residual over the first 0.3 us came out 0.0044 against 0.0091, and the settled frequency 0.13 % apart. Cause: the master's 1000 um supply switch charges the cells' supply node from the rail at every release, and the core's capacitance holds the rail. Fix: the releases keep the whole analog top, which costs about a fifth more time a release than the rails alone.
- **Rails recovering after a release.** At ss_cold and 55/50 the frequency read 21.86 MHz between 0.1 and 0.4 us after the release, 21.967 MHz between 0.3 and 0.6 us and 21.984 MHz in the count's window, and the residual rose by a fifth over the first 0.3 us (scratch). Cause: the dip above, which recovers with the regulator's loop. Fix: the envelope is fitted from 0.2 us and the frequency taken from 0.35 us, which leaves the residual within 0.7 % and the frequency within 0.05 % of later windows. The residual of the model is therefore the settled one, and its kick is the settled envelope's line taken back to the release.
- **Slow master at the start code.** At ss_cold the master runs at 10 MHz at `ftrim` 40, and the first bench had three peaks in its envelope window and two rising crossings in its frequency window. Fix: the frequency window holds five periods at the frequency of the nearest code below, and the envelope fit keeps peaks up to 1.5 times the level, where the master is still linear.
- **Level against frequency.** The level comparator fired at 27 to 31 mV of differential swing at ss_cold near 10 MHz, at 36 to 38 mV near 20 MHz at tt and ss_cold, and at 50 to 59 mV at ff_hot near 35 MHz. Cause: the comparator's delay, over which the swing keeps growing. The model has one level. Fix: it takes the level seen at the start code, where the first search makes most of the probes, and the level checks on transistors judge the last search at the answer. Where no release at the start code reached the level (two mismatch samples at 0 C, the first held release still growing at 0.6 us), the lowest growing offset there runs up to the level or through the wait.
- **Residual step against ftrim.** The step a code was 0.033 at `ftrim` 40 and 0.024 at 53 at ss_cold, and 0.012 at 40 and 0.018 at 19 at ff_hot. The model has one step, and a least-squares fit over both codes left 0.15 codes of scatter at ff_hot. Fix: the law takes the step and threshold at the answer and draws the threshold through the start code's, and the bench stops if the full law moves the first threshold from the one that its own step at the start code gives. The scatter row only judges a code with three releases, so the level checks on transistors carry most of the check on this law.
- **Short leg stretches at ss_cold.** At the count offset the swing stays near the level, and the leg came back on for 40 ns at a time, too short for three peaks. Fix: the leg's rate takes every stretch from 0.1 us with two peaks or more under one common slope. The leg is known to about a fifth, which is enough to hold the model's swing above the comparators' hysteresis.
- **Run time.** The first complete bench took 478 CPU s at tt, against 480. Changes, each checked against the run before: KLU, and no clock edges in releases with the leg off, which spares 15 %; reltol 3e-3, which spares a quarter of the time points and moves the frequency by 1e-5 and the residual by 3e-4 of their values; envelope releases of 0.5 us instead of 0.62 us (residual within 0.7 %, 0.003 codes); a frequency window from 0.35 us; and the level checks taken from releases of the laws where they settle the answer. At ss_cold the bench went from 410 to 315 CPU s with the same codes, counts and cutoff. On the final design, with the refinement of the tuner, ss_cold took 566 CPU s at a 0.5 ns step, against 480. A step of 1 ns read 19.680 against 19.691 MHz in a hold at ff_hot and 20/18, a residual of 0.00383 against 0.00385 in an envelope there, and the same count of 103 at tt and 40/37 (20.047 against 20.058 MHz), in 28 to 40 % less time, so every release now steps at 1 ns. At ss_cold the first release up to the level ran at the lowest growing offset, which grew too slowly to reach it within the 2 us wait, and the next offset up then gave the level. That offset now runs first, which spared one whole wait: 483 CPU s became 370 with the same codes and figures. The two trim ladders, 530 small MOSFETs that never move in a release, take about three quarters of each release's time (0.6 us at tt took 27.7 s, and 7.3 s with resistor dividers in their place, scratch).
- **Offsets over mismatch.** On mismatch samples the half-cycle peaks of a node alternated by up to 8 % (1.3 mV of differential offset on node A), and the envelope scattered by 0.04 to 0.2 about its line. Fix: the envelope follows the mean of each two neighbouring half cycles, in which an offset cancels.
- **Threshold far from the pins' offset.** On one sample the master at 40/38 left its linear range within 0.15 us, so its settled envelope held no peaks, and the threshold lay three codes or more below the pins' offset. Fix: such a release gives a residual from the time its kick takes to reach the level, which serves only to find the threshold, and from releases on one side the next offset lies where the line through the last two crosses zero, at most three codes on. The threshold line takes the offsets next to the sign change only, since residuals far from it bend away from the line.
- **Comparator offset over mismatch.** On the revision before the final master and gm_q, sample 1 of the mismatch record counted 89 on transistors against 102 in the model at 36/34, and the bench stopped there. Cause: `mclk_b` lost its edges while the held swing sat between 21 and 26 mV, and its edges lay about 18 mV lower on node B than those of `mclk_a` on node A, so comparator B carries an offset of that order on this sample. The model has no comparator offset. Not mended: the comparators of the master need less offset, or the held swing more room above it. On the final design the record's samples 1 and 4 stopped the same way, counting 89 and 92 on transistors against 100 and 103 in the model, and samples 7 and 9 stopped in the envelope fit, with 3 and 0 peaks in its window (`make tune` of that revision). Mended by the stored comparators (Master oscillator): on the 16/1 ladders, with the upper-edge wait and the level fixes below, all 10 samples gave figures, every count on transistors within one of the model's, and cutoffs of 19.43 to 20.49 MHz at 0 and 85 C (`make tune`, doc/records/tune.txt).
- **Ties in the count.** At tt one run ended on `ftrim` 38 and the next on 37, because the counts 104 and 99 became 104 and 100 when the frequency window moved, and 100 and 104 lie equally far from 102. The tuner gives a tie to the later probe. Both lie one half step from the target, so this is the resolution of the code, not of the bench.
- **Master fast against the filter.** On the revision before the master's cells were fingered and its capacitors raised, the loop ended 1 to 2 `ftrim` codes below the bench search, and the cutoff missed the row at every corner (17.4 to 18.9 MHz). At tt the master counted 21.91 MHz at `ftrim` 40 and offset -4, where the search put the filter's cutoff at 19.82 MHz. The counts and thresholds of the model agreed with the transistors, so the loop did what its master told it. Cause and fix: those under Master oscillator, "Master against the drawn filter" and "Residual at the threshold code". On the final design the loop ends on the search's own codes at tt, and the cutoff lies between 19.94 and 20.43 MHz at the three corners (table above).
- **Count above the threshold at ss_cold.** With the final master the first calibration at ss_cold ended on 55/53, where the transistors counted 103 and the model 100, and the bench stopped. The master's threshold falls from offset 0 at `ftrim` 40 to about -2 at 55, so the count at the first threshold less 2 lay above it, and the swing grew past 0.5 V within the window. Fix: the tuner's refinement (Tuner). The bench then stopped once more, on the level one code below the threshold at 56/54, which fired after 1.84 us of the 1.96 us wait. The loop had found that threshold at 55, before the refinement moved to 56, and the threshold law there came from releases at 55. Fix: the level checks run at the code where the loop found its threshold.
- **Leg of a master that grows with the leg off.** At ss_cold the hold at 56 grew with the leg off too, and its leg came on for stretches of 80 ns, which hold fewer than three peaks, so the bench stopped for want of a leg. Fix: such a release gives no leg, and the leg is the mean of the releases that do (two of four at ss_cold).
- **Kick after the storage sequence.** With the master's clamps held until the comparators have stored their offsets, the first run at tt took the nodes' ripple as they come up from ground, 8 mV within 10 ns of `master_en`, for the kick, and START_NS read 4.68 ns where the clamps open at 145 ns. At ss_cold, where they open at 224 ns, the envelope window from 0.2 us paired the clamped nodes' last peak with the kick's first, and the bench stopped on a scatter of 0.22 about the envelope's line. Fix: each release saves the master's `settle`, the kick is sought after it falls, and the envelope window starts 30 ns after that or 0.2 us after `master_en`, whichever is later, and spans 0.3 us. The envelope releases last 0.6 us instead of 0.5 us. The codes, cutoffs, gains and counts at the three corners are those of the first comparators but for the count at ss_cold (104 against 105), and the bench took 7.1, 7.9 and 7.4 CPU minutes (table above).
- **Level of a release that stops at the level.** On the 16/1 ladders the bench's level at ss_cold read 17.37 mV where the comparators' bench puts the trip near 44 mV on a 20 MHz burst. Cause: the level is the geometric mean of the positive peak nearest the rise of `mlevel` and the one before, and a release that runs only up to the level (the start code's, where no envelope reached it) ends inside the half cycle that fired, with no zero crossing after its peak, so that peak was not counted and the mean took the two peaks before, 22.6 and 13.4 mV. Fix: the unfinished last half cycle counts as a peak. The same run then gives 29.13 mV, the geometric mean of 22.6 and 37.5 mV at 8.7 MHz, and the bench's test holds such a run.
- **Level check at the start code.** Where the level checks on transistors move the law's threshold at the start code itself, the tuner's first threshold moves too, and with it the offset of every count, so the RTL run that follows counts at an offset where no held release ran, and the bench stopped. Fix: the held releases run again at the new first threshold less 2, with every later law drawn through the transistors' own first offset.
