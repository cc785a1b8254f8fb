Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan. They worked concrete cases through it by hand and
reported faults with a failing case each. R1 to R9 come from the first round.
R10 and R11 come from a second reading of the plan, taken in with the first
transistor-level macro. R12 to R17 come from a review of that macro, made by
reading its netlists, benches and records and running a few benches at points
that CI does not reach, and from a further reading of the revised plan. R18 to
R20 and R26 come from a review of the signed-off macro, R21 to R25 from a
reading of the plan of the tuning loop, worked by hand, and R27 to R35 from a
review of the built loop. Every fix of R1 to R17 and R19 to R35 is in the
design. R18 is left to a later piece of work, and its row says so. The runs
named in the last column are either rows of ``signoff run`` or records in
``doc/records/``, made by ``make review-runs``, ``make corners``,
``make tune`` and ``scripts/master_ratio.sh``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The cross-coupled inverters follow vdd_q alone while a cell's own
       conductance follows vdd_f, so the residual conductance follows
       vdd_q - vdd_f. Trimming the cutoff code with the Q code held moved Gm
       and Q together, and a cutoff, Q, cutoff sequence ended at 24.2 MHz at
       ss_cold and 17.6 MHz at ff_hot.
     - high
     - The search works in ftrim and offset = qtrim - ftrim. It sets w0 by the
       phase at 20 MHz, then the offset by the 20 MHz ratio, and repeats until
       neither code changes, at most three rounds. The offset still moves w0 a
       little, so a last descent on a cost of the cutoff and w0 errors makes the
       result independent of the start.
     - ``ac`` rows cutoff and passband_gain at every corner and mismatch
       sample. Record r1_start_offset: the same codes from start offsets of
       -6, 0 and +6 at tt.
   * - R2
     - The 1 MHz gain is 0 dB at zero residual conductance and again where the
       damping is negative. AC magnitude cannot tell the two apart, and a pair
       at tt passed both AC rows while oscillating.
     - high
     - Q is 0.75 by a width ratio before trim and the trim only adds loss. The
       offset is bounded to +-6 codes, and the search refuses a pair whose
       phase at 20 MHz is positive (a right-half-plane pair) or whose offset
       lies outside the window.
     - Record r2_refused: a forced pair 10 codes apart is refused. The ``ac``
       bench kicks node A by 1 mV and prints kick_decay at every corner and
       mismatch sample.
   * - R3
     - The threshold sum at ff_hot is 0.57 V, so even a 1.0 V rail left Gm 16%
       high and the cutoff at 22.5 to 23.2 MHz.
     - high
     - Both ladders span 0.80 to 1.545 V in 64 steps of 11.83 mV (R26), and
       the typical overdrive sum is about 0.3 V.
     - Record r3_ff_hot_code0: ``ac`` at ff_hot with both codes at 0. The
       trimmed codes at each corner are printed by every bench that searches.
   * - R4
     - The heaviest regulator load is at ff_hot and code 63 (up to 1.8 mA), and
       the lightest at ss_cold and code 0 is the ladder alone.
     - high
     - The pass device is 240/0.18 um, which leaves at most 59 mV of dropout
       under the filter's load, a 30 uA minimum-load sink holds the
       light-load pole up, and both loops are checked at code 0 and code 63.
     - ``ldo`` with the whole macro as load, ``ldo_loop`` at code 0 and code
       63, and ``pdcurrent``, all at every corner.
   * - R5
     - Driving the pass gate from the test source also opens the Miller
       capacitor's loop, which gave a unity-gain frequency of 90 MHz to 3.4 GHz
       against the true 2.3 to 2.9 MHz.
     - medium
     - ``ldo_loop`` breaks each loop at the amplifier input, closes it at DC
       through an inductor, and loads the returned side with a replica of the
       input pfet at its own operating point.
     - ``ldo_loop`` rows. Record r5_load_step: the ringing of a closed-loop
       load step on each rail at tt, code 0 and code 63.
   * - R6
     - Trimming for 0 dB at 1 MHz left Q to the width ratio and node loads, and
       the selectivity row had 0 to 0.9 dB of margin.
     - medium
     - Q is trimmed by the 20 MHz ratio from the lossy side, and both nodes see
       the same total capacitance (C_f at B is smaller by the output load).
     - ``function`` prints ratio_20m_db. Record r6_offset_neighbour: one offset
       code from the chosen one at tt.
   * - R7
     - With pd low at power-up the flops start unknown, and ready can be high
       with both rails at 0 V.
     - medium
     - pd must be high during power-up. Every unused state or count returns to
       power-down in one cycle, and the outputs are ANDs of a thermometer step
       register, so ready implies bias_en and ldo_en and not clamp.
     - ``make test``: 1000 random starts with pd low, the invariant checked on
       every cycle, legal outputs and ready within a bounded count.
   * - R8
     - The CI time was underestimated.
     - medium
     - The search probes a few codes with a short AC sweep, the two-tone run
       starts from the operating point and lasts 1.2 us.
     - Record r8_times: the wall time of each bench alone at ss_cold. The
       whole of ``.ci/run`` took 21 min 26 s on 8 cores on a clean clone, with
       the extracted core in every run, the model bench and three faults.
   * - R9
     - At ss, 85 C, 1.71 V and cap high, vdd_q had to reach 1.51 to 1.56 V and
       the best pair gave 18.7 MHz.
     - medium
     - Covered by R1 and R3.
     - Record crossings: ``ac`` at ss, 85 C, 1.71 V, res and cap high, with
       both codes inside the range, made by ``make corners``.
   * - R10
     - IM3 worsens as overdrive falls, and the lowest overdrive of all corners
       is fast and cold at the highest supply, which the corners do not reach.
     - medium
     - The inverters are sized (L = 0.7 um, Wp/Wn = 5) so that the cubic
       term stays small at every corner, and the case is a row of its own.
     - Row im3_ff_cold: ``twotone`` at ff, 0 C, 1.89 V, res and cap low,
       with the extracted core.
   * - R11
     - One offset step moves Q by about 6%, so stopping at the first code above
       -3.01 dB left Q between 0.707 and 0.75 and the cutoff up to 7% high.
     - medium
     - After the rounds, the search descends over the pair and its eight
       neighbours on a cost of the cutoff error plus a quarter of the w0 error,
       both squared, so the cutoff lands between the ftrim steps.
     - ``ac`` row cutoff at every corner and mismatch sample.
   * - R12
     - Every inverter of the core and the vcm replica was two nfets and two
       pfets in series, which added two internal nodes an inverter, 48 in the
       four cells, where the cell must have none.
     - high
     - Every inverter is one nfet and one pfet at L = 0.7 um with Wp/Wn = 5,
       the replica included. The widths are 1.25 times the stack's for the
       gain's spread over mismatch, and Wp/Wn was chosen again for the cubic
       term at that length.
     - ``ip/gmc_core.spice`` holds 12 MOSFETs a cell, and LVS of
       ``signoff/gmc_core.toml`` matches them. Rows cutoff_mismatch,
       passband_gain_mismatch and im3_mismatch, and the design note that
       compares the stack with the single devices.
   * - R13
     - The 10 mismatch samples chose offsets of -5 to 0 against a lower edge
       at -6, and a 30-sample run put 8 samples within two codes of it.
     - high
     - The lower edge is -12 and the upper edge stays at +6. The cross-coupled
       inverters are 1.18 times the diodes, which puts the mean offset near
       the middle of the window. The offset step starts from the pair at which
       ftrim was found, so the wider window costs no probes.
     - Record corners: 30 fixed-seed samples of ``ac`` at tt, each chosen
       offset with its distance to both edges. Record r13_upper_edge: the
       kick on node A at offset +6 at each corner's ftrim decays.
   * - R14
     - The model read C_eff from the core's own nodes without the next
       stage's 0.2 pF at B, and explicit Euler raised w0 and Q further, so its
       cutoff would come out 2 to 4% high against a 2% row.
     - high
     - C_eff at B is read with the load attached, and the model integrates
       with the trapezoidal rule.
     - Row model_cutoff at every corner (``model`` bench), and the record
       ``doc/records/model.txt`` of ``make model``.
   * - R15
     - A model whose wake-up follows the sequencer's own count shows settled
       outputs at ready even when a step is cut short, so the sequencer's
       bench would pass a shortened regulator step.
     - medium
     - The model's bias, regulators and integrators settle with times
       measured at the corner from their own enable or clamp edge.
     - Row logic_bench, whose bench runs the model at the ss_cold and tt
       parameters, and the planted fault sequencer_skips_regulator_step, which
       fails its settling check at ss_cold. The failing case of the review, a
       step cut from 48 to 16 cycles, is caught there only by the step table,
       because ready still comes 560 ns after ``ldo_en`` and the model's rails
       settle in about 0.58 us (design notes, Sequencer).
   * - R16
     - A value slip in the core is trimmed away by the search, and once the
       core is drawn a slip in its schematic only breaks LVS, so such planted
       faults test nothing of the circuit.
     - medium
     - Circuit faults go into undrawn blocks. The regulator's Miller
       capacitor drawn a tenth of its size fails the phase margin row at
       every corner. A trim ladder piece joined to the wrong node lowers every
       setpoint to 0.875 of its value, so code 63 gives 1.32 V and the model's
       rails and cutoff fall with it.
     - Faults ldo_miller_cap and trim_top_piece of
       ``signoff/alk_gmc_baseband.toml``, run by ``signoff run``, and the
       record ``doc/records/model_fault.txt`` of ``make model-fault``, in which
       the search fails at ss_cold and the model's cutoff at the tt codes falls
       from 20.04 to 8.28 MHz.
   * - R17
     - With one finger a letter and shared diffusion, both ends of an ABBA row
       are drains, so the end dummies would carry a drain on a signal node.
     - medium
     - Each letter is two fingers (source, drain, source), so every row ends
       in a source and each dummy has gate, drain and source on its rail.
     - LVS of ``signoff/gmc_core.toml``, and its planted layout fault
       mim_half_not_crossed.
   * - R18
     - The model's only nonlinearity is the cubic term of each cell's input,
       fitted on an unloaded cell, so its IM3 at 200 mVpp a tone lies 4.5 to
       22 dB below the transistors' and its dynamic range is an upper bound.
     - high
     - Not built here. A fit of each cell's current to its input and output
       voltage from a two-dimensional sweep of the loaded cell is left to a
       later piece of work.
     - Not covered. The miss stands in ``signoff/pending`` (model_im3) with
       the figures of ``doc/records/model.txt``.
   * - R19
     - A static code holds the cutoff only within a few kelvin of the
       temperature at which it was found: 0.45 %/K at tt.
     - high
     - The tuning loop: a master of the filter's own cells on its rails,
       counted against the 50 MHz clock by the tuner, which sets both codes.
       The static pins stay as a second mode.
     - Rows tune_cutoff, tune_gain and tune_cal_time of the ``tune`` bench at
       tt, ss_cold and ff_hot, each at its own temperature from the pins
       38/37. The record ``doc/records/tune.txt`` of ``make tune``: whole
       calibrations on transistors with the digital top in d_cosim, and the
       loop at 0 and 85 C on mismatch samples trimmed at 27 C.
   * - R20
     - No loop sees the mismatch between master and filter, and 14 samples at
       fixed codes spread the cutoff with a sigma of 3.1 %.
     - high
     - Per-part trims ``fadj`` and ``qadj``, set once at 27 C from the trim
       search on the part.
     - The record ``doc/records/tune.txt``: 10 fixed-seed samples at tt, not
       the 30 that the review asked for, each with its trims from the search
       at 27 C and the loop's cutoff and gain at 0 and 85 C.
   * - R21
     - Without a power-on reset the tuner can power up calibrated with any
       codes, for example an offset of +35, with ``ready`` high.
     - high
     - ``loop_on`` low clears the calibrated flag and loads the results from
       the pins, the supply comes up with ``pd`` high and ``loop_on`` low, and
       the searches have registers of their own that reach the ladders only
       while ``cal_busy`` is high.
     - Rows logic_reset (reset test from unknown flops with ``pd`` high and
       ``loop_on`` low) and logic_bench (the tuner's bench holds the codes
       across a ``pd`` pulse and drops ``pd`` and ``loop_on`` during a
       calibration).
   * - R22
     - One window synchroniser for all four edge streams opens and closes the
       window on one master edge, so a 20 MHz master reads 100 or 104, never
       102.
     - high
     - One counter and one two-flop window synchroniser for each edge stream,
       summed in the clock domain after the master has stopped.
     - Row logic_bench: a behavioural master at 25.6 periods a window reads
       102 or 103 at six start delays. The planted fault
       tuner_shared_window_sync, one synchroniser shared by all four counters,
       fails it.
   * - R23
     - A free master is counted at full swing, where its Gm is 1.07 to 1.32
       times the small-signal value.
     - high
     - The master is counted with its swing held near 40 mV by a switched leg
       of its own and a level comparator, at the threshold less 2. Where the
       threshold moves with ftrim, the tuner counts again under the second
       threshold (design notes, Tuner).
     - Record ``doc/records/master_ratio.txt``: the counted frequency against
       the filter's w0 at the same codes, 1.0002, 0.9994 and 1.0013 at tt,
       ss_cold and ff_hot, with the held swing. Row tune_count of the ``tune``
       bench at each corner.
   * - R24
     - The threshold code leaves g_r at -0.0025 to -0.0225 Gm, which raises Q
       and the cutoff by 0.7 to 4.3 %.
     - medium
     - ``gm_q`` at 1.475 times the unit, which gives Q 0.707 at the mean
       residual of the threshold code, and ``gm_in`` at the unit width.
     - Rows tune_cutoff and tune_gain at each corner, and the rows of the
       static search (cutoff, passband_gain and their mismatch rows) with the
       resized cells.
   * - R25
     - A calibration on transistors costs 50 to 140 CPU minutes a corner,
       against 30 minutes for the whole of CI.
     - high
     - The ``tune`` bench calibrates the tuner's RTL against a behavioural
       master whose laws come from short releases of the master on the
       macro's rails at the corner, and checks on transistors what the laws
       stand for: the level at the loop's threshold and not one code below,
       and one count. The whole calibration on transistors is ``make tune``.
     - The ``tune`` bench's own CPU count at each corner (design notes,
       Tuning loop), and ``doc/records/tune.txt``.
   * - R26
     - Over 10 samples at tt and 1.71 V the regulators' top setpoint spread
       from 1.4605 to 1.5421 V (sigma 21.8 mV), so about a third of parts
       could not reach 1.5 V.
     - high
     - The regulator amplifier has a 16/1 input pair (four times the area),
       2/4 nfet mirrors and 8/1 cascodes, and both ladders reach 1.545 V in 64
       steps of 11.83 mV from 0.80 V. More gate area alone cost light-load
       phase margin through the pair's gate capacitance at the ladder tap, so
       the rest comes from the higher top code. The loop budget's worst sum
       rises to about 6.2 %.
     - Rows ldo_f_high_mismatch and ldo_q_high_mismatch, 10 samples at tt and
       1.71 V: 3-sigma low ends 1.5114 and 1.5256 V. The regulator rows at
       every corner.
   * - R27
     - The zero-crossing comparators' first pairs of 4/0.35 um had a trip
       sigma of 13.9 mV against a held swing of 21 to 67 mV, and two parts of
       ten dropped edges (counts 89 and 92 against 100 and 103).
     - high
     - Three gain stages, each behind input capacitors and closed in unity
       feedback while the master's nodes are clamped after ``master_en``. The
       resets open in signal order, so each stage's offset and switch charge
       are stored by the next.
     - Own rows master_cmp_a/b_rise/fall at three corners and over 10 samples
       (within 6.5 mV). The mismatch record of ``make tune``.
   * - R28
     - The level comparator, set by a width ratio, tripped as low as 2.2 mV,
       below the 14 to 15 mV kick of every release.
     - high
     - The level is a 4.7 fF charge step from the kick line against the 297 fF
       input capacitor, 28 mV, so kick and level are a ratio of capacitors.
     - Own rows master_cmp_level_low at three corners and over 10 samples (at
       least 23 mV). Planted fault master_level_step_side.
   * - R29
     - A part whose pins are left at 0 starts at ``ftrim`` 0, where the master
       cannot oscillate, and ends with Q far above 0.707.
     - medium
     - The first probe sits at the upper edge (+6) with a wait of 0.44 us,
       which covers the comparators' storage sequence before the release, and
       where it does not fire the search moves to ``ftrim`` 32.
     - Own row logic_tuner_starts: every start from ``ftrim`` pins 0 to 63,
       0/0 and 63/63 against each corner's laws ends within one step of the
       static start. One whole calibration on transistors at tt from pins 0/0
       ended on 38/37, the static start's codes, after 29.27 us (``make tune``).
   * - R30
     - CI took 311.6 CPU minutes and 57 minutes on 8 cores, against 120
       minutes at which a run is refused, so no more blocks could be drawn.
     - high
     - KLU in every deck but ``noise``, transient steps set by each bench's
       own accuracy, the regulator benches from a nodeset with one operating
       point a step, and the power-down current from two short decks summed.
       Each faster bench was checked against the slower one's figures at the
       same corner (design notes, Benches).
     - ``.ci/run`` on a clean clone with an empty HOME: 28 min 36 s on 8
       cores and 144.5 CPU minutes, SIGNOFF PASS for both configurations,
       with the table of CPU minutes a bench (design notes, Benches).
   * - R31
     - From ``ftrim`` 12 at tt the first search returned +3 where the
       answer's threshold is -1, and the second search over three codes could
       not reach it.
     - high
     - The second search steps one code a probe from the first threshold over
       the whole window. Where it moves by more than a code, a step search at
       the new threshold less 2 counts from the first result towards the
       target, three counts at most.
     - Own row logic_tuner_starts, 0 starts off at every corner's laws.
   * - R32
     - A restart after four full waits would take a calibration from 0/0 at
       ss_cold to about 43 us.
     - medium
     - The upper-edge probe costs 0.94 us before the restart.
     - Own row logic_tuner_cal_time: the longest calibration over every start
       and corner is 38.82 us, at ff_hot from 2/1, against 40 us; at tt
       31.28 us from 17/16 and at ss_cold 37.22 us from 0/0 (``logic``
       bench at tt).
   * - R33
     - An edge count in a window of random phase lies up to one count from
       4 f T, not half a count.
     - medium
     - The loop budget carries 1.3 % for the count.
     - Rows tune_cutoff at each corner, and the mismatch record's cutoffs
       (``make tune``).
   * - R34
     - On a 20 MHz swing the level fired 9 to 19 mV above its DC trip, and the
       leg stayed on for the tuner's two or three synchroniser cycles, so the
       held swing reached 47 to 67 mV.
     - medium
     - A latch in ``gmc_master`` that ``mlevel`` sets takes the leg off at
       once, and ``master_leg`` low clears it.
     - Own rows master_cmp_level_high (at most 50 mV on a 20 MHz burst). The
       held swing's top, 52.0 mV at worst, against a bound of 70 mV at which
       the swing moves the master by at most 0.071 % (doc/records/master_ratio.txt).
   * - R35
     - Cutting the two-tone, power-down and regulator benches alone left CI
       near 215 CPU minutes before the new rows.
     - medium
     - Every bench was made faster, not only those three, by the table of CPU
       minutes a bench in the design notes (Benches), with a share kept for
       the blocks still to be drawn.
     - The same run: the two-tone bench 20.2 CPU minutes against 65, ``ac``
       16.7 against 27, ``wakeup`` 10.4 against 20.5, ``pdcurrent`` 7.1
       against 18, with ``tune`` 21.1 and ``master_cmp`` 4.6 added; a reserve
       of 35.5 CPU minutes to 180 (design notes, Benches).
