Crossings
=========

The three signed-off corners pair the slow process with 1.62 V and 0 C and the
fast process with 1.98 V and 85 C. The crossings pair process, supply and
temperature the other way round, and add the two mixed process corners. They are
run outside CI by ``make crossings``, which runs ``signoff run`` on every
configuration in ``signoff/crossings/``. CI runs only the configurations at the
top of ``signoff/``, so neither of these is part of it.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ff_1v62_85C``
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ``ss_1v98_0C``
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ``sf_1v62_0C``
     - sf
     - 1.62 V
     - 0 C
     - typical
   * - ``sf_1v98_85C``
     - sf
     - 1.98 V
     - 85 C
     - typical
   * - ``fs_1v62_0C``
     - fs
     - 1.62 V
     - 0 C
     - typical
   * - ``fs_1v98_85C``
     - fs
     - 1.98 V
     - 85 C
     - typical
   * - ``tt_1v62_0C``
     - tt
     - 1.62 V
     - 0 C
     - typical
   * - ``tt_1v98_85C``
     - tt
     - 1.98 V
     - 85 C
     - typical

The IP contains no resistor or capacitor of the PDK, and its wire loads are fixed
capacitors, so the passive corner moves nothing. The mixed corners therefore run
with typical passives, and the crossing of passives against transistors has no
case here.

Configuration
-------------

``signoff/crossings/crossings.toml`` runs the ``function``, ``startup``,
``compliance``, ``trim_step``, ``column_step`` and ``standby`` benches at the
eight corners. A configuration cannot include the
locked limits, whose corners are fixed, so it restates the rows of
``signoff/dentil.toml`` that these benches feed, with the specification's
limits, and the project's own rows of the two step benches and of standby with
their limits.
The start-up rows run at the corner's own supply and not at 1.62 V.
``function_typical`` and ``supply_current`` are printed but gate nothing,
because the specification holds them at typical, 1.8 V and 27 C only.

Results
-------

Every figure below is from the schematic netlists of commit 6d26699, made by
``signoff run signoff/crossings/crossings.toml -j 3`` (the configuration that
``make crossings`` runs) at the corner of its column. Every figure meets its
limit except ``column_step_settle`` at ss 1.98 V 0 C and fs 1.98 V 85 C, which
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff 1.62 V 85 C
     - ss 1.98 V 0 C
     - sf 1.62 V 0 C
     - sf 1.98 V 85 C
     - fs 1.62 V 0 C
     - fs 1.98 V 85 C
     - tt 1.62 V 0 C
     - tt 1.98 V 85 C
   * - ``function_corners`` (%)
     - 2
     - 0.011
     - 0.021
     - 0.012
     - 0.019
     - 0.011
     - 0.018
     - 0.012
     - 0.018
   * - ``sbs_headroom`` (mV)
     - 150 or more
     - 409
     - 645
     - 266
     - 716
     - 338
     - 789
     - 302
     - 752
   * - ``function_typical`` (%), printed
     - 5
     - 2.55
     - 1.68
     - 0.14
     - 1.50
     - 0.67
     - 1.11
     - 0.37
     - 1.33
   * - ``supply_current`` (uA), printed
     - 32
     - 25.6
     - 24.7
     - 25.0
     - 25.4
     - 24.9
     - 25.4
     - 24.9
     - 25.4
   * - ``startup`` (us)
     - 50
     - 25.6
     - 21.0
     - 33.7
     - 20.8
     - 28.0
     - 19.5
     - 30.1
     - 20.1
   * - ``start_overshoot``
     - 1.2
     - 1.005
     - 1.004
     - 1.003
     - 1.007
     - 1.001
     - 1.005
     - 1.003
     - 1.006
   * - ``startup_final`` (%)
     - 2
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``powerdown_sink`` (nA)
     - 1
     - 0.27
     - 0.22
     - 0.22
     - 0.27
     - 0.22
     - 0.27
     - 0.22
     - 0.27
   * - ``powerdown_supply`` (nA)
     - 100
     - 1.50
     - 1.12
     - 0.82
     - 1.77
     - 0.94
     - 1.60
     - 0.88
     - 1.65
   * - ``compliance`` (%)
     - 1
     - 0.052
     - 0.043
     - 0.052
     - 0.049
     - 0.046
     - 0.046
     - 0.048
     - 0.047
   * - ``trim_step_overshoot``
     - 1.1
     - 1.0001
     - 1.0001
     - 1.0001
     - 1.0001
     - 1.0001
     - 1.0001
     - 1.0001
     - 1.0001
   * - ``trim_step_undershoot``
     - 0.9 or more
     - 0.994
     - 0.991
     - 0.989
     - 0.991
     - 0.993
     - 0.992
     - 0.991
     - 0.992
   * - ``trim_step_settle`` (us)
     - 5
     - 3.31
     - 2.70
     - 3.05
     - 2.93
     - 3.85
     - 3.02
     - 3.33
     - 2.96
   * - ``column_step_deviation`` (%)
     - 5
     - 1.91
     - 2.95
     - 1.96
     - 1.66
     - 3.23
     - 2.48
     - 2.58
     - 2.21
   * - ``column_step_settle`` (us)
     - 0.5
     - 0.043
     - 1.715
     - 0.038
     - 0.035
     - 0.055
     - 1.795
     - 0.046
     - 0.042
   * - ``standby_sink`` (nA)
     - 1
     - 0.030
     - 0.017
     - 0.012
     - 0.016
     - 0.018
     - 0.032
     - 0.015
     - 0.030
   * - ``standby_wake`` (us)
     - 1
     - 0.39
     - 0.20
     - 0.24
     - 0.33
     - 0.32
     - 0.32
     - 0.26
     - 0.32
   * - ``standby_overshoot``
     - 1.1
     - 1.002
     - 1.006
     - 1.003
     - 1.002
     - 1.004
     - 1.002
     - 1.003
     - 1.002
   * - ``standby_supply`` (uA), printed
     - none
     - 17.4
     - 16.8
     - 17.0
     - 17.3
     - 16.9
     - 17.3
     - 17.0
     - 17.3
   * - ``standby_start_sink`` (nA)
     - 1
     - 0.012
     - 0.008
     - 0.006
     - 0.014
     - 0.009
     - 0.016
     - 0.007
     - 0.014
   * - ``standby_start_wake`` (us)
     - 1
     - 0.23
     - 0.05
     - 0.07
     - 0.06
     - 0.06
     - 0.05
     - 0.06
     - 0.06
   * - ``standby_start_overshoot``
     - 1.1
     - 1.002
     - 1.006
     - 1.003
     - 1.002
     - 1.004
     - 1.002
     - 1.003
     - 1.002

