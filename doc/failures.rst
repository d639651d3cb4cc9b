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

SCM core current low with wire resistance
-----------------------------------------
The first drawn ``dentil_scm`` took every net to one bus on its right-hand
side and drew M1 and M2 as single units side by side. Extracted with wire
resistance, it gave 0.987 uA (tt), 0.974 uA (ss) and 1.020 uA (ff), which is
0.64% to 0.81% below the capacitance-only extraction and close to the row's
0.97 uA. The run was ``signoff run signoff/dentil_scm_rc.toml --only spec -j 2``,
where that file is a scratch copy of ``signoff/dentil_scm.toml`` with
``parasitics = "rc"`` on its cell and no fault. Magic gives each source and
drain of a W 4.3 unit about 95 ohm, the single M2 carried 2 I_C through it,
and the SBS sources on XMI reached M2 only through that one bus.
M1 and M2 are now two units each, VSS, XMI and XWI run to buses on both sides
of every row, and VSS is labelled at the middle of both of its buses. The same
run now gives 0.994 uA (tt), 0.981 uA (ss) and 1.025 uA (ff), 0.27% to 0.34%
below capacitance only.

Row change held on VCN alone
----------------------------
The first gate-line repair put 18 pF of nfet capacitance and 2 uA of diode
current on VCN and nothing on VGN. ``signoff sim signoff/dentil.toml
column_step --corner ss_1v62_0C --schematic`` on that copy gave a deviation of
9.4% and a settling time of 1.47 us. The pixel gates at 0.9 V pull the seven
stepping columns to 0.17 V at ss, below the sinks' 0.4 V compliance, so their
sinks leave saturation and their gates draw about 50 fC from VGN, which then
had only the 12 pF of the sink and master gates. VGN moved by 5.5 mV, and 1 mV
of VGN is 1.7% of a sink at ss, 0 C. With 32 pF added on VGN the same run gave
2.4% and 1.53 us, because the dip while the columns were still falling took
SINK0 1.28% low about 1 us after the step. With 87 pF on VGN the same run gave
2.6% and 0.06 us, with the falling step at most 0.74% away, but see the next
note but one.

VCN diode widened instead of repeated
-------------------------------------
For 2 uA of VCN current the diode was first widened to W 3.6 L 20. In a plain
ngspice run of the deck that ``signoff sim signoff/dentil.toml column_step
--corner ss_1v62_0C --schematic`` writes, with that diode in its netlist, VCN
settled at 0.855 V against 0.894 V, because the narrow W 0.9 device has the
higher threshold. The sinks would have lost 38 mV of drain voltage, and the
hold detector, still a W 0.9 copy, would have released VGN at another distance
from the settled level. The diode is now four equal W 0.9 L 20 devices, each at
0.5 uA as before.

87 pF on VGN against a code change
----------------------------------
With 87 pF on VGN the master needed 7.8 us at ss to bring a sink within 1% after a code change
(``signoff sim signoff/dentil.toml trim_step --corner ss_1v62_0C
--schematic`` on a scratch copy holding both repairs), against 5 us allowed.
A capacitor small enough for the code change (about 30 pF) left the row change
out of its 0.5 us. Each sink's gate is now fed from VGN through its own long
nfet (W 0.42 L 12), so that a sink pulled out of saturation takes its gate
charge through that filter over about a microsecond, which the master absorbs,
and VGN keeps one 11 pF capacitor. The same two runs then gave 3.3 us and
2.8% with 0.04 us at ss. The filter gates were first tied to VDD, and a
50 mV supply step in 10 ns then moved SINK0 by 2.9% against 1.4% before the
repair (a scratch deck of the column_step bench with a supply step instead of
the row change, tt). Their gate line VRG now reaches VDD through a long pfet
into 1.7 pF, and the same step moves SINK0 by 0.75%.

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
(``trim_step`` on the schematic at the three corners, before that figure left
the deck), because the dump switch has 1 V across it
against 0.35 V. A dump switch of W 3.2 brought this to 3.2 mV at tt but lowered
the undershoot to 0.941, because the two switches no longer share a unit's
current equally while both conduct. Both switches stay W 4 L 0.4.

