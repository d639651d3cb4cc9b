dentil-bias datasheet
=====================

dentil-bias is a trimmed 1.00 uA current reference for the column bias of a
column-parallel CMOS image sensor on SKY130. It delivers eight equal current
sinks, one for each column's source-follower load, from a self-biased core whose
current is set by the mobility and the thermal voltage rather than by a resistor
or a threshold voltage. A 5-bit code, chosen once per die by the production
tester, trims the sinks to 1.00 uA. All devices are nfet_01v8 or pfet_01v8. The
IP contains no resistor and none of the PDK's capacitor devices, and its
capacitors are MOS capacitors of nfet_01v8.

Features
--------

- Eight LV cascode NMOS sinks of 1.00 uA after trim, 0.4 V to 1.5 V compliance.
- Camacho-Galeano self-biased core from two self-cascode MOSFETs (SCMs), sized
  with the ACM equations.
- 5-bit trim from 0.60 to 1.375 of the untrimmed current in steps of 0.025. The
  code can be changed while the IP runs, and the sinks then move to the new
  current over about 1 us and settle within 5 us.
- Gate lines held against a row change of the sensor by a filter at each sink
  gate and MOS capacitors on VGN and VCN.
- Self-switching start-up with an enable pin, and power-down with every sink
  under 1 nA.
- Standby pin that turns every sink off while the reference keeps running, and
  brings the sinks back within 1% in under 1 us.
- Supply 1.62 V to 1.98 V, temperature 0 C to 85 C.
- 24.9 uA total supply current with the eight sinks at tt, 1.8 V, 27 C, of which
  17.0 uA is the IP's own (see Electrical characteristics).
- No clock or register of its own. EN, STBY and the trim bits are CMOS levels
  from the sensor's registers.
- Delivered as a drawn macro of 348.2 um by 276.5 um (0.096 mm2) with a LEF
  view, the sink pins at a 21 um pitch on its top edge.

Block diagram
-------------

.. code-block:: text

    VDD ──┬──────────────────────────┬──────────────────────────────┐
          │                          │                              │
   ┌──────┴─────────────┐ VGP, VCP ┌─┴──────────────────┐ VGN, VCN ┌┴──────────────────┐
   │ core               ├───┬─────▶│ trim               ├───┬─────▶│ bank              ├──▶ SINK0..SINK7
   │ LV cascode PMOS    │   │      │ 71 PMOS unit       │   │      │ 8 x LV cascode    │    to the columns
   │ mirror, SCM pair,  │   │      │ copies steered to  │   │      │ NMOS sink, a gate │
   │ SBS pair           │   │      │ VGN or VSS, slew-  │   │      │ filter for each,  │
   └──────┬─────────────┘   │      │ limited drivers,   │   │      │ VGN and VCN       │
          │ GMI             │      │ NMOS master of 5   │   │      │ capacitors, and   │
          │                 │      │ cells, VCN diodes  │   │      │ standby switches  │
          │                 │      └─────────▲──────────┘   │      └─────────▲─────────┘
   ┌──────┴─────────────┐   │           TRIM0..TRIM4        │                │
   │ start-up           ├───┘ injection on VGP, VCP         │                │
   │ pull-up, sense,    ├───────────────────────────────────┘                STBY
   │ injectors, hold    │   hold of VGN, power-down of VGN and VCN
   └──────▲─────────────┘
          │
          EN                                            VSS is common to every block

Core
~~~~

The core (``dentil_core``) is the SCM pair of ``dentil_scm`` under the PMOS
mirror of ``dentil_mirror``. The moderate-inversion SCM (M1 over M2) runs near
an inversion level of 8. M1 and M2 are each two parallel units of W 4.3 L 20,
an aspect ratio of 0.43 in the model bin of W 3 to 5 and L over 8, drawn so
that the two units of each device sit cross-coupled about the array's centre.
The weak-inversion SCM (M3 of 13 units over M4 of 2 units, unit W 8 L 3) runs
near 0.1. The two middle nodes (XMI and XWI) follow different laws of the
current, and the aspect ratio S3/S4 of 6.5 is solved from the ACM equations so
that the two curves cross at I_C = 1.0 uA. An SBS pair of 4 units each, in weak
inversion, compares the two middle nodes. Its diode side (MSA, on XWI) sets GSB,
and its other side (MSB, on XMI) drives the PMOS reference node VGP, which
closes the loop. I_C then follows the specific current of the SCM devices, set
by mobility and the square of the thermal voltage. Matched NMOS cascodes (gate
VCS, from a W 1.5 L 15 diode) hold both SBS drains near 0.21 V, so that VGP does
not carry the supply into the drain of MSB.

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

``dentil_trim`` copies I_C onto the bank's gate line. Each of its 71 PMOS unit
copies is the core's mirror and cascode unit (I_C / 8) above two W 4 L 0.4
switches, a feed switch into VGN (or VCN) and a dump switch into VSS. 24 copies
always feed VGN, the five trim bits steer 1, 2, 4, 8 and 16 copies (31 in all),
and 16 copies (2 uA) feed four VCN diodes of W 0.9 L 20. A copy whose bit is
clear sends its current into VSS, so every copy carries its current at every
code and its mirror and cascode never leave saturation. The copies into VGN
drive a master of five bank sink cells in parallel, so each sink, a copy of one
cell, carries (24 + code) / 40 of I_C. A high TRIMn steers its copies into VGN.

Each bit has an inverter of L 0.6 and two cross-coupled NOR gates, one driving
the feed switches of its copies and one the dump switches. The NOR gates never
turn both switches of a copy off, so a code change makes the new path before it
breaks the old one. Their outputs are current-starved from a slew bias of one
unit copy (the ``xbias`` devices). A switch is turned on with I_C / 8 and turned
off with I_C / 64 for each of its copies, with the starving devices scaled to
the bit. Every bit then moves its copies in step, and the master current
changes over about 1 us. A faster move of VGN would dip every sink at its pin
through the charge of its gate. The pull-down that holds a conducting switch
gate at VSS is not starved.

Bank
~~~~

``dentil_bank`` holds eight sinks, each a W 9 L 18 NMOS at an inversion level
near 7 under a W 9 L 5 cascode, with the cascode gates on VCN. The sink size
gives 162 um2 of gate for matching, and the cascode keeps the sink current flat
over the column level.

Each sink gate is fed from VGN through a filter of its own, an nfet of W 0.42
L 12 of 0.21 Mohm (ff) to 0.66 Mohm (ss) with its gate on the line VRG. A column
pulled below its compliance takes its sink out of saturation, and that sink's
gate then draws charge. The filter lets that charge reach VGN only over about a
microsecond, where the master absorbs it, and keeps it off the other sinks. VRG
is taken from VDD through three long pfets in series (W 0.55 L 20 each) into
1.7 pF, a low-pass with its corner near 40 kHz, so that supply ripple and steps
reach the sink gates through the filters' gate capacitance only in part. The
bank therefore takes VDD as well as VSS. VGN carries 11 pF, about 5 pF of
capacitor (nfet W 35 L 20) and about 6 pF of gate of the standby hold replica,
and VCN 18 pF (eight nfet W 15 L 20), which holds the charge that the cascodes
return to VCN as their columns rise again.

Standby
~~~~~~~

STBY high turns the eight sinks off while the core, the trim and both gate
lines keep running. Each sink is isolated at both ends. A switch at its drain
(nfet W 1 L 0.5) sits between the sink and its cascode's source, and a switch
at its source (nfet W 8 L 0.15, about 100 ohm) connects it to VSS. Both are
driven by SON, the inverse of STBY, from an inverter in the bank, and both open
together. VGN, VCN, VRG and the gate filters are never switched, so standby
leaves the lines that set the current where they were.

