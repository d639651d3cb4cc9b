# dentil-bias

dentil-bias is a trimmed 1.00 uA current reference on SKY130 for the column
bias of a column-parallel CMOS image sensor. A self-biased current source after
Camacho-Galeano, Galup-Montoro and Schneider, built from two self-cascode
MOSFETs (SCMs) sized with the ACM equations, sets a core current I_C of 1 uA.
A 5-bit master mirror scales it onto the gate lines of eight low-voltage
cascode NMOS sinks, one for each column. A self-switching start-up with an
enable pin starts the core from a supply ramp or from EN, and a standby pin
turns the sinks off while the rest of the IP keeps running. The supply is 1.62 V
to 1.98 V and the temperature range 0 C to 85 C. Every device is nfet_01v8 or
pfet_01v8.

```
 VDD ─┬──────────────┬───────────────────┬─────────────────────────┐
  ┌───┴─────┐  VGP,VCP  ┌────────────────┴───┐   VGN,VCN   ┌───────┴────────┐
  │ core    │──────────▶│ trim               │────────────▶│ bank           │──▶ SINK0..SINK7
  │ SCM pair│           │ 5-bit master mirror│             │ 8 x LV cascode │    (to columns)
  │ SBS pair│◀──┐       └──────────▲─────────┘             └───────▲────────┘
  │ LV casc.│   │ pull-down        │ TRIM0..TRIM4                  │ STBY
  └─────────┘ ┌─┴───────┐          │                               │
              │ startup │◀── EN
              └─────────┘
```

## Results

The specification's rows are judged by `signoff run signoff/dentil.toml` at
three corners: tt 1.8 V 27 C, ss 1.62 V 0 C and ff 1.98 V 85 C, each with the
supply and temperature that a row names. Every leaf is drawn, and in that run
each is simulated from its Magic extraction (capacitance only) under the
schematic levels `dentil_core` and `dentil`, whose routes between the leaves
are drawn in the macro and extracted there (see Layout). The schematic column
comes from the same configuration with the `layout` keys taken out, run as
`signoff run --only spec -j 2` on a scratch copy of commit b9655be, which has
the same circuits with the wire estimates of the undrawn leaves (15 fF on VGP
and VCP, 8 fF on VGN and VCN). Each cell gives the least and the greatest value
over the corners where the row runs. The extracted column is the `.ci/run` of
commit 7b21bc8 on a clean clone.

| Row | Limit | Schematic | Extracted | Corners |
|---|---|---|---|---|
| Trimmed current error | 4% | 0.53% to 0.84% | 0.53% to 0.84% | all three, 1.8 V, 27 C |
| Untrimmed current (code 16) | printed | 0.981 uA to 1.008 uA | 0.981 uA to 1.008 uA | all three, 1.8 V, 27 C |
| Drift, 0 C to 85 C, trimmed | 25% (stretch 12%) | 1.78% to 1.93% | 1.78% to 1.93% | all three, 1.8 V |
| Line, 1.62 V to 1.98 V | 2% | 0.16% to 0.19% | 0.17% to 0.20% | all three |
| Compliance, 0.4 V to 1.5 V | 1% | 0.0436% | 0.0440% | ss, 1.62 V, 0 C |
| Sink mismatch, sigma of 50 samples | 1.5% (stretch 0.7%) | 0.59% | 0.45% | tt |
| Start-up after a 10 us ramp to 1.62 V | 50 us | 25.6 us to 31.7 us | 26.5 us to 32.8 us | all three |
| Supply current with eight sinks | 32 uA | 24.9 uA | 24.9 uA | tt |
| Sink error at code 16 | 5% | 0.53% | 0.53% | tt |
| Sink spread over column levels | 2% | 0.011% to 0.021% | 0.011% to 0.021% | all three |
| Core loop gain | 0.9 | 0.47 to 0.51 | 0.47 to 0.51 | all three |
| Model against transistors, trimmed, 10 C to 80 C | 2% | 0.100% to 0.102% | 0.100% to 0.103% | all three, 1.8 V |

The project adds its own rows for cases found in design review, in the same
runs. Fast events (a code change, a row change, a wake) are sensed at the SINK
pin, through a 0 V source between the pin and its column.

