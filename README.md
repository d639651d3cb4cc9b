# dentil-bias

dentil-bias is a trimmed 1.00 uA current reference on SKY130 for the column
bias of a column-parallel CMOS image sensor. A self-biased current source after
Camacho-Galeano, Galup-Montoro and Schneider, built from two self-cascode
MOSFETs (SCMs) sized with the ACM equations, sets a core current I_C of 1 uA.
A 5-bit master mirror scales it onto the gate lines of eight low-voltage
cascode NMOS sinks, one for each column. A self-switching start-up with an
enable pin starts the core from a supply ramp or from EN. The supply is 1.62 V
to 1.98 V and the temperature range 0 C to 85 C. Every device is nfet_01v8 or
pfet_01v8.

```
 VDD ─┬──────────────┬───────────────────┬─────────────────────────┐
  ┌───┴─────┐  VGP,VCP  ┌────────────────┴───┐   VGN,VCN   ┌───────┴────────┐
  │ core    │──────────▶│ trim               │────────────▶│ bank           │──▶ SINK0..SINK7
  │ SCM pair│           │ 5-bit master mirror│             │ 8 x LV cascode │    (to columns)
  │ SBS pair│◀──┐       └──────────▲─────────┘             └────────────────┘
  │ LV casc.│   │ pull-down        │ TRIM0..TRIM4
  └─────────┘ ┌─┴───────┐          │
              │ startup │◀── EN
              └─────────┘
```

## Results

The specification's rows are judged by `signoff run signoff/dentil.toml` at
three corners: tt 1.8 V 27 C, ss 1.62 V 0 C and ff 1.98 V 85 C, each with the
supply and temperature that a row names. `dentil_scm` and `dentil_trim` are
drawn, and in that run they are simulated from their Magic extraction
(capacitance only), while the mirror, start-up and bank stay schematic with
junction areas and estimated wire loads. The schematic column comes from the
same configuration with the two `layout` keys taken out, run as
`signoff run --only spec` on a scratch copy. Each cell gives the least and the
greatest value over the corners where the row runs.

| Row | Limit | Schematic | Extracted core | Corners |
|---|---|---|---|---|
| Trimmed current error | 4% | 0.52% to 0.90% | 0.52% to 0.90% | all three, 1.8 V, 27 C |
| Untrimmed current (code 16) | printed | 0.981 uA to 1.009 uA | 0.981 uA to 1.009 uA | all three, 1.8 V, 27 C |
| Drift, 0 C to 85 C, trimmed | 25% (stretch 12%) | 1.82% to 1.95% | 1.82% to 1.95% | all three, 1.8 V |
| Line, 1.62 V to 1.98 V | 2% | 0.12% to 0.14% | 0.13% to 0.14% | all three |
| Compliance, 0.4 V to 1.5 V | 1% | 0.042% | 0.042% | ss, 1.62 V, 0 C |
| Sink mismatch, sigma of 50 samples | 1.5% (stretch 0.7%) | 0.45% | 0.47% | tt |
| Start-up after a 10 us ramp to 1.62 V | 50 us | 20.0 us to 24.4 us | 20.2 us to 24.7 us | all three |
| Supply current with eight sinks | 32 uA | 19.6 uA | 19.6 uA | tt |
| Sink error at code 16 | 5% | 0.53% | 0.53% | tt |
| Sink spread over column levels | 2% | 0.010% to 0.020% | 0.010% to 0.020% | all three |
| Core loop gain | 0.9 | 0.47 to 0.51 | 0.47 to 0.51 | all three |
| Model against transistors, trimmed, 10 C to 80 C | 2% | not run | 0.101% to 0.103% | all three, 1.8 V |

The project adds its own rows for cases found in design review, in the same
runs:

| Row | Limit | Schematic | Extracted core | Corners |
|---|---|---|---|---|
| Start overshoot, peak sink current over settled | 1.2 | 1.067 to 1.133 | 1.052 to 1.107 | all three, 1.62 V and 1.98 V |
| Trimmed current error, 20 mismatch samples | 4% each | 0.21% to 2.16% | 0.44% to 2.56% | all three, 1.8 V, 27 C |
| Untrimmed current, sigma of the same 20 samples | printed | 0.0220 uA to 0.0226 uA | 0.0220 uA to 0.0227 uA | all three, 1.8 V, 27 C |
| Start-up, 20 mismatch samples | 50 us each | 23.3 us to 25.7 us | 22.7 us to 26.3 us | ss, 1.62 V, 0 C |
| Sink current with EN low | 1 nA | 0.22 nA to 0.27 nA | 0.22 nA to 0.27 nA | all three, 1.62 V |
| Supply current with EN low | 100 nA | 0.32 nA to 0.61 nA | 0.33 nA to 0.62 nA | all three, 1.62 V |
| Ramp-phase current against a later restart | 2% | 0 | 0 | all three, 1.62 V |
| SCM middle-node difference over 1.62 V to 1.98 V | 0.3 mV | 0.017 mV | 0.018 mV to 0.019 mV | all three |
| SBS cascode drain-source voltage | 150 mV or more | 287 mV to 768 mV | 287 mV to 768 mV | all three |
| Card UTE of the SCM bins (magnitude) | 1.6 to 2.4 | 1.86 and 1.81 | 1.86 and 1.81 | all three |