Two inverter stages after STBY, the signal TIE closes three small switches for
each sink (nfet W 0.42 L 0.5). Two tie the sink's drain and source to the line
HOLD, and one ties the cascode's source to VCN. A channel held at one level
carries the charge of a running sink at 66.5 mV at 0 C, 71 mV at 27 C and
81 mV at 85 C, found by tying the isolated sinks to a source at the three
corners and the eight crossings, and the level hardly moves with process or
supply. HOLD comes from a replica sink of W 32 with its gate on VGN, split into
L 8.25 over L 27.75 under its own W 32 L 5 cascode and carrying about 1.6 uA.
Its split node reads 66.0 mV, 70.7 mV and 81.4 mV at the same temperatures. A
replica of L 18 read 7 mV high at 85 C, and one of 0.4 uA let the eight
drains lift HOLD by 20 mV as standby began. The state in standby is then
fixed. It does not depend on how long standby lasted, on a start with STBY
high or on leakage, and at the wake the sink's gate barely moves. The cascode
source held at VCN turns the cascode fully off and carries the charge that the
sink's drain draws at the wake.

At the wake the ties open first and the switches then close. The inverter's
pull-up is limited by a pfet of W 0.55 L 1, slow against a spike at the pin
but fast against the gate filters, because a slower rise made the cascode ring
as its channel formed. SON's fall stays fast so that both ends open at once.
The source switch degenerates the sink by about 0.2% of its current. The
inverter's pfet is L 0.5, because at L 0.15 it leaked with STBY high and EN
low.

Ports
-----

The subcircuit is ``dentil`` in ``ip/dentil.spice``, with this port order::

    .subckt dentil VDD VSS EN STBY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SINK0 SINK1 SINK2 SINK3 SINK4 SINK5 SINK6 SINK7

It instantiates ``dentil_core`` (``ip/dentil_core.spice``) and the leaves
``dentil_startup``, ``dentil_trim`` and ``dentil_bank``, and ``dentil_core``
instantiates ``dentil_scm`` and ``dentil_mirror``. Each leaf is in a file of its
own name in ``ip/``, and a deck includes all seven files, as the benches do.
The bank's port order is ``dentil_bank VDD VSS VGN VCN STBY SINK0 .. SINK7``,
with VDD for its filter gate line and its standby inverter.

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
   * - STBY
     - input
     - VSS or VDD
     - low for normal operation, high turns every sink off while the reference
       keeps running (standby), EN low overrides it
   * - TRIM0..TRIM4
     - input
     - VSS or VDD
     - trim code, TRIM4 is the MSB, a high bit adds its copies, code 16 is the
       untrimmed setting, and the code may change while the IP runs
   * - SINK0..SINK7
     - output
     - 0.4 V to 1.5 V
     - 1.00 uA current sinks into VSS, one for each column

The internal lines VGP, VCP, GMI, VGN, VCN and STU keep their names in the
netlist for probing (``v(xdut.vgn)`` for an instance ``xdut``). The filter gate
line is ``v(xdut.xbank.vrg)`` and the standby switch drive
``v(xdut.xbank.son)``.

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
   * - EN, STBY, TRIM0..TRIM4 low
     - 0
     -
     - V
     - VSS
   * - EN, STBY, TRIM0..TRIM4 high
     -
     - VDD
     - V
     - the IP's VDD

EN, STBY and the trim bits are CMOS levels from the sensor's registers. In the
benches they are driven by ``sky130_fd_sc_hd__inv_1`` of the PDK, on the IP's
supply. The trim code is held constant through each run except in the
``trim_step`` bench, which changes it while the IP runs (see Integration).
STBY is held low except in the ``standby``, ``leakage`` and ``model`` benches.
All benches start with a ramp of VDD from 0 V in 10 us.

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
       in a clean clone of commit 7b21bc8
     - extracted: every leaf from its Magic extraction (capacitance only)
       under the schematic levels ``dentil_core`` and ``dentil``
   * - SCM, MIR, STU, TRM, BNK
     - ``signoff run signoff/dentil_scm.toml``, ``dentil_mirror.toml``,
       ``dentil_startup.toml``, ``dentil_trim.toml`` and ``dentil_bank.toml``,
       in the same CI run
     - the one leaf extracted, the other leaves schematic
   * - MAC
     - ``signoff run signoff/dentil_macro.toml``, in the same CI run
     - the macro extracted flat, its routes between the leaves included
   * - SCH
     - ``signoff run --only spec -j 2`` on a copy of ``signoff/dentil.toml``
       without its ``layout`` keys, commit b9655be
     - schematic, with wire estimates for the leaves then undrawn
   * - XNG
     - ``signoff run signoff/crossings/crossings.toml -j 3`` (the
       configuration that ``make crossings`` runs), commit 6d26699
     - schematic
   * - PLT
     - ``make plots``, commit 6d26699
     - ``dentil_scm`` and ``dentil_trim`` extracted, the other leaves
       schematic
   * - MOD
     - ``tclsh model/make_corners.tcl 3`` (``make model-params``) on commit
       24581f8, which runs ``signoff sim signoff/dentil.toml model --corner
       CORNER --samples 0 -j 1`` at each corner and wrote the
       ``model/dentil_corners.svh`` of commit 5a2da4a
     - the model, against the extracted leaves

