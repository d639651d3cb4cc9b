package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib measure.tcl]
set cases [file join $root tests cases acm]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dentil-spice-[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    return [spice::read_file [file join $::cases $name]]
}

proc deck {title body {temp ""}} {
    return "* $title\n[spice::header $temp]\n$body"
}

proc use_header {name} {
    set ::env(SIGNOFF_HEADER) [file join $::cases $name]
    set ::env(SIGNOFF_DIR) $::scratch
}

# environment
test env-1 {a set variable is returned} -setup {
    set env(DENTIL_SPICE_TEST) 1.62
} -body {
    spice::env DENTIL_SPICE_TEST
} -cleanup {
    unset env(DENTIL_SPICE_TEST)
} -result 1.62

test env-2 {an unset variable fails and is named} -body {
    spice::env DENTIL_SPICE_UNSET
} -returnCodes error -match glob -result {*DENTIL_SPICE_UNSET*}

test env-3 {an empty variable fails} -setup {
    set env(DENTIL_SPICE_TEST) ""
} -body {
    spice::env DENTIL_SPICE_TEST
} -cleanup {
    unset env(DENTIL_SPICE_TEST)
} -returnCodes error -match glob -result {*DENTIL_SPICE_TEST*}

# header
test header-1 {the header is returned as it is without a temperature} -setup {
    use_header runner_header.spice
} -body {
    expr {[spice::header] eq [read_case runner_header.spice]}
} -result 1

test header-2 {a temperature replaces the .temp line} -setup {
    use_header runner_header.spice
} -body {
    set text [spice::header 85]
    list [regexp -all -line {^\.temp} $text] [regexp -line {^\.temp 85$} $text] [string match "*.temp 27*" $text]
} -result {1 1 0}

test header-3 {a missing header fails} -setup {
    use_header no_such_header.spice
} -body {
    spice::header 27
} -returnCodes error -match glob -result {*no_such_header.spice is missing*}

test header-4 {a header without a .temp line fails} -setup {
    use_header runner_header_notemp.spice
} -body {
    spice::header 27
} -returnCodes error -match glob -result {*no .temp line*}

test header-5 {a header without a .temp line fails without a temperature too} -setup {
    use_header runner_header_notemp.spice
} -body {
    spice::header
} -returnCodes error -match glob -result {*no .temp line*}

test header-6 {an unset header variable fails} -setup {
    set saved $env(SIGNOFF_HEADER)
    unset env(SIGNOFF_HEADER)
} -body {
    spice::header
} -cleanup {
    set env(SIGNOFF_HEADER) $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER*}

# runs
test run-1 {a divider gives two thirds of its supply} -setup {
    use_header runner_header.spice
} -body {
    set log [spice::run divider [deck divider [read_case runner_divider.net]] -expect divider.dat]
    set rows [measure::read_columns [file join $scratch divider.dat] 2]
    list [file tail $log] [llength [lindex $rows 0]] [format %.9f [lindex $rows 0 end]]
} -result {divider.log 2 1.200000000}

test run-2 {the runner adds a single-thread option after the title} -setup {
    use_header runner_header.spice
} -body {
    spice::run divider [deck divider [read_case runner_divider.net]] -expect divider.dat
    set lines [split [spice::read_file [file join $scratch divider.sp]] "\n"]
    lrange $lines 0 1
} -result {{* divider} {.option num_threads=1}}

test run-3 {the header temperature reaches the simulator} -setup {
    use_header runner_header.spice
} -body {
    set log [spice::run divider [deck divider [read_case runner_divider.net] 85] -expect divider.dat]
    regexp {TEMP = 85\.0} [spice::read_file $log]
} -result 1

test run-4 {a deck with an error fails with its log} -setup {
    use_header runner_header.spice
} -body {
    spice::run broken [deck broken [read_case runner_broken.net]] -expect broken.dat
} -returnCodes error -match glob -result {*broken.sp*q9 mid top*}

