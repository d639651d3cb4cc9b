dentil-bias datasheet
=====================

dentil-bias is a trimmed 1.00 uA current reference for the column bias of a
column-parallel CMOS image sensor on SKY130. It delivers eight equal current
sinks, one for each column's source-follower load, from a self-biased core whose
current is set by the mobility and the thermal voltage rather than by a resistor
or a threshold voltage. A 5-bit code, chosen once per die by the production
tester, trims the sinks to 1.00 uA. All devices are nfet_01v8 or pfet_01v8, and
the IP contains no resistor or capacitor of the PDK.

Features
--------

- Eight LV cascode NMOS sinks of 1.00 uA after trim, 0.4 V to 1.5 V compliance.
- Camacho-Galeano self-biased core from two self-cascode MOSFETs (SCMs), sized
  with the ACM equations.
- 5-bit trim from 0.60 to 1.375 of the untrimmed current in steps of 0.025.
- Self-switching start-up with an enable pin, and power-down with every sink
  under 1 nA.
- Supply 1.62 V to 1.98 V, temperature 0 C to 85 C.
- 19.6 uA total supply current with the eight sinks at tt, 1.8 V, 27 C (see
  Electrical characteristics).
- No clock, register or logic of its own. EN and the trim bits are static pins.

Block diagram
-------------

.. code-block:: text

    VDD ──┬──────────────────────────┬──────────────────────────────┐
          │                          │                              │
   ┌──────┴─────────────┐ VGP, VCP ┌─┴──────────────────┐ VGN, VCN ┌┴──────────────────┐
   │ core               ├───┬─────▶│ trim               ├───┬─────▶│ bank              ├──▶ SINK0..SINK7
   │ LV cascode PMOS    │   │      │ 59 switched PMOS   │   │      │ 8 x LV cascode    │    to the columns
   │ mirror, SCM pair,  │   │      │ unit copies, NMOS  │   │      │ NMOS sink         │
   │ SBS pair           │   │      │ master of 5 cells  │   │      └───────────────────┘
   └──────┬─────────────┘   │      └─────────▲──────────┘   │
          │ GMI             │                │              │
   ┌──────┴─────────────┐   │           TRIM0..TRIM4        │
   │ start-up           ├───┘ injection on VGP, VCP         │
   │ pull-up, sense,    ├───────────────────────────────────┘
   │ injectors, hold    │   hold of VGN, power-down of VGN and VCN
   └──────▲─────────────┘
          │
          EN                                            VSS is common to every block

Core
~~~~

The core (``dentil_core``) is the SCM pair of ``dentil_scm`` under the PMOS
mirror of ``dentil_mirror``. The moderate-inversion SCM (M1 over M2, W 4.3
L 10 each) runs near an inversion level of 8, and the weak-inversion SCM (M3 of
13 units over M4 of 2 units, unit W 8 L 3) near 0.1. The two middle nodes (XMI
and XWI) follow different laws of the current, and the aspect ratio S3/S4 of
6.5 is solved from the ACM equations so that the two curves cross at I_C = 1.0 uA. An
SBS pair of 4 units each, in weak inversion, compares the two middle nodes. Its
diode side (MSA, on XWI) sets GSB, and its other side (MSB, on XMI) drives the
PMOS reference node VGP, which closes the loop. I_C then follows the specific
current of the SCM devices, set by mobility and the square of the thermal
voltage. Matched NMOS cascodes (gate VCS, from a W 1.5 L 15 diode) hold both SBS
drains near 0.21 V, so that VGP does not carry the supply into the drain of MSB.

The PMOS mirror is a wide-swing LV cascode of units W 4 L 5, eight units a
branch, which feeds both SCM tops, the SBS diode and the cascode bias diode with
I_C each. The cascode gate VCP comes from a pfet diode (W 3.5 L 8) fed by an NMOS
copy of I_C on GMI.

Start-up and enable
~~~~~~~~~~~~~~~~~~~

``dentil_startup`` starts the core from a supply ramp or from EN. A weak pull-up
(five pfet W 0.55 L 20 in series) feeds the diode STU while the core is off, and
two injectors mirror that current out of VGP and VCP, the VCP injector twice the
VGP one so that the cascodes lead. A sense device on GMI takes the pull-up
current away as the core comes up, so the injection fades out rather than
switching off. VGN is held at VSS until VCN is within about 90 mV of its settled
level, and the release latches, so the bank never sees the injection. EN is
buffered by two inverters of L 0.6. With EN low the pull-up is off, VGP, VCP and
the hold node are held at VDD, and STU, GMI, VGN and VCN at VSS.

Trim
~~~~

