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

file delete -force $scratch
cleanupTests
