Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was
worked from the plan and the specification later. Neither round simulated
anything. A third round was held on the first circuit itself, with its netlists
and waveforms, and a fourth on the drawn core. Each case below was then checked against the circuit and benches that
are in this repository, and the last column names the test or run that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The SBS device over the moderate-inversion node drains into the PMOS
       reference, whose node follows VDD, while its diode partner's drain stays
       fixed. DIBL then moves I_C by 4% to 7% over 1.62 V to 1.98 V.
     - blocks ``line``
     - Matched NMOS cascodes with a common gate (VCS) on both SBS drains, biased
       by a diode of S = 0.1 that holds both drains near 0.21 V.
     - ``spec:line`` and the project row ``node_offset`` at every corner
   * - 2
     - With equal aspect ratios in both SCMs the middle-node curves meet only at
       zero current, so the core has no operating point.
     - blocks every row
     - S3/S4 = 6.5 (13 units over 2), solved from the ACM equations for a
       crossing at I_C = 1 uA.
     - ``acm`` bench, ``spec:function_typical``, and the sizing in the Core
       section of the datasheet
   * - 3
     - A row with a lone maximum fails a negative figure, for instance a trimmed
       current 1.2% low printed as -1.2%.
     - blocks five rows
     - Every figure is printed as a magnitude, except ``pair_pct`` (second round,
       case 1).
     - ``tests/measure.test`` (known signals of both signs), every row
   * - 4
     - SINK0 against the mean of eight reads 0.66 of a pairwise sigma and would
       pass the stretch row with sinks that differ by 0.8% to 1%.
     - eases a row silently
     - ``pair_pct`` is SINK0 against SINK1. Sink devices are W 9 L 18
       (162 um2).
     - ``spec:mismatch`` and ``spec:mismatch_stretch``, 50 samples
   * - 5
     - The loop bench's AC run linearises about its own operating point, which
       can be a zero-current or half-started state, and Tian's ratio of a
       positive-feedback loop is negative real.
     - blocks ``loop_stability``
     - ``loop`` is a command bench. It starts the whole IP in transient, sets
       every node of the AC deck by ``.nodeset`` from the transient, fails when
       the AC operating point carries a core current more than 2% from the
       transient's, and prints the largest abs(T).
     - ``spec:loop_stability`` at every corner, ``tests/measure.test`` (Tian
       ratio from a known loop)
   * - 6
     - Pixel gates from 1.0 V put the lowest column at 0.2 V to 0.4 V at ss and
       0 C, below the sink compliance.
     - blocks ``function_corners``
     - Pixel gates span 1.3 V to VDD in ``benches/columns.spice``. The 0.4 V case
       is the ``compliance`` bench.
     - ``spec:function_corners``, ``spec:compliance``
   * - 7
     - I_C follows the mobility of the SCM bins, whose card UTE runs from -0.37
       to -3.28 across nfet_01v8 bins.
     - can block ``drift``
     - The SCM devices sit in bin 17 and the weak-inversion SCM, SBS and cascodes
       in bin 3, with card UTE of -1.86 and -1.81. The ``acm`` bench also
       measures the effective exponent of I_SH, which is near -0.55 in every
       long bin, so the premise that I_C follows the card's UTE does not hold.
       The drift is measured directly.
     - project rows ``ute_scm_mi`` and ``ute_scm_wi``, ``spec:drift`` and
       ``spec:drift_stretch``
   * - 8
     - Two codes never tie exactly in floating point, so the upper code won a
       midpoint reading in either order.
     - minor
     - Errors within 1e-9 are a tie and go to the lower code.
     - ``tests/trim.test``: every midpoint and 1 ppm either side, table in both
       orders
   * - 9
     - ``string is double`` accepts ``0x1``, ``0b1``, ``0o7`` and ``Inf``, so a
       garbled file could return code 16.
     - minor
     - One plain decimal number with the unit uA, matched by a regular
       expression, 0.1 uA to 10 uA.
     - ``tests/trim.test``: garbled, hexadecimal, Inf, two numbers, empty and
       missing files
   * - 10
     - The PMOS reference node sits near 0.45 V at ss, 0 C and 1.62 V, so the
       cascoded SBS stack has about 0.4 V.
     - erodes margin
     - SBS devices and cascodes in weak inversion. VGP is 0.52 V at ss, 0 C,
       1.62 V, with the SBS drains at 0.21 V and the middle nodes near 0.09 V.
     - ``spec:startup`` and ``spec:line`` at ss; the crossing runs of
       ``make crossings`` (the lowest SBS headroom there is 266 mV, sf 1.62 V
       0 C)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Printing ``pair_pct`` as a magnitude makes its sigma over the samples read
       about 40% low, so a 2.4% sink pair would pass the 1.5% row.
     - eases a row silently
     - ``pair_pct`` keeps its sign. It is the only signed figure, and it is
       judged as a sigma, never against a lone maximum.
     - ``spec:mismatch``, 50 samples. The sigma itself is computed by signoff and
       is not tested here.
   * - 2
     - No bench drove EN low, so power-down and a restart from VGP and VCP at
       VDD were never checked.
     - blocks start-up after power-down
     - ``startup`` drops EN from 200 us to 350 us and again for 2 us at
       500 us. The sinks and the supply must fall to the stated leakage, and
       ``settle_us`` is the worst of the ramp and the two restarts.
     - ``spec:startup``, project rows ``powerdown_sink`` (1 nA) and
       ``powerdown_supply`` (100 nA), every corner
   * - 3
     - A core that starts after the bench stops makes its leakage the final
       value, so ``settle_us`` can pass.
     - eases a row silently
     - The ramp phase runs to 200 us, and its final sink currents must lie within
       2% of the settled currents 150 us after the restart. A sink that never
       reaches 0.5 uA fails a measure that the figures rest on, which voids the
       run, so a core that never starts cannot pass either.
     - project row ``startup_final``, every corner
   * - 4
     - Trimming on one sink puts that sink's mismatch into all eight columns.
     - eases a row silently
     - The tester writes one eighth of the total current of the eight sinks at
       code 16, and the ``trim`` and ``drift`` benches do the same.
     - ``spec:trimmed_current``, ``spec:drift``