``dentil_trim`` copies I_C onto the bank's gate line. Each of its 59 PMOS unit
copies is the core's mirror and cascode unit (I_C / 8) under a W 4 L 0.4 series
switch. 24 copies are always on, the five trim bits switch 1, 2, 4, 8 and 16
copies, and 4 copies feed the VCN diode (W 0.9 L 20). The copies into VGN drive a
master of five bank sink cells in parallel, so each sink, a copy of one cell,
carries (24 + code) / 40 of I_C. A high TRIMn switches its copies on. Each bit has
an inverter driver of L 0.6.

Bank
~~~~

``dentil_bank`` holds eight sinks, each a W 9 L 18 NMOS at an inversion level
near 7 under a W 9 L 5 cascode, with the gates on VGN and VCN. The sink size
gives 162 um2 of gate for matching, and the cascode keeps the sink current flat
over the column level.

Ports
-----

The subcircuit is ``dentil`` in ``ip/dentil.spice``, with this port order::

    .subckt dentil VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SINK0 SINK1 SINK2 SINK3 SINK4 SINK5 SINK6 SINK7

It instantiates ``dentil_core`` (``ip/dentil_core.spice``) and the leaves
``dentil_startup``, ``dentil_trim`` and ``dentil_bank``, and ``dentil_core``
instantiates ``dentil_scm`` and ``dentil_mirror``. Each leaf is in a file of its
own name in ``ip/``, and a deck includes all seven files, as the benches do.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Port
     - Direction
     - Level or range
     - Function
   * - VDD
     - supply
     - 1.62 V to 1.98 V
     - analog supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - EN
     - input
     - VSS or VDD, static
     - high runs the reference, low powers it down with every sink off
   * - TRIM0..TRIM4
     - input
     - VSS or VDD, static
     - trim code, TRIM4 is the MSB, a high bit adds its copies, code 16 is the
       untrimmed setting
   * - SINK0..SINK7
     - output
     - 0.4 V to 1.5 V
     - 1.00 uA current sinks into VSS, one for each column

