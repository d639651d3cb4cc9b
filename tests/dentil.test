package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases dentil]
source [file join $root benches lib dentil.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# the trim_block deck types two entries of the trim table, which make table may renew
test table-1 {trim_block holds the table's gains at codes 0 and 31} -body {
    source [file join $root trim table.tcl]
    set deck [spice::read_file [file join $root benches trim_block.sp]]
    regexp -line {^\.csparam gain_low = (\S+)$} $deck -> low
    regexp -line {^\.csparam gain_high = (\S+)$} $deck -> high
    list [expr {$low == [dict get $::trim::table 0]}] [expr {$high == [dict get $::trim::table 31]}]
} -result {1 1}

# sink currents from a deck
test sinks-1 {eight currents in sink order} -body {
    dentil::read_sinks [file join $cases sinks.dat]
} -result {1e-6 1.01e-6 9.9e-7 1.02e-6 9.8e-7 1e-6 1.03e-6 9.7e-7}

test sinks-2 {seven rows fail} -body {
    dentil::read_sinks [file join $cases seven.dat]
} -returnCodes error -match glob -result {*expected eight sink currents, got 7*}

test sinks-3 {a sink that is off fails} -body {
    dentil::read_sinks [file join $cases off.dat]
} -returnCodes error -match glob -result {*reference is off*}

test sinks-4 {a garbled value fails} -body {
    dentil::read_sinks [file join $cases garbled.dat]
} -returnCodes error -match glob -result {measure: *}

test sinks-5 {a missing file fails} -body {
    dentil::read_sinks [file join $cases absent.dat]
} -returnCodes error -match glob -result {measure: *}

# the tester's file holds the mean of the eight, not one sink
test measurement-1 {mean of eight written and read back} -body {
    set path [file join $scratch measured.txt]
    dentil::write_measurement $path {1.2e-6 1.0e-6 1.0e-6 1.0e-6 1.0e-6 1.0e-6 1.0e-6 0.8e-6}
    list [string trim [spice::read_file $path]] [trim::read_current $path]
} -result {{1.000000 uA} 1.0}

test measurement-2 {unequal sinks in the other order give the same mean} -body {
    set path [file join $scratch measured.txt]
    dentil::write_measurement $path {0.8e-6 1.0e-6 1.0e-6 1.0e-6 1.0e-6 1.0e-6 1.0e-6 1.6e-6}
    trim::read_current $path
} -result 1.05

# trim bits through the kit inverters: a set bit drives its inverter low
test controls-1 {code 16 sets TRIM4 alone} -body {
    lsearch -all -inline [dentil::controls 16] {xit* low *}
} -result {{xit4 low 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1}}

test controls-2 {code 5 sets TRIM0 and TRIM2} -body {
    lmap line [lsearch -all -inline [dentil::controls 5] {xit* low *}] {lindex $line 0}
} -result {xit0 xit2}

test controls-3 {EN is driven high unless a bench drives it} -body {
    lsearch -inline [dentil::controls 0] {xien *}
} -result {xien low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1}

test controls-5 {a bench's own node drives the EN inverter} -body {
    lsearch -inline [dentil::controls 0 enable] {xien *}
} -result {xien enable 0 0 vdd vdd en sky130_fd_sc_hd__inv_1}

test controls-6 {STBY is driven low unless a bench drives it} -body {
    list [lsearch -inline [dentil::controls 0] {xisb *}] [lsearch -inline [dentil::controls 0 low standby] {xisb *}]
} -result {{xisb high 0 0 vdd vdd stby sky130_fd_sc_hd__inv_1} {xisb standby 0 0 vdd vdd stby sky130_fd_sc_hd__inv_1}}

test controls-7 {a bench's own node drives one trim bit, the code the others} -body {
    lmap line [lsearch -all -inline [dentil::controls 16 low high {3 bit3}] {xit*}] {lindex $line 1}
} -result {high high high bit3 low}

test controls-4 {a code out of range fails} -body {
    dentil::controls 32
} -returnCodes error -match glob -result {*not an integer from 0 to 31*}

# deck around a body, with the columns that a bench asks for
test deck-1 {column loads on the sinks named} -setup {
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) [file join $root tests cases acm runner_header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $scratch cells.spice]
    set ::env(PDK_ROOT) /nowhere
} -body {
    set deck [dentil::bench_deck title 27 1.8 16 "* body" {op} low high {1 6}]
    list [regexp -all -inline -line {^xcol.*$} $deck] [regexp -line {^xisb high } $deck]
} -cleanup {
    array unset ::env
    array set ::env $saved
} -result {{{xcol1 s1 vdd g1 column} {xcol6 s6 vdd g6 column}} 1}

test deck-2 {a column out of range fails} -setup {
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) [file join $root tests cases acm runner_header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $scratch cells.spice]
    set ::env(PDK_ROOT) /nowhere
} -body {
    dentil::bench_deck title 27 1.8 16 "* body" {op} low high {0 8}
} -cleanup {
    array unset ::env
    array set ::env $saved
} -returnCodes error -match glob -result {*column "8" is not a sink*}

# inner nodes of a small hierarchy, ngspice's way of naming them
set hierarchy {
* two levels
.subckt top a b
xleft a mid half
xright mid b half
c1 mid 0 1f
.ends top
.SUBCKT half IN OUT params: w=1
XM1 OUT GATE IN 0 sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
r1 gate 0 1k
.ends
}