Review of the first circuit
---------------------------

The netlists were read device by device, every operating point was printed at
ss 1.62 V 0 C and ff 1.98 V 85 C, and the start-up and EN waveforms were
plotted. The IP was also run with stimuli that no bench used then (a 1 us supply
ramp, EN-low pulses of 1 us to 30 us).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Every start, from a supply ramp or from EN, drove each sink to 4.4 uA to
       5.5 uA for 1 us to 2 us. The injector pulled VGP to about 0.67 V while
       the core was off, the trim array lifted VGN to 1.05 V (0.65 V settled)
       and the IP's supply peaked near 35 uA. After a 1 us ramp at ss 1.62 V
       0 C the SINK0 node fell to 0.39 V, below the sink compliance.
     - serious, an inrush of several times the bias current into every column
     - The injection is metered. STU is a diode fed by the pull-up, the two
       injectors mirror it (0.7 uA to 2 uA on VGP, twice that on VCP so that the
       cascodes lead), and one short sense device takes the pull-up current once
       the core carries 3% to 6% of I_C, so the injection fades instead of
       switching. VGN is held at VSS until VCN is within about 90 mV of its
       settled level, and the release latches. The peak sink current is now 1.05
       to 1.13 of its settled value over the three corners, schematic and
       extracted. The IP's supply peaks at 16.5 uA at those corners (1.98 V)
       and 19.4 uA over the crossings (fs 1.98 V 85 C), as the bench's
       ``start_idd_ua`` prints. After a 1 us ramp at ss SINK0 stays at 0.49 V
       or more.
     - project row ``start_overshoot`` (at most 1.2, every corner, 1.62 V and
       1.98 V); ``startup_mismatch`` (20 samples at ss); planted fault
       ``startup_hold_on_stu``
   * - 12
     - ``xncp1``, the top of the NMOS copy that biases VCP, kept 30 mV of
       saturation margin at ss 1.62 V 0 C.
     - minor
     - The VCP diode is W 3.5 L 8 (was W 2). ``xncp1`` has 95 mV of margin
       there and the mirror 101 mV.
     - operating-point print at ss 1.62 V 0 C, a scratch run not kept in the
       repository
   * - 13
     - The trim netlist said that every copy sees the same switch drop. The four
       cascode-bias copies drop 79 mV to 147 mV, against 0.28 V to 0.39 V for
       the copies into VGN, because VCN sits about 0.22 V above VGN.
     - minor, a false comment
     - The comment is corrected. The circuit is unchanged, because the cascode
       nodes of the two kinds of copy stay within 8 mV of each other, so the
       copy currents agree.
     - operating-point runs at the three corners and codes 0, 16 and 31, not
       kept in the repository
   * - 14
     - With EN low, GMI, GWI, GSB, VCS and VCN floated, and no bench kept a
       short EN-low pulse.
     - minor
     - The start-up holds GMI and VCN at VSS with EN low. GWI, GSB and VCS,
       inside ``dentil_scm``, still float, so the ``startup`` bench drops EN for
       2 us at 500 us and restarts from whatever level they kept. Scratch runs with pulses
       of 1 us, 3 us, 10 us and 30 us stayed at an overshoot of 1.13 or less.
     - ``spec:startup`` and ``start_overshoot``, every corner