The row change misses its settling time at the two crossings that pair 1.98 V
with a slow nfet threshold or a cold die. The filters between VGN and the sink
gates are nfets with their gates on VRG, which follows VDD, so at 1.98 V they
conduct about twice as hard as at 1.62 V. SINK0 then stays 1.1% to 1.25% away
for about 1.7 us while the stepping columns fall, and again after they rise, as
their sinks leave and re-enter saturation and their gate charge moves through
VGN. At 1.62 V the trim settling, not the row change, is the tight figure
(3.85 us at fs 1.62 V 0 C here, 4.26 us at ss with every leaf extracted in the
CI run of commit 7b21bc8),
so the filters cannot simply be made slower. Three changes were tried on
scratch copies of the schematic of commit b0e5c29, before the STBY pin, each
judged by the ``column_step`` bench at ss 1.98 V 0 C and fs 1.98 V 85 C and the
``trim_step`` bench at fs 1.62 V 0 C, sf 1.62 V 0 C and ss 1.62 V 0 C:

.. list-table::
   :header-rows: 1

   * - Change
     - Row change settling, ss 1.98 V 0 C and fs 1.98 V 85 C
     - Trim settling, fs, sf and ss at 1.62 V 0 C
   * - none (the design of that commit)
     - 1.69 us and 1.75 us
     - 3.84 us, 3.02 us and 3.74 us
   * - filters W 0.42 L 16 instead of L 12
     - 0.75 us and 0.87 us, the fall within 1% but not the rise
     - 4.70 us, 3.43 us and 4.40 us
   * - VRG clamped by three nfet diodes (W 1 L 1) to VSS
     - 1.69 us and 1.73 us, VRG still 1.93 V to 1.96 V
     - 3.85 us, 3.05 us and 3.76 us
   * - filters of L 16 and the trim drivers' slew bias doubled
     - 0.75 us and 0.87 us
     - 4.61 us, 3.38 us and 4.33 us

None holds both rows with margin, because the extracted trim cell adds about
0.5 us to the trim settling. A filter gate line that does not follow VDD, or
more transconductance on VGN, is what remains.

``startup_final`` prints 0 because the sinks reach the same currents to every
printed digit after the ramp and after the restart. With EN low the start-up
holds STU, GMI, VGN and VCN at VSS and VGP, VCP and its hold node at VDD, so
both starts end in the same state.

The mismatch samples of the trimmed current run in CI at all three signed-off
corners (``trimmed_current_mismatch`` and ``untrimmed_spread`` in
``signoff/dentil.toml``), so they are not repeated here.
