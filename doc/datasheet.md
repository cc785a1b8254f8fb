# alk_gmc_baseband datasheet

alk_gmc_baseband is the channel filter of a SKY130 direct-conversion receiver. It is a fully differential second-order Gm-C low-pass filter with a 20 MHz cutoff, drawn as a hard macro with one supply. The filter is a two-integrator loop of Nauta six-inverter transconductors. Such a cell has no internal node and its transconductance follows its supply, so the cutoff and the Q are set by two regulated rails:

- `vdd_f` feeds the balanced and common-mode inverters of every cell and sets the cutoff.
- `vdd_q` feeds the cross-coupled inverters, whose negative conductance cancels the cells' output conductance, and sets the Q through `vdd_q - vdd_f`.

Each rail comes from a Miller two-stage LDO with a pfet_01v8 pass device and a res_high_po ladder that scales `vref`. The 6-bit codes `ftrim` and `qtrim` set the rails from 0.80 to 1.545 V in steps of 11.8 mV. Node A is damped by a cell wired as a resistor at 1.475 times the unit, so Q is 0.68 where the cells' residual conductance is zero and 0.707 at the slightly negative residual that the tuning loop's threshold code leaves. The digital top `gmc_digital`, clocked at 50 MHz, holds a sequencer that brings the macro out of power-down in a fixed order, so that the receiver can duty-cycle between bursts, and a tuner that sets both codes from a master oscillator of the filter's own cells on the filter's own rails (loop mode). In static mode the codes come from the pins.

Every inverter is one nfet_01v8_lvt and one pfet_01v8_lvt at L = 0.7 um with Wp/Wn = 5, in four fingers, and the integrating capacitors are cap_mim_m3_1. The core (`gmc_core`: the four cells, both capacitors and the clamps) is drawn in Magic from the kit's device generators and is 6204 um2. Every transistor figure below is simulated with the core's extracted netlist (capacitance only), while the regulators, ladders, bias, vcm replica, control and master stay on the schematic.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V | the only supply |
| `vref` | input | 0.6 V | reference of both regulators, gates only |
| `inp`, `inn` | input | CM at `vcm` | 200 mVpp differential a tone at full swing |
| `outp`, `outn` | output | CM near `vcm` | to the next stage, 0.2 pF a side |
| `vcm` | output | near vdd_f / 2 | CM reference for the driving stage |
| `ftrim0` to `ftrim5` | input | 1.8 V logic | cutoff code, bit 5 the MSB, from `gmc_digital` |
| `qtrim0` to `qtrim5` | input | 1.8 V logic | Q code, bit 5 the MSB, from `gmc_digital` |
| `bias_en`, `ldo_en`, `clamp` | input | 1.8 V logic | from `gmc_digital` |
| `master_en`, `master_leg` | input | 1.8 V logic | master powered and released, its leg on, from `gmc_digital` |
| `mclk_a`, `mclk_b`, `mlevel` | output | 1.8 V logic | master clocks in quadrature and swing above the level |

| Port of `gmc_digital` | Direction | Function |
|---|---|---|
| `clk` | input | 50 MHz clock |
| `pd` | input | power-down, asynchronous, high while the supply comes up |
| `cal` | input | a rising edge in the ready step starts a calibration |
| `loop_on` | input | codes from the loop when high, from the pins when low; low while the supply comes up |
| `ftrim_pin[5:0]`, `qtrim_pin[5:0]` | input | static codes; in loop mode any code works as the start of the first calibration |
| `fadj[4:0]`, `qadj[3:0]` | input | per-part trims, signed |
| `mclk_a`, `mclk_b`, `mlevel` | input | from the macro |
| `bias_en`, `ldo_en`, `clamp`, `master_en`, `master_leg`, `ftrim[5:0]`, `qtrim[5:0]` | output | to the macro |
| `ready` | output | high once the filter may be used, low during a calibration |
| `cal_busy` | output | high during a calibration |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply `vdd` | 1.71 to 1.89 V |
| Temperature | 0 to 85 C |
| Reference `vref` | 0.6 V through 10 kOhm |
| Clock | 50 MHz, 200 ps edges |
| Input | CM at `vcm`, driven through 200 Ohm a side |
| Output load | 0.2 pF a side |
| Power-up | `pd` high and `loop_on` low while the supply comes up |