The internal lines VGP, VCP, GMI, VGN, VCN and STU keep their names in the
netlist for probing (``v(xdut.vgn)`` for an instance ``xdut``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 15 15 15 20

   * - Condition
     - Least
     - Greatest
     - Unit
     - Note
   * - Supply VDD
     - 1.62
     - 1.98
     - V
     -
   * - Temperature
     - 0
     - 85
     - C
     -
   * - SINK node voltage
     - 0.4
     - 1.5
     - V
     - each sink
   * - EN, TRIM0..TRIM4 low
     - 0
     -
     - V
     - VSS
   * - EN, TRIM0..TRIM4 high
     -
     - VDD
     - V
     - the IP's VDD

EN and the trim bits are static CMOS levels from the sensor's registers. In
the benches they are driven by ``sky130_fd_sc_hd__inv_1`` of the PDK, on the
IP's supply, and the trim code is held constant through each run. All benches
ramp VDD from 0 V in 10 us, and no other ramp is part of a recorded run.

Electrical characteristics
--------------------------

The figures in the tables below name the run that made them, by key:

.. list-table::
   :header-rows: 1
   :widths: 10 55 35

   * - Run
     - Command
     - Netlist
   * - CI
     - ``signoff run signoff/dentil.toml``, run by ``.ci/run`` (``make test``)
       in a clean clone
     - extracted core: ``dentil_scm`` and ``dentil_trim`` from their Magic
       extraction (capacitance only), the mirror, start-up and bank as
       schematic with junction areas and estimated wire loads
   * - SCM
     - ``signoff run signoff/dentil_scm.toml``, in the same CI run
     - ``dentil_scm`` extracted, the other leaves schematic
   * - TRM
     - ``signoff run signoff/dentil_trim.toml``, in the same CI run
     - ``dentil_trim`` extracted, the other leaves schematic
   * - SCH
     - ``signoff run --only spec`` on a copy of ``signoff/dentil.toml`` without
       its two ``layout`` keys
     - schematic
   * - XNG
     - ``signoff run signoff/crossings/crossings.toml`` (``make crossings``)
     - schematic

The corners are tt 1.8 V 27 C (``tt_1v80_27C``), ss 1.62 V 0 C
(``ss_1v62_0C``) and ff 1.98 V 85 C (``ff_1v98_85C``), each with the supply and
temperature that a row names in its conditions. Typical is the tt figure, and
for a sampled row the figure judged at tt (the worst sample or the sigma). Least
and greatest are taken over the corners listed, and for a sampled row over
every mismatch sample. A row with one corner has a typical value only where that
corner is tt. The sinks work into the column load of the benches (see
Integration). The limit is the specification's, or the project's own where the
row is marked so.

.. list-table::
   :header-rows: 1
   :widths: 20 20 8 9 8 6 9 10 10

   * - Parameter
     - Conditions
     - Least
     - Typical
     - Greatest
     - Unit
     - Limit
     - Corners
     - Source, run
   * - Trimmed sink current
     - 1.8 V, 27 C, code from the trim procedure, each of the eight sinks
     - 0.9947
     - 0.9948
     - 1.0090
     - uA
     -
     - all three
     - extracted core, CI
   * - Trimmed current error, worst sink from 1.00 uA
     - as above
     - 0.52
     - 0.53
     - 0.90
     - %
     - 4
     - all three
     - extracted core, CI
   * - Trimmed current error, 20 mismatch samples a corner
     - as above, each sample trimmed from its own code-16 measurement
     - 0.44
     - 1.70
     - 2.56
     - %
     - 4 each (project)
     - all three
     - extracted core, CI
   * - Untrimmed sink current
     - code 16, 1.8 V, 27 C, mean of eight sinks
     - 0.9807
     - 0.9948
     - 1.0089
     - uA
     - printed
     - all three
     - extracted core, CI
   * - Untrimmed current, sigma of 20 mismatch samples
     - as above
     - 0.0220
     - 0.0224
     - 0.0227
     - uA
     - printed
     - all three
     - extracted core, CI
   * - Sink current at code 16, mean of eight sinks
     - the corner's supply and temperature
     - 0.9819
     - 0.9948
     - 1.0270
     - uA
     - printed
     - all three
     - extracted core, CI
   * - Sink error at code 16, worst sink from 1.00 uA
     - 1.8 V, 27 C
     -
     - 0.53
     -
     - %
     - 5
     - tt
     - extracted core, CI
   * - Drift, trimmed, peak to peak over 0 C to 85 C, of the 27 C value
     - 1.8 V, nine temperatures, worst sink
     - 1.82
     - 1.88
     - 1.95
     - %
     - 25 (stretch 12)
     - all three
     - extracted core, CI
   * - Line, current change from 1.62 V to 1.98 V, of the 1.8 V value
     - code 16, worst sink
     - 0.125
     - 0.137
     - 0.143
     - %
     - 2
     - all three
     - extracted core, CI
   * - Compliance, current change as SINK0 sweeps 0.4 V to 1.5 V
     - code 16, SINK0 driven through 1 kohm
     - 0.042
     -
     - 0.042
     - %
     - 1
     - ss
     - extracted core, CI
   * - Spread of the eight sinks across column levels
     - code 16, the corner's supply and temperature
     - 0.010
     - 0.016
     - 0.020
     - %
     - 2
     - all three
     - extracted core, CI
   * - Sink-to-sink mismatch, sigma of SINK0 against SINK1
     - code 16, 50 mismatch samples, untrimmed
     -
     - 0.47
     -
     - %
     - 1.5 (stretch 0.7)
     - tt
     - extracted core, CI
   * - Start-up, settling within 2% after a 10 us supply ramp
     - 1.62 V, from the start of the ramp, worst of ramp and two EN restarts
     - 20.2
     - 22.6
     - 24.7
     - us
     - 50
     - all three
     - extracted core, CI
   * - Start-up, 20 mismatch samples
     - as above
     - 22.7
     -
     - 26.3
     - us
     - 50 each (project)
     - ss
     - extracted core, CI
   * - Start overshoot, peak sink current over its settled value
     - 1.62 V and 1.98 V, ramp, EN restart and 2 us EN-low pulse
     - 1.052
     - 1.084 (1.62 V), 1.088 (1.98 V)
     - 1.107
     -
     - 1.2 (project)
     - all three
     - extracted core, CI
   * - Supply current with the eight sinks
     - code 16, the corner's supply and temperature
     - 19.3
     - 19.6
     - 20.3
     - uA
     - 32 (at tt)
     - all three, judged at tt
     - extracted core, CI
   * - Supply current of the IP alone, VDD pin
     - as above
     - 11.5
     - 11.7
     - 12.1
     - uA
     - printed
     - all three
     - extracted core, CI
   * - Sink current with EN low, largest sink
     - 1.62 V
     - 0.217
     - 0.236
     - 0.273
     - nA
     - 1 (project)
     - all three
     - extracted core, CI
   * - Supply current with EN low
     - 1.62 V
     - 0.326
     - 0.334
     - 0.619
     - nA
     - 100 (project)
     - all three
     - extracted core, CI
   * - Core current I_C
     - code 16, the corner's supply and temperature, from a supply ramp
     - 0.9819
     - 0.9948
     - 1.0268
     - uA
     - printed
     - all three
     - extracted core, CI
   * - Core loop gain, peak magnitude
     - Tian probe at VGP, operating point from a transient start
     - 0.473
     - 0.493
     - 0.505
     -
     - 0.9
     - all three
     - extracted core, CI
   * - Model against transistors, trimmed sink current
     - 1.8 V, 10 C to 80 C, the code of the trim procedure, worst sink
     - 0.101
     - 0.102
     - 0.103
     - %
     - 2
     - all three
     - model against the extracted core, CI

The specification sets the compliance row at ss and 0 C only, and the supply
current at tt only. The ss and ff figures of the supply current, the sink
current at code 16 and the current of the IP alone are printed by the same
``function`` bench and gate nothing. The drift runs at 0, 10, 20, 27, 40, 50,
60, 70 and 85 C, with the code that the trim procedure returns at 27 C. The line
bench ramps the supply from 1.62 V to 1.98 V over 500 us at each corner's
process and temperature.

.. figure:: plot_temperature.png

   Trimmed sink current, mean of eight, against temperature at 1.8 V at the
   three process corners. Points are the extracted core and lines the model,
   with the model's fitting temperatures filled. Drawn by ``make plots`` from
   ``signoff sim signoff/dentil.toml model`` at each corner.

.. figure:: plot_supply.png

   SINK0 current against supply from 1.62 V to 1.98 V at code 16, each process
   corner at its temperature, extracted core. Drawn by ``make plots`` from
   ``signoff sim signoff/dentil.toml line`` at each corner.

.. figure:: plot_compliance.png

   SINK0 current against its node voltage from 0.4 V to 1.5 V at code 16 at
   the three corners, extracted core. Drawn by ``make plots`` from
   ``signoff sim signoff/dentil.toml compliance`` at each corner.

Trim
----

The sink current is (24 + code) / 40 of the untrimmed current, a range of 0.60
(code 0) to 1.375 (code 31) in steps of 0.025, so one step is 2.5% of the
untrimmed current, and before mismatch the trimmed current lies within half a
step of 1.00 uA. Code 16 is the untrimmed setting.

Procedure
~~~~~~~~~

1. Power the die at 1.8 V and 27 C with EN high and code 16 (TRIM4 high, TRIM0
   to TRIM3 low), and let it settle.
2. Measure the total current of the eight sinks, each held within 0.4 V to
   1.5 V, and write one eighth of it to a file as one plain decimal number with
   its unit, for instance ``0.9873 uA``.
3. Run ``tclsh trim/trim.tcl FILE``. It prints the code and exits 0, or prints a
   message naming the file on standard error and exits 1.
4. Write the code into the sensor's trim register.

The mean of the eight sinks is used, so the mismatch of one sink does not move
every column.

The code returned is the one whose predicted current, the measurement times the
gain of ``trim/table.tcl``, is nearest 1.00 uA. Errors within 1e-9 of each other
are a tie, which goes to the lower code. The table holds the gain of each code
over code 16 (0.600010 at code 0 to 1.374987 at code 31). It is generated by
``make table`` (``trim/make_table.tcl``) from the whole IP on transistors at tt,
1.8 V, 27 C, and committed beside its generator. ``signoff run
signoff/dentil_trim.toml`` holds the extracted trim cell to this table at codes
0 and 31 (see Layout).

Tester's file
~~~~~~~~~~~~~

The file holds exactly one number and the unit ``uA``, with optional spaces and
one final newline. The number is a plain decimal without sign or exponent, and
a leading zero is read as decimal. The procedure fails, and returns no code, on:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Input
     - Message after ``trim: FILE:``
   * - missing file, or not a regular file
     - ``no such file``, ``not a regular file``
   * - unreadable file
     - ``cannot read:`` and the reason
   * - empty file
     - ``empty file, expected a current such as "0.9873 uA"``
   * - anything else than one current (hexadecimal, ``Inf``, two numbers, no unit)
     - ``expected one current such as "0.9873 uA", found`` and the first 60
       characters
   * - a current outside 0.1 uA to 10 uA
     - ``is not a plausible mean sink current``
   * - a current that no code brings within half a step of 1.00 uA (above
       1/(0.6 + 0.0125) = 1.7021 uA or below 1/(1.375 + 0.0125) = 0.7207 uA)
     - ``is outside the trim range``

A missing or malformed ``trim/table.tcl`` also fails, with a message that starts
``trim: table``.

Trim results
~~~~~~~~~~~~

The ``trim`` bench of run CI applies this procedure, with the file written from
the simulated sinks, at 1.8 V and 27 C at each process corner (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 25 25 15 35

   * - Process
     - Measured, code 16
     - Code
     - Worst trimmed sink from 1.00 uA
   * - tt
     - 0.994826 uA
     - 16
     - 0.53%
   * - ss
     - 0.980661 uA
     - 17
     - 0.52%
   * - ff
     - 1.008876 uA
     - 16
     - 0.90%

Over the 20 mismatch samples at each of the three process corners the measured
current lay between 0.942 uA and 1.047 uA, the codes returned were 14 to 18,
and the worst trimmed sink was 0.44% to 2.56% from 1.00 uA.

.. figure:: plot_trim.png

   Sink current against trim code at tt, 1.8 V, 27 C. The points are the trim
   table's gains times the untrimmed current of ``signoff sim
   signoff/dentil.toml trim --corner tt_1v80_27C`` (extracted core), drawn by
   ``make plots``, and not a simulation of each code.

Start-up and enable
-------------------

With EN high the IP starts from its supply ramp. Raising EN on a good supply
starts it the same way. The sinks settle within 2% of their final current
without exceeding 1.2 times it, and no inrush reaches the columns, because VGN
is held at VSS until the bank's cascode line is up. While the supply ramps
through about 0.5 V to 1.3 V, before the start-up's devices turn on, each sink
carries about 0.14 uA for about 5 us (``make plots``, all three corners), well
below its settled current.

Pulling EN low turns every sink off (under 1 nA) and the IP's supply current
drops below 1 nA. The columns are then no longer biased. A column line is held
only by its load and drifts up toward the level that the load sets, which the
benches do not record. Raising EN again restarts the reference in 12.4 us to
17.0 us at 1.62 V, and the sinks return to the same currents as after the ramp
(the project row ``startup_final`` prints 0% at all three corners). With EN low,
GWI, GSB and VCS inside ``dentil_scm`` are left floating. The ``startup`` bench
therefore includes a 2 us EN-low pulse, which restarts from whatever level they
kept.

The ``startup`` bench ramps the supply in 10 us, drops EN from 200 us to 350 us
and again from 500 us to 502 us. The figures below are from run CI (extracted
core). Times count from the start of the ramp or from the rise of EN, and the
peak supply current leaves out the first 0.5 us after each rise of EN, which is
the enable buffer's edge current.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 14 14 14

   * - Figure
     - Supply
     - ss, 0 C
     - tt, 27 C
     - ff, 85 C
     - Unit
   * - Settling within 2% after the supply ramp
     - 1.62 V
     - 24.7
     - 22.6
     - 20.2
     - us
   * -
     - 1.98 V
     - 17.1
     - 16.6
     - 15.9
     - us
   * - Settling within 2% after EN rises
     - 1.62 V
     - 17.0
     - 15.0
     - 12.4
     - us
   * -
     - 1.98 V
     - 9.3
     - 8.9
     - 8.1
     - us
   * - Settling within 2% after a 2 us EN-low pulse
     - 1.62 V
     - 16.7
     - 14.6
     - 12.2
     - us
   * -
     - 1.98 V
     - 9.1
     - 8.6
     - 7.9
     - us
   * - Peak sink current over settled, worst of the three starts
     - 1.62 V
     - 1.102
     - 1.084
     - 1.052
     -
   * -
     - 1.98 V
     - 1.107
     - 1.088
     - 1.059
     -
   * - Peak supply current of the IP during the starts
     - 1.62 V
     - 11.5
     - 11.6
     - 12.0
     - uA
   * -
     - 1.98 V
     - 16.2
     - 16.1
     - 16.3
     - uA
   * - Largest sink current, EN low
     - 1.62 V
     - 0.217
     - 0.236
     - 0.273
     - nA
   * -
     - 1.98 V
     - 0.219
     - 0.237
     - 0.274
     - nA
   * - Supply current of the IP, EN low
     - 1.62 V
     - 0.326
     - 0.334
     - 0.619
     - nA
   * -
     - 1.98 V
     - 0.409
     - 0.414
     - 0.702
     - nA

The specification's start-up row is the 1.62 V figure. The 1.98 V figures are
printed by the same bench in the ``start_overshoot`` runs and gate nothing
else.

.. figure:: plot_startup.png

   SINK0 current and VDD through the 10 us ramp to 1.62 V (left), and SINK0
   current and EN after EN is raised at 350 us (right), at the three corners,
   extracted core. Drawn by ``make plots`` from ``signoff sim
   signoff/dentil.toml startup`` at each corner.

Model
-----

``model/dentil.sv`` is a real-number SystemVerilog model of the whole IP for
chip-level simulation. Supply, temperature and the sink currents are real
ports.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Type
     - Function
   * - VDD
     - input real
     - supply in V
   * - TEMP
     - input real
     - temperature in C
   * - EN
     - input logic
     - enable
   * - TRIM0..TRIM4
     - input logic
     - trim code, TRIM4 is the MSB
   * - SINK0..SINK7
     - output real
     - sink current in A, all eight equal

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Meaning
   * - I_UNTRIMMED
     - sink current at code 16, 27 C and 1.8 V (A)
   * - TEMP_EXPONENT
     - d ln I / d ln T at 27 C
   * - TEMP_CURVATURE
     - change of that exponent per unit of ln(T / 300.15 K)
   * - SUPPLY_SLOPE
     - relative change of the current per volt about 1.8 V
   * - I_OFF
     - sink current while the core is off (A)
   * - T_SUPPLY
     - delay from VDD reaching VDD_MIN to the sinks within 2% (s)
   * - T_ENABLE
     - delay from EN rising on a good supply to the sinks within 2% (s)
   * - VDD_MIN
     - least supply of the operating range (V)

With r = (TEMP + 273.15) / 300.15, a running IP gives every sink

.. code-block:: text

    I = I_UNTRIMMED * r^(TEMP_EXPONENT + TEMP_CURVATURE * ln r)
        * (1 + SUPPLY_SLOPE * (VDD - 1.8))
        * g(code) / g(16)

where g is the trim table, typed into ``model/dentil_gains.svh`` from
``trim/table.tcl`` by ``model/make_gains.tcl``. The sinks carry I_OFF while EN
is low, while VDD is below VDD_MIN, and until T_SUPPLY after the supply comes up
with EN high, or T_ENABLE after EN rises on a good supply. Any change of EN or
of the supply's state restarts that count. An EN that is neither 0 nor 1, or an
unknown trim bit while running, gives NaN on all sinks. The model has no
mismatch between sinks and no dependence on the SINK node voltage.

The power of T is the law of the specific current, mu phi_t^2, whose exponent
runs slowly with temperature because the inversion levels of the mirrors move
with the thresholds. Over 0 C to 85 C it follows the transistors to about 0.1%,
where a single power of T through 27 C and 85 C would miss by about 1% at 0 C.

The coefficients are measured by the ``model`` bench (``benches/model.tcl``) on
the extracted core at each corner: the temperature law from the untrimmed sinks
at 0, 27 and 85 C, the supply slope from 1.62 V and 1.98 V at 27 C, and the off
current and the two delays from a 10 us supply ramp to 1.8 V with EN low from
200 us to 300 us, at the corner's temperature. T_SUPPLY is the settling time
after the ramp less the 9 us that the ramp takes to reach 1.62 V. The bench
writes the coefficients to ``model.params`` in its run folder, runs the model in
Icarus with them at the code that the trim procedure returns, and compares its
sinks with the transistors' at 10, 20, 40, 50, 60, 70 and 80 C, which are not
fitting points. The figures below are from run CI (``signoff run
signoff/dentil.toml``, row ``model_agreement``, at 1.8 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Coefficient
     - ss, 0 C
     - tt, 27 C
     - ff, 85 C
   * - I_UNTRIMMED (uA)
     - 0.98066
     - 0.99483
     - 1.0089
   * - TEMP_EXPONENT
     - 0.0263
     - 0.0230
     - 0.0197
   * - TEMP_CURVATURE
     - 0.451
     - 0.451
     - 0.451
   * - SUPPLY_SLOPE (%/V)
     - 0.143
     - 0.151
     - 0.159
   * - I_OFF (nA)
     - 0.34
     - 0.37
     - 0.42
   * - T_SUPPLY (us)
     - 10.7
     - 9.8
     - 8.5
   * - T_ENABLE (us)
     - 11.8
     - 10.9
     - 9.8
   * - Code of the trim procedure
     - 17
     - 16
     - 16
   * - Model against transistors, worst sink, 10 C to 80 C (%)
     - 0.101
     - 0.102
     - 0.103

The model's parameter defaults are the tt column. The model follows the
supply law only inside the operating range, and it carries neither the sinks'
mismatch nor the small current that the sinks draw while the supply ramps
through 0.5 V to 1.3 V (about 0.14 uA, see Start-up and enable). The
self-checking testbench ``model/dentil_tb.sv``, run by ``make test``, checks the
off current, the gain of every code against the trim table, the temperature and
supply laws, both delays and their restart, and NaN on an unknown EN or trim
bit.

Layout
------

``dentil_scm`` and ``dentil_trim`` hold the devices whose matching sets the
current, and are drawn. Each is built by one Magic Tcl script in ``layout/``
from the PDK's device generators, and ``make layout`` writes their GDS into
``build/layout/``. Both pass DRC in the PDK's KLayout deck and in Magic's full
rules, and match their schematics in LVS. Antenna and density rules are not run.

.. list-table::
   :header-rows: 1
   :widths: 16 26 14 44

   * - Cell
     - Area
     - Wiring capacitance
     - Extracted figure, least to greatest over the three corners
   * - ``dentil_scm``
     - 2601 um2 (61.0 um x 42.6 um)
     - 268 fF
     - core current I_C after a 10 us ramp, 0.982 uA (ss) to 1.027 uA (ff),
       limit 0.97 uA to 1.04 uA (project), run SCM
   * - ``dentil_trim``
     - 18096 um2 (408.2 um x 44.3 um)
     - 1973 fF
     - sink current at codes 0 and 31 over code 16 against the trim table,
       0.00005% (tt) to 0.0040% (ff), limit 0.05% (project), run TRM

Areas and wiring capacitance are from runs SCM and TRM. The extraction is
capacitance only.

In ``dentil_scm`` the 27 units of W 8 L 3 (M3, M4, the SBS pair and its
cascodes) fill three rows in common centroid about one centre, with the two SBS
devices mirrored across both axes. M1 and M2 form a row of their own, the VCS
diode another, and each row ends in dummies. A substrate ring on VSS surrounds
the array, with a tap strip between its rows.

.. image:: dentil_scm.png
   :alt: dentil_scm layout

In ``dentil_trim`` the 59 PMOS unit copies form one row with a dummy at each
end, mirrored about the single bit-0 copy at its centre, so that the copies of
every bit, the 24 always-on copies and the four cascode-bias copies all have
their centroid there. The five master cells sit in a row with a dummy at each
end. N-well tap strips on VDD run above and below the unit row, and substrate
taps on VSS. The ports of both cells are labelled on metal in the top cell.

.. image:: dentil_trim.png
   :alt: dentil_trim layout

The pictures are drawn from the GDS by ``doc/layout_png.py`` (``make
layout-png``).

The mirror, the start-up and the bank are not drawn. They are simulated as
schematics with junction areas and these wire estimates:

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Line
     - Capacitance to VSS
     - Estimate
   * - VGP, VCP
     - 15 fF each
     - about 150 um of metal 2 across the mirror to the trim cell
   * - VGN, VCN
     - 8 fF each
     - 80 um of metal 2 or 3 past eight columns at 0.1 fF/um

The area of the undrawn blocks is not estimated here.

Integration
-----------

Column loads
~~~~~~~~~~~~

The benches load each sink with the same column model. A 1 pF capacitor sits at
the SINK node, a 5 kohm line leads to a second 1 pF at the far end, and a pixel
source follower (nfet_01v8 W 1 L 0.6, drain on VDD) drives the far end. The
eight pixel gates span 1.3 V (SINK0) to VDD (SINK7) in equal steps and follow
the supply, so the eight sinks see eight different column levels. In run CI the
lowest column node (SINK0) settled at 0.498 V (ss), 0.533 V (tt) and 0.581 V
(ff), at the corner's supply and temperature.

Compliance
~~~~~~~~~~

Each sink holds its current within 0.042% as its node sweeps 0.4 V to 1.5 V
at ss, 1.62 V, 0 C (run CI), and within 0.044% at tt and 0.049% at ff
(``signoff sim signoff/dentil.toml compliance --corner CORNER``, extracted
core, run by ``make plots``). The column's pixel source follower must leave at
least 0.4 V on the SINK node at the lowest pixel level. Below 0.4 V nothing was
simulated.

Supply current
~~~~~~~~~~~~~~

The IP draws 11.7 uA from VDD at tt, 1.8 V, 27 C at code 16, and the eight sinks
add 7.96 uA drawn through the columns, 19.6 uA in all (run CI). The IP's
current rises with the trim code, by one unit copy (I_C / 8) a step. A start
draws up to 16.3 uA from the IP's VDD pin (1.98 V, run CI), and power-down
leaves under 1 nA.

Routing
~~~~~~~

The SINK pins are high-impedance current outputs. The benches load each with
2 pF and 5 kohm of column line, and a heavier column was not simulated. VGN and
VCN run from the trim cell past all eight sinks and were simulated with 8 fF
each (80 um). They set the current of all columns at once, so they should be
kept away from column and clock lines, and a bank spread over a wider pitch adds
capacitance that was not simulated. The benches feed the IP and the columns
from one supply and one ground, and separate supplies were not simulated.

Control pins
~~~~~~~~~~~~

The IP holds no register, clock or logic of its own. EN and TRIM0..TRIM4 each
drive the gates of one transistor-level inverter inside the IP and draw no DC
current. They must be driven to VSS or VDD of the IP by the sensor's registers,
through the PDK's standard cells as in the benches, and never left floating.
The trim code is written once after the production trim. A change of code while
running was not simulated. EN low is the power-down. Each sink then carries
under 1 nA, the column lines float up toward their loads, and the reference
restarts in under 17.0 us (1.62 V) after EN rises.

Mismatch
~~~~~~~~

The sigma of SINK0 against SINK1 is 0.47% over 50 mismatch samples at tt (run
CI). Trim moves all eight sinks together, so it leaves this spread between
columns as it is. The untrimmed current of a die spreads by 0.0224 uA sigma
(2.2%) over 20 mismatch samples at tt, on top of the process spread of
0.981 uA to 1.009 uA across the three corners (run CI). The SBS pair is the
most sensitive point, because 1 mV of its offset moves I_C by about 3%. Three
sigma of the untrimmed spread exceeds the 4% of the trimmed-current row, so
each die must be trimmed. After trim the worst sink of each of the 60
samples lay within 2.56% of 1.00 uA.

Verification
------------

Each binding row of the specification is judged in run CI, at the corners
that it names, on the extracted core. Only ``dentil_scm`` and ``dentil_trim`` are
drawn. The mirror, start-up and bank are schematics with estimated wire loads
wherever a figure says "extracted core". The model's agreement with the
transistors is judged by the row ``model_agreement`` on the same extracted
core (see Model).

The same rows were also run on the schematic alone (run SCH). The rows that
moved most between the two are:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Schematic, run SCH
     - Extracted core, run CI
     - Corners
   * - Sink-to-sink mismatch, sigma
     - 0.45%
     - 0.47%
     - tt
   * - Start-up after a 10 us ramp to 1.62 V
     - 20.0 us to 24.4 us
     - 20.2 us to 24.7 us
     - all three
   * - Start overshoot
     - 1.067 to 1.133
     - 1.052 to 1.107
     - all three
   * - Start-up, 20 mismatch samples
     - 23.3 us to 25.7 us
     - 22.7 us to 26.3 us
     - ss
   * - Supply current with EN low
     - 0.32 nA to 0.61 nA
     - 0.33 nA to 0.62 nA
     - all three

The schematic figures of the sampled trim rows (trimmed error 0.21% to 2.16%,
untrimmed sigma 0.0220 uA to 0.0226 uA) come from run SCH at tt and from a
separate ``signoff run`` of the same rows on the schematic at ss and ff.

The project's rows on the inside of the core all pass in run CI:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Row
     - Least to greatest
     - Limit
     - Corners
   * - SCM middle-node difference, change over 1.62 V to 1.98 V
     - 0.0179 mV to 0.0186 mV
     - 0.3 mV
     - all three
   * - SBS cascode drain-source voltage
     - 287 mV (ss) to 768 mV (ff)
     - 150 mV or more
     - all three
   * - Card UTE of the moderate-inversion SCM bin, magnitude
     - 1.86
     - 1.6 to 2.4
     - all three, from the PDK's model cards
   * - Card UTE of the weak-inversion SCM and SBS bin, magnitude
     - 1.81
     - 1.6 to 2.4
     - all three, from the PDK's model cards
   * - Sinks after the ramp against after a restart
     - 0%
     - 2%
     - all three, 1.62 V

The crossings of process, supply and temperature outside the three corners
(ff 1.62 V 85 C, ss 1.98 V 0 C, sf, fs and tt at 1.62 V 0 C and at 1.98 V 85 C)
run the ``function``, ``startup`` and ``compliance`` benches on the schematic
(run XNG), outside CI, and are recorded in the Crossings document. All rows met
its limit there. The slowest start was 27.0 us (sf 1.62 V 0 C), the highest
overshoot 1.153 (fs 1.62 V 0 C), the lowest SBS cascode voltage 266 mV (sf
1.62 V 0 C) and the largest compliance change 0.050% (sf 1.62 V 0 C). The
untrimmed sink error at code 16, printed there because the specification holds
it at tt only, reached 2.65% at ff 1.62 V 85 C.

Mismatch is sampled only where a row asks for it: 50 samples at tt for the sink
pair, 20 at each corner for the trim, and 20 at ss for the start-up. Noise,
the supply rejection at frequency and the response of the sinks to a column
step were not simulated. The control pins' input capacitance was not measured.
