# Design notes

Each entry is a failure that we met while designing, with its cause and the fix that went in. Figures from scratch runs were made outside CI on the block alone, with the kit's models at the named corner. Figures of the whole macro name their signoff command.

## Filter core

- **Cubic term of the balanced pair.** With Wp/Wn = 1.5 at L = 0.5 um the pair's cubic coefficient was -1.1 /V^2 at tt (expansive, from moderate inversion), about -46 dBc for one cell at full swing. Cause: the nfet and pfet do not cancel each other's curvature at that ratio and length. Fix: L = 0.35 um devices and Wp/Wn = 3.
- **Residual output conductance.** With the cross-coupled inverters equal to the diodes, a unit cell left 37 uS of output conductance at tt (about 0.1 Gm), so the Q could not reach 0.75 at offset 0. Cause: the drain conductance of the six inverters. Fix: cross-coupled inverters larger than the diodes (now 1.1 times), which leaves under 1 uS at vdd_q = vdd_f at tt.
- **Passband gain over mismatch.** The first core, single devices at L = 0.35 um, gave -2.21 to 1.41 dB for the gain at 1 MHz over the 10 mismatch samples (mean and 3 sigma), against -1 to 1 dB. Scratch runs of 32 samples at fixed supplies split the spread about evenly between the balanced inverters and the diodes with their negative resistors, and a smaller share from the vcm replica. Cause: Vt mismatch of small devices, which moves the ratio of gm_in to gm_ba and the residual conductance at node B, which sets the DC gain through G_A g_B / Gm^2. Attempts, each with the whole macro and its search (`signoff sim ... ac --corner tt --samples 10`):
  - diodes and negative resistors at twice the length and width gave -1.95 to 0.68 dB. Their switching point moved 60 mV below the short balanced inverters', so gm_in and gm_ba saw different input common modes and the mean fell to -0.6 dB;
  - every inverter as two series devices at L = 0.35 um and twice the width, which keeps the switching point of the short devices at four times the gate area, gave -0.97 to 0.55 dB;
  - the same with the whole filter 1.5 times wider, capacitors included, gave -0.83 to 0.65 dB, which is the present design. It costs about 0.2 mW and a larger regulator load.
- **vcm and the node common mode.** A vcm replica of another length than the balanced inverters put the input common mode up to 54 mV away from node A, which cost 0.6 dB of gain. Fix: the replica is a copy of a balanced inverter, and every inverter of a cell has the same switching point.

## Regulators and trim ladders

- **NMOS input pair.** An nfet pair had no tail headroom with 0.6 V inputs, since the lvt nfet needs 0.59 to 0.63 V of Vgs at 10 uA. Fix: a pfet lvt input pair.
- **Output swing of the first stage.** A pfet-input five-transistor stage tops out near 0.85 V, but the pass gate needs about 1.44 V at ff_hot with a light load. Fix: a current-mirror amplifier that swings close to both rails.
- **First-stage gain.** With plain mirrors the first stage gained about 46, because the lvt nfet output resistance is only 1 to 3.5 MOhm at 5 uA even at L = 2 to 8 um. Code 63 at 1.8 mA sat 17 mV low at tt. Fix: cascoded nfet mirrors on both sides and an L = 4 um pfet mirror, which leave 0.4 to 0.6 mV of input error.
- **Pass device leakage.** At L = 0.15 um the pass device leaked 3.6 uA at ff_hot with its gate at vdd. Fix: L = 0.18 um.
- **Code inverter leakage.** The trim inverters' pfets at L = 0.35 um leaked 0.36 uA each at ff_hot. Fix: L = 1 um.
- **Light-load margin.** With the ladder alone as load the margin was 51 to 54 degrees at 5 pF on the rail. Fix: a 30 uA minimum-load sink mirrored from the bias, off in power-down, and a 23 kOhm nulling resistor.
- **Feedforward capacitor across the ladder.** It evened out the unity-gain frequency over the codes, but start-up took 1.6 to 2.4 us because the rising rail coupled straight into the feedback node. Removed.
- **Unity-gain window.** The pass stage gains about 1 into the 12 mS filter load at 1.8 mA, and the feedback fraction differs 1.89 times between code 0 and code 63, so one Miller capacitor cannot hold both ends inside 2 to 4 MHz. The loop crosses at 1.2 to 1.5 MHz at code 63 and 5 to 6.5 MHz at code 0, with at least 63 degrees of margin. This is left as it is, since the margin is the figure that matters.
- **Ladder minimum segment.** At the budget's 120 kOhm the segment between codes 62 and 63 (0.30% of the total) needs 0.35 um of body, under the 0.5 um minimum. Fix: 180 kOhm, which gives it 1.1 um.

## Trim search