The corners are tt at 1.8 V and 27 C, ss_cold at 1.71 V and 0 C with res and cap high, and ff_hot at 1.89 V and 85 C with res and cap low. The rows of the specification are signed off in static mode, each corner with its own trim search at its own temperature. The loop's rows start every corner from the codes that the search finds at tt.

## Results

Unless the last column names another run, every figure comes from `signoff run signoff/alk_gmc_baseband.toml` of this revision, made by `.ci/run` on a clean clone (named "sign-off" below). In every transistor run the core is extracted and the other blocks are on the schematic. In static mode each corner runs its own trim search, and mismatch rows are the mean and 3 sigma of 10 fixed-seed samples at tt, each with its own search.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Chosen codes ftrim / qtrim (offset) | | 38 / 37 (-1) | 53 / 52 (-1) | 19 / 18 (-1) | extracted core | sign-off |
| Cutoff at the trimmed codes (MHz) | 19 to 21 | 20.11 | 20.06 | 19.89 | extracted core | sign-off |
| Cutoff over mismatch, mean +- 3 sigma (MHz) | 19 to 21 | 19.18 to 20.79 | | | extracted core | sign-off |
| Gain at 1 MHz (dB) | -1 to 1 | 0.24 | 0.34 | 0.09 | extracted core | sign-off |
| Gain at 1 MHz over mismatch (dB) | -1 to 1 | -0.33 to 0.66 | | | extracted core | sign-off |
| IM3, 4 and 5 MHz, 200 mVpp differential each (dBc) | -32 or less, -37 stretch | -54.8 | -53.2 | -48.3 | extracted core | sign-off |
| IM3 over mismatch (dBc) | -32 or less | -56.6 to -53.5 | | | extracted core | sign-off |
| IM3 at ff, 0 C, 1.89 V, res and cap low (dBc) | -32 or less | | | -50.5 | extracted core | sign-off |
| Output noise, 100 kHz to 40 MHz, from .noise (uV rms) | 300 or less | 145 | 130 | 170 | extracted core | sign-off |
| Power-down pin to ready (us) | 2 or less | 1.57 | 1.57 | 1.57 | extracted core, digital top in d_cosim | sign-off |
| Output common mode at ready against settled (mV) | 10 or less | 0.00004 | 0.0010 | 0.00002 | extracted core, digital top in d_cosim | sign-off |
| 5 MHz gain at ready against settled (dB) | 0.5 or less | 0.00001 | 0.00014 | 0.000005 | extracted core, digital top in d_cosim | sign-off |
| Supply current in power-down, clock held (uA) | 2 or less | 0.014 | 0.011 | 0.33 | extracted core, digital top as kit cells | sign-off |
| Active power, analog + digital (mW) | 3.2 or less | 1.43 (1.35 + 0.082) | | | extracted core, digital top in d_cosim and as kit cells | sign-off |
| Selectivity, 5 MHz over 60 MHz after wake-up (dB) | 18 or more | 19.06 | 18.93 | 19.30 | extracted core, digital top in d_cosim | sign-off |
| Cutoff regulator at code 0 / code 63 from 1.71 V (V) | 1.0 or less / 1.5 or more | 0.801 / 1.544 | 0.800 / 1.545 | 0.804 / 1.542 | schematic, extracted core and running master as load | sign-off |
| Q regulator at code 0 / code 63 from 1.71 V (V) | 1.0 or less / 1.5 or more | 0.800 / 1.545 | 0.800 / 1.545 | 0.806 / 1.544 | same | sign-off |
| Cutoff and Q regulator at code 63 from 1.71 V over mismatch, mean - 3 sigma (V) | 1.5 or more | 1.511, 1.526 | | | same | sign-off |
| Cutoff and Q regulator dropout (mV) | 200 or less | 55.5, 24.6 | 33.5, 15.1 | 88.2, 38.2 | same | sign-off |
| Cutoff and Q regulator phase margin, worst load (deg) | 45 or more | 66.5, 68.8 | 63.2, 71.3 | 81.0, 80.1 | same | sign-off |
| Bias settled from all nodes at 0 V (ns) | 250 or less | 39.3 | 41.2 | 34.3 | schematic | sign-off |
| Drawn core area, bounding box (um2) | reported | 6204 | | | layout | sign-off |
| Model cutoff against transistors (%) | 2 or less | 0.11 | 0.46 | 0.01 | model against the extracted core | sign-off |
| Dynamic range of the model (dB) | 50 or more, stretch | 72.8 | 74.6 | 71.0 | model, an upper bound (below) | sign-off |
| IM3 at 200 mVpp a tone, transistors and model (dBc) | check of the cubic term | -54.8, -60.5 | -53.1, -59.0 | -48.3, -72.2 | model bench | sign-off |
| Failed checks of the sequencer's and tuner's benches | 0 | 0 | | | RTL, model and behavioural master | sign-off |
| Unknown outputs after reset, Icarus | 0 | 0 | | | RTL | sign-off |
| Worst slack, slow and fast Liberty, 5% derate (ns) | 0 or more | 0.831, 0.099 (hold) | | | routed digital top, stock OpenROAD flow | sign-off |
| Routing, DRC and antenna violations | 0 | 0 | | | routed digital top | sign-off |