test nodes-1 {every inner node by its path, ports left out} -body {
    dentil::inner_nodes [dentil::subcircuits [list $hierarchy]] top xdut
} -result {xdut.mid xdut.xleft.gate xdut.xright.gate}

test nodes-2 {continuation lines and parameters are read} -body {
    lindex [dict get [dentil::subcircuits [list $hierarchy]] half] 1 0
} -result {xm1 out gate in 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58}

test nodes-3 {subcircuits from two texts} -body {
    lsort [dict keys [dentil::subcircuits [list ".subckt one a\nr1 a 0 1\n.ends" ".subckt two a\nr1 a 0 1\n.ends"]]]
} -result {one two}

foreach {label texts pattern} {
    twice {".subckt one a\n.ends" ".subckt one a\n.ends"} {*defined twice*}
    open {".subckt one a\nr1 a 0 1"} {*has no .ends*}
    nested {".subckt one a\n.subckt two b\n.ends\n.ends"} {*starts inside one*}
    stray {".ends"} {*outside any subcircuit*}
} {
    test nodes-fail-$label "subcircuits fails: $label" -body {
        dentil::subcircuits $texts
    } -returnCodes error -match glob -result $pattern
}

test nodes-fail-source {a source inside a cell is not read} -body {
    dentil::inner_nodes [dentil::subcircuits [list ".subckt one a\nv1 a b 0\n.ends"]] one x
} -returnCodes error -match glob -result {*cannot read the nodes*}

test nodes-fail-cell {a cell that is not there} -body {
    dentil::inner_nodes [dentil::subcircuits [list $hierarchy]] nothing x
} -returnCodes error -match glob -result {*no subcircuit nothing*}

# the IP from its schematics
test nodes-ip {gate lines at the top, the bank's ports not repeated} -setup {
    set saved [array get ::env]
    set texts {}
    foreach cell {dentil_scm dentil_mirror dentil_startup dentil_trim dentil_bank} {
        append texts [spice::read_file [file join $root ip $cell.spice]] "\n"
    }
    spice::write_file [file join $scratch cells.spice] $texts
    set ::env(SIGNOFF_NETLIST) [file join $scratch cells.spice]
} -body {
    set nodes [dentil::ip_nodes]
    list [lmap node {xdut.vgp xdut.vcp xdut.vgn xdut.vcn xdut.stu xdut.xcore.xscm.xmi xdut.xbank.vgn xdut.sink0} {
        expr {$node in $nodes}
    }] [expr {[llength $nodes] > 50}]
} -cleanup {
    array unset ::env
    array set ::env $saved
} -result {{1 1 1 1 1 1 0 0} 1}

# state at the end of a transient run, and the nodeset made from it
test state-1 {one vector of nodes and probes} -body {
    set lines [dentil::state_control {xdut.a xdut.b} {i(v1)} state.dat]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 4] [lindex $lines end]
} -result {{let state = vector(3)} {let state[0] = v(xdut.a)[last]} {let state[2] = (i(v1))[last]} {wrdata state.dat state}}

test state-2 {values split into voltages and probes} -body {
    dentil::read_state [file join $cases state.dat] {xdut.a xdut.b} {i(v1)}
} -result {{0.65 1.2} 9.8e-7}

test state-3 {a short file fails} -body {
    dentil::read_state [file join $cases state.dat] {xdut.a xdut.b xdut.c} {i(v1)}
} -returnCodes error -match glob -result {*3 values for 3 nodes and 1 probes*}

test state-4 {a garbled file fails} -body {
    dentil::read_state [file join $cases garbled.dat] {xdut.a} {}
} -returnCodes error -match glob -result {measure: *}

test nodeset-1 {one line a node} -body {
    dentil::nodeset {xdut.a xdut.b} {0.65 1.2}
} -result {{.nodeset v(xdut.a)=0.65} {.nodeset v(xdut.b)=1.2}}

test nodeset-2 {counts that differ fail} -body {
    dentil::nodeset {xdut.a xdut.b} {0.65}
} -returnCodes error -match glob -result {*1 voltages for 2 nodes*}

# the operating point against the transient, 2% either way
test point-1 {1.9% passes in both orders} -body {
    list [dentil::check_point sink 1.019e-6 1e-6] [dentil::check_point sink 1e-6 1.019e-6]
} -result {{} {}}

test point-2 {2.5% high fails} -body {
    dentil::check_point sink 1.025e-6 1e-6
} -returnCodes error -match glob -result {sink: *at the operating point*}

test point-3 {2.5% low fails} -body {
    dentil::check_point sink 0.975e-6 1e-6
} -returnCodes error -match glob -result {sink: *}

test point-4 {the zero-current state fails} -body {
    dentil::check_point sink 1e-12 1e-6
} -returnCodes error -match glob -result {sink: *}

test pins-1 {a 0 V source between each pin and its column} -body {
    set lines [split [dentil::pinned_ip] "\n"]
    list [llength $lines] [lindex $lines 1] [lindex $lines end]
} -result {9 {vpin0 s0 p0 0} {vpin7 s7 p7 0}}

file delete -force $scratch
cleanupTests