Commits b9655be to 7b21bc8 have the same circuits. Between them the
mirror, start-up, bank and macro were drawn, the wire estimates of the
undrawn leaves gave way to their extraction, and the model's coefficient sets,
the documents and the crossings' configuration changed. CI runs the ``standby``, ``noise``, ``psrr``, ``output``,
``leakage`` and ``model`` benches as well, so their figures are those of run
CI.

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
     - 1.0084
     - uA
     -
     - all three
     - extracted, CI
   * - Trimmed current error, worst sink from 1.00 uA
     - as above
     - 0.53
     - 0.53
     - 0.84
     - %
     - 4
     - all three
     - extracted, CI
   * - Trimmed current error, 20 mismatch samples a corner
     - as above, each sample trimmed from its own code-16 measurement
     - 0.32
     - 1.77
     - 1.91
     - %
     - 4 each (project)
     - all three
     - extracted, CI
   * - Untrimmed sink current
     - code 16, 1.8 V, 27 C, mean of eight sinks
     - 0.9812
     - 0.9948
     - 1.0083
     - uA
     - printed
     - all three
     - extracted, CI
   * - Untrimmed current, sigma of 20 mismatch samples
     - as above
     - 0.0247
     - 0.0251
     - 0.0254
     - uA
     - printed
     - all three
     - extracted, CI
   * - Sink current at code 16, mean of eight sinks
     - the corner's supply and temperature
     - 0.9823
     - 0.9948
     - 1.0262
     - uA
     - printed
     - all three
     - extracted, CI
   * - Sink error at code 16, worst sink from 1.00 uA
     - 1.8 V, 27 C
     -
     - 0.53
     -
     - %
     - 5
     - tt
     - extracted, CI
   * - Drift, trimmed, peak to peak over 0 C to 85 C, of the 27 C value
     - 1.8 V, nine temperatures, worst sink
     - 1.78
     - 1.87
     - 1.93
     - %
     - 25 (stretch 12)
     - all three
     - extracted, CI
   * - Line, current change from 1.62 V to 1.98 V, of the 1.8 V value
     - code 16, worst sink
     - 0.175
     - 0.190
     - 0.204
     - %
     - 2
     - all three
     - extracted, CI
   * - Compliance, current change as SINK0 sweeps 0.4 V to 1.5 V
     - code 16, SINK0 driven through 1 kohm
     - 0.0440
     -
     - 0.0440
     - %
     - 1
     - ss
     - extracted, CI
   * - Spread of the eight sinks across column levels
     - code 16, the corner's supply and temperature
     - 0.011
     - 0.016
     - 0.021
     - %
     - 2
     - all three
     - extracted, CI
   * - Sink-to-sink mismatch, sigma of SINK0 against SINK1
     - code 16, 50 mismatch samples, untrimmed
     -
     - 0.45
     -
     - %
     - 1.5 (stretch 0.7)
     - tt
     - extracted, CI
   * - Start-up, settling within 2% after a 10 us supply ramp
     - 1.62 V, from the start of the ramp, worst of ramp and two EN restarts
     - 26.5
     - 29.8
     - 32.8
     - us
     - 50
     - all three
     - extracted, CI
   * - Start-up, 20 mismatch samples
     - as above
     - 31.4
     -
     - 35.4
     - us
     - 50 each (project)
     - ss
     - extracted, CI
   * - Start overshoot, peak sink current over its settled value
     - 1.62 V and 1.98 V, ramp, EN restart and 2 us EN-low pulse
     - 1.0014
     - 1.0025 (1.62 V), 1.0039 (1.98 V)
     - 1.0047
     -
     - 1.2 (project)
     - all three
     - extracted, CI
   * - Trim change while running, peak sink current over the higher settled
       value
     - the corner's supply and temperature, codes 15, 16, 15, 16, 24, 0, 31
       and 0 every 10 us, each sink at its pin
     - 1.0004
     - 1.0120
     - 1.0259
     -
     - 1.1 (project)
     - all three
     - extracted, CI
   * - Trim change while running, lowest sink current over the lower settled
       value
     - as above
     - 0.9546
     - 0.9658
     - 0.9875
     -
     - 0.9 or more (project)
     - all three
     - extracted, CI
   * - Trim change while running, settling of every sink within 1% of its new
       value
     - as above
     - 3.37
     - 3.40
     - 4.26
     - us
     - 5 (project)
     - all three
     - extracted, CI
   * - Row change, largest excursion of SINK0 from its settled current
     - columns 1 to 7 step from 1.5 V to 0.9 V in 10 ns and back, SINK0 at its
       pin
     - 1.95
     - 2.50
     - 3.04
     - %
     - 5 (project)
     - all three
     - extracted, CI
   * - Row change, settling of SINK0 within 1% after each step
     - as above
     - 0.037
     - 0.046
     - 0.055
     - us
     - 0.5 (project)
     - all three
     - extracted, CI
   * - Supply current with the eight sinks
     - code 16, the corner's supply and temperature
     - 24.6
     - 24.9
     - 25.7
     - uA
     - 32 (at tt)
     - all three, judged at tt
     - extracted, CI
   * - Supply current of the IP alone, VDD pin
     - as above
     - 16.7
     - 17.0
     - 17.5
     - uA
     - printed
     - all three
     - extracted, CI
   * - Sink current with EN low, largest sink
     - 1.62 V
     - 0.221
     - 0.241
     - 0.275
     - nA
     - 1 (project)
     - all three
     - extracted, CI
   * - Supply current with EN low
     - 1.62 V
     - 0.934
     - 0.936
     - 1.381
     - nA
     - 100 (project)
     - all three
     - extracted, CI
   * - Core current I_C
     - code 16, the corner's supply and temperature, from a supply ramp
     - 0.9847
     - 0.9967
     - 1.0282
     - uA
     - printed
     - all three
     - extracted, CI
   * - Core loop gain, peak magnitude
     - Tian probe at VGP, operating point from a transient start
     - 0.473
     - 0.493
     - 0.506
     -
     - 0.9
     - all three
     - extracted, CI
   * - Sink current in standby, largest sink
     - STBY high for 20 us while running, mean over its last 2 us
     - 0.020
     - 0.020
     - 0.026
     - nA
     - 1 (project)
     - all three
     - extracted, CI
   * - Wake, every sink back within 1% of its settled value
     - from STBY falling after 20 us of standby while running
     - 0.102
     - 0.231
     - 0.349
     - us
     - 1 (project)
     - all three
     - extracted, CI
   * - Wake, peak sink current over its settled value
     - as above
     - 1.0017
     - 1.0031
     - 1.0100
     -
     - 1.1 (project)
     - all three
     - extracted, CI
   * - Supply current of the IP in standby
     - STBY high while running, mean over the last 2 us
     - 16.72
     - 16.96
     - 17.53
     - uA
     - printed
     - all three
     - extracted, CI
   * - Sink current after a start with STBY high, largest sink
     - start from the supply ramp or from EN with STBY high, mean over the
       10 us before the wake
     - 0.009
     - 0.010
     - 0.014
     - nA
     - 1 (project)
     - all three
     - extracted, CI
   * - Peak sink current during a start with STBY high
     - as above, from the end of the ramp or the rise of EN to the wake
     - 0.46
     - 0.59
     - 0.59
     - nA
     - printed
     - all three
     - extracted, CI
   * - Wake after a start with STBY high, every sink back within 1%
     - as above
     - 0.066
     - 0.066
     - 0.181
     - us
     - 1 (project)
     - all three
     - extracted, CI
   * - Model against transistors, trimmed sink current
     - 1.8 V, 10 C to 80 C, the code of the trim procedure, worst sink
     - 0.100
     - 0.101
     - 0.103
     - %
     - 2
     - all three
     - model against the extracted IP, CI
   * - Model against transistors, start and wake delays
     - start from the supply and from EN, wake from standby, 1.62 V and
       1.98 V, worst sink
     - 0.020
     - 0.023
     - 0.057
     - %
     - 10 (project)
     - all three
     - model against the extracted IP, CI
   * - Model against transistors through a supply dip
     - 1.8 V to 1.5 V for 20 us with 1 us edges, every sink, leaving out the
       first microsecond after each edge
     - 0.86
     - 1.01
     - 1.26
     - %
     - 2 (project)
     - all three
     - model against the extracted leaves, CI

The specification sets the compliance row at ss and 0 C only, and the supply
current at tt only. The ss and ff figures of the supply current, the sink
current at code 16 and the current of the IP alone are printed by the same
``function`` bench and gate nothing. The drift runs at 0, 10, 20, 27, 40, 50,
60, 70 and 85 C, with the code that the trim procedure returns at 27 C. The line
bench ramps the supply from 1.62 V to 1.98 V over 500 us at each corner's
process and temperature. The code changes, the row change and standby are
described under Integration.

The plots below are drawn by ``make plots`` in run PLT, from ``signoff sim`` of
the bench named in each caption at the three corners.

.. figure:: plot_temperature.png

   Trimmed sink current, mean of eight, against temperature at 1.8 V at the
   three process corners. Points are the transistors of run PLT and lines the model,
   with the model's fitting temperatures filled. Bench ``model``.

.. figure:: plot_supply.png

   Change of the SINK0 current from its value at 1.8 V, in percent, against
   supply from 1.62 V to 1.98 V at code 16, each process corner at its
   temperature, run PLT. Bench ``line``.

.. figure:: plot_compliance.png

   Change of the SINK0 current from its value at a node voltage of 1.0 V, in
   percent, as the node sweeps 0.4 V to 1.5 V at code 16 at the three corners,
   run PLT. Bench ``compliance``.

Noise, supply rejection and the SINK pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are printed at every corner and judged by no limit. They come
from run CI, each corner at its own supply and temperature, at code 16 with
the sinks on their column loads except where a pin is held.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, run CI
     - tt, 1.8 V, 27 C
     - ss, 1.62 V, 0 C
     - ff, 1.98 V, 85 C
   * - SINK0 noise density at 1 kHz (pA/rtHz)
     - 5.29
     - 5.62
     - 4.93
   * - SINK0 noise density at 100 kHz (pA/rtHz)
     - 2.02
     - 2.14
     - 1.97
   * - SINK0 noise, 1 kHz to 1 MHz, rms (nA)
     - 1.315
     - 1.320
     - 1.311
   * - SINK0 noise, 1 kHz to 1 MHz, rms, of 1.00 uA (%)
     - 0.131
     - 0.132
     - 0.131
   * - Row noise density at 1 kHz (pA/rtHz)
     - 5.08
     - 5.33
     - 4.73
   * - Row noise density at 100 kHz (pA/rtHz)
     - 1.67
     - 1.62
     - 1.65
   * - Row noise, 1 kHz to 1 MHz, rms (nA)
     - 0.874
     - 0.838
     - 0.867
   * - Row noise, 1 kHz to 1 MHz, rms, of 1.00 uA (%)
     - 0.0874
     - 0.0838
     - 0.0867
   * - Supply rejection at 1 kHz (dB)
     - 43.5
     - 41.5
     - 44.5
   * - Supply rejection at 100 kHz (dB)
     - 8.87
     - 9.12
     - 8.96
   * - Supply rejection at 1 MHz (dB)
     - 11.7
     - 15.2
     - 11.1
   * - Least supply rejection, 1 kHz to 1 MHz (dB)
     - 6.86
     - 7.90
     - 6.91
   * - SINK0 output resistance at 0.4 V (Mohm)
     - 763
     - 993
     - 333
   * - SINK0 output capacitance at 0.4 V (fF)
     - 45.3
     - 41.2
     - 76.1
   * - SINK0 output resistance at 1.5 V (Mohm)
     - 2459
     - 2483
     - 2614
   * - SINK0 output capacitance at 1.5 V (fF)
     - 8.96
     - 10.0
     - 8.29

