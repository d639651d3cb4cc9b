package require Tcl 8.6
package require tcltest 2.5

set directory [file dirname [file normalize [info script]]]
tcltest::configure -testdir $directory {*}$argv

# Each file runs in its own tclsh, as with tcltest::runAllTests. The totals
# are collected here instead so that a file that exits without printing its
# totals counts as broken rather than as passing.
set files {}
foreach path [lsort [glob -nocomplain -directory $directory *.test]] {
    set tail [file tail $path]
    set wanted 0
    foreach pattern [tcltest::matchFiles] {
        if {[string match $pattern $tail]} {
            set wanted 1
        }
    }
    foreach pattern [tcltest::skipFiles] {
        if {[string match $pattern $tail]} {
            set wanted 0
        }
    }
    if {$wanted} {
        lappend files $path
    }
}

set totals {Total 0 Passed 0 Skipped 0 Failed 0}
set broken {}
set summary [join {
    {^([^:]+):\t}
    {Total\t([0-9]+)\t}
    {Passed\t([0-9]+)\t}
    {Skipped\t([0-9]+)\t}
    {Failed\t([0-9]+)}
} ""]

foreach path $files {
    set tail [file tail $path]
    puts $tail
    flush stdout
    set reports 0
    set command [list | [info nameofexecutable] $path {*}$argv 2>@1]
    if {[catch {
        set pipe [open $command r]
        while {[gets $pipe line] >= 0} {
            puts $line
            if {[regexp $summary $line -> name total passed skipped failed]} {
                incr reports
                foreach key {Total Passed Skipped Failed} \
                        count [list $total $passed $skipped $failed] {
                    dict incr totals $key $count
                }
            }
        }
        close $pipe
    } message]} {
        puts "$tail: exited with an error: $message"
        lappend broken $tail
    } elseif {$reports != 1} {
        puts "$tail: printed $reports totals lines, expected one"
        lappend broken $tail
    }
    flush stdout
}

# totals
puts ""
puts "all.tcl:\tTotal\t[dict get $totals Total]\tPassed\t[dict get $totals Passed]\tSkipped\t[dict get $totals Skipped]\tFailed\t[dict get $totals Failed]"
if {[llength $files] == 0} {
    puts "no test files in $directory"
}
if {[llength $broken] > 0} {
    puts "test files with errors: [join $broken {, }]"
}
puts "tests: [dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"

exit [expr {[dict get $totals Failed] > 0 || [llength $broken] > 0
    || [dict get $totals Total] == 0}]