| Row | Limit | Schematic | Extracted | Corners |
|---|---|---|---|---|
| Trim change while running, peak over the higher settled current | 1.1 | 1.0001 | 1.0004 to 1.026 | all three |
| Trim change while running, dip under the lower settled current | 0.9 or more | 0.990 to 0.993 | 0.955 to 0.988 | all three |
| Trim change while running, back within 1% | 5 us | 2.87 us to 3.77 us | 3.37 us to 4.26 us | all three |
| Row change, seven columns stepping 0.6 V in 10 ns, SINK0 deviation | 5% | 1.89% to 2.94% | 1.95% to 3.04% | all three |
| Row change, SINK0 back within 1% | 0.5 us | 0.043 us to 0.056 us | 0.037 us to 0.055 us | all three |
| Start overshoot, peak sink current over settled | 1.2 | 1.002 to 1.006 | 1.001 to 1.005 | all three, 1.62 V and 1.98 V |
| Trimmed current error, 20 mismatch samples | 4% each | 0.39% to 2.56% | 0.32% to 1.91% | all three, 1.8 V, 27 C |
| Untrimmed current, sigma of the same 20 samples | printed | 0.0271 uA to 0.0280 uA | 0.0247 uA to 0.0254 uA | all three, 1.8 V, 27 C |
| Start-up, 20 mismatch samples | 50 us each | 30.2 us to 33.9 us | 31.4 us to 35.4 us | ss, 1.62 V, 0 C |
| Sink current with EN low | 1 nA | 0.22 nA to 0.27 nA | 0.22 nA to 0.28 nA | all three, 1.62 V |
| Supply current with EN low | 100 nA | 0.90 nA to 1.50 nA | 0.93 nA to 1.38 nA | all three, 1.62 V |
| Ramp-phase current against a later restart | 2% | 0 | 0 | all three, 1.62 V |
| SCM middle-node difference over 1.62 V to 1.98 V | 0.3 mV | 0.017 mV | 0.020 mV to 0.021 mV | all three |
| SBS cascode drain-source voltage | 150 mV or more | 287 mV to 768 mV | 287 mV to 768 mV | all three |
| Card UTE of the SCM bins (magnitude) | 1.6 to 2.4 | 1.86 and 1.81 | 1.86 and 1.81 | all three |
| Sink current in standby, mean over the last 2 us of 20 us | 1 nA | 0.017 nA to 0.022 nA | 0.020 nA to 0.026 nA | all three |
| Wake, every sink back within 1%, after 0.5 us, 2 us and 20 us of standby | 1 us | 0.22 us to 0.35 us | 0.10 us to 0.35 us | all three |
| Wake, peak sink current over settled | 1.1 | 1.002 to 1.007 | 1.002 to 1.010 | all three |
| Supply current of the IP in standby | printed | 16.7 uA to 17.5 uA | 16.7 uA to 17.5 uA | all three |
| Sink current after a start with STBY high, mean over the 10 us before the wake | 1 nA | 0.008 nA to 0.013 nA | 0.009 nA to 0.014 nA | all three |
| Peak sink current during a start with STBY high | printed | 0.30 nA to 0.67 nA | 0.46 nA to 0.59 nA | all three |
| Wake after a start with STBY high, every sink back within 1% | 1 us | 0.056 us to 0.20 us | 0.066 us to 0.18 us | all three |
| Wake after a start with STBY high, peak over settled | 1.1 | 1.002 to 1.007 | 1.002 to 1.010 | all three |
| Model delays against transistors (start from the supply and from EN, wake), 1.62 V and 1.98 V | 10% | 0.020% to 0.056% | 0.020% to 0.057% | all three |
| Model against every transistor sink through a dip from 1.8 V to 1.5 V. Against the drawn macro, extracted flat with its routes, the sinks keep falling for about 1 us after a falling edge, and the model misses this row's 2% at tt and ss. | 2% | 0.20% to 0.56% | 0.86% to 1.26% | all three |