The supply rejection is that of the extracted leaves joined by the schematic
levels. The drawn macro's own routes lower it, so these figures overstate the
rejection of the delivered macro.

The noise is that of SINK0, sensed through a noiseless current-controlled
source. The ``.noise`` run takes its operating point from a transient start,
written as ``.nodeset``, and fails when that point lies more than 2% from the
transient's sink current. It runs the Sparse solver, because KLU breaks
``.noise``. The row noise is the part that every pair of sinks shares, which a
sensor sees as noise along a row. With S_sum the noise density of the sum of
the eight sinks and S_single that of one sink, both in A^2/Hz, the shared part
is C = (S_sum - 8 S_single) / 56, and the table gives its square root. As a
check at tt on commit 8c943f1, outside the bench, the noise of VGN at 1 kHz
times the sink's transconductance gave 4.98 pA/rtHz, against 4.95 pA/rtHz from
the sum in that commit's run.

The supply rejection is 20 log10 of (dVDD / VDD) over (dI / I) at SINK0, from
an AC ripple on VDD, with the operating point taken as for the noise. The
column gate of SINK0 is fixed at 1.3 V, so its pin holds still and the figure
is the IP's own. The rejection is poor at 100 kHz and above. The filters' gate
line VRG follows VDD through three long pfets into 1.7 pF, a corner near
40 kHz, and couples into the sink gates through the filters' gate capacitance,
and VCP lags VDD. The drawn trim cell adds about 0.3 pF from VDD into VGN
through its pfet junctions and a wire. On the schematic (run SCH) the least
rejection is 12.7 dB to 13.5 dB and the figure at 100 kHz 14.8 dB to 15.5 dB.
The drawn mirror costs another 2.3 dB. With the layout keys of ``dentil_scm``
and ``dentil_trim`` alone the least rejection at tt is 9.26 dB, with the mirror
drawn as well 6.95 dB, and the drawn start-up and bank each move it by less
than 0.1 dB (``signoff sim`` of the ``psrr`` bench at tt on commit 7b21bc8).

For the output figures SINK0 is held at 0.4 V or 1.5 V by a source and the
other seven sinks stay on their column loads. With Y the admittance into the
pin at 1 kHz, the resistance is 1 / Re(Y) and the capacitance Im(Y) / omega.

Leakage
~~~~~~~

The ``leakage`` bench holds every SINK pin at 1.5 V, the top of its range, and
prints the largest sink current from a DC operating point. It runs once with EN
low and once with STBY high and EN high, each at 0 C and 85 C at every process
corner and its supply. It sets gmin to 1e-15 S, so about 2 fA of each figure is
the solver's own.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Largest sink leakage, run CI, 0 C / 85 C (pA)
     - tt, 1.8 V
     - ss, 1.62 V
     - ff, 1.98 V
   * - EN low
     - 0.0015 / 9.96
     - 0.0034 / 8.51
     - 0.0012 / 12.01
   * - STBY high, EN high
     - 0.0017 / 3.97
     - 0.0017 / 3.96
     - 0.0017 / 3.99

The leakage of an off sink rises from a few femtoamperes at 0 C, close to the
solver's floor, to about 10 pA at 85 C, 0.001% of the sink current. With STBY
high it is lower, about 4 pA at 85 C.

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
4. Write the code into the sensor's trim register. The IP may keep running
   while the code is written (see Integration).

The mean of the eight sinks is used, so the mismatch of one sink does not move
every column.

The code returned is the one whose predicted current, the measurement times the
gain of ``trim/table.tcl``, is nearest 1.00 uA. Errors within 1e-9 of each other
are a tie, which goes to the lower code. The table holds the gain of each code
over code 16 (0.600420 at code 0 to 1.373925 at code 31). It is generated by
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
   * - a current that no code brings within half a step of 1.00 uA (with the
       committed table above 1/(0.600420 - 0.012495) = 1.7009 uA or below
       1/(1.373925 + 0.012449) = 0.7213 uA)
     - ``is outside the trim range``

A missing or malformed ``trim/table.tcl`` also fails, with a message that starts
``trim: table``.

Trim results
~~~~~~~~~~~~

The ``trim`` bench of run CI applies this procedure, with the file written from
the simulated sinks, at 1.8 V and 27 C at each process corner (extracted).

.. list-table::
   :header-rows: 1
   :widths: 25 25 15 35

   * - Process
     - Measured, code 16
     - Code
     - Worst trimmed sink from 1.00 uA
   * - tt
     - 0.994787 uA
     - 16
     - 0.53%
   * - ss
     - 0.981165 uA
     - 17
     - 0.57%
   * - ff
     - 1.008290 uA
     - 16
     - 0.84%

Over the 20 mismatch samples at each of the three process corners the measured
current lay between 0.927 uA and 1.042 uA, the codes returned were 14 to 19,
and the worst trimmed sink was 0.32% to 1.91% from 1.00 uA.

The ``codes`` bench simulates the whole IP at a spread of codes, and ``make
plots`` runs it at 1.8 V and 27 C at each process corner for the plot below.
The figures are the mean of the eight sinks in run PLT.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt, run PLT (uA)
     - ss, run PLT (uA)
     - ff, run PLT (uA)
   * - 0
     - 0.597
     - 0.589
     - 0.605
   * - 4
     - 0.697
     - 0.687
     - 0.706
   * - 8
     - 0.796
     - 0.785
     - 0.807
   * - 12
     - 0.895
     - 0.883
     - 0.908
   * - 16
     - 0.995
     - 0.981
     - 1.008
   * - 20
     - 1.094
     - 1.079
     - 1.109
   * - 24
     - 1.193
     - 1.177
     - 1.209
   * - 28
     - 1.292
     - 1.275
     - 1.310
   * - 31
     - 1.367
     - 1.348
     - 1.385

.. figure:: plot_trim.png

   Mean sink current against trim code at 1.8 V and 27 C at the three process
   corners. The points are simulated codes (bench ``codes``,
   run PLT), and each dashed line is the trim table's gains times that
   corner's own code-16 current.

Start-up and enable
-------------------

With EN high the IP starts from its supply ramp. Raising EN on a good supply
starts it the same way. The sinks settle within 2% of their final current
without exceeding 1.2 times it, and no inrush reaches the columns, because VGN
is held at VSS until the bank's cascode line is up. VCN must first charge its
18 pF, which its 2 uA of unit copies do in about 5 us, and VGN then charges its
own 11 pF and the sink gates through their filters. The start is slowest at
ss, 1.62 V, 0 C (32.8 us). While the supply ramps through about 0.5 V to 1.3 V,
before the start-up's devices turn on, each sink carries about 0.14 uA for about
5 us (``make plots``, all three corners), well below its settled current.

Pulling EN low turns every sink off (under 1 nA) and the IP's supply current
drops below 1.6 nA. The columns are then no longer biased. A column line is held
only by its load and drifts up toward the level that the load sets, which the
benches do not record. Raising EN again restarts the reference in 18.3 us to
24.1 us at 1.62 V, and the sinks return to the same currents as after the ramp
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
     - 32.8
     - 29.8
     - 26.5
     - us
   * -
     - 1.98 V
     - 21.7
     - 21.0
     - 20.2
     - us
   * - Settling within 2% after EN rises
     - 1.62 V
     - 24.1
     - 21.3
     - 18.3
     - us
   * -
     - 1.98 V
     - 13.5
     - 12.8
     - 12.2
     - us
   * - Settling within 2% after a 2 us EN-low pulse
     - 1.62 V
     - 23.8
     - 21.0
     - 18.0
     - us
   * -
     - 1.98 V
     - 13.2
     - 12.6
     - 12.0
     - us
   * - Peak sink current over settled, worst of the three starts
     - 1.62 V
     - 1.0014
     - 1.0025
     - 1.0038
     -
   * -
     - 1.98 V
     - 1.0035
     - 1.0039
     - 1.0047
     -
   * - Peak supply current of the IP during the starts
     - 1.62 V
     - 16.7
     - 16.9
     - 17.4
     - uA
   * -
     - 1.98 V
     - 25.5
     - 25.7
     - 26.0
     - uA
   * - Largest sink current, EN low
     - 1.62 V
     - 0.221
     - 0.241
     - 0.275
     - nA
   * -
     - 1.98 V
     - 0.222
     - 0.242
     - 0.276
     - nA
   * - Supply current of the IP, EN low
     - 1.62 V
     - 0.934
     - 0.936
     - 1.381
     - nA
   * -
     - 1.98 V
     - 1.155
     - 1.149
     - 1.604
     - nA