Switch gate wire on the drawn trim cell
---------------------------------------
The first drawing of the two-row trim cell spread every bit over both rows and
fed the switch gates from a driver band under the master through buses at both
ends of the rows. ``signoff sim signoff/dentil.toml trim_step --corner
tt_1v80_27C`` on its extraction read an overshoot of 1.241 and a settling time of
5.13 us, against 1.0001 and 2.9 us on the schematic. Each feed and dump gate net
carried 99 fF (bit 0) to 211 fF (bit 4) of wire, so the small bits, whose
drivers are sized for one or two switch gates of about 16 fF each, moved several
times slower than bit 4 and the make before break was lost. The same
capacitances to VSS on a scratch copy of the schematic read 1.09 at tt, and the
rest came from the feed and dump lines of a bit running side by side. The
drivers now sit between the two unit rows, the units of each bit are grouped at
the centre beside their driver, and a gate track is live only over its bit's
units, the rest of it being tied to VDD. The nets now carry 26 fF (bit 0) to
77 fF (bit 4), and the same run reads 1.0128 and 3.34 us.

Master source resistance in the wire-resistance run
----------------------------------------------------
A scratch copy of ``signoff/dentil_trim.toml`` with ``parasitics = "rc"``, run as
``signoff run SCRATCH.toml --only spec -j 2``, read ``trim_gain`` at 0.0499% (tt),
0.0510% (ss) and 0.0474% (ff) against 0.05% on the first two-row drawing. Magic
joins a device's source at the middle of its gate edge and reaches the contacts
through the diffusion, so with the generator's single contact column each master
sink source sat 96 ohm from the VSS pin, whatever the width of the rail. The
bank's sinks, which have no such resistance, then saw the master's gate voltage
raised by about 20 uV for each microampere of master current, which widened the
gain between codes 0 and 31. A second contact column on a widened source diffusion
brings the source to 10 ohm from the pin, and with the rest of the final drawing
the same scratch run reads 0.0053% (tt), 0.0032% (ss) and 0.0098% (ff).

Unit nodes out of reach on the extracted trim cell
--------------------------------------------------
``trim_step`` printed the shift of two unit cascode drains between feeding VGN
and feeding the dump, probed as ``v(xdut.xtrim.xua22.c)``. On the extracted cell
the node is named ``xua22_c``, and the probe voided the run (tt). The figure was taken
out of the deck, and its schematic values stand in the note on the dump switch
above.

Row change at 1.98 V with the gate filters
------------------------------------------
``make crossings`` with the ``column_step`` bench added read a settling time of
1.69 us at ss 1.98 V 0 C and 1.75 us at fs 1.98 V 85 C against 0.5 us, while
every signed-off corner and the other crossings stayed under 0.06 us. The sink
gate filters have their gates on VRG, which follows VDD, so at 1.98 V they
conduct about twice as hard and pass more of the gate charge that the stepping
sinks move through VGN. SINK0 then stays 1.1% away for most of the falling
columns' slew. Longer filters, a diode clamp on VRG and faster trim drivers
were tried (the Crossings document gives their figures). None held the row
change without taking the trim settling at 1.62 V close to its 5 us, so the
miss is listed as open.


Standby by a drain switch alone
-------------------------------
The first standby switch was one nfet (W 1 L 0.5) between each sink's drain
and its cascode's source. In standby the sink then sat in triode with no drain
voltage and a full channel, and at the wake its drain rose to 0.23 V, the
channel pinched off and returned charge to its own gate, which sits behind the
gate filter. The gate rose 65 mV and SINK0 reached 3.7 uA, back within 1% only
after 2.18 us (``signoff sim signoff/dentil.toml standby --corner tt_1v80_27C
--schematic``, first draft of the deck). A second switch at the sink's source
opens both ends together, so the isolated channel keeps the charge that it
carries while running.

Source switch too resistive
---------------------------
With the source switch at W 2 L 0.5 the sinks carried about 1.8% less at every
corner, and the model bench's supply slope rose from 0.15%/V to 1.17%/V,
because the switch's resistance degenerated the sink and followed its gate
drive, VDD. At W 8 L 0.15 the switch is about 105 ohm and costs 0.2%. L 0.15 was
kept because it leaks least in this kit (4.5 pA at ff 85 C, against 26 pA at
L 0.5).

Wake too slow at ss, then a spike at the pin
--------------------------------------------
With both ends opened, the wake at ss took 1.06 us with an overshoot of 2.10,
because the isolated sink kept slightly too little charge and its gate fell
3.5 mV. A small nfet capacitor on the sink's source, driven by the switch
signal, gives it about 4 fC as standby begins. The wake then showed a spike of
2 uA to 3 uA at the pin, the sink's drain taking its charge from the column
through the cascode, whose source had floated up to 0.5 V. A W 3 L 3 capacitor
on the cascode source and a switch rise slowed to 30 ns to 50 ns removed it. A
rise slowed further (an L 20 limiter) closed the source end long before the
drain end and took the wake at ss to 1.61 us, so the limiter is L 2.