Mismatch spreads the untrimmed current by about 2.5% sigma, and process by
0.981 uA to 1.008 uA. Over the 60 samples of the extracted leaves the untrimmed
current lay between 0.927 uA and 1.042 uA, and the production trim returned
codes 14 to 19, out of the 0 to 31 range. The extracted netlists hold the
dummies and another device order, so the fixed-seed draws fall on other
devices, and a sigma from 20 samples is itself uncertain by about 16%. The
peaks after a wake are taken from the pin charge over the bench's 5 ns steps,
because at single solver points the pin shows spikes that carry almost no
charge (see the design failures).

Figures for the integrator are printed at every corner and judged by no limit.
They come from the `noise`, `psrr`, `output` and `leakage` benches in the same
CI run, each corner at its own supply and temperature. Their definitions are in
the datasheet.

| Figure | tt, 1.8 V, 27 C | ss, 1.62 V, 0 C | ff, 1.98 V, 85 C |
|---|---|---|---|
| SINK0 noise density at 1 kHz | 5.29 pA/rtHz | 5.62 pA/rtHz | 4.93 pA/rtHz |
| SINK0 noise density at 100 kHz | 2.02 pA/rtHz | 2.14 pA/rtHz | 1.97 pA/rtHz |
| SINK0 noise, 1 kHz to 1 MHz | 1.315 nA (0.131%) | 1.320 nA (0.132%) | 1.311 nA (0.131%) |
| Row noise density at 1 kHz | 5.08 pA/rtHz | 5.33 pA/rtHz | 4.73 pA/rtHz |
| Row noise density at 100 kHz | 1.67 pA/rtHz | 1.62 pA/rtHz | 1.65 pA/rtHz |
| Row noise, 1 kHz to 1 MHz | 0.874 nA (0.0874%) | 0.838 nA (0.0838%) | 0.867 nA (0.0867%) |
| Supply rejection at 1 kHz | 43.5 dB | 41.5 dB | 44.5 dB |
| Supply rejection at 100 kHz | 8.87 dB | 9.12 dB | 8.96 dB |
| Supply rejection at 1 MHz | 11.7 dB | 15.2 dB | 11.1 dB |
| Least supply rejection, 1 kHz to 1 MHz | 6.86 dB | 7.90 dB | 6.91 dB |
| SINK0 output resistance and capacitance at 0.4 V | 763 Mohm, 45.3 fF | 993 Mohm, 41.2 fF | 333 Mohm, 76.1 fF |
| SINK0 output resistance and capacitance at 1.5 V | 2459 Mohm, 8.96 fF | 2483 Mohm, 10.0 fF | 2614 Mohm, 8.29 fF |
| Sink leakage with EN low, SINK pins at 1.5 V, 0 C and 85 C | 0.0015 pA, 9.96 pA | 0.0034 pA, 8.51 pA | 0.0012 pA, 12.01 pA |
| Sink leakage with STBY high, SINK pins at 1.5 V, 0 C and 85 C | 0.0017 pA, 3.97 pA | 0.0017 pA, 3.96 pA | 0.0017 pA, 3.99 pA |

The supply rejection is that of the extracted leaves joined by the schematic
levels. The drawn macro's own routes lower it, so these figures overstate the
rejection of the delivered macro.

The supply rejection is poor at 100 kHz and above. The filters' gate line VRG
follows VDD through three long pfets into 1.7 pF, a corner near 40 kHz, and
couples into the sink gates through the filters, and VCP lags VDD. The
schematic run reads 15.1 dB at 100 kHz and 12.7 dB at its least (tt). With
only `dentil_scm` and `dentil_trim` drawn the least read 9.26 dB (tt, `signoff
sim` of the `psrr` bench on commit 7b21bc8 with the other layout keys taken
out), and the drawn mirror takes it to 6.95 dB, while the drawn start-up and
bank each move it by less than 0.1 dB. At 0 C the leakage lies within a few
femtoamperes of the floor of about 2 fA that the bench's gmin of 1e-15 S
leaves.

Each drawn leaf has a configuration of its own (`signoff/dentil_scm.toml`,
`dentil_mirror.toml`, `dentil_startup.toml`, `dentil_trim.toml` and
`dentil_bank.toml`), in which signoff checks the layout against the kit's
KLayout deck and Magic's full rules, matches it to its schematic, and simulates
one row on the extracted leaf with the other leaves as schematics. The macro's
configuration, `signoff/dentil_macro.toml`, does the same for the whole IP,
extracted flat with its routes, and checks its LEF. All six end `SIGNOFF PASS`
in the same CI run. Each cell was also run once in a scratch copy of its
configuration with `parasitics = "rc"` (wire resistance), and every row held
there (figures and commits under Layout in the datasheet).

