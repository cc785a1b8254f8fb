# alk_gmc_baseband

alk_gmc_baseband is the channel filter of a SKY130 direct-conversion receiver: a fully differential second-order Gm-C low-pass filter with a 20 MHz cutoff, drawn as a hard macro. Every transconductor is a Nauta six-inverter cell, so the signal path has no internal nodes and its transconductance is set by its supply. Two Miller regulators with 6-bit res_high_po trim ladders make those supplies, vdd_f for the cutoff and vdd_q for the Q. The digital top `gmc_digital`, clocked at 50 MHz, holds a sequencer that brings the macro out of power-down, so the receiver can duty-cycle between bursts, and a tuner that sets both codes from a master oscillator built of the filter's own cells on the filter's own rails. The codes come either from the tuner (loop mode) or from the trim pins (static mode).

```
                vdd 1.71..1.89 V
                  |
 vref 0.6 V --> gmc_ldo f <-- gmc_trim (ftrim5..0) --> vdd_f ----+--> gmc_vcm --> vcm
            \-> gmc_ldo q <-- gmc_trim (qtrim5..0) --> vdd_q --+ |
                  ^ ib_f, ib_q                                 | |
                gmc_bias                                       v v
                                   +-------- gm_q (1.475) --+
 inp, inn --> gm_in --> A (a_p, a_n) --> gm_ab --> B (outp, outn) --> next stage
                        ^                           |
                        +---------- gm_ba <---------+

                        vdd_f, vdd_q --> gmc_master --> mclk_a, mclk_b, mlevel
                                           ^ master_en, master_leg      |
 clk, pd, cal, loop_on,                    |                            v
 ftrim_pin, qtrim_pin, fadj, qadj --> gmc_digital (sequencer, tuner) --> ftrim, qtrim,
                                           bias_en, ldo_en, clamp --> gmc_ctrl   ready, cal_busy
```

The filter is a two-integrator loop. Node A is damped by gm_q, a cell wired as a resistor at 1.475 times the unit. The balanced and common-mode inverters of every cell run from vdd_f and the cross-coupled inverters from vdd_q, so the residual conductance g_r of a cell follows vdd_q - vdd_f. Both the trim search and the tuner work in ftrim and offset = qtrim - ftrim, with the offset held between -12 and +6 codes. The tuner sets the offset at the threshold where the master starts to oscillate, which leaves g_r slightly negative, about -0.02 Gm, and gm_q is sized so that Q is 0.707 there (Q is 0.68 at g_r = 0). Every inverter is one nfet_01v8_lvt and one pfet_01v8_lvt at L = 0.7 um with Wp/Wn = 5, drawn and simulated as four fingers, so a cell has no internal node.

The core (`gmc_core`: the four cells, both integrating capacitors and the clamps) is drawn in Magic by `layout/gmc_core.tcl` from the kit's device generators. The cells stand in one row in signal order with mirrored p and n halves, each pair of inverters interdigitated ABBA with shorted end dummies, the pfets on vdd_f and on vdd_q in separate n-wells, and each cell in its own guard ring. The four capacitor halves form a 2 x 2 common-centroid block with crossed plates. The regulators, ladders, bias, vcm replica, control buffers and the master are schematics.

![Drawn core](doc/img/gmc_core.png)

## Results

Every figure below comes from `signoff run signoff/alk_gmc_baseband.toml` of this revision, made by `.ci/run` on a clean clone with an empty HOME, which leaves its table in `build/signoff/alk_gmc_baseband/spec/table.md`, unless its row names a record. That run took 28 min 36 s on 8 cores and 144.5 CPU minutes (`/usr/bin/time -v`), against 35 minutes and 180 CPU minutes. The two calibrations on transistors of `make tune` at ss_cold and ff_hot ran beside it throughout, on two of the eight cores. The CPU minutes a bench are in the design notes (Benches). In every run the filter core (`gmc_core`) is the netlist that Magic extracts from the drawn layout, with its wiring capacitance, and the regulators, ladders, bias, vcm replica, control and master are on the schematic with junction areas and 50 fF on each rail. signoff labels a row "met on the schematic" whenever any block of the run is a schematic, so its table says schematic for rows that ran with the extracted core. The digital top is cosimulated in d_cosim where the row says so, and is a netlist of the kit's cells in the power rows. Mismatch rows are the mean and 3 sigma of 10 fixed-seed samples at tt, each with its own search.