Review of the drawn core
------------------------

The IP was driven through events that no row covered then (trim changes while
running, EN pulses, supply steps, column steps), with the current sensed at the
SINK pin itself, and both drawn cells were read from their GDS and extracted
once with wire resistance. The model was compared with the extracted core at
codes, supplies and temperatures that its row does not use. Findings 15 to 25
are repaired here. Finding 26 is answered, the area of the whole IP since the
remaining leaves and the macro were drawn (see the end of this section). The figures of findings 15 to 21 come from the runs of commit 4bb7867,
before the STBY pin (CI, the extracted core in a clean clone, and SCH, the
schematic), and those of findings 22 to 26 from the runs CI, MOD and PLT of the
datasheet, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - A trim change while running (15 to 16, 16 to 15, 15 to 31, 31 to 0)
       drove SINK0 at its pin to 2.2 (ss) to 3.3 (ff) times the higher settled
       current and down to 0.18 of the lower, and it took 3.5 us to 3.8 us to
       return within 1%. A unit whose switch was off held its mirror and
       cascode in deep triode, and the next change emptied that charge into the
       gate lines.
     - serious, every column kicked at a mode change
     - Each switched unit has a second PMOS switch into VSS and always carries
       its current, so its mirror and cascode stay saturated whatever its bit.
       Two cross-coupled NOR gates for each bit make the new path before they
       break the old one, and current-starved outputs move the master current
       over about 1 us, because any fast move of VGN shows at every SINK pin.
       The gate filters of finding 16 smooth what is left. Trim law, range,
       step and table are unchanged (trim table gains within 0.00003%).
     - project rows ``trim_step_overshoot`` (1.1), ``trim_step_undershoot``
       (0.9) and ``trim_step_settle`` (5 us), every corner: 1.0004 to 1.027, 0.953 to
       0.987 and 3.30 us to 4.20 us (CI); planted fault ``trim_unit_dump_on_feed``
   * - 16
     - Seven pixel gates stepping by 0.6 V in 10 ns moved VCN by 127 mV (ff)
       to 180 mV (ss), and the eighth sink rose 16% to 24% and took 1.2 us
       to 1.4 us to return within 1%.
     - serious, every row change
     - VCN has 18 pF of nfet capacitance and 2 uA of diode current (16 unit
       copies into four W 0.9 L 20 diodes). A capacitor on VGN big enough for
       the row change (about 90 pF) slowed a code change to 7.8 us at ss, so
       each sink's gate is fed from VGN through its own W 0.42 L 12 nfet
       filter, whose gate line is VDD filtered by a long pfet into 1.7 pF, and
       VGN keeps one 11 pF capacitor. Start-up at ss rose from 24.4 us to
       31.1 us (SCH).
     - project rows ``column_step_deviation`` (5%) and ``column_step_settle``
       (0.5 us), every corner: 1.75% to 2.73% and 0.035 us to
       0.044 us (CI); planted fault
       ``bank_vcn_caps_on_vgn``; at the crossings the settling misses at ss
       1.98 V 0 C and fs 1.98 V 85 C (1.69 us and 1.75 us), listed open
   * - 17
     - ``dentil_trim`` extracted with wire resistance read ``trim_gain`` 0.124%
       to 0.136% against 0.05%. The master's VSS return ran to a pin at the
       far end, VGN was taken from the track that carried the unit current,
       and VDD fed the mirror rail from one end.
     - serious for the cell's own row
     - Redrawn. The VDD pin sits at the centre on metal 3 and the VSS pin at
       the middle of its rail, the rails are strapped at both ends, and VGN
       is taken at the master's gates (Kelvin). Each master sink source has a
       second contact column, because with one column it sat 96 ohm from the
       VSS pin and the first two-row drawing read 0.0510% at ss with wire
       resistance.
     - scratch copy of ``signoff/dentil_trim.toml`` with ``parasitics =
       "rc"``, ``signoff run SCRATCH --only spec -j 2``: 0.0053% (tt),
       0.0032% (ss) and 0.0098% (ff) when the cell was redrawn; on commit
       b88d615, with the trim table taken through the sink source switches,
       0.0054% (tt), 0.0062% (ss) and 0.0022% (ff), and 0.00005% to 0.0104%
       with capacitance only (TRM)
   * - 18
     - In ``dentil_scm`` M1 and M2 sat side by side, centres 11.2 um apart,
       not in common centroid.
     - serious, a breach of the specification
     - M1 and M2 are two W 4.3 L 20 units each (the same W/L of 0.43 and the
       same model bin as the former W 4.3 L 10), in two rows above and below
       the W 8 L 3 array, cross-coupled, with dummies. Every matched set of the
       cell has its centroid at one point, measured on the GDS.
     - ``scm_core_current`` 0.985 uA to 1.028 uA (SCM); ``acm`` card UTE 1.86
       and 1.81 (CI)
   * - 19
     - ``dentil_scm`` extracted with wire resistance moved I_C by -0.64% (ff)
       to -0.81% (ss), 0.974 uA against the row's 0.97 uA.
     - moderate
     - VSS, XMI and XWI join buses on both sides of every row, VSS is 2.0 um
       and XMI and XWI 1.5 um wide with several cuts a via, and VSS is
       labelled at the middle of both buses. What remains is mostly the
       resistance of each device's own source and drain.
     - scratch copy of ``signoff/dentil_scm.toml`` with ``parasitics = "rc"``,
       ``signoff run SCRATCH --only spec -j 2``: 0.994 uA (tt), 0.981 uA (ss)
       and 1.025 uA (ff), 0.27% to 0.34% below capacitance only, the same on
       commit b88d615
   * - 20
     - The W 8 L 3 rows carried different metal-2 tracks over their gates (40%
       and 13.5% of W).
     - moderate
     - Every row of one unit size carries the same tracks at the same offsets,
       a track that a row does not use tied to VSS. Metal 2 covers 45.75% of
       every W 8 L 3 gate and 56.98% of every M1 and M2 unit.
     - drawn cell, coverage measured on the GDS with a KLayout script that is
       not kept
   * - 21
     - ``dentil_trim`` was 408 um x 44 um, and its single row doubled the rail
       lengths.
     - minor
     - The units fill two rows of 39 columns, the lower row the upper one
       turned by 180 degrees about the centre, with the drivers between them.
       The units of each bit are grouped about the centre rather than spread
       along the rows, because spread gate lines carried 99 fF to 211 fF and
       the drivers of the small bits lost their make before break (extracted
       ``trim_step`` overshoot 1.241 at tt). Every set has its centroid at the
       centre, measured on the GDS, except bit 0, a single unit 44.6 um above
       it. With 12 more unit copies, a second switch in every unit and 14
       driver devices a bit, the cell is 37556 um2 (271.6 um x 138.2 um).
     - area printed by signoff (TRM)
   * - 22
     - The model's start-up delays were measured at 1.8 V and used at every
       supply. At 1.62 V, the specification's start-up condition, the
       transistors took 12.6 us (tt) and 14.7 us (ss) from the ramp and
       15.0 us and 17.0 us from EN, against 9.8 us to 11.8 us in the model,
       27% to 30% early.
     - serious for a chip-level run
     - T_SUPPLY, T_ENABLE and the new T_WAKE each have values at 1.62 V,
       1.8 V and 1.98 V, measured by the ``model`` bench at each supply and
       interpolated linearly in VDD. T_SUPPLY counts from the crossing of
       VDD_ON (finding 23).
     - project row ``model_timing`` (10%), the start from the supply and from
       EN and the wake at 1.62 V and 1.98 V, every corner: 0.023% (tt),
       0.057% (ss), 0.020% (ff) (CI); the testbench's delays by supply, and
       the planted model fault of test fault-5 in ``tests/model.test``
       (enable delays taken at 1.8 V alone)
   * - 23
     - Below 1.62 V the model's sinks dropped to I_OFF and waited T_SUPPLY
       after the supply returned, while the transistors still gave 0.97 uA to
       1.01 uA down to 1.3 V. A dip of 1 mV below 1.62 V turned every model
       sink off.
     - serious for a chip-level run
     - The core stops below VDD_OFF and may start again only above VDD_ON,
       both taken where the mean sink crosses half its settled value in a
       supply sweep of the transistors from 1.4 V to 0.6 V and back at
       1 mV/us. A fast supply change moves the sinks by SUPPLY_KICK times the
       difference between VDD and VDD low-passed over T_KICK, because the
       transistors move by several percent on the 1 us edges of a dip. VDD_OFF
       and VDD_ON are 1.038 V and 1.193 V at tt (MOD).
     - project row ``model_dip`` (2%), a dip from 1.8 V to 1.5 V for 20 us
       with 1 us edges, every sink outside the first microsecond after each
       edge, every corner: 1.01% (tt), 1.26% (ss), 0.86% (ff) (CI); the
       testbench's hysteresis checks, and test fault-2 in ``tests/model.test``
       (no hysteresis)
   * - 24
     - Nothing compared the model's defaults, or the README's table of
       coefficients, with a run, and a default changed by 51% passed every
       test and row. The table's units differed from the parameters'. The
       model did not compile without ``-I model``.
     - serious for delivery
     - ``make model-params`` runs ``model/make_corners.tcl``, which runs the
       ``model`` bench at tt, ss and ff and writes the generated
       ``model/dentil_corners.svh``. The parameter CORNER selects a set, the
       defaults are the tt set, and an unknown corner stops the model. Both
       header files are included relative to the model, which compiles with
       ``-g2012 -grelative-include`` from any folder. The coefficient tables
       of the README and the datasheet name each coefficient's unit, and state
       that the parameters are in A, s, V and 1/V.
     - ``tests/model.test``: the defaults equal the tt set, CORNER selects ss
       and ff, a changed default and a default from another corner fail, the
       corners file is what its generator writes (tests corner-1 to corner-8),
       and the model and its testbench compile and pass from another folder
       (include-1 and include-2)
   * - 25
     - The model stepped at once on a trim change, while the transistors
       settle over microseconds (finding 15).
     - moderate
     - After a code change while running, the gain moves to the new code to
       first order with the time constant T_TRIM, measured by the ``model``
       bench from a change from code 16 to 24 and back: 0.96 us (tt),
       1.00 us (ss), 0.98 us (ff) (MOD). A code set while the core is off
       applies at once.
     - the testbench ``model/dentil_tb.sv`` (settling up and down, a change
       during another), and test fault-4 in ``tests/model.test`` (a code
       change applied at once)
   * - 26
     - The datasheet gave no noise, supply rejection, output resistance or
       capacitance of a SINK pin, no leakage against temperature and no area
       of the whole IP. The line and compliance plots showed their 0.14% and
       0.04% effects as flat lines on a 0.98 uA to 1.03 uA axis, and the trim
       plot was the table times one current, not a simulation.
     - moderate
     - The ``noise``, ``psrr``, ``output`` and ``leakage`` benches print their
       figures as rows without limits at every corner, the leakage at 0 C and
       85 C. The line and compliance plots show the change in percent of each
       curve's value at 1.8 V and at 1.0 V, and the trim plot is drawn from
       codes simulated by the ``codes`` bench at tt, ss and ff. The supply
       rejection that these rows show was poor at 100 kHz and above (6.09 dB
       to 6.63 dB at its least on commit 8c943f1). The filters' gate line now
       runs through three long pfets in series, which gives 8.49 dB to
       9.43 dB on the run of commit 1be8a86, and it is not repaired further
       here. The whole IP, drawn as the macro ``dentil``, covers 96265 um2
       (run MAC of the datasheet).
     - printed rows ``sink_noise_*``, ``row_noise_*``, ``psrr_*``,
       ``output_*``, ``leakage_en_low`` and ``leakage_standby`` (CI); the
       plots of ``make plots`` (PLT)