| Cell | Wiring capacitance | Row | Limit | Extracted, over the three corners |
|---|---|---|---|---|
| `dentil_scm` | 440 fF | core current after a ramp | 0.97 uA to 1.04 uA | 0.985 uA to 1.028 uA |
| `dentil_mirror` | 1366 fF | largest difference of the branch currents from the reference branch | 0.05% | 0.0008% to 0.0020% |
| `dentil_startup` | 183 fF | time after a ramp until I_C stays within 2% of a core started by switches | 12 us to 21.5 us | 13.3 us to 19.3 us |
| `dentil_trim` | 3762 fF | gain at codes 0 and 31 against the trim table | 0.05% | 0.00005% to 0.0104% |
| `dentil_bank` | 554 fF | spread of the eight sinks, every column at one level | 0.05% | 0% |
| `dentil` (macro) | 6789 fF | worst sink error at code 16 (tt) and spread over column levels | 5% and 2% | 0.53% and 0.011% to 0.021% |

The crossings of process, supply and temperature outside the three corners
(sf, fs, tt and the swapped ff and ss) are run by `make crossings` and recorded
in `doc/crossings.rst`, on the schematic of commit 6d26699. There every row
holds, the standby rows included (wake within 0.39 us, peak at most 1.006),
except the settling after a row change at ss 1.98 V 0 C and fs 1.98 V 85 C
(1.71 us and 1.79 us against 0.5 us), which stands in `signoff/pending` with
the three changes that were tried.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics with
their least, typical and greatest values, the trim procedure, start-up and
enable, the layout and notes for integration.

## Model

`model/dentil.sv` is a real-number SystemVerilog model of the whole IP for
chip-level simulation in Icarus. VDD and TEMP (in C) are real inputs, EN, STBY
and TRIM0..TRIM4 logic inputs, and the eight sink currents real outputs in
amperes. A running IP with STBY low gives every sink

```
I = I_UNTRIMMED * r^(TEMP_EXPONENT + TEMP_CURVATURE * ln r) * (1 + SUPPLY_SLOPE * (VDD - 1.8))
    * (1 + SUPPLY_KICK * (VDD - VDD_SLOW)) * g
```

with r = (TEMP + 273.15) / 300.15 and VDD_SLOW the supply low-passed over
T_KICK. The kick term carries the sinks' response to a fast supply change,
which on a dip's 1 us edges is far larger than the static supply slope. g is
the trim table's gain of the code over code 16, and after a code change while
running it moves to the new gain to first order with the time constant T_TRIM.
The temperature law is an empirical fit, quadratic in ln r through 0 C, 27 C
and 85 C. The gains are typed into `model/dentil_gains.svh` from
`trim/table.tcl` by `model/make_gains.tcl`, which `make table` runs.

The core stops when VDD falls below VDD_OFF and may start again only once VDD
rises above VDD_ON. With EN high it runs T_SUPPLY after the supply passes
VDD_ON, or T_ENABLE after EN rises on a good supply, and the sinks carry I_OFF
until then and while EN is low. STBY high drops a running IP's sinks to
I_STANDBY, and STBY falling brings them back after T_WAKE. EN low overrides
STBY. T_SUPPLY, T_ENABLE and T_WAKE each have values at 1.62 V, 1.8 V and
1.98 V (`T_SUPPLY_1V62` and so on), interpolated linearly in VDD and held
outside that range. An unknown EN, or an unknown STBY or trim bit while
running, gives NaN on every sink. TEMP must be connected. Left open it reads
NaN, every sink is NaN and the model prints `$error` once.

The coefficients of tt, ss and ff are in `model/dentil_corners.svh`, which
`make model-params` (`model/make_corners.tcl`) generates from the `model` bench
at each corner. The parameter CORNER (`"tt"`, `"ss"` or `"ff"`) selects a set,
the defaults are the tt set, and any other name stops the model at time zero.
The model includes its two header files relative to itself, so it compiles from
any folder with the flag `-grelative-include`, which is required:

```
iverilog -g2012 -grelative-include -o sim.vvp PATH/model/dentil.sv top.sv
```

The `model` bench (`benches/model.tcl`) measures the coefficients on the
netlist of its run at the corner's process and temperature. The temperature law
comes from the untrimmed sinks at 0 C, 27 C and 85 C and the supply slope from
1.62 V and 1.98 V at 27 C. VDD_OFF and VDD_ON are where the mean sink crosses
half its settled value in a supply sweep from 1.4 V to 0.6 V and back at
1 mV/us. At each of the three supplies a 10 us ramp, STBY high for 10 us and EN
low for 10 us give the three delays, I_STANDBY and I_OFF, and at 1.8 V a code
change from 16 to 24 and back gives T_TRIM and a 20 us step to 1.62 V the kick.
The bench then runs the model in Icarus through the same events and judges
three rows: `model_agreement` (the trimmed sinks at 10 C to 80 C, which are not
fitting points, within 2%), `model_timing` (the start from the supply and from
EN and the wake at 1.62 V and 1.98 V, within 10%) and `model_dip` (a dip from
1.8 V to 1.5 V for 20 us with 1 us edges, every transistor sink within 2%
outside the first microsecond after each edge). The delays are measured at the
supplies where `model_timing` compares them, so that row checks how the model
applies them and not its interpolation.

The coefficients below are those of `tclsh model/make_corners.tcl 3` (`make
model-params`) on commit 24581f8, which runs `signoff sim signoff/dentil.toml
model --corner CORNER --samples 0 -j 1` at each corner with every leaf
extracted, and wrote the `model/dentil_corners.svh` of commit 5a2da4a. The parameters
themselves are in A, s, V and 1/V. The model's three rows, from the CI run,
are under Results.

| Coefficient | tt 27 C | ss 0 C | ff 85 C |
|---|---|---|---|
| I_UNTRIMMED, code 16, 27 C, 1.8 V | 0.9948 uA | 0.9812 uA | 1.0083 uA |
| TEMP_EXPONENT | 0.0210 | 0.0243 | 0.0165 |
| TEMP_CURVATURE | 0.458 | 0.457 | 0.460 |
| SUPPLY_SLOPE | 0.248%/V | 0.265%/V | 0.216%/V |
| SUPPLY_KICK | 0.209 /V | 0.215 /V | 0.189 /V |
| T_KICK | 2.46 us | 2.63 us | 2.44 us |
| I_OFF | 0.84 nA | 0.50 nA | 0.94 nA |
| I_STANDBY | 0.038 nA | 0.038 nA | 0.045 nA |
| VDD_OFF | 1.038 V | 1.062 V | 0.970 V |
| VDD_ON | 1.193 V | 1.267 V | 1.063 V |
| T_SUPPLY at 1.62 V, 1.8 V, 1.98 V | 22.4, 17.4, 14.9 us | 25.1, 18.4, 15.3 us | 19.9, 16.6, 14.8 us |
| T_ENABLE at 1.62 V, 1.8 V, 1.98 V | 21.1, 15.6, 12.7 us | 23.9, 16.9, 13.3 us | 18.1, 14.3, 12.1 us |
| T_WAKE at 1.62 V, 1.8 V, 1.98 V | 0.119, 0.095, 0.077 us | 0.148, 0.122, 0.112 us | 0.071, 0.068, 0.170 us |
| T_TRIM | 0.96 us | 1.00 us | 0.98 us |

T_WAKE is measured after 10 us of standby. After only 0.5 us of standby the
`standby` bench finds wakes of up to 0.35 us (CI run, ff).

`tests/model.test` runs the self-checking testbench `model/dentil_tb.sv` in
Icarus. It covers EN low, every code against the trim table, the temperature
and supply laws with the kick, the first-order trim settling, the delays by
supply and their restart, the hysteresis, standby and the wake, EN low over
STBY, and NaN for an unknown EN, STBY or trim bit and for an unconnected TEMP.
The same file checks that the defaults equal the tt set, that CORNER selects
the other sets, that the corners file is what its generator writes, and that
the model compiles from another folder with the command above. Planted faults
in copies of the model (swapped wake delays, no hysteresis, STBY ignored, a code
change applied at once, enable delays taken at 1.8 V alone, TEMP defaulting to
0 C and a tick chain that stops) must each fail the testbench.