Standby driver leaking with EN low
----------------------------------
The pull-up of the switch driver at L 0.15 leaked 28 nA at ff 85 C with STBY
high and EN low, a quarter of the powered-down supply limit. At L 0.5 it leaks
1.2 nA in the same case, and the ss wake went from 0.42 us to 0.65 us.

Standby state that depended on its history
-------------------------------------------
With both ends of each sink simply open, the isolated sink kept whatever charge
it had. After a start with STBY high it had none, its gate dipped about 166 mV
at the wake and the wake took 2.2 us to 3.6 us. After only 0.5 us of standby at
ss the overshoot was 1.55, because the cascode source had not yet risen, and
after 2 ms at ff 85 C it was 1.27, because the isolated sink drifted through
the source switch's leakage. In standby both ends of every sink are now tied to
a line HOLD, set by a replica sink split along its length, and each cascode
source to VCN, so the state at the wake is always the same. A first replica of
W 1 (about 0.1 uA) could not absorb the channel charge of the eight sinks as
VGN rose in a start with STBY high, so HOLD jumped to 340 mV and the start wake
took 3.2 us at ss. At W 4 it reads 0.07 us. A small capacitor on each cascode
source, driven by a fast line, kicked the pin to 1.4 to 2 times its current
through the cascode, and was replaced by the tie to VCN. With that tie, a
switch rise slowed by an L 2 to L 4 limiter made the cascode ring as its channel
formed (peaks of 1.14 to 1.23 at ss), so the limiter is L 1. Switches across
the gate filters, held on for 0.5 us after the wake, slowed the ss wake from
0.12 us to 0.92 us and were dropped.