Loop mode is in "Tuning loop", below.

## Tuning loop

In loop mode the tuner in `gmc_digital` sets both codes from the master oscillator `gmc_master`: two unit cells of the filter as a two-integrator loop on `vdd_f` and `vdd_q`, with capacitors that give its nodes the filter's w0 at the code that the threshold search returns, a switched leg of its own that holds its swing near the level during a count, zero-crossing comparators that give `mclk_a` and `mclk_b` in quadrature, and a level comparator near 40 mV (`mlevel`). It draws current only while `master_en` is high. The steps of a calibration and the power-up rule are in the README, "Modes".

The master's counted frequency against the filter's small-signal w0 at the same codes, with the swing held, on the macro's own rails (`bash scripts/master_ratio.sh`, `doc/records/master_ratio.txt`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Master frequency over the filter's w0 | 1.0002 | 0.9994 | 1.0013 |
| Master frequency over the filter's cutoff | 0.992 | 1.004 | 0.989 |
| Held swing in the count window (mV) | 26 to 45 | 28 to 52 | 23 to 45 |
| Drop of the supply switches, vdd_f and vdd_q (mV) | 1.17, 1.05 | 1.11, 0.97 | 1.51, 1.47 |
| Current while running from vdd, vdd_f, vdd_q (uA) | 80, 187, 57 | 63, 203, 60 | 105, 183, 59 |
| Current while off (nA) | 0.26 | 0.14 | 15.9 |

The `tune` bench of the sign-off checks the loop at each corner. Short releases of the master on the macro's rails, with the filter core in place, give the laws of a behavioural master (frequency against `ftrim`, threshold against the offset and `ftrim`, the residual a code, the leg, the kick and the level). The tuner's RTL calibrates against it from the pins 38/37 with `fadj = qadj = 0`, as a part trimmed at 27 C would start at another corner. The master on transistors at the loop's threshold must then reach the level within the wait and one code below must not, one count on transistors must agree with the model's, and an AC of the whole macro at the loop's codes gives the cutoff and the gain.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Loop's codes ftrim / qtrim (threshold) | | 38 / 37 (-1) | 53 / 52 (-1) | 19 / 18 (-1) | make tune |
| Cutoff at the loop's codes (MHz) | 19 to 21 | 20.11 | 20.06 | 19.89 | make tune |
| Gain at 1 MHz at the loop's codes (dB) | -1 to 1 | 0.24 | 0.34 | 0.09 | make tune |
| Calibration, `cal` to `ready` (us) | 40 or less | 28.68 | 37.36 | 35.30 | make tune, RTL against the behavioural master |
| First threshold at 38, threshold at the answer | | -1, -1 | 0, -1 | -2, -1 | make tune |
| Count of one window, transistors and behavioural master | within 2 | 102, 102 | 103, 103 | 101, 101 | make tune |
| Level reached at the threshold on transistors (us) | within 1.96 | 0.56 | 0.64 | 0.72 | make tune |
| Whole calibration on transistors from 38/37, digital top in d_cosim: codes, cal (us), cutoff (MHz) | | 38 / 37, 28.67, 20.11 | 53 / 52, 37.27, 20.06 | 19 / 18, 35.55, 19.89 | make tune |
| The same from pins 0/0 | | 38 / 37, 29.27, 20.11 | | | make tune |

A calibration changes the codes in steps of one probe, so the cutoff after it follows the code grid: one `ftrim` code moves the cutoff by about 4 % near 20 MHz, and the loop chooses the code whose count lies nearest 20 MHz. The pins start every corner at 38/37, the nominal part's codes at tt, which asks the loop at ss_cold and ff_hot to move 15 and 19 codes, about what 85 K asks of a part. Any code at the pins works as the start: from every `ftrim` pin 0 to 63 and from 0/0 and 63/63, the tuner against the laws of each corner ends within one step of the codes it reaches from 38/37, and the longest calibration is 38.82 us (the sign-off's `logic` bench). The whole calibrations on transistors end on the same codes as the `tune` bench at all three corners.

