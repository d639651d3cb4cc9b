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

``signoff/crossings/crossings.toml`` runs the ``function``, ``startup`` and
``compliance`` benches at the eight corners. A configuration cannot include the
locked limits, whose corners are fixed, so it restates the rows of
``signoff/dentil.toml`` that these benches feed, with the specification's
limits. The start-up rows run at the corner's own supply and not at 1.62 V.
``function_typical`` and ``supply_current`` are printed but gate nothing,
because the specification holds them at typical, 1.8 V and 27 C only.

Results
-------

Every figure below is from the schematic netlists, made by
``signoff run signoff/crossings/crossings.toml`` at the corner of its column.
Every figure meets its limit.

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
     - 0.010
     - 0.020
     - 0.012
     - 0.019
     - 0.011
     - 0.017
     - 0.011
     - 0.018
   * - ``sbs_headroom`` (mV)
     - 150 or more
     - 409
     - 646
     - 266
     - 717
     - 338
     - 789
     - 302
     - 753
   * - ``function_typical`` (%), printed
     - 5
     - 2.65
     - 1.77
     - 0.14
     - 1.50
     - 0.67
     - 1.11
     - 0.37
     - 1.33
   * - ``supply_current`` (uA), printed
     - 32
     - 20.2
     - 19.4
     - 19.6
     - 20.1
     - 19.6
     - 20.0
     - 19.6
     - 20.0
   * - ``startup`` (us)
     - 50
     - 20.0
     - 17.0
     - 27.0
     - 16.7
     - 21.3
     - 15.4
     - 23.7
     - 16.0
   * - ``start_overshoot``
     - 1.2
     - 1.067
     - 1.133
     - 1.152
     - 1.062
     - 1.153
     - 1.063
     - 1.152
     - 1.065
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
     - 0.61
     - 0.40
     - 0.32
     - 0.71
     - 0.33
     - 0.67
     - 0.32
     - 0.68
   * - ``compliance`` (%)
     - 1
     - 0.049
     - 0.042
     - 0.050
     - 0.047
     - 0.044
     - 0.044
     - 0.047
     - 0.045

``startup_final`` prints 0 because the sinks reach the same currents to every
printed digit after the ramp and after the restart. With EN low the start-up
holds STU, GMI, VGN and VCN at VSS and VGP, VCP and its hold node at VDD, so
both starts end in the same state.

The mismatch samples of the trimmed current run in CI at all three signed-off
corners (``trimmed_current_mismatch`` and ``untrimmed_spread`` in
``signoff/dentil.toml``), so they are not repeated here.