Of the minor items of this review, three are settled here:

- An unconnected TEMP port ran the model at 0 C. TEMP now defaults to NaN, so
  every sink is NaN and the model prints ``$error`` once. The testbench checks
  it, and test fault-6 in ``tests/model.test`` plants a TEMP that defaults
  to 0 C, which the testbench must catch.
- The comment of the model's temperature law called it the mu phi_t^2 law. The
  comment and the documents now describe it as an empirical fit, quadratic in
  ln T through 0 C, 27 C and 85 C.
- ``make table`` did not regenerate the model's gains. It now runs
  ``model/make_gains.tcl`` after ``trim/make_table.tcl``, and
  test gains-1 of ``tests/model.test`` checks that ``model/dentil_gains.svh``
  is what the generator writes from the table.

Four minor items were not taken up and stand as found:

- A 100 ns EN-low pulse resets the core for 7 us to 19 us, because EN has no
  deglitch.
- The fall of EN gives a spike of 2.3 uA to 2.9 uA for 26 ns at the SINK pin.
- The hold node HLD couples 40 mV to 70 mV above VDD when EN rises.
- The TRIM pins have no tie-down against a long top-level route, so they must
  be driven at all times (see Control pins in the datasheet).

After this review the mirror, the start-up and the bank were drawn, and the
macro ``dentil`` places the five leaves and wires them with straight routes. Each
leaf has a configuration of its own with one row on its extraction, and the
macro has one with two rows on its flat extraction, a LEF view, DRC and LVS.
Each new cell was also run once with wire resistance (see Layout in the
datasheet). Three planted faults had patched the schematics of the start-up and
the bank, which the CI run no longer simulates once those leaves are drawn. They
now patch the layout scripts and rebuild the leaf, and are still caught by
``start_overshoot``, ``column_step_deviation`` and ``standby_wake``. The standby
fault now adds a switch on VCN in the layout, where before it also removed the
switches in each sink's path.

With every leaf extracted, the least supply rejection over the three corners
fell from 8.49 dB to 9.43 dB (run of commit 1be8a86) to 6.86 dB to 7.90 dB
(run CI of the datasheet). One leaf at a time, with
``signoff sim`` of the ``psrr`` bench at tt on commit 7b21bc8 and the layout
keys of ``dentil_scm`` and ``dentil_trim`` in place, it read 9.26 dB without
more drawn leaves, 6.95 dB with the mirror drawn, 9.16 dB with the start-up and
9.24 dB with the bank. The drawn mirror therefore costs about 2.3 dB at
100 kHz. Its extraction couples VDD to its inner mirror nodes by 12 fF to 31 fF
each, which is a likely path, but this was not isolated. The figure has no
limit and is left as found.