The IP has no logic of its own. EN, STBY and the trim bits are pins driven by
the sensor's registers, so the project has no logic bench, reset test or
OpenROAD flow.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| EN | input | CMOS level | high runs the reference, low powers it down with every sink off |
| STBY | input | CMOS level | low for normal operation, high turns every sink off while the reference keeps running; EN low overrides it |
| TRIM0..TRIM4 | input | CMOS level | trim code, TRIM4 is the MSB, code 16 is the untrimmed setting; may change while the IP runs |
| SINK0..SINK7 | output | 0.4 V to 1.5 V | 1.00 uA current sinks, one for each column |

The subcircuit is `dentil` in `ip/dentil.spice`, with the ports in the order
`VDD VSS EN STBY TRIM0 .. TRIM4 SINK0 .. SINK7`. The nominal sink current is
(24 + code) / 40 of the untrimmed value, a range of 0.60 to 1.375 with a step
of 2.5% at mid scale. Internal lines keep the names VGP, VCP, VGN, VCN and STU
for probing.

## Start-up and enable

A weak pull-up feeds STU, a diode-connected node, while the core is off, and two
injectors mirror that current (0.7 uA to 2 uA) out of VGP and VCP. As the core
comes up, a sense device driven from GMI takes the pull-up current away, so the
injection fades out rather than switching off. VGN is held at VSS until VCN is
within about 90 mV of its settled level, so the bank never sees the injection.
No start, from a supply ramp or from EN, lifts a sink above 1.2 times its
settled current (the `start_overshoot` row). With EN low the start-up holds VGP
and VCP at VDD and GMI, VGN and VCN at VSS, every sink carries under 1 nA, and
raising EN starts the core as a supply ramp does.

## Standby

In normal operation STBY is low. STBY high turns every sink off (under 1 nA)
while the core, the trim and both gate lines, VGN and VCN, keep running. When
STBY falls every sink is back within 1% of its current in under 1 us, and no
sink rises above 1.1 times it. EN low overrides STBY.

Each sink of the bank has a switch at its drain, between it and its cascode, and
a second one at its source to VSS. Both are driven by the inverse of STBY from
an inverter in the bank and open together. Two inverter stages later, small
switches tie both ends of every sink to a line HOLD and every cascode source to
VCN. A channel tied at one level carries the charge of a running sink at
66.5 mV at 0 C, 71 mV at 27 C and 81 mV at 85 C, nearly whatever the process
and supply. HOLD is the split node of a replica sink on VGN (W 32, L 36, split
27.75 over 8.25), which follows that level within about 1 mV and carries about
1.6 uA, so that it stays stiff while the eight drains are tied to it. The
standby state is therefore the same after any length of standby and after a
start with STBY high, leakage cannot move it, and the sink's gate barely moves
at the wake. Neither gate line is switched. At the wake the ties open before
the switches close, and the switches close over a few tens of nanoseconds. The
source switch is about 100 ohm and costs about 0.2% of the current, and the
trim table is taken through it.

A start with STBY high leaves the sinks off, and the wake that follows it meets
the same limits as a wake from running.

## Trim changes and row changes

Every trim unit always carries its current. A unit whose bit is clear sends it
into VSS through a second switch, so its mirror and cascode never leave
saturation, and two cross-coupled NOR gates for each bit make the new path
before they break the old one. The drivers are current-starved, so the master
current moves over about 1 us, because a fast move of VGN shows at every SINK
pin. A code may therefore change while the IP runs (the `trim_step` rows).

At a row change of the sensor every column steps at once. VCN carries 18 pF of
MOS capacitance and 2 uA of diode current. Each sink's gate is fed from VGN
through its own long nfet, so that a sink whose column is pulled out of
compliance takes its gate charge through that filter and not from the other
sinks, and VGN keeps 11 pF, a capacitor and the gate of the standby hold
replica (the `column_step` rows). The filters'
gate line VRG is VDD through a long pfet into a MOS capacitor, so a supply step
does not reach the sink gates through the filters. A larger capacitor on VGN
alone would have slowed a code change past 5 us.