`make tune` also trims 10 fixed-seed mismatch samples at tt at 27 C (the search's codes give `qadj` and `fadj`) and then calibrates each at 0 and 85 C. Every sample gave figures: the cutoffs lie between 19.43 and 20.49 MHz, the gains between -0.25 and +0.38 dB, and each count on transistors lies within one of the behavioural master's at the same codes (`doc/records/tune.txt`).

## Trim

![Cutoff and Q against ftrim with the offset held, and against the offset with ftrim held, at tt](img/trim.png)

The search works in `ftrim` and the offset `qtrim - ftrim`, which is held between -12 and +6 codes. At tt it chose ftrim 38 and offset -1, and the curves pass through that pair (`make sweeps`, `doc/records/sweeps.txt`). The cutoff is the -3 dB point against the gain at 100 kHz, and Q is the gain where the phase crosses -90 degrees over the gain at 100 kHz.

- With the offset held, the cutoff rises from 1.1 MHz at code 2 to 40.8 MHz at code 62, about 0.85 MHz a code near 20 MHz, while Q moves only from 0.60 to 0.75.
- With ftrim held, one offset code moves Q by about 5 to 7 % near the chosen pair and the cutoff by 0.75 to 0.9 MHz, since the -3 dB point follows Q. At the upper edge of the window (+6) Q is 1.49 with 4.0 dB of peaking.
- The passband gain follows the residual conductance at node B, from -2.9 dB at offset -12 to +1.5 dB at +6, and is 0.24 dB at the chosen pair.

## Frequency response

![Gain against frequency at tt, ss_cold and ff_hot, each at its own trimmed codes](img/response.png)

Each corner is trimmed by its own search (`response` bench of `doc/records/review.toml`, run by `make datasheet-plots`). At the trimmed codes (38/37, 53/52 and 19/18) the cutoff is 20.11, 20.05 and 19.88 MHz and Q 0.713, 0.704 and 0.716 at tt, ss_cold and ff_hot (`bench/measure.py response` on the same runs).

## Linearity

![Output spectrum with tones at 4 and 5 MHz at tt](img/twotone.png)

The spectrum is the `twotone` bench at tt (`make datasheet-plots`), each line taken with a single-bin DFT over the coherent 1 us window after 0.2 us of settling and referred to the smaller tone. The third-order products at 3 and 6 MHz are -60.2 and -54.8 dBc.

![IM3 against level, model at three corners and transistors at tt](img/im3_level.png)

IM3 against the level of each tone comes from `make sweeps`. On the transistors at tt, at the trimmed codes, IM3 is -67.4, -54.8 and -41.9 dBc at 100, 200 and 400 mVpp a tone. That is 2.12 dB for each dB of level, so the figure is the circuit's third-order term and not a numerical floor, and the fitted line reaches the -32 dBc limit near 690 mVpp a tone. The model curves run from 50 to 800 mVpp at each corner, at the codes and parameters that `make model` wrote into `model/params/`, with the model's noise switched off.

Note that the model is optimistic. At tt it gives -72.4, -60.5 and -48.9 dBc at the three levels of the transistor runs, 5.0 to 7.0 dB below them (`make sweeps`), and at ff_hot it gives -72.3 dBc at 200 mVpp where the transistors give -48.3 dBc (`make model`). The model's only nonlinearity is the cubic term of each cell's input, with a3 fitted from a DC sweep of one unit cell, and at ff_hot that term is small (a3 = -0.07 /V^2 against -0.28 /V^2 at tt). Other terms of the transistors, which the model leaves out, set IM3 there. The model's IM3 and its dynamic range are therefore optimistic, and the IM3 figures of this datasheet are the transistors'. This stands in `signoff/pending`.

## Noise

![Differential output noise density at tt](img/noise.png)

The density comes from the `.noise` analysis of the `noise` bench at tt (`make datasheet-plots`). Integrated from 100 kHz to 40 MHz it gives 145.0 uV rms. The digital top is not in the noise bench and ngspice has no periodic noise analysis, so any noise that the clock couples in is not included, and the master is off.

## Power-down and wake-up

![pd, enables, clamp, ready, both rails and the outputs during a wake-up at tt](img/wakeup.png)

`pd` must be high and `loop_on` low while the supply comes up, because there is no power-on reset. While `pd` is high both regulators, the bias and the master are off, both integrator nodes are clamped to `vcm` and `ready` is low. After `pd` falls, the sequencer enables the bias at 40 ns, the regulators at 360 ns, releases the clamps at 1320 ns and raises `ready` at 1560 ns (1580 ns in the worst phase of `pd` against the clock). The waveforms come from `bench/wakeup_waves.sp`, the `wakeup` bench with the enables and both rails saved, at tt with the static codes and a 5 MHz tone of 200 mVpp at the input throughout (`make datasheet-plots`). Both rails are within 1 % of their final values 0.28 us after `ldo_en` rises, about 0.7 us before the clamps open, and `ready` follows 1.57 us after `pd` falls. A wake-up in loop mode keeps the codes of the last calibration, so it takes the same time.

## Model

`model/gmc_biquad.sv` is a timed real-number model of the macro with the same analog pins, as `real`, for the chip's simulations in static mode. It has no master. Each transconductor is `i = Gm (v - a3 v^3)`, each node integrates its currents through a 2 x 2 capacitance matrix with the trapezoidal rule at a 0.1 ns step, and seeded sources give the output noise of `.noise`. Its bias, regulators and integrators settle with times measured at the corner from their own enable or clamp edge. The `model` bench fits every parameter at each corner from block runs of the extracted core, the regulators and the bias at the corner's codes, and writes them into `model/params/<corner>.svh` through `make model`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cutoff, transistors and model (MHz) | 20.26, 20.28 | 19.58, 19.67 | 19.94, 19.95 |
| Unit cell Gm (uS) and a3 (1/V^2) | 640, -0.28 | 692, -0.37 | 567, -0.07 |
| Rails settled to 10 mV from `ldo_en`, vdd_f and vdd_q (ns) | 351, 322 | 571, 529 | 205, 189 |
| IM3 at 200 mVpp a tone, transistors and model (dBc) | -55.0, -60.7 | -52.1, -57.8 | -48.3, -72.3 |

All figures come from `make model` (`doc/records/model.txt`). The model's cutoff is good to 0.46 %, but its IM3 is optimistic (see Linearity), so its dynamic range is an upper bound. In loop mode the tuner's testbench and the `tune` bench use a behavioural master (`bench/logic/gmc_master_model.sv`) whose frequency, threshold, leg, kick and level follow laws fitted at the corner.

## Digital top

`gmc_digital` holds the sequencer and the tuner. The sequencer's self-checking testbench runs the RTL with the model as its load at the ss_cold and tt parameters, and checks the step table, the outputs at `ready` against their settled values, `pd` at every phase of the clock and in every step, and random starts. The tuner's testbench runs it with the behavioural master: both searches from several start codes, the refinement, a 20 MHz count at six start delays (102 or 103 each), `cal` outside the ready step, `pd` and `loop_on` falling during a calibration, codes held across a `pd` pulse, per-part trims at the ends of their ranges, clipping at both ends of the code range and random tuner states. In the sign-off both benches ran with no failed check: 1194 checks of the sequencer at each parameter set and 9330 of the tuner, whose longest nominal-law calibration took 35.16 us, whose longest from any start code against the laws of tt, ss_cold and ff_hot took 38.82 us, and whose 20 MHz master read 102, 102, 103, 102, 102 and 103. The reset test in Icarus starts from unknown flops with `pd` high and `loop_on` low and found no unknown output. Through the stock OpenROAD flow on sky130_fd_sc_hd, with `clk` at 20 ns and each master edge stream at 10 ns as clocks of their own, asynchronous only at their synchronisers, and a 5 % derate, the digital top routes with no violation. Its worst slack is 0.831 ns with the slow Liberty and 0.099 ns with the fast one, both hold, and the worst setup slacks are 1.597 and 3.602 ns (sign-off, the flow's own figures). It has 829 cells, 121 flops among them (`make logic`).

## Layout

![Drawn core](img/gmc_core.png)

The four cells stand in one row in signal order with mirrored p and n halves, each pair of inverters interdigitated ABBA with shorted end dummies. The pfets on `vdd_f` and on `vdd_q` sit in separate n-wells, and each cell has its own guard ring. The four capacitor halves form a 2 x 2 common-centroid block with crossed plates (`make layout-plot`). The regulators, ladders, bias, vcm replica, control buffers and master are not drawn yet.