test run-5 {a singular circuit fails} -setup {
    use_header runner_header.spice
} -body {
    spice::run shorted [deck shorted [read_case runner_shorted.net]]
} -returnCodes error -match glob -result {*shorted.sp*}

test run-6 {a missing output file fails} -setup {
    use_header runner_header.spice
} -body {
    spice::run divider [deck divider [read_case runner_divider.net]] -expect divider.dat elsewhere.dat
} -returnCodes error -match glob -result {*elsewhere.dat missing or empty*}

test run-7 {a deck that asks for threads fails} -setup {
    use_header runner_header.spice
} -body {
    spice::run divider [deck divider ".option num_threads=4\n[read_case runner_divider.net]"]
} -returnCodes error -match glob -result {*num_threads=4*}

test run-8 {an output left by an earlier run does not count} -setup {
    use_header runner_header.spice
    spice::write_file [file join $scratch stale.dat] "1 2\n"
} -body {
    spice::run divider [deck divider [read_case runner_divider.net]] -expect stale.dat
} -returnCodes error -match glob -result {*stale.dat missing or empty*}

test run-9 {a missing run folder variable fails} -setup {
    use_header runner_header.spice
    unset env(SIGNOFF_DIR)
} -body {
    spice::run divider [deck divider [read_case runner_divider.net]]
} -cleanup {
    set env(SIGNOFF_DIR) $scratch
} -returnCodes error -match glob -result {*SIGNOFF_DIR*}

test run-10 {an error line fails even when ngspice exits with 0} -setup {
    use_header runner_header.spice
} -body {
    spice::run novector [deck novector [read_case runner_novector.net]]
} -returnCodes error -match glob -result {*no such vector*}

# each log check alone, through a stand-in for ngspice
proc fake_run {log status} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::cases fake_bin]:$saved
    set ::env(FAKE_NGSPICE_LOG) [file join $::cases $log]
    set ::env(FAKE_NGSPICE_STATUS) $status
    try {
        return [file tail [spice::run fake "* fake\n.end\n"]]
    } finally {
        set ::env(PATH) $saved
    }
}

test fake-1 {a clean log with exit 0 passes} -setup {
    use_header runner_header.spice
} -body {
    fake_run runner_clean.log 0
} -result fake.log

test fake-2 {a non-zero exit fails on its own} -setup {
    use_header runner_header.spice
} -body {
    fake_run runner_clean.log 3
} -returnCodes error -match glob -result {*exited with 3*}

test fake-3 {a timestep failure fails} -setup {
    use_header runner_header.spice
} -body {
    fake_run runner_timestep.log 0
} -returnCodes error -match glob -result {*Timestep too small*}

test fake-4 {a singular matrix fails} -setup {
    use_header runner_header.spice
} -body {
    fake_run runner_singular.log 0
} -returnCodes error -match glob -result {*singular matrix*}

test fake-5 {an aborted analysis fails} -setup {
    use_header runner_header.spice
} -body {
    fake_run runner_aborted.log 0
} -returnCodes error -match glob -result {*simulation(s) aborted*}

# figures
test figure-1 {a figure prints with six digits} -body {
    spice::figure ish_na_sink_27c 281.23456789
} -output "ish_na_sink_27c = 281.235\n"

test figure-2 {a figure keeps its sign and takes a format} -body {
    spice::figure offset_mv -1.5 %.3f
} -output "offset_mv = -1.500\n"

test figure-3 {a nan figure fails} -body {
    spice::figure n_sink_27c NaN
} -returnCodes error -match glob -result {*n_sink_27c is not a finite number*}

test figure-4 {an infinite figure fails} -body {
    spice::figure n_sink_27c -Inf
} -returnCodes error -match glob -result {*not a finite number*}

test figure-5 {a word in place of a number fails} -body {
    spice::figure n_sink_27c {}
} -returnCodes error -match glob -result {*not a finite number*}

file delete -force $scratch
cleanupTests