Static mode, codes from the trim search at each corner:

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Chosen codes ftrim / qtrim (offset) | | 38 / 37 (-1) | 53 / 52 (-1) | 19 / 18 (-1) | extracted core |
| Cutoff at the trimmed codes (MHz) | 19 to 21 | 20.11 | 20.06 | 19.89 | extracted core |
| Cutoff over mismatch, mean +- 3 sigma (MHz) | 19 to 21 | 19.18 to 20.79 | | | extracted core |
| Gain at 1 MHz (dB) | -1 to 1 | 0.24 | 0.34 | 0.09 | extracted core |
| Gain at 1 MHz over mismatch (dB) | -1 to 1 | -0.33 to 0.66 | | | extracted core |
| IM3, 4 and 5 MHz, 200 mVpp differential each (dBc) | -32 or less, -37 stretch | -54.8 | -53.2 | -48.3 | extracted core |
| IM3 over mismatch (dBc) | -32 or less | -56.6 to -53.5 | | | extracted core |
| IM3 at ff, 0 C, 1.89 V, res and cap low (dBc) | -32 or less | | | -50.5 | extracted core |
| Output noise, 100 kHz to 40 MHz, from .noise (uV rms) | 300 or less | 145 | 130 | 170 | extracted core |
| Power-down pin to ready (us) | 2 or less | 1.57 | 1.57 | 1.57 | extracted core, digital top in d_cosim |
| Output common mode at ready against settled (mV) | 10 or less | 0.00004 | 0.0010 | 0.00002 | extracted core, digital top in d_cosim |
| 5 MHz gain at ready against settled (dB) | 0.5 or less | 0.00001 | 0.00014 | 0.000005 | extracted core, digital top in d_cosim |
| Supply current in power-down, clock held (uA) | 2 or less | 0.014 | 0.011 | 0.33 | extracted core, digital top as kit cells |
| Active power, analog + digital (mW) | 3.2 or less | 1.43 (1.35 + 0.082) | | | extracted core, digital top in d_cosim and as kit cells |
| Selectivity, 5 MHz over 60 MHz after wake-up (dB) | 18 or more | 19.06 | 18.93 | 19.30 | extracted core, digital top in d_cosim |
| Cutoff regulator at code 0 / code 63 from 1.71 V (V) | 1.0 or less / 1.5 or more | 0.801 / 1.544 | 0.800 / 1.545 | 0.804 / 1.542 | schematic, extracted core and running master as load |
| Q regulator at code 0 / code 63 from 1.71 V (V) | 1.0 or less / 1.5 or more | 0.800 / 1.545 | 0.800 / 1.545 | 0.806 / 1.544 | same |
| Cutoff and Q regulator at code 63 from 1.71 V over mismatch, mean - 3 sigma (V) | 1.5 or more | 1.511, 1.526 | | | same |
| Cutoff and Q regulator dropout (mV) | 200 or less | 55.5, 24.6 | 33.5, 15.1 | 88.2, 38.2 | same |
| Cutoff and Q regulator phase margin, worst load (deg) | 45 or more | 66.5, 68.8 | 63.2, 71.3 | 81.0, 80.1 | same |
| Bias settled from all nodes at 0 V (ns) | 250 or less | 39.3 | 41.2 | 34.3 | schematic |
| Drawn core area, bounding box (um2) | reported | 6204 | | | layout |
| Model cutoff against transistors (%) | 2 or less | 0.11 | 0.46 | 0.01 | model against the extracted core |
| Dynamic range of the model (dB) | 50 or more, stretch | 72.8 | 74.6 | 71.0 | model, an upper bound (below) |
| IM3 at 200 mVpp a tone, transistors and model (dBc) | check of the cubic term | -54.8, -60.5 | -53.1, -59.0 | -48.3, -72.2 | model bench |
| Failed checks of the sequencer's and tuner's benches | 0 | 0 | | | RTL, model and behavioural master |
| Unknown outputs after reset, Icarus | 0 | 0 | | | RTL |
| Worst slack, slow and fast Liberty, 5% derate (ns) | 0 or more | 0.831, 0.099 (hold) | | | routed digital top, stock OpenROAD flow |
| Routing, DRC and antenna violations | 0 | 0 | | | routed digital top |