The schematic figures of the two sampled trim rows at ss and ff come from a
separate `signoff run` of the same rows on the schematic at those two corners,
made with `make crossings` before CI took them over. Mismatch spreads the untrimmed current by about 2.2% sigma and
process by 0.981 uA to 1.009 uA, and over the 60 samples of the extracted core
it lay between 0.942 uA (ss) and 1.047 uA (ff). The production trim returned
codes 14 to 18 there, out of the 0 to 31 range.

Each drawn cell has a configuration of its own, `signoff/dentil_scm.toml` and
`signoff/dentil_trim.toml`, in which signoff checks the layout against the
kit's KLayout deck and Magic's full rules, matches it to its schematic, and
simulates one row on the extracted cell with the other leaves as schematics.
Both end `SIGNOFF PASS`.

| Cell | Area | Wiring capacitance | Row | Limit | Extracted, over the three corners |
|---|---|---|---|---|---|
| `dentil_scm` | 2601 um2 (61.0 um x 42.6 um) | 268 fF | core current after a ramp | 0.97 uA to 1.04 uA | 0.982 uA to 1.027 uA |
| `dentil_trim` | 18096 um2 (408.2 um x 44.3 um) | 1973 fF | gain at codes 0 and 31 against the trim table | 0.05% | 0.00005% to 0.0040% |

The crossings of process, supply and temperature outside the three corners
(sf, fs, tt and the swapped ff and ss) are run by `make crossings` and recorded
in `doc/crossings.rst`.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics with
their least, typical and greatest values, the trim procedure, start-up and
enable, the layout and notes for integration.

## Model

`model/dentil.sv` is a real-number SystemVerilog model of the whole IP for
chip-level simulation in Icarus (`iverilog -g2012`). VDD and the temperature
are real inputs, EN and TRIM0..TRIM4 logic inputs, and the eight sink currents
real outputs in amperes. A running IP gives every sink

```
I = I_UNTRIMMED * r^(TEMP_EXPONENT + TEMP_CURVATURE * ln r) * (1 + SUPPLY_SLOPE * (VDD - 1.8)) * g(code) / g(16)
```

with r = T / 300.15 K and g the trim table. The power of T is the law of the
specific current, mu phi_t^2, with an exponent that runs slowly with
temperature because the mirrors' inversion levels move with the thresholds.
The sinks carry I_OFF while EN is low, and until T_SUPPLY after the supply
passes 1.62 V or T_ENABLE after EN rises. The gains are typed into
`model/dentil_gains.svh` from `trim/table.tcl` by `model/make_gains.tcl`.

The `model` bench (`benches/model.tcl`) measures the coefficients on the
extracted core at each corner, writes them to `model.params` in its run folder,
runs the model in Icarus with them at the code that the production trim
returns, and compares its sinks with the transistors' at 10 C to 80 C, which
are not among the fitting points. From `signoff sim signoff/dentil.toml model
--corner CORNER --at vdd=1.8` (extracted core):

| Coefficient | ss 0 C | tt 27 C | ff 85 C |
|---|---|---|---|
| I_UNTRIMMED, code 16, 27 C, 1.8 V | 0.98066 uA | 0.99483 uA | 1.0089 uA |
| TEMP_EXPONENT | 0.0263 | 0.0230 | 0.0197 |
| TEMP_CURVATURE | 0.451 | 0.451 | 0.451 |
| SUPPLY_SLOPE | 0.143%/V | 0.151%/V | 0.159%/V |
| I_OFF, at the corner's temperature | 0.34 nA | 0.37 nA | 0.42 nA |
| T_SUPPLY, at the corner's temperature | 10.7 us | 9.8 us | 8.5 us |
| T_ENABLE, at the corner's temperature | 11.8 us | 10.9 us | 9.8 us |
| production code | 17 | 16 | 16 |
| model against transistors, 10 C to 80 C | 0.101% | 0.102% | 0.103% |