## Layout

Every leaf is drawn by one Magic Tcl script in `layout/` from the kit's device
generators, and `layout/dentil.tcl` places the five leaves into the top cell
`dentil` and wires them. `make layout` writes the GDS of each cell and the
macro's LEF into `build/layout/`; no GDS is committed. Every cell has a
substrate ring on VSS and taps within every row, and every port is labelled on
metal in its top cell. The leaves keep metal 4 free for the top cell's routes.

In `dentil_scm` the 27 units of W 8 L 3 (M3, M4, the SBS pair and its
cascodes) fill three rows in common centroid about one centre, with the two SBS
devices mirrored across both axes. M1 and M2 are two W 4.3 L 20 units each,
cross-coupled in a row above and a row below that array, so that every matched
set has its centroid at the same point. Every row of one unit size carries the
same metal-2 tracks, VSS, XMI and XWI join buses on both sides of every row, and
every row ends in dummies. In `dentil_trim` the 71 PMOS unit copies fill two
rows of 39 columns, the lower row the upper one turned by 180 degrees about the
centre, with the switch drivers between them. The units of each bit are grouped
about the centre, so that every bit, the 24 always-on units and the 16 VCN
copies have their centroid there (bit 0, a single unit, sits in the centre
column 44.6 um from it). The five master cells sit centred below, with a dummy
at each end, and VGN is taken at their gates. The VDD pin is at the centre and
the VSS pin at the middle of its rail, and the rails are strapped at both ends.

In `dentil_mirror` the 80 PMOS units of W 4 L 5 stand in two rows of 22
columns, each column a mirror unit under its own cascode and each row ended by a
dummy column at both sides. Each row reads the same from either end and holds
four columns of each branch (reference, MI feed, WI feed, SBS diode feed and
SBS cascode feed), so every branch has its centroid at the centre of the array.
The VCP diode and the NMOS copy of I_C sit below. In `dentil_bank` the eight
sinks stand in one row at a 21 um pitch between two dummies, all in the same
orientation, with the cascodes in a row above and each sink's source switch,
ties and gate filter in its own column. No metal but the devices' own source
and drain stripes crosses a sink or cascode gate. The sources return to a VSS rail of metal 2 and metal 3, 2.6 um wide and
joined at both ends, and SINK0 to SINK7 leave in order on metal 3 at the top
edge. The hold replica, the capacitors and the standby drivers sit to the right
of the row. `dentil_startup` needs no matching. Its pull-up stack is folded
beside the pfet row, and the injectors sit at the far end from STU.

The macro stacks the bank on top, with the sink pins on its top edge where the
columns arrive, the trim cell below it, and the start-up, mirror and SCM cells
in a row at the bottom. Three channels between the rows carry metal-3 tracks,
and metal-4 lines run up and down over the leaves. Each route is one line
placed in the script, with at most one jog, from pin positions that the script
reads from each leaf. VSS runs on 3 um rails in all three channels, joined at
both sides of the macro by 3 um metal-4 straps, and VDD on rails in the upper
two channels with straps of their own. VDD, VSS, EN, STBY and TRIM0 to TRIM4
are pins on metal 4 at the bottom edge.

| Cell | Size | Area |
|---|---|---|
| `dentil_scm` | 102.2 um x 49.4 um | 5050 um2 |
| `dentil_mirror` | 166.7 um x 51.7 um | 8608 um2 |
| `dentil_startup` | 46.5 um x 34.6 um | 1607 um2 |
| `dentil_trim` | 271.6 um x 138.2 um | 37556 um2 |
| `dentil_bank` | 318.1 um x 51.6 um | 16396 um2 |
| `dentil` (macro) | 348.2 um x 276.5 um | 96265 um2 |

The areas are those that signoff prints in the CI run named under Results.
The leaves fill 69217 um2 of the macro, and the rest is channels, straps and
the space to the right of the trim cell.

![dentil](doc/dentil.png)

![dentil_scm](doc/dentil_scm.png)