Loop mode, the `tune` bench from the pins 38/37 with `fadj = qadj = 0` (rows of the project's own; `make tune`, doc/records/tune.txt):

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Loop's codes ftrim / qtrim (threshold) | | 38 / 37 (-1) | 53 / 52 (-1) | 19 / 18 (-1) |
| Cutoff at the loop's codes (MHz) | 19 to 21 | 20.11 | 20.06 | 19.89 |
| Gain at 1 MHz at the loop's codes (dB) | -1 to 1 | 0.24 | 0.34 | 0.09 |
| Calibration, `cal` to `ready`, RTL against the behavioural master (us) | 40 or less | 28.68 | 37.36 | 35.30 |
| Master on transistors reaches the level at the threshold, and not one code below | yes, no | yes, no | yes, no | yes, no |
| Count of one window, transistors and behavioural master | within 2 | 102, 102 | 103, 103 | 101, 101 |
| CPU of the bench in this CI run (min) | 8 or less | 5.3 | 8.5 | 7.7 |

The master's comparators, the `master_cmp` bench of the same CI run (rows of the project's own; trip points on a slow ramp each way, the level on a 20 MHz burst of rising amplitude, at node common modes of 0.40 and 0.75 V):

| Figure (mV) | Limit | tt | ss_cold | ff_hot | tt, 10 samples, mean - 3 sigma to mean + 3 sigma |
|---|---|---|---|---|---|
| A rising / falling trip | within 6.5 of zero | 1.98 / -0.51 | 1.66 / -0.65 | 2.86 / -0.25 | 0.09 to 3.71 / -2.45 to 0.93 |
| B rising / falling trip | within 6.5 of zero | 1.98 / -0.51 | 1.66 / -0.65 | 2.86 / -0.25 | -0.58 to 4.41 / -2.61 to 1.37 |
| Level on the burst, lower / higher common-mode end | 23 to 50 | 38.28 / 38.29 | 43.87 / 43.87 | 36.42 / 36.43 | 36.14 to 41.55 |

Outside CI the `tune` and `master_cmp` benches ran once at the six crossings (`bash scripts/loop_crossings.sh`, `doc/records/loop_crossings.txt`). From the pins 38/37 the loop ends with cutoffs of 19.32 MHz (ss, 1.71 V, 0 C) to 20.57 MHz (ff, 1.89 V, 0 C), gains of 0.10 to 0.30 dB and calibrations of 28.4 to 39.0 us (ss, 85 C), every level check agreeing and every count within one of the model's; the comparators' trip points lie between -0.66 and +2.85 mV and the level between 32.7 and 45.7 mV. The bench's CPU time grows with the load of the machine: in `make tune`, beside about eight other simulations, it took 5.4, 8.7 and 7.9 CPU minutes (`doc/records/tune.txt`). The miss at ss_cold stands in `signoff/pending`. The master's counted frequency lies within 0.13 % of the filter's w0 at the same codes at every corner, and its held swing tops out at 52.0 mV against a bound of 70 mV (`doc/records/master_ratio.txt`, `bash scripts/master_ratio.sh`). The whole calibration on transistors at tt, with the digital top in d_cosim, ended on 38/37 from the pins 38/37 after 14 probes and 28.67 us, and on 38/37 from the pins 0/0 after 29.27 us, where the upper-edge probe at 0/6 stayed silent and the search moved to 32; the cutoff there is 20.11 MHz, and each run took about 32.5 CPU minutes. At ss_cold and ff_hot the whole calibration on transistors from 38/37 ended on 53/52 (20.06 MHz, 37.27 us) and 19/18 (19.89 MHz, 35.55 us), the tune bench's own codes, in 35.0 and 36.9 CPU minutes; those two ran after the rest of `make tune`, with the commands that `scripts/tune.sh` gives them where `TUNE_CORNERS` names them. Over 10 fixed-seed mismatch samples at tt, each trimmed at 27 C with `fadj` and `qadj` from its own search, the loop at 0 and 85 C kept every sample between 19.43 and 20.49 MHz with a gain of -0.25 to +0.38 dB, and every count on transistors lay within one of the behavioural master's at the same codes (`make tune`, `doc/records/tune.txt`).