The model's defaults are the tt column. `tests/model.test` runs the
self-checking testbench `model/dentil_tb.sv` in Icarus: EN low, every code
against the trim table, the temperature and supply laws, both start-up delays
and their restart, and a NaN on every sink for an unknown EN or trim bit.

The IP has no logic of its own. EN and the trim bits are static pins driven by
the sensor's registers, so the project has no logic bench, reset test or
OpenROAD flow.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 V to 1.98 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| EN | input | CMOS level | high runs the reference, low powers it down with every sink off |
| TRIM0..TRIM4 | input | CMOS level | trim code, TRIM4 is the MSB, code 16 is the untrimmed setting |
| SINK0..SINK7 | output | 0.4 V to 1.5 V | 1.00 uA current sinks, one for each column |

The subcircuit is `dentil` in `ip/dentil.spice`. The nominal sink current is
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

## Layout

`dentil_scm` and `dentil_trim` hold the devices whose matching sets the current,
and each is drawn by one Magic Tcl script in `layout/` from the kit's device
generators. `make layout` writes their GDS into `build/layout/`; no GDS is
committed.

In `dentil_scm` the 27 units of W 8 L 3 (M3, M4, the SBS pair and its
cascodes) fill three rows in common centroid about one centre, with the two SBS
devices mirrored across both axes, M1 and M2 form a row of their own, and every
row ends in dummies. In `dentil_trim` the 59 PMOS unit copies form one row
mirrored about bit 0 at its centre, so that the units of every bit, the 24
always-on units and the four cascode-bias copies all have their centroid there.
The five master cells sit in a row with a dummy at each end. `dentil_scm` has a
substrate ring with a tap strip between its rows, `dentil_trim` has n-well tap
strips on VDD above and below its unit row and substrate taps on VSS, and every
port is labelled on metal in the top cell.

![dentil_scm](doc/dentil_scm.png)

![dentil_trim](doc/dentil_trim.png)

The pictures are drawn from the GDS by `doc/layout_png.py` (`make layout-png`).

## Trim

The production tester measures the total current of the eight sinks at code 16,
27 C and 1.8 V, and writes one eighth of it to a file as a plain decimal number
with its unit (`0.9873 uA`). `tclsh trim/trim.tcl FILE` prints the code whose
predicted current is nearest 1.00 uA, or fails with a message naming the file.
The prediction uses `trim/table.tcl`, generated by `make table` from the whole
IP on transistors at tt.

## Use

The project needs ngspice, Magic, Icarus Verilog, tclsh with tcllib, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the design
machines. signoff runs every bench at every corner and judges each figure
against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

```
make             # the whole IP at tt, 1.8 V, 27 C; prints the eight sink currents
make layout      # the two drawn cells, as GDS in build/layout/
make test        # layouts, Tcl tests, then signoff run on every configuration in signoff/
make crossings   # the crossing corners, outside CI (doc/crossings.rst)
make layout-png  # doc/dentil_scm.png and doc/dentil_trim.png, with the klayout Python module
make plots       # the datasheet's plots in doc/, from bench runs at the three corners
```

`.ci/run` installs the Debian packages it uses and then runs `make test`, which
took 6 min 38 s on eight cores in a clean clone, and 28 min 47 s when the same
clean clone was held to two cores (`taskset -c 0,1 bash .ci/run`). All three
configurations ended `SIGNOFF PASS` in both runs. `make test` prints `signoff/pending`, the list of what is
not built or not met yet, which is now empty.

## Files

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: `dentil_scm`, `dentil_mirror`, `dentil_startup`, `dentil_trim`, `dentil_bank`, and the levels `dentil_core` and `dentil` |
| `layout/` | Magic Tcl scripts of the drawn cells `dentil_scm` and `dentil_trim` |
| `benches/` | ngspice decks (`function`, `line`, `compliance`, `startup`, and `scm_core` and `trim_block` for the drawn cells), Tcl command benches (`trim`, `drift`, `loop`, `acm`, `model`) and the model's sweep in Icarus |
| `trim/` | the trim procedure, its table and the table's generator |
| `model/` | the real-number model, its trim gains and their generator, and its testbench |
| `signoff/` | the locked limits, the configurations of the IP and of each drawn cell, the pending list, and under `crossings/` the runs outside CI |
| `tests/` | tcltest tests of the trim procedure and of every Tcl helper that reads ngspice output; `faults/` holds the planted faults |
| `doc/` | datasheet, design review, design failures, crossings, plots and layout pictures with their scripts |