Supply rejection above 100 kHz
------------------------------
The first ``psrr`` run read 33.7 dB at 1 kHz but 8.5 dB at 100 kHz and 6.1 dB at
its least (tt, ``signoff sim signoff/dentil.toml psrr --corner tt_1v80_27C``).
The filters' gate line VRG follows VDD up to about 100 kHz through its pfet and
1.7 pF, and every filter couples it into its sink's gate through its gate
capacitance (1.45% of the ripple on SINK0's gate at 100 kHz). VRG was then
charged through a pfet only until VGN was up and held at VDD by a keep-alive of
about 1 nA, so it followed the supply only below about 5 kHz, and the same run
read 11.8 dB at 100 kHz and 9.3 dB at its least. But the keep-alive slewed VRG
at only 0.6 mV/us, so after a brown-out, or on a slow supply ramp, the filters
stayed weak long after the core had restarted. In the model bench's supply
sweep (1 mV/us back up from 0.6 V) the sinks were still at a tenth of their
current at 1.4 V, and the bench failed. VRG now comes from VDD through three
long pfets in series, a corner near 40 kHz, which restarts with the core and
reads 10.5 dB at 100 kHz and 8.5 dB at its least (tt). A VRG below VDD
would have served the crossings' row-change miss as well, but held at 1.50 V it
took the trim settling at fs 1.62 V 0 C to 7.52 us, so VRG stays at VDD at DC.
An 8 pF pfet capacitor from VGP to VDD raised the 100 kHz figure by another
2.1 dB (13.9 dB) but cost the start-up 8 us at ss (43.6 us worst over the 20
mismatch samples against 50 us), so it was left out. A capacitor on VCP gave
nothing, and with VGP, VCP and VRG made ideal the figure at 1 MHz still stops
near 13 dB, because the drawn trim cell couples about 0.3 pF from VDD into VGN
through its pfet junctions and a wire.

Leakage under the solver's floor
--------------------------------
With ngspice's default gmin of 1e-12 S every SINK pin read about 1.5 pA more
than its leakage, because gmin sits across every junction. The leakage bench
sets gmin to 1e-15 S, which leaves a floor of about 2 fA, so its 0 C figures
are at that floor. A gmin of 1e-18 S needed 2.5 minutes for the EN-low point at
ss and fell back to a transient operating point.

Model ticks
-----------
The model's supply kick and trim settling run on a chain of timed updates.
Every evaluation first started a chain of its own, so a waveform grew to about
3000 lines a microsecond, and then a tick time rounded to the picosecond ended
the chain, so the kick froze after a ramp (``model_dip`` read 5.5% at ss in one
run). The model now keeps one pending tick with 1 ps of slack, and it reads the
trim pins directly, since a continuous assignment made it read the code one
event late.

Trim table behind the bank
--------------------------
The trim table was generated before the bank had its standby switches. The
source switch of each sink (about 100 ohm) degenerates it by about 0.14% at
1 uA, less at lower codes, so the sink current no longer follows the master
exactly in ratio, and the gains moved by 0.07% at code 0 and 0.08% at code 31.
The clean-clone CI run on commit d82521b passed ``signoff/dentil.toml`` but
failed ``signoff/dentil_trim.toml``, whose ``trim_gain`` read 0.077% to 0.085%
against 0.05%. ``make table`` regenerated the table and the model's gains, the
``trim_block`` deck took the new entries at codes 0 and 31, and the same
configuration then read 0.00005% to 0.0104% (``signoff run
signoff/dentil_trim.toml``). The model testbench's check of the gains against
(24 + code) / 40 is now 0.1% wide instead of 0.01%, because the circuit's law
departs from it by 0.08% at code 31.

Hold line off over temperature
------------------------------
The crossings, run with the standby bench for the first time on commit
d41d2b5 (``make crossings``), failed all four wake rows. The wake took 1.02 us
at ff 1.62 V 85 C and 0.99 us at fs 1.62 V 0 C, and the peak after the wake
read 1.24 at sf 1.98 V 85 C and 1.19 at fs 1.98 V 85 C. With HOLD replaced by
an ideal source, the level at which a tied channel carries a running sink's
charge came out at 66.5 mV at 0 C, 71 mV at 27 C and 81 mV at 85 C at every
process and supply, and the wake then took 0.05 us to 0.08 us everywhere. The
replica of W 4 and L 18 (split 15.5 over 2.5) read 67 mV, 73 mV and 88 mV, so
its gate dipped about 6 mV at every wake at 85 C, and its 0.4 uA let the
eight drains lift HOLD by 20 mV as standby began, which after only 0.5 us of
standby still showed at the wake at 0 C. A scan of split replicas at 0 C,
27 C and 85 C showed that a longer replica follows the needed level more
closely, and the replica is now W 32 and L 36, split 27.75 over 8.25 (66.0 mV,
70.7 mV and 81.4 mV, 1.6 uA). Its gate takes about 6 pF of VGN's capacitor,
which shrank from W 80 to W 35, so the code change and the row change settle as
before.

Peaks at the pin between solver steps
-------------------------------------
The same crossings read the peak after a wake at 1.2 to 1.3 at 1.98 V 85 C.
Run again with 0.5 ns steps, the peak was 1.001 to 1.002. At the bench's 5 ns
steps the solver cuts its step to a few picoseconds as the switches close and
puts single points of up to 20 times the sink current at the pin, which carry
almost no charge. Tighter tolerances, first-order integration, a tighter
truncation error and forced time points each moved these points but none
removed them, and a slower switch rise gave a true peak of 1.08 at ss. The
standby bench now takes each peak from the pin charge over 5 ns steps. On the
new hold line that reads 1.001 to 1.007 at the three corners and the eight
crossings (schematic, outside signoff), and 1.001 and 1.002 at ff and tt
1.98 V 85 C, where the 0.5 ns runs read 1.001 and 1.002.

Start-up row blind to a stuck sense
-----------------------------------
The first ``startup_block`` bench of the drawn start-up cell timed the settling
of I_C against its own final value. With the sense device's gate planted on
VSS in a scratch copy, the injectors kept pulling, the core settled at 2.79 uA
and the figure read a shorter time (12.4 us at tt), which passed. The bench now
starts a second core, kicked by switches from 10 us to 20 us and then left
alone, and times I_C against that core's current. The same fault then reads
100 us, and the row sets a lower limit of 12 us as well as the upper one, so a
start that is too fast also fails.

Bank rail too thin for wire resistance
--------------------------------------
The first drawing of ``dentil_bank`` carried the sinks' source switches to a
VSS rail of 1.1 um of metal 2 and metal 3, fed at its two ends. In a scratch
copy of ``signoff/dentil_bank.toml`` with ``parasitics = "rc"`` the eight sinks
spread by 0.019% to 0.022% in a bowl, the end sinks highest, because their
sources sit nearest the feeds. The rail is now 2.6 um wide, and the same run
gives 0.0116% to 0.0135%. With capacitance only the spread is 0%.

Macro refused by DRC and LVS
----------------------------
The first builds of the macro ``dentil`` failed its own configuration four
times. The metal-3 pads added to the trim cell's pins were 0.4 um square, under
the 0.24 um2 minimum area of metal 3, and are now 0.4 um by 0.7 um. The via-3
arrays at the ends of routes were painted as bare cuts, which failed the
metal-4 enclosure rule, and every array now paints metal 3 and metal 4 0.07 um
around itself. The channel tracks were drawn before the STBY column had added
its reach, so STBY kept only a stub of metal 3, and the tracks are now drawn
last. LVS refused the top-level schematic because ``ip/dentil.spice`` still
held the 15 fF wire estimates on VGP and VCP, ideal capacitors that no layout
can match. They were removed, since the macro's extraction now carries those
routes.