`signoff run signoff/gmc_core.toml` ends in SIGNOFF PASS: zero DRC errors from Magic and the kit's KLayout deck, an LVS match, the capacitance extraction, the core's own row and the planted layout fault caught by LVS. Both configurations end in SIGNOFF PASS. The four planted faults of the macro are caught: the regulator's Miller capacitor at a tenth of its size fails the phase margin row, a trim ladder piece joined to the wrong node fails the regulator's code 63 row, a sequencer that skips the regulator step and a tuner that shares one window synchroniser among its four counters both fail the logic bench.

The model's cutoff lies within 0.46 % of the transistors', but its IM3 at 200 mVpp a tone lies 5.7 to 24 dB below theirs, because it carries only the input cubic term of each cell, so its dynamic range is an upper bound. That miss stands in `signoff/pending`, which CI prints. The flow's hold slack at the fast corner (0.099 ns) is thin, since the flow repairs hold only to a margin of 0.1 ns.

The corners are tt at 1.8 V and 27 C, ss_cold at 1.71 V and 0 C with res and cap high, and ff_hot at 1.89 V and 85 C with res and cap low. Outside CI, `make corners` ran the filter benches at the three corners and the six crossings, the regulator, bias and power-down benches at the crossings, and 30 mismatch samples of `ac` at tt on this revision (`doc/records/corners.txt`, `doc/records/crossings.txt`). Every row was met there; over the 30 samples the cutoff lies between 19.61 and 20.42 MHz, 19.18 MHz at 3 sigma, and every sample's codes lie at least 5 codes inside the offset window.

## Modes

The digital top `gmc_digital` (`rtl/gmc_digital.sv`) drives the codes to the ladders in one of two modes, chosen by `loop_on`.

- **Static mode, `loop_on` low.** `ftrim` and `qtrim` follow the pins `ftrim_pin` and `qtrim_pin`, and the master stays off. The pins hold the part's codes from the trim search (Trim, below). The specification's rows are signed off in this mode, with each corner's own search at its own temperature. At fixed codes the cutoff moves by about 0.45 %/K at tt (design review, R19), so a static code holds the cutoff row only within a few kelvin of the temperature at which it was found.
- **Loop mode, `loop_on` high.** Until the first calibration the codes still follow the pins. A rising edge of `cal` while the sequencer is in its ready step starts a calibration. `ready` falls at once and rises again 0.5 us after the new codes reach the ladders. The codes are held through power-down, so a wake-up keeps its 2 us and uses the last calibration. `pd` or `loop_on` falling during a calibration ends it and leaves the codes of the last completed one, or the pins. A `cal` edge outside the ready step is ignored.

The supply must come up with `pd` high and `loop_on` low. There is no power-on reset: `pd` holds the sequencer in power-down, and `loop_on` low clears the tuner's calibrated flag and loads its result registers from the pins, so no unknown code reaches the ladders.

A calibration, counted in cycles of the 50 MHz clock:

1. Threshold. With `ftrim` at the start code (the pins before the first calibration, the last result after it) and the master's leg off, the first probe sits at the upper edge of the offset window (+6) with a wait of 0.44 us, which covers the comparators' storage sequence before the release (0.23 us at ss_cold) and the growth to the level. Where the master does not fire there, it cannot oscillate at a useful rate at that code, and the search moves to `ftrim` 32. A binary search over the offset (-12 to +6) then finds the lowest offset at which the released master reaches the level comparator within 2 us. There g_r crosses zero. Each probe is 0.5 us of settling and up to 2 us of wait.
2. Frequency. A successive approximation of `ftrim` from code 32, at the threshold less 2, with the swing held near the level by the master's own leg. Each probe counts both edges of both master clocks, each stream with its own counter and window synchroniser, over 64 clock cycles (1.28 us), against 102 + `fadj`, which is 20 MHz. The code nearest the target is kept.
3. Threshold again at that code, from the first threshold one offset a probe, down while the master fires and up while it does not, over the whole window.
4. Where the second threshold lies one code from the first, the result and the codes either side are counted again at the second threshold less 2, and the nearest is kept. Where it lies further away, a step search at the second threshold less 2 counts the result and then moves one code a count towards the target, until a count reaches or crosses it, three counts at most, and keeps the nearest. The offset moves Q and leaves the master's Gm/C nearly alone, so the count moves little.
5. The filter gets `ftrim` and `qtrim = ftrim + threshold + qadj`, clipped to 0 and 63, and `ready` rises 0.5 us later.