![dentil_trim](doc/dentil_trim.png)

![dentil_mirror](doc/dentil_mirror.png)

![dentil_bank](doc/dentil_bank.png)

![dentil_startup](doc/dentil_startup.png)

The pictures are drawn from the GDS by `doc/layout_png.py` (`make layout-png`).

## Trim

The production tester measures the total current of the eight sinks at code 16,
27 C and 1.8 V, and writes one eighth of it to a file as a plain decimal number
with its unit (`0.9873 uA`). `tclsh trim/trim.tcl FILE` prints the code whose
predicted current is nearest 1.00 uA, or fails with a message naming the file.
The prediction uses `trim/table.tcl`, generated by `make table` from the whole
IP on transistors at tt. `make table` then regenerates the model's gains from
the new table.

## Use

The project needs ngspice, Magic, Icarus Verilog, tclsh with tcllib, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the design
machines. signoff runs every bench at every corner and judges each figure
against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

```
make               # the whole IP at tt, 1.8 V, 27 C; prints the eight sink currents
make layout        # every leaf and the macro, as GDS in build/layout/, with the macro's LEF
make test          # layouts, Tcl tests, then signoff run on every configuration in signoff/
make crossings     # the crossing corners, outside CI (doc/crossings.rst)
make table         # trim/table.tcl from the whole IP at tt, then the model's gains
make model-params  # model/dentil_corners.svh from the model bench at tt, ss and ff
make layout-png    # a picture of every cell in doc/, with the klayout Python module
make plots         # the datasheet's plots in doc/, from bench runs at the three corners
```

`.ci/run` installs the Debian packages it uses, runs `make` as a new user
would, and then `make test`. On the clean clone of commit 7b21bc8 quoted above,
with an empty HOME, it took 22 min 0 s on eight cores, and all seven
configurations ended `SIGNOFF PASS`. The machine ran nothing else of weight
then, apart from four `psrr` runs on one core for about a minute. A clean clone
of commit 223b37c, whose layouts write the same GDS and whose model
coefficient sets were regenerated, took 27 min 32 s with the machine to itself
and gave the same figures in every configuration, and so did a clean clone of
commit adedf76, whose drawn-cell configurations include their corners from one
file, in 26 min 9 s. On two cores,
a clean clone of commit 8bbd29a (with `dentil_scm` and `dentil_trim` the only
drawn leaves) took 41 min 22 s under `taskset -c 6,7`. The present commit was
not timed on two cores. Its `signoff run signoff/dentil.toml`, the longest
part, took 24 min 41 s on four cores (`taskset -c 4-7`, `-j 4`, commit
1123b9d, the same circuits without the macro). `make test` prints `signoff/pending`, the list of what is
not built or not met yet. It now holds only the crossing miss, which `make
crossings` reports as `SIGNOFF OPEN` and which CI does not run.

## Files

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: `dentil_scm`, `dentil_mirror`, `dentil_startup`, `dentil_trim`, `dentil_bank`, and the levels `dentil_core` and `dentil` |
| `layout/` | one Magic Tcl script for each leaf, `dentil.tcl`, which places and wires them into the macro, and `paint.tcl`, the painting helpers that four of the scripts source |
| `benches/` | ngspice decks (`function`, `line`, `compliance`, `startup`, `trim_step`, `column_step`, `standby`, and `scm_core`, `mirror_block`, `startup_block`, `trim_block` and `bank_block` for the drawn leaves), Tcl command benches (`trim`, `drift`, `loop`, `acm`, `model`, `noise`, `psrr`, `output`, `leakage`, and `codes` for the trim plot) and the model's sweep in Icarus |
| `trim/` | the trim procedure, its table and the table's generator |
| `model/` | the real-number model, its trim gains and coefficient sets with their generators, and its testbench |
| `signoff/` | the locked limits, the configurations of the IP, of each drawn leaf and of the macro (whose three corners they include from `include/drawn.toml`), the pending list, and under `crossings/` the runs outside CI |
| `tests/` | tcltest tests of the trim procedure and of every Tcl helper that reads ngspice output; `faults/` holds the planted faults |
| `doc/` | datasheet, design review, design failures, crossings, plots and layout pictures with their scripts |
