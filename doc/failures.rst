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
across them over the three corners and VCP stays at 0.24 V or more.

Pull-up too strong, then refused at ss
--------------------------------------
A single pfet W 0.42 L 20 pull-up carried 0.54 uA at tt, half the sense
current. A stack of ten such devices was then refused by ngspice at ss, because
that model bin (W 0.42 to 0.55, L 8 to 20) has a negative ``pclm`` in the ss
cards. The pull-up is now fourteen pfet W 0.55 L 20 in series, 26 nA to 72 nA
over the corners, at most a fourteenth of the sense current.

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
