Design failures
===============

Each note gives what failed, its cause and the fix.

Core current 5% high
--------------------
The first core, with the moderate-inversion SCM at W 4.5 L 10, settled at
1.052 uA at tt, 1.8 V, 27 C (plain ngspice operating point with a nodeset). The
ACM sizing does not include the body effect on M1 and the finite inversion level
of the weak-inversion SCM. M1 and M2 were narrowed to W 4.3, which gives
0.995 uA per sink in ``signoff sim signoff/dentil.toml function --corner
tt_1v80_27C``.

VCP bias branch in triode at ss
-------------------------------
With the VCP diode at W 1 L 8, VCP sat at 0.14 V at ss, 0 C, 1.62 V, so the
NMOS copy of I_C that pulls on it left saturation and carried 0.89 uA. The diode
needed a smaller V_SG. At W 2 L 8 the mirror devices keep 0.23 V to 0.27 V
across them over the three corners and VCP stays at 0.24 V or more. That left
the top of the NMOS copy (``xncp1``) with 30 mV of saturation margin at ss, so
the diode was widened again to W 3.5 L 8, which gives it 95 mV and the mirror
101 mV.

Pull-up too strong, then refused at ss
--------------------------------------
A single pfet W 0.42 L 20 pull-up carried 0.54 uA at tt, half the sense
current. A stack of ten such devices was then refused by ngspice at ss, because
that model bin (W 0.42 to 0.55, L 8 to 20) has a negative ``pclm`` in the ss
cards. The pull-up became fourteen pfet W 0.55 L 20 in series, 26 nA to 72 nA
over the corners. Since the start-up repair below it is five such devices,
74 nA to 204 nA, because the injectors now mirror its current.

Devices on model bin edges
--------------------------
The PMOS unit was first drawn at L 4, the edge between two pfet_01v8 bins. A
plain ngspice run took one bin and the sign-off runs (``ngbehavior=hsa``) the
other, so hand runs and sign-off runs disagreed. The unit is now W 4 L 5, the
injectors L 5 and the enable logic L 0.6, every one inside a bin.
``trim/make_table.tcl`` sets the same ngspice behaviour as the sign-off runs.

Numerical ringing in the compliance bench
-----------------------------------------
The first compliance run at ss, 0 C printed 8.5%. The sink current alternated
between 1.058 uA and 0.905 uA on successive time points while SINK0 was held by
an ideal source, the trapezoidal rule ringing on a node with almost no
capacitance. Every deck now uses Gear integration, and SINK0 is driven through
1 kohm. The same run then prints 0.04%.

Sink currents written against the time scale
--------------------------------------------
A vector built with ``let`` in a transient plot is written by ``wrdata``
against the plot's time scale and padded with ``nan`` to its length, so the
loop bench's state file failed to parse. ``spice::detach`` moves such a vector
into a plot of its own before it is written.

Command benches see only their listed cells
-------------------------------------------
The ``trim`` and ``loop`` benches first failed with ``unknown subckt`` because a
command bench's netlist holds only the cells named in its ``cell`` key. They
now list all five leaves.

PMOS ACM parameters are not physical
------------------------------------
The ``acm`` bench prints I_SH of pfet_01v8 W 4 L 5 as 44 nA, 2.2 nA and 13 nA
at 0 C, 27 C and 85 C. The pfet's gm/I_D curve has a plateau near a V_SG of
0.85 V to 1.05 V, and the point where gm/I_D falls to two thirds of its maximum
lands on either side of it depending on temperature. The PMOS mirror is sized by
simulation and not from these numbers, and the figures are printed without a
row. The nfet_01v8 figures are consistent over corners and temperatures.

``tests/acm.test`` keeps two cases as listed misses (``knownMiss``), which do not
fail CI: a synthetic device with n = 2.7 and V_T0 = 0.55 V, where the first point
of the sweep already conducts and the extracted n reads 4% and I_S 17% high,
and the same device at 85 C, where I_S reads 2.3% low. The extraction takes the
first point as the leakage floor, which these cases break.

Start-up overshoot
------------------
Every start drove each sink to 4.4 uA to 5.5 uA for 1 us to 2 us, and the IP's
supply to about 35 uA. The injectors were strong switches, so VGP was pulled to
about 0.67 V while the core was still off, and the trim array drove VGN to
1.05 V. Holding VGN low only while STU was high made it worse (3.1 uA a sink
and 60 uA of supply at tt), because the strong injection overshot the core
itself once the hold let go. The injection is now metered: STU is a diode fed
by the pull-up, the injectors mirror it, and the sense takes the pull-up current
away gradually as the core comes up. VGN is held until VCN is near its settled
level. ``signoff sim signoff/dentil.toml startup --corner C --samples 0`` now
prints an overshoot of 1.106, 1.139 and 1.067 at tt, ss and ff (1.62 V).