- **Chosen codes not applied.** The first search picked ftrim from the -3 dB points of three neighbouring codes but left the last probed code on the pins, so the bench reported 21.4 MHz at a pair whose probe had given 19.7 MHz. Fix: the search ends with a probe of the chosen pair, which applies it and checks it for a right-half-plane pair.
- **Q step too coarse for the cutoff.** One offset step moves Q by about 6%, so stopping at the first code above the -3.01 dB ratio left Q anywhere between 0.707 and 0.75 and the -3 dB point up to 5.7% above w0. Fix: once the codes have settled, the search takes the pair of the neighbouring codes whose -3 dB point is nearest 20 MHz.
- **Result depends on the start.** From a start offset of +6 at tt the rounds kept moving and ended at ftrim 33 and offset -4, against ftrim 31 and offset -1 from -6 and 0 (doc/records/r1_start_offset.txt of the revision before). Cause: near the answer the two steps trade w0 against Q, and the pair that each rule leaves depends on the path. Fix: the last step descends over each pair and its eight neighbours on a cost of the cutoff error plus a quarter of the w0 error, both squared, so every start ends on the lowest pair of that cost.
- **Passband gain offset after the descent.** Aiming w0 at 20 MHz as well lowered the trimmed Q a little, and the gain at 1 MHz over mismatch went to -0.95 to 0.30 dB with a mean of -0.32 dB. Cause: the residual conductance at B that the trimmed Q leaves costs G_A g_B / Gm^2, about 3% of the DC gain. Fix: gm_in is 1.03 times the unit, which gives -0.69 to 0.56 dB.
- **Cutoff spread from the ftrim step.** With ftrim - 1, ftrim and ftrim + 1 at a held offset, the cutoff over mismatch was 19.45 to 20.87 MHz, because one ftrim step moves the cutoff about 4.4%. Fix: the last step moves the offset as well, which lands between the ftrim steps (19.50 to 20.39 MHz now).
- **Rounds that never settle.** At ss_cold, ff_hot and in 4 of 10 mismatch samples the two steps alternated between two pairs, and in one sample moved through three, so the search failed after three rounds. Cause: the offset also moves w0 by about half an ftrim step, since the residual conductance enters w0 and changes with the rail level. Fix: a round that repeats the round before last, or a third round that still moves, goes on to the last step from the pair of those rounds whose -3 dB point is nearest 20 MHz, so the result does not depend on where the search started.
- **Slow first bracket.** Interpolating from two probes at codes 16 and 44 needed ten more probes at ff_hot, where the code lies near 10. Fix: probe both ends of the range, which also proves that the target lies inside it, and interpolate within the bracket.
- **Two-point AC sweep.** `ac lin 2 1e6 20e6` returned one point in ngspice 45, so the 20 MHz point was missing. Fix: the probe sweeps 1 to 31 MHz in 0.25 MHz steps.

## Sequencer

- **Sequence dropped after one step.** From a random synchroniser state of 10 the sequence advanced one step and fell back to power-down, which could give a one-cycle ready pulse. Cause: a plain two-flop chain passes through 01 from that state. Fix: the second flop holds once set and only pd clears it. The random-start test found it.
- **Unused states never drawn.** With consecutive seeds the low bits of successive `$random` draws were correlated, so the bias step was never drawn with the synchroniser released and a planted unused-count fault passed. Fix: the test uses the upper bits of each draw and 1000 starts, and also checks that an unused step or count is cleared in one cycle.
- **Unknown check in Icarus 13.** `$isunknown` on a concatenation returned 1 for known values. Fix: a reduction XOR compared with `1'bx`.
- **Twelve inverters on pd.** dfflibmap added one a flop and abc did not merge them. Fix: `opt` between dfflibmap and abc, 58 cells in all.
- **Silent vlnggen failure.** vlnggen exits 0 when Verilator fails. Fix: the Makefile removes the old library first and checks that the new one exists.

## Bias and control buffers

- **Floating start-up detector.** The first start-up sensed the reference with a pfet copy into a NOR node that had no pull-down while kicking. Coupling at the enable edge charged it to the NOR threshold, which gave 154 ns of settling at tt, and at longer latch lengths the reference never started. Fix: a node that is set in power-down and cleared by an nfet copy of the reference branch against a weak latched pfet, with the kick in series with an enable-gated nfet.
- **Slow mirror gate.** Mirror pfets at 4/2 settled in 95 to 100 ns because of the gate_p capacitance. Fix: 2/1, about 30 ns.
- **Start-up overshoot.** A kick device at L = 1 um gave 4.5 times the final output current. Fix: L = 2 um, about 3 times.
- **Crowbar in the buffers.** A 2/2 pfet-gate pull-up made the falling edge 3.2 ns at ff_hot. Fix: 6/2.
- **Buffer leakage.** Inner pfets at L = 1 um leaked 60 to 78 nA at ff_hot. Fix: L = 2 um.
- **Slow rise at ss_hot.** A 30/2 output pfet rose in 1.96 ns. Fix: 36/2 with a 12/0.5 nfet and a 6/0.5 pfet-gate pull-down, 1.72 ns.