Any code at the pins works as the loop's start. From every `ftrim` pin 0 to 63, and from 0/0 and 63/63, the tuner's RTL against the laws of tt, ss_cold and ff_hot ends within one step of the codes that it reaches from the static start, and the longest calibration is 38.82 us, at ff_hot from 2/1, against 40 us (`signoff sim signoff/alk_gmc_baseband.toml logic --corner tt`). The per-part trims `fadj` (5 bits, signed, 1 % of the count target a step) and `qadj` (4 bits, signed, offset codes) absorb the mismatch between master and filter, which no loop can see. They are zero on a nominal part and are set once at 27 C from the trim search on that part: `qadj` is the search's offset less the loop's threshold, and `fadj` the loop's count at the search's `ftrim` less 102.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V | the only supply |
| `vref` | input | 0.6 V | reference for both regulators, gates only |
| `inp`, `inn` | input | CM at `vcm` | 200 mVpp differential a tone at full swing |
| `outp`, `outn` | output | CM near vcm | to the next stage, 0.2 pF a side |
| `vcm` | output | near vdd_f / 2 | CM reference for the driving stage |
| `ftrim0` to `ftrim5`, `qtrim0` to `qtrim5` | input | 1.8 V logic | codes to the ladders, bit 5 the MSB, from `gmc_digital` |
| `bias_en`, `ldo_en`, `clamp` | input | 1.8 V logic | from `gmc_digital` |
| `master_en`, `master_leg` | input | 1.8 V logic | master powered and released, and its own leg on, from `gmc_digital` |
| `mclk_a`, `mclk_b`, `mlevel` | output | 1.8 V logic | master clocks in quadrature and swing above the level, to `gmc_digital` |

| Port of `gmc_digital` | Direction | Function |
|---|---|---|
| `clk` | input | 50 MHz |
| `pd` | input | asynchronous, high in power-down and while the supply comes up |
| `cal` | input | a rising edge in the ready step starts a calibration |
| `loop_on` | input | codes from the loop when high, from the pins when low; low while the supply comes up |
| `ftrim_pin[5:0]`, `qtrim_pin[5:0]` | input | static codes, the part's trim; in loop mode any code works as the start of the first calibration |
| `fadj[4:0]`, `qadj[3:0]` | input | per-part trims, signed |
| `mclk_a`, `mclk_b`, `mlevel` | input | from the macro |
| `bias_en`, `ldo_en`, `clamp` | output | to the macro |
| `ready` | output | high once the filter may be used, low during a calibration |
| `master_en`, `master_leg` | output | to the macro |
| `ftrim[5:0]`, `qtrim[5:0]` | output | codes to the macro |
| `cal_busy` | output | high during a calibration |

After `pd` falls the sequencer raises `bias_en` at 40 ns, `ldo_en` at 360 ns, drops `clamp` at 1320 ns and raises `ready` at 1560 ns, 20 ns later in the worst phase of `pd` against the clock.

## Trim

Each ladder sets its rail from 0.80 V to 1.545 V in 64 equal steps of 11.83 mV. The trim search is `bench/trim_search.ngs`, which every bench that needs static codes sources itself. It finds ftrim by the phase of -90 degrees at 20 MHz, then finds the first offset code where the 20 MHz ratio rises through -3.01 dB, bracketing it from the pair at which ftrim was found (the ratio rises monotonically with the offset inside the window), and repeats for at most three rounds. It ends with a descent over the pair and its eight neighbours on the cost ((fc - 20 MHz)/20 MHz)^2 + 0.25 ((w0 - 20 MHz)/20 MHz)^2, where w0 is taken where the phase crosses -90 degrees, so that every start ends on the same pair. A pair outside the code range or the offset window, or with a right-half-plane pole pair, stops the bench with a message and no code. The one exception is the first probe at the bottom of the range, where a right-half-plane pair only marks the low side of the bracket. The figures of every probed pair are kept, so no pair is simulated twice. On a part, the search at 27 C gives the static codes for the pins and, with the loop's own threshold and count there, the per-part trims of loop mode.