The specification's start-up row is the 1.62 V figure. The 1.98 V figures are
printed by the same bench in the ``start_overshoot`` runs and gate nothing
else.

.. figure:: plot_startup.png

   SINK0 current and VDD through the 10 us ramp to 1.62 V (left), and SINK0
   current and EN after EN is raised at 350 us (right), at the three corners,
   drawn by ``make plots`` in run PLT from ``signoff sim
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
     - temperature in C, must be connected
   * - EN
     - input logic
     - enable
   * - STBY
     - input logic
     - standby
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
   * - CORNER
     - coefficient set, ``"tt"`` (default), ``"ss"`` or ``"ff"``
   * - I_UNTRIMMED
     - sink current at code 16, 27 C and 1.8 V (A)
   * - TEMP_EXPONENT
     - d ln I / d ln T at 27 C
   * - TEMP_CURVATURE
     - change of that exponent per unit of ln(T / 300.15 K)
   * - SUPPLY_SLOPE
     - relative change of the current per volt about 1.8 V (1/V)
   * - SUPPLY_KICK
     - relative change of the current per volt of fast supply change (1/V)
   * - T_KICK
     - time constant over which the kick decays (s)
   * - I_OFF
     - sink current while the core is off (A)
   * - I_STANDBY
     - sink current in standby (A)
   * - VDD_OFF
     - falling supply below which the core stops (V)
   * - VDD_ON
     - rising supply above which the core may start (V)
   * - T_SUPPLY_1V62, T_SUPPLY_1V80, T_SUPPLY_1V98
     - delay from the supply passing VDD_ON to the sinks within 2%, at
       1.62 V, 1.8 V and 1.98 V (s)
   * - T_ENABLE_1V62, T_ENABLE_1V80, T_ENABLE_1V98
     - delay from EN rising on a good supply to the sinks within 2% (s)
   * - T_WAKE_1V62, T_WAKE_1V80, T_WAKE_1V98
     - delay from STBY falling to the sinks within 1% (s)
   * - T_TRIM
     - time constant of a code change while running (s)

With r = (TEMP + 273.15) / 300.15, a running IP with STBY low gives every sink

.. code-block:: text

    I = I_UNTRIMMED * r^(TEMP_EXPONENT + TEMP_CURVATURE * ln r)
        * (1 + SUPPLY_SLOPE * (VDD - 1.8))
        * (1 + SUPPLY_KICK * (VDD - VDD_SLOW))
        * g

where VDD_SLOW is the supply low-passed with the time constant T_KICK, and g
is the gain of the code over code 16 from the trim table, typed into
``model/dentil_gains.svh`` from ``trim/table.tcl`` by ``model/make_gains.tcl``
(``make table`` runs both). After a code change while running, g moves to the
new gain to first order with the time constant T_TRIM. The kick term carries
the sinks' response to a fast change of the supply, which on the 1 us edges of
a dip is far larger than the static supply slope. It is held at zero while the
core is off, because a start from a ramp shows no kick.

The temperature law is an empirical fit. ln I is quadratic in ln r through the
untrimmed sinks at 0 C, 27 C and 85 C, and over 0 C to 85 C it follows the
transistors to about 0.1% (row ``model_agreement``).

The core stops when VDD falls below VDD_OFF, and it may start again only once
VDD rises above VDD_ON. With EN high it runs T_SUPPLY after the supply passes
VDD_ON, or T_ENABLE after EN rises on a good supply, and the sinks carry I_OFF
until then and while EN is low. A change of EN or a loss of the supply during
that count restarts it. STBY high drops a running IP's sinks to I_STANDBY, and
STBY falling brings them back after T_WAKE. EN low overrides STBY. The three
delays each have values at 1.62 V, 1.8 V and 1.98 V, interpolated linearly in
VDD and held outside that range. An unknown EN, or an unknown STBY or trim bit
while running, gives NaN on every sink. An unconnected TEMP is an error. It
reads NaN, every sink is NaN, and the model prints ``$error`` once. The model
has no mismatch between sinks and no dependence on the SINK node voltage.

The coefficients of the three corners are in ``model/dentil_corners.svh``, a
generated file that names its generator. ``make model-params`` runs
``model/make_corners.tcl``, which runs the ``model`` bench at tt, ss and ff and
writes the file. CORNER selects a set, the parameter defaults are the tt set,
and any other CORNER stops the model at time zero. Each parameter can still be
overridden on its own. The model includes its two header files relative to
itself, so it compiles from any folder, and the flag ``-grelative-include`` is
required::

    iverilog -g2012 -grelative-include -o sim.vvp PATH/model/dentil.sv top.sv

The ``model`` bench (``benches/model.tcl``) measures the coefficients on the
netlist of its run at the corner's process and temperature:

- the temperature law from the untrimmed sinks at 0 C, 27 C and 85 C, and the
  supply slope from 1.62 V and 1.98 V at 27 C;
- VDD_OFF and VDD_ON from a supply sweep from 1.4 V down to 0.6 V and back at
  1 mV/us, where the mean sink crosses half its settled value;
- at 1.62 V, 1.8 V and 1.98 V, from one run each with a 10 us ramp, STBY high
  from 60 us to 70 us and EN low from 80 us to 90 us, the three delays,
  I_STANDBY and I_OFF;
- at 1.8 V, T_TRIM from a code change from 16 to 24 and back, and the kick from
  a 20 us step to 1.62 V with 1 us edges.

The bench writes them to ``model.params`` in its run folder, runs the model in
Icarus through the same events, and prints three rows. ``model_agreement``
compares the trimmed sinks at 10, 20, 40, 50, 60, 70 and 80 C, which are not
fitting points, at the code that the trim procedure returns (2%).
``model_timing`` compares the start from the supply and from EN and the wake at
1.62 V and 1.98 V (10%). These delays are measured at the same supplies, so the
row checks how the model applies them, and not its interpolation between them.
``model_dip`` compares every transistor sink with the model while the supply
dips from 1.8 V to 1.5 V for 20 us with 1 us edges, leaving out the first
microsecond after each edge (2%). Against the drawn macro, extracted flat with
its routes, the sinks keep falling for about 1 us after a falling edge, and the
model misses this row's 2% at tt and ss. The figures of the three rows are in
the electrical characteristics (run CI).

The coefficients below are those of run MOD. TEMP_EXPONENT and TEMP_CURVATURE
are read from the ``model/dentil_corners.svh`` that this run wrote.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Coefficient, run MOD
     - tt, 27 C
     - ss, 0 C
     - ff, 85 C
   * - I_UNTRIMMED (uA)
     - 0.9948
     - 0.9812
     - 1.0083
   * - TEMP_EXPONENT
     - 0.0210
     - 0.0243
     - 0.0165
   * - TEMP_CURVATURE
     - 0.458
     - 0.457
     - 0.460
   * - SUPPLY_SLOPE (%/V)
     - 0.248
     - 0.265
     - 0.216
   * - SUPPLY_KICK (1/V)
     - 0.209
     - 0.215
     - 0.189
   * - T_KICK (us)
     - 2.46
     - 2.63
     - 2.44
   * - I_OFF (nA)
     - 0.84
     - 0.50
     - 0.94
   * - I_STANDBY (nA)
     - 0.038
     - 0.038
     - 0.045
   * - VDD_OFF (V)
     - 1.038
     - 1.062
     - 0.970
   * - VDD_ON (V)
     - 1.193
     - 1.267
     - 1.063
   * - T_SUPPLY at 1.62 V, 1.8 V, 1.98 V (us)
     - 22.4, 17.4, 14.9
     - 25.1, 18.4, 15.3
     - 19.9, 16.6, 14.8
   * - T_ENABLE at 1.62 V, 1.8 V, 1.98 V (us)
     - 21.1, 15.6, 12.7
     - 23.9, 16.9, 13.3
     - 18.1, 14.3, 12.1
   * - T_WAKE at 1.62 V, 1.8 V, 1.98 V (us)
     - 0.119, 0.095, 0.077
     - 0.148, 0.122, 0.112
     - 0.071, 0.068, 0.170
   * - T_TRIM (us)
     - 0.96
     - 1.00
     - 0.98