Charge partition lifts floating stack nodes
-------------------------------------------
The sense device was three long devices in series. While GMI rose, the BSIM4
charge partition (``xpart = 0``) lifted their floating middle nodes above STU,
so the sense stayed off until GMI reached 0.65 V. The same effect lifted the
sink and cascode middle nodes to 3.6 V while VGN rose with the cascodes off,
and the coupling dragged VCN down. The sense is now one short device (W 1 L 2),
and VGN is held until VCN is up.

VCN detector defeated by a short EN pulse
-----------------------------------------
After an EN-low pulse of 1 us to 3 us, VCN kept 0.6 V to 0.7 V, above the hold
detector's trip point at ff, so the hold never engaged and the overshoot
reached 1.22 to 1.25. EN low now pulls VCN, GMI and STU to VSS and the hold
node to VDD, and the ``startup`` bench keeps a 2 us EN-low pulse.

Large injectors slowed STU
--------------------------
Injectors of W 20 L 4 put 1.4 pF on STU, which then took 10 us to rise at ss.
They are now L 1 (W 1 on VGP, W 2 on VCP), with the shorter pull-up chain.

Cascodes lagging the mirror
---------------------------
With equal injectors, VCP lagged VGP in some mismatch samples at ss, the
starved mirror let the core overshoot when the cascodes caught up, and the
overshoot reached 1.175 with a supply peak of 19.5 uA. The VCP injector is now
twice the VGP one, so the cascodes lead.

Vias off their contacts in the SCM layout
-----------------------------------------
The first extraction of ``dentil_scm`` found 79 nets against the schematic's 10,
with every source and drain of the W 8 L 3 units open. ``expr {$l / 2 + 0.145}``
with ``l = 3`` divides integers in Tcl, so every via landed 0.5 um inside the
contact column. Every half-value in the script now divides by ``2.0``.

Every trim device drawn at the origin
-------------------------------------
The kit's ``_draw`` procedures draw at the origin of the cell being edited and
ignore the box, so the first trim script stacked all 208 devices at (0, 0), and
extraction found no pfet at all. Each device is now drawn once into a cell of its
own and placed by instance. The generator also centres the whole outline, so a
gate contact on one side moves the channel 0.18 um (pfet) or 0.155 um (nfet) off
the placement point, which the script corrects.

Model that never started from time zero
---------------------------------------
The first model counted its start-up delay from an ``always @(supply_good, EN)``
block. With the supply and EN already up at time zero the block was not yet
waiting when ``supply_good`` left X, so the sinks stayed at the off current for
good. The testbench's second instance, tied up from time zero, showed it. The
block now does its work first and waits last.

Trim gains generator took NaN
-----------------------------
``model/make_gains.tcl`` checked each gain with ``string is double`` and
``gain <= 0``, which lets NaN and Inf through and would have written them into
the model. It now accepts a plain decimal between 0 and 10 only.

Trim change kicked every sink
-----------------------------
A switched trim unit whose bit was clear was cut off by its series switch, so
its mirror and cascode sat in deep triode with full channels, and a code change
while running emptied that charge into VGP, VCP, VGN and VCN. Each switched unit
now has a second switch into VSS and always carries its current. The first cut
drove the two switches from cross-coupled nor gates of L 0.6 with edges of a few
nanoseconds. ``signoff sim signoff/dentil.toml trim_step --schematic`` (then with
0.1 us steps and 14 us codes) read an undershoot of 0.69, 0.78 and 0.65 at tt,
ss and ff, all at the change from code 0 to 31. Two effects added up. The input
devices of the nor gates pushed the held-low switch gate up to 0.14 V below
VSS, and the cascode drain followed it. A fast move of VGN also shows at every
sink pin, because the sink takes part of its gate charge from its drain.

Starved drivers out of step
---------------------------
The next drivers limited each nor gate with a current-starved device between
its logic device and the rail. Plain ngspice runs of the tt trim_step deck
showed two faults. The starve device's drain swung with every edge and kicked
the shared bias line by up to 70 mV, so the edges ran several times faster than
sized. The bits also moved out of step, and the change from code 15 to 16 rose
to 1.12 (1.34 with logic devices scaled to the bit, whose channel charge pulled
the switch gate down as the trim pin rose). The starve device now sits at the
switch gate itself, its width scaled to the bit, with plain short logic devices
behind it, and the bias lines need no capacitor.

Coarse time steps hid the dip at the pin
----------------------------------------
With ideal switch gates in a plain ngspice run of the tt deck, the change from
code 0 to 31 read 0.947 at 20 ns steps and 0.894 at 2 ns, and the final design
read 0.970 and 0.958. The dip lasts about 100 ns, and larger steps smooth it
away. The ``trim_step`` bench runs at 5 ns steps, which read 0.959 (tt).

Dump switch narrowed to cancel its offset
-----------------------------------------
A unit's cascode drain sits 7.2 mV to 8.0 mV lower into the dump than into VGN
(``trim_step`` at the three corners), because the dump switch has 1 V across it
against 0.35 V. A dump switch of W 3.2 brought this to 3.2 mV at tt but lowered
the undershoot to 0.941, because the two switches no longer share a unit's
current equally while both conduct. Both switches stay W 4 L 0.4.