## Using it

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.

On a fresh machine these two commands do all the set-up:

```
make typ     # builds the digital top and draws the core, then ac, twotone, noise and wakeup at tt
make test    # random-start test of the sequencer, the reset test and the tests of the measurement code
```

CI runs `bash .ci/run`, which builds everything from source, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs `make test`. `make layout` draws the core into `build/layout/gmc_core.gds`, and `make core` draws it, runs `signoff run signoff/gmc_core.toml` (Magic's DRC and the kit's KLayout deck, netgen's LVS against `ip/gmc_core.spice`, the capacitance extraction and the core's own row) and simulates the macro with the extracted core in `ac` and `twotone` at tt.

- `make logic` builds the d_cosim library of the digital top and its gate netlist of sky130_fd_sc_hd cells. `make logic-bench` runs the sequencer's self-checking testbench with the model as its load at the ss_cold and tt parameters and the tuner's with a behavioural master (`bench/logic/`), `make test-logic` runs the random-start test and the reset test, and `make flow` takes the digital top through the stock OpenROAD flow (`flow/`) and prints the worst slack at each Liberty corner and the count of violations.
- `make tune` (outside CI) runs the `tune` bench at the three corners, two whole calibrations on transistors with the digital top in d_cosim at tt, from the static codes 38/37 and from pins 0/0, and at ss_cold and ff_hot where `TUNE_CORNERS` names them, each with an AC at the codes it left, and beside them the per-part trims over 10 fixed-seed mismatch samples at tt, trimmed at 27 C and calibrated at 0 and 85 C. It writes `doc/records/tune.txt`. `bash scripts/master_ratio.sh` records the master against the filter's w0 at the three corners in `doc/records/master_ratio.txt`. `bash scripts/loop_crossings.sh` runs the `master_cmp` and `tune` benches once at the six crossings and writes `doc/records/loop_crossings.txt`.
- `make model` runs the model bench at tt, ss_cold and ff_hot, which searches the codes on the whole macro, fits the model's parameters from block runs of the extracted core, the regulators and the bias at those codes, and compares the model's cutoff with the transistors'. It writes `doc/records/model.txt` and the parameter files `model/params/<corner>.svh` that the sequencer's bench reads. `make model-fault` records the planted trim ladder fault against those runs in `doc/records/model_fault.txt`.
- `make corners` runs ac, twotone, noise and wakeup at the three corners and at six crossings, the regulator, bias and power-down benches at the crossings, and 30 mismatch samples of ac at tt, and writes `doc/records/corners.txt` and `doc/records/crossings.txt`. `make review-runs` writes the other design-review records in `doc/records/`. `make sweeps` records the cutoff and Q against ftrim and against the offset and IM3 at three levels on the transistors at tt, and IM3 from 50 to 800 mVpp a tone on the model at the three corners, in `doc/records/sweeps.txt` and `sweeps.csv`. `make datasheet-plots` redraws the plots in `doc/img/` and `make layout-plot` the picture of the drawn core.

The real-number model `model/gmc_biquad.sv` runs in Verilator or Icarus, with the static codes on its pins. It has no master, so loop mode is simulated with the tuner's behavioural master (`bench/logic/gmc_master_model.sv`) or on transistors.

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the master `gmc_master.spice` among them, and the analog top `alk_gmc_baseband.spice` |
| `rtl/` | the sequencer, the tuner, the digital top, its d_cosim wrapper and its Yosys script |
| `model/` | the real-number biquad model and its generated parameter files |
| `layout/` | the Magic script that draws `gmc_core` |
| `flow/` | the digital top's OpenROAD configuration, constraints and flow script |
| `bench/` | ngspice decks, the trim search, `measure.py`, the model and tune benches and, in `bench/logic/`, the testbenches of the sequencer and the tuner, the behavioural master and the reset test |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| `scripts/` | the gate-netlist converter, the review, corner, sweep, master, tune and fault runs with their record writers, and the plot scripts |
| `tests/` | the random-start test, the tests of the measurement code and record writers, their cases, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, records and plots |