The parameters themselves are in A, s, V and 1/V. T_WAKE is measured after
10 us of standby. After only 0.5 us of standby the ``standby`` bench finds
wakes of up to 0.35 us (run CI), which the model does not carry.

The model follows the supply law only inside the operating range, and it
carries neither the sinks' mismatch nor the small current that the sinks draw
while the supply ramps through 0.5 V to 1.3 V (about 0.14 uA, see Start-up and
enable). A wake in the model is a step after T_WAKE, also after a start with
STBY high, where the transistors wake within 0.21 us (run CI). The
self-checking testbench
``model/dentil_tb.sv``, run by ``tests/model.test`` in ``make test``, checks
the off current, the gain of every code against the trim table, the temperature
and supply laws with the kick, the first-order trim settling, the delays by
supply and their restart, the hysteresis, standby and the wake, EN low over
STBY, and NaN on an unknown EN, STBY or trim bit and on an unconnected TEMP.
``tests/model.test`` also checks that the defaults equal the tt set of the
corners file, that CORNER selects the other sets, that the corners file is what
its generator writes, and that the model compiles from another folder with the
command above.

Layout
------

Every leaf is drawn by one Magic Tcl script in ``layout/`` from the PDK's
device generators, and ``layout/dentil.tcl`` places the five leaves into the
macro ``dentil`` and wires them. ``make layout`` writes the GDS of every cell
and the macro's LEF into ``build/layout/``. Every cell passes DRC in the PDK's
KLayout deck and in Magic's full rules and matches its schematic in LVS, and
the macro's LEF passes signoff's checks. Antenna and density rules are not
run.

.. list-table::
   :header-rows: 1
   :widths: 16 26 14 44

   * - Cell
     - Area
     - Wiring capacitance
     - Extracted figure, least to greatest over the three corners
   * - ``dentil_scm``
     - 5050 um2 (102.2 um x 49.4 um)
     - 440 fF
     - core current I_C after a 10 us ramp, 0.985 uA (ss) to 1.028 uA (ff), limit 0.97 uA to
       1.04 uA (project), run SCM
   * - ``dentil_mirror``
     - 8608 um2 (166.7 um x 51.7 um)
     - 1366 fF
     - largest difference of the MI, WI, SBS and SBS cascode feeds from the
       reference branch, 0.0008% (tt) to 0.0020% (ff), limit 0.05% (project), run MIR
   * - ``dentil_startup``
     - 1607 um2 (46.5 um x 34.6 um)
     - 183 fF
     - time from the start of a 10 us ramp until I_C stays within 2% of a
       core started by switches, 13.3 us (ff) to 19.3 us (ss), limits 12 us to 21.5 us (project),
       run STU
   * - ``dentil_trim``
     - 37556 um2 (271.6 um x 138.2 um)
     - 3762 fF
     - sink current at codes 0 and 31 over code 16 against the trim table,
       0.00005% (tt) to 0.0104% (ss), limit 0.05% (project), run TRM
   * - ``dentil_bank``
     - 16396 um2 (318.1 um x 51.6 um)
     - 554 fF
     - spread of the eight sinks at code 16 with every column at one level,
       0% at every corner, limit 0.05% (project), run BNK
   * - ``dentil``, the macro
     - 96265 um2 (348.2 um x 276.5 um)
     - 6789 fF
     - worst sink error at code 16, 0.53% (tt), limit 5%, and spread of
       the eight sinks over column levels, 0.011% (ss) to 0.021% (ff), limit
       2%, project rows that repeat two of the specification's, run MAC

Areas and wiring capacitance are from the runs named, whose extraction is
capacitance only. The leaves hold 69217 um2 of the macro's area. Each cell was
also run once from a scratch copy of its configuration with
``parasitics = "rc"``, which adds the wire resistance, by ``signoff run
SCRATCH.toml --only spec -j 2`` (the macro by a whole ``signoff run``). The
results are below, and every one lies inside its limits.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, with wire resistance
     - ss
     - tt
     - ff
   * - ``dentil_scm`` core current I_C (commit b88d615)
     - 0.981 uA
     - 0.994 uA
     - 1.025 uA
   * - ``dentil_mirror`` largest feed difference (commit cfbb182)
     - 0.0022%
     - 0.0006%
     - 0.0018%
   * - ``dentil_startup`` settling of I_C (commit b78ea07)
     - 19.30 us
     - 15.11 us
     - 13.32 us
   * - ``dentil_trim`` gain at codes 0 and 31 against the trim table
       (commit b88d615)
     - 0.0032%
     - 0.0053%
     - 0.0098%
   * - ``dentil_bank`` spread of the eight sinks (commit 297e1b4)
     - 0.0135%
     - 0.0128%
     - 0.0116%
   * - ``dentil`` spread of the eight sinks over column levels
       (commit a68b695)
     - 0.0119%
     - 0.0147%
     - 0.0167%

The core current with wire resistance is 0.27% to 0.34% below the figure with
capacitance only. The macro with wire resistance gives a mean sink current of
0.989 uA at tt and a worst sink error of 1.10% there (0.53% with capacitance
only). Almost all of that shift lies inside the leaves: the leaves with wire
resistance and no top-level wires gave a mean of 0.98914 uA at tt, and the
macro's 0.98900 uA, so the routes between the leaves cost 0.014%. The trim
takes up such a shift in production. With capacitance only the bank's spread is
0% at every corner, so its row there guards the wiring, and only the run with
wire resistance shows the drop along the VSS rail.

In ``dentil_scm`` the 27 units of W 8 L 3 (M3, M4, the SBS pair and its
cascodes) fill three rows in common centroid about one centre, with the two SBS
devices mirrored across both axes. M1 and M2 sit in two rows of their own, one
above and one below that array, each row holding one unit of M1 and one of M2.
The lower row is the upper one mirrored, so both devices have their centroid at
the centre of the array and one unit of either current direction. The VCS diode
has a row of its own, and every row ends in dummies. Every row of a unit size
carries the same set of metal 2 tracks over its gates, and a track whose net a
row does not use is tied to VSS, so every unit of a size sees the same metal.
VSS, XMI and XWI are joined by metal 1 buses on both sides of every row. A
substrate ring on VSS surrounds the array, with a tap strip in every gap between
rows. Each port has a metal-3 pad at the top of its own bus, where the macro's
routes land.

In ``dentil_trim`` the 71 PMOS unit copies and 7 dummies form two rows of 39
columns, each copy with its mirror, cascode and two switches on one diffusion.
The lower row is the upper one turned by 180 degrees about the centre of the
cell, so every set of copies (the 24 always-on copies, each bit from 1 to 4 and
the 16 copies into VCN) has its centroid there. Bit 0, a single copy, sits in
the centre column of the upper row, 44.6 um from the centre, with a dummy under
it. The copies of each bit are grouped about the centre column, so that each
bit's switch gate lines carry wire in about the proportion of its copies and
every bit moves in step. The drivers and the slew bias lie in a band between
the two rows, on a VDD rail at the centre of the cell. The master of five cells
is centred below the lower row with a dummy at each end, and the four VCN diodes
sit in two pairs on either side of it. VGN is taken at the master's gates, where
its line carries no current. The VDD pin is on metal 3 at the centre of the cell
and the VSS pin at the middle of the VSS rail under the master, and the supply
rails are strapped at both ends of the cell. Each unit row sits in an n-well
tapped to VDD at both edges, and a guard ring on VSS surrounds the cell.

In ``dentil_mirror`` the 80 units of W 4 L 5 stand in two rows of 22 columns,
each column a mirror unit under its own cascode, every unit in the same
orientation, and each row ended by a dummy column at both sides. The rows read
``d s c r m w w m r c s s c r m w w m r c s d`` and
``d r m w s c c s w m r r m w s c c s w m r d``, where r is the reference, m
and w the MI and WI feeds, s the SBS diode feed, c the SBS cascode feed and d
a dummy. Each row reads the same from either end and holds every branch four
times, so all five branches have their centroid at the centre of the array.
Every unit carries the same metal 2 over its gates. The mirror nodes and
outputs go to buses at both ends of the array, three VDD rails 3 um wide are
joined at both ends, and VGP and VCP are joined at both ends of every row. The
VCP diode and the three NMOS copy devices lie under the lower row.

In ``dentil_bank`` the eight sinks stand in one row of ten columns at a 21 um
pitch, a dummy at each end, every sink with its source on the left and its gate
contact below. The cascodes form the row above, with dummies at both ends. Each
sink's source switch sits on its left and returns to a VSS rail of metal 2 and
metal 3, 2.6 um wide, joined at both ends to buses that lead to the VSS pin at
the bottom centre, the same way in every column. The drain switch and ties sit
between the rows, and each gate filter under its sink with its drain straight
up to the sink's gate. No metal but the devices' own source and drain stripes
crosses a sink or cascode gate. The VCN capacitors lie under the columns, and
the hold replica, the VGN capacitor, the filter line with its capacitor and the
standby drivers to the right of the row. SINK0 to SINK7 leave on metal 3 at the
top edge, 21 um apart.

``dentil_startup`` needs no matching. Its pfets share one n-well with a VDD tap
rail, the five pull-up devices are folded into a block beside the pfet row, and
the injectors sit at the far end from STU, whose extracted coupling to VGP and
to VCP is about 0.1 fF each.

The macro stacks the bank on top, with the sink pins on its top edge where the
columns arrive, the trim cell below it, and the start-up, mirror and SCM cells
in a row at the bottom. Three channels between the rows carry metal-3 tracks,
and metal-4 lines run up and down over the leaves. Each route is one line
placed in the script, with at most one jog, from pin positions that the script
reads from each leaf. VSS runs on 3 um rails in all three channels, joined at
both sides of the macro by 3 um metal-4 straps, and VDD on rails in the upper
two channels with straps of their own and a 2 um line from the mirror to the
trim cell. VDD, VSS, EN, STBY and TRIM0 to TRIM4 are pins on metal 4 at the
bottom edge, and STU is not brought out.

.. image:: dentil.png
   :alt: dentil macro layout

.. image:: dentil_scm.png
   :alt: dentil_scm layout

.. image:: dentil_trim.png
   :alt: dentil_trim layout

.. image:: dentil_mirror.png
   :alt: dentil_mirror layout

.. image:: dentil_bank.png
   :alt: dentil_bank layout

.. image:: dentil_startup.png
   :alt: dentil_startup layout

The pictures are drawn from the GDS by ``doc/layout_png.py`` (``make
layout-png``).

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

Each sink holds its current within 0.044% as its node sweeps 0.4 V to 1.5 V at
ss, 1.62 V, 0 C (run CI), and within 0.043% to 0.052% at the eight crossings
(run XNG). The column's pixel source follower must leave at least 0.4 V on the
SINK node at the lowest pixel level. Below 0.4 V the current is not specified,
and the only simulation there is the row change below.

Supply current
~~~~~~~~~~~~~~

The IP draws 17.0 uA from VDD at tt, 1.8 V, 27 C at code 16, and the eight
sinks add 7.96 uA drawn through the columns, 24.9 uA in all (run CI). Every
unit copy of the trim cell carries its current at every code, into VGN, VCN or
VSS, so the IP's own current does not follow the trim code, while the current
drawn through the columns does. The standby hold replica accounts for about
1.6 uA of the IP's own current. A start draws up to 17.4 uA from the IP's VDD
pin at 1.62 V and up to 24.8 uA at 1.98 V (run CI), and power-down leaves under
1.4 nA. In standby the IP keeps drawing its own current (see Electrical
characteristics, run CI), while the columns draw none.

Routing
~~~~~~~

The SINK pins are high-impedance current outputs, whose output resistance and
capacitance are given under Noise, supply rejection and the SINK pin. The
benches load each with 2 pF and 5 kohm of column line, and a heavier column was
not simulated.

The IP is delivered as the macro ``dentil`` with its LEF view
(``build/layout/dentil.lef``, written by ``make layout``), 348.2 um by
276.5 um. SINK0 to SINK7 leave in order on metal 3 at the top edge, 21 um
apart, where the column lines arrive. VDD, VSS, EN, STBY and TRIM0 to TRIM4 are
metal-4 pins on the bottom edge. The LEF gives no pin a USE or DIRECTION, so
VDD and VSS read as signal pins and must be joined to the supply nets by name.
The macro uses metal 1 to metal 4, and metal 5 is free above it. The VSS pin
is a 3 um by 1.2 um piece of the left VSS strap, so a wide ground should be
joined along that strap. A sensor whose column pitch is wider than 21 um must
fan the column lines out above the macro, and that wire adds to the column
load, which the benches hold at 2 pF.

VGN and VCN run inside the macro from the trim cell past all eight sinks and
set the current of all columns at once, so column and clock lines should not be
routed over the bank or the trim cell on metal 5. They carry capacitance of their
own in the bank, 11 pF on VGN and 18 pF on VCN, and each sink gate is fed from
VGN through its own filter beside its sink. The benches feed the IP and the
columns from one supply and one ground, and separate supplies were not
simulated.

Control pins
~~~~~~~~~~~~

The IP holds no register or clock of its own. EN drives the gates of one
inverter inside the IP, STBY those of the bank's standby inverter, and each
TRIMn the gates of its bit's inverter and of one NOR gate of its driver, so no
control pin draws DC current. They must be driven to VSS or VDD of the IP by
the sensor's registers, through the PDK's standard cells as in the benches, and
never left floating. The trim code is written after the production trim, and
may be written again while the IP runs (see Code changes while running). EN low
is the power-down. Each sink then carries under 1 nA, the column lines float up
toward their loads, and the reference restarts within 24.1 us (1.62 V) after EN
rises. STBY high is the standby, which keeps the reference running (see
Standby).

Standby
~~~~~~~

STBY is low in normal operation. Raising it turns every sink off while the
core, the trim and the gate lines keep running, and lowering it brings the
sinks back without a start of the core. Standby therefore suits a pause of the
columns that must end within a microsecond, where EN low would take 18.3 us to
24.1 us to restart at 1.62 V (run CI). In standby each sink carries under
1 nA, and as with EN low the column lines are held only by their loads and
drift up toward the level that the loads set, which the benches do not record.
The IP still draws its own supply current.

At the wake both ends of every sink close together, and each sink returns to
the current that VGN and VCN kept. The ``standby`` bench holds STBY high for
0.5 us, 2 us and 20 us while running and senses every sink at its pin. Every
sink was back within 1% of its settled current within 0.35 us at every corner,
and it never rose above 1.01 times that current (see Electrical
characteristics, run CI). The crossings give the same within 0.39 us (see the
Crossings document).

EN low overrides STBY. With EN low every sink is off and the core is powered
down whatever the level of STBY. If the IP starts, from the supply or from EN,
with STBY high, the sinks stay off through the start, apart from a peak of
under 1 nA while the cascode sources charge from the columns as VCN rises. The
ties hold each sink at HOLD through the start, so the first wake after it meets
the same limits as a wake from running.

Mismatch
~~~~~~~~

The sigma of SINK0 against SINK1 is 0.45% over 50 mismatch samples at tt (run
CI). Trim moves all eight sinks together, so it leaves this spread between
columns as it is. The untrimmed current of a die spreads by 0.0251 uA sigma
(2.5%) over 20 mismatch samples at tt, on top of the process spread of
0.981 uA to 1.008 uA across the three corners (run CI). The same samples on the
schematic spread by 0.0275 uA (2.8%, run SCH, see Verification). The SBS pair
is the most sensitive point, because 1 mV of its offset moves I_C by about 3%.
Three sigma of the untrimmed spread exceeds the 4% of the trimmed-current row,
so each die must be trimmed. After trim the worst sink of each of the 60
samples lay within 1.91% of 1.00 uA (run CI).

Code changes while running
~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim code may be changed while the IP runs. Each bit's driver turns on the
new path of its copies before it turns off the old one, and moves the switch
gates at a limited rate, so the master current, and with it every sink, moves
from the old current to the new one over about 1 us by design. Every sink is
back within 1% of its new current within 4.3 us. The largest excursions come at
the carry between codes 15 and 16, where bit 4 moves against bits 0 to 3. There
a sink overshoots the higher of its two currents by up to 2.6%, or dips below
the lower one by up to 4.5%, for a few microseconds. All eight sinks move
together, so a code change should be made outside the sampling of a row.

The ``trim_step`` bench runs at each corner's supply and temperature with the
column loads of the other benches. After the start it sets codes 15, 16, 15,
16, 24, 0, 31 and 0, changed at 60 us and then every 10 us, through kit
inverters whose inputs switch in 5 ns, and senses every sink at its pin. Each
figure is the worst of the eight sinks over all the changes.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure, run CI
     - ss, 0 C
     - tt, 27 C
     - ff, 85 C
     - Limit (project)
   * - Peak sink current over the higher settled value
     - 1.0004
     - 1.0120
     - 1.0259
     - 1.1
   * - Lowest sink current over the lower settled value
     - 0.9875
     - 0.9658
     - 0.9546
     - 0.9 or more
   * - Settling of every sink within 1% of its new value
     - 4.26 us
     - 3.40 us
     - 3.37 us
     - 5 us

On the schematic (run SCH) the same changes peak at 1.0001 and dip to 0.990 at
the least, so most of the excursion comes with the extraction of the drawn trim
cell.

Row changes
~~~~~~~~~~~

A row change of the sensor steps many column lines at once. The sinks of the
columns that do not step hold their current. The ``column_step`` bench, at code
16 and each corner's supply and temperature, steps the pixel gates of columns 1
to 7 from 1.5 V to 0.9 V in 10 ns at 70 us and back at 110 us, while column 0
holds its pixel level of 1.3 V. At 0.9 V the stepping columns fall below the
0.4 V compliance, so their sinks leave saturation and their gates draw charge
through their filters. SINK0 is sensed at its pin.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - ss, 0 C
     - tt, 27 C
     - ff, 85 C
     - Limit (project)
   * - Largest excursion of SINK0 from its settled current, run CI
     - 3.04%
     - 2.50%
     - 1.95%
     - 5%
   * - SINK0 back within 1% after each step, run CI
     - 0.055 us
     - 0.046 us
     - 0.037 us
     - 0.5 us
   * - Largest move of VCN, run CI
     - 12.3 mV
     - 10.0 mV
     - 8.6 mV
     -
   * - Largest move of VGN, run CI
     - 0.78 mV
     - 0.82 mV
     - 0.70 mV
     -

The larger excursion follows the rise of the columns, when the seven cascodes
return their channel charge to VCN. The fall moved SINK0 by 0.54% to 0.69% in
run CI. The current of the stepping sinks while their columns are below 0.4 V is not
specified.

Verification
------------

Each binding row of the specification is judged in run CI, at the corners
that it names, with every leaf simulated from its extraction. The routes
between the leaves are drawn in the macro, whose own run MAC simulates the
whole IP extracted flat. The model is judged against the transistors of run CI
by the rows ``model_agreement``, ``model_timing`` and ``model_dip`` (see
Model).

Each figure of this datasheet comes from the schematic, the extracted leaves,
the extracted macro or the model:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figures
     - Netlist
     - Runs
   * - The specification's rows and the project's rows of the electrical
       characteristics, trim results, start-up, code changes, row changes,
       standby
     - extracted leaves
     - CI
   * - Noise, supply rejection, output resistance and capacitance, leakage
     - extracted leaves
     - CI
   * - Plots, and the sink current by trim code
     - ``dentil_scm`` and ``dentil_trim`` extracted, and the model in the
       temperature plot
     - PLT
   * - The rows of each drawn leaf, areas and wiring capacitance
     - one leaf extracted, the other leaves schematic
     - SCM, MIR, STU, TRM, BNK, and the scratch runs with wire resistance
       under Layout
   * - The macro's rows and area
     - the macro extracted flat
     - MAC
   * - The comparison of schematic and extracted rows below
     - schematic
     - SCH
   * - The crossings of process, supply and temperature
     - schematic
     - XNG
   * - Model against the transistors (``model_agreement``,
       ``model_timing``, ``model_dip``)
     - the model, against the extracted leaves
     - CI
   * - Model coefficients
     - the model bench on the extracted leaves
     - MOD

The same rows were also run on the schematic alone (run SCH). The rows that
moved most between the two are:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Schematic, run SCH
     - Extracted, run CI
     - Corners
   * - Trim change while running, peak over the higher settled value
     - 1.0001
     - 1.0004 to 1.026
     - all three
   * - Trim change while running, dip under the lower settled value
     - 0.990 to 0.993
     - 0.955 to 0.988
     - all three
   * - Trim change while running, settling within 1%
     - 2.87 us to 3.77 us
     - 3.37 us to 4.26 us
     - all three
   * - Untrimmed current, sigma of 20 mismatch samples
     - 0.0271 uA to 0.0280 uA
     - 0.0247 uA to 0.0254 uA
     - all three
   * - Trimmed current error, 20 mismatch samples
     - 0.39% to 2.56%
     - 0.32% to 1.91%
     - all three
   * - Line, 1.62 V to 1.98 V
     - 0.161% to 0.189%
     - 0.175% to 0.204%
     - all three
   * - Start-up after a 10 us ramp to 1.62 V
     - 25.6 us to 31.7 us
     - 26.5 us to 32.8 us
     - all three
   * - Start-up, 20 mismatch samples
     - 30.2 us to 33.9 us
     - 31.4 us to 35.4 us
     - ss
   * - Supply current with EN low
     - 0.90 nA to 1.50 nA
     - 0.93 nA to 1.38 nA
     - all three
   * - Model against every sink through a supply dip
     - 0.20% to 0.56%
     - 0.86% to 1.26%
     - all three
   * - Sink-to-sink mismatch, sigma
     - 0.59%
     - 0.45%
     - tt
   * - Row change, SINK0 deviation
     - 1.89% to 2.94%
     - 1.95% to 3.04%
     - all three
   * - Least supply rejection, 1 kHz to 1 MHz
     - 12.7 dB to 13.5 dB
     - 6.86 dB to 7.90 dB
     - all three

The sampled rows draw their mismatch with the same seeds in both runs, but the
extracted netlists hold the dummies and another device order, so the draws fall
on other devices. A sigma from 20 samples is itself uncertain by about 16%.

The project's rows on the inside of the core all pass in run CI:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Row
     - Least to greatest
     - Limit
     - Corners
   * - SCM middle-node difference, change over 1.62 V to 1.98 V
     - 0.0196 mV to 0.0207 mV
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
run the ``function``, ``startup``, ``compliance``, ``trim_step``,
``column_step`` and ``standby`` benches on the schematic (run XNG), outside CI,
and are recorded in the Crossings document. The slowest start was 33.7 us (sf
1.62 V 0 C), the highest start overshoot 1.007, the lowest SBS cascode voltage
266 mV (sf 1.62 V 0 C), the largest compliance change 0.052% (ff 1.62 V 85 C),
the slowest trim settling 3.85 us (fs 1.62 V 0 C) and the slowest wake from
standby 0.39 us (ff 1.62 V 85 C). The untrimmed sink error at code 16, printed
there because the specification holds it at tt only, reached 2.55% at ff
1.62 V 85 C. Every row met its limit except the settling after a row change at
ss 1.98 V 0 C (1.71 us) and fs 1.98 V 85 C (1.79 us) against 0.5 us, where the
sink gate filters, whose gates follow VDD, pass more of the row change to SINK0.
That miss is listed as open, and the Crossings document records the three
changes that were tried.

Mismatch is sampled only where a row asks for it: 50 samples at tt for the sink
pair, 20 at each corner for the trim, and 20 at ss for the start-up. The
response of the sinks to a row change, to a trim change while running and to
standby is simulated at the three corners (see Integration). Noise, supply
rejection, the SINK pin's output impedance and leakage are printed rows at the
three corners (run CI), and none of them has a limit. The noise is a
small-signal ``.noise`` figure about the DC operating point. The control pins'
input capacitance was not measured.
