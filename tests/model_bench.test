package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib model.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}]
}
::tcltest::customMatch within within

proc law {k c temp} {
    set u [expr {log(($temp + 273.15) / 300.15)}]
    return [expr {1e-6 * exp($k * $u + $c * $u * $u)}]
}

proc points {k c temps} {
    set points {}
    foreach temp $temps {
        dict set points $temp [law $k $c $temp]
    }
    return $points
}

# temperature law
test law-1 {exponent and curvature of a known law} -body {
    lassign [model::temperature_law [points 0.3 2.0 {0 27 85}]] k c
    expr {abs($k - 0.3) < 1e-9 && abs($c - 2.0) < 1e-9}
} -result 1

test law-2 {negative exponent and curvature, points in another order} -body {
    lassign [model::temperature_law [points -0.5 -1.0 {85 27 0}]] k c
    expr {abs($k + 0.5) < 1e-9 && abs($c + 1.0) < 1e-9}
} -result 1

test law-3 {a current falling with temperature gives a negative exponent} -body {
    lassign [model::temperature_law {0 1.05e-6 27 1.0e-6 85 0.9e-6}] k c
    expr {$k < 0}
} -result 1

test law-4 {no point at 27 C fails} -body {
    model::temperature_law [points 0.3 2.0 {0 40 85}]
} -returnCodes error -match glob -result {*27 C*}

test law-5 {two points fail} -body {
    model::temperature_law [points 0.3 2.0 {0 27}]
} -returnCodes error -match glob -result {*three points*}

test law-6 {a zero current fails} -body {
    model::temperature_law {0 0 27 1e-6 85 1e-6}
} -returnCodes error -match glob -result {*not positive*}

test law-7 {a garbled current fails} -body {
    model::temperature_law {0 0x10 27 1e-6 85 1e-6}
} -returnCodes error -match glob -result {*plain decimal*}

# supply slope
test slope-1 {rising current} -body {
    model::supply_slope 1.62 0.99e-6 1.98 1.00e-6 0.995e-6
} -match within -result {0.0279174 1e-6}

test slope-2 {falling current gives a negative slope} -body {
    model::supply_slope 1.62 1.00e-6 1.98 0.99e-6 0.995e-6
} -match within -result {-0.0279174 1e-6}

test slope-3 {supplies given the wrong way round fail} -body {
    model::supply_slope 1.98 1.00e-6 1.62 0.99e-6 0.995e-6
} -returnCodes error -match glob -result {*not above*}

test slope-4 {a text current fails} -body {
    model::supply_slope 1.62 nan 1.98 0.99e-6 0.995e-6
} -returnCodes error -match glob -result {*plain decimal*}

# settling, on a first-order rise with tau of 1 us sampled every 10 ns
proc rise {tau delay} {
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 10e-9}]
        lappend times $time
        lappend values [expr {$time < $delay ? 0.0 : 1e-6 * (1 - exp(-($time - $delay) / $tau))}]
    }
    return [list $times $values]
}

test settle-1 {2% of a first-order rise is 3.91 tau} -body {
    lassign [rise 1e-6 0] times values
    model::settle_time $times $values 0 30e-6 0.02
} -match within -result {3.912e-6 0.015e-6}

test settle-2 {twice the time constant takes twice as long} -body {
    lassign [rise 2e-6 0] times values
    model::settle_time $times $values 0 30e-6 0.02
} -match within -result {7.824e-6 0.015e-6}

test settle-3 {counted from the window's start} -body {
    lassign [rise 1e-6 10e-6] times values
    model::settle_time $times $values 10e-6 30e-6 0.02
} -match within -result {3.912e-6 0.015e-6}

test settle-4 {an overshoot counts until it falls back} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    set values {0 1.5e-6 1.5e-6 1.01e-6 1e-6 1e-6}
    model::settle_time $times $values 0 5e-6 0.02
} -match within -result {2e-6 1e-12}

test settle-5 {a signal ending at zero fails} -body {
    model::settle_time {0 1e-6 2e-6} {0 0 0} 0 2e-6 0.02
} -returnCodes error -match glob -result {*never started*}

test settle-6 {times going backwards fail} -body {
    model::settle_time {0 2e-6 1e-6} {0 1e-6 1e-6} 0 2e-6 0.02
} -returnCodes error -match glob -result {*backwards*}

test settle-7 {unequal lists fail} -body {
    model::settle_time {0 1e-6 2e-6} {0 1e-6} 0 2e-6 0.02
} -returnCodes error -match glob -result {*equal lists*}

# sampling and averages
test value-1 {interpolated between samples} -body {
    model::value_at {0 1 3} {0 2 6} 2
} -result 4.0

test value-2 {outside the samples fails} -body {
    model::value_at {0 1 3} {0 2 6} 4
} -returnCodes error -match glob -result {*outside*}

test average-1 {a ramp over all of it} -body {
    model::window_average {0 0.25 1} {0 0.25 1} 0 1
} -match within -result {0.5 1e-12}

test average-2 {a ramp over its second half, between samples} -body {
    model::window_average {0 0.3 0.9 1} {0 0.3 0.9 1} 0.5 1
} -match within -result {0.75 1e-12}

test average-3 {an empty window fails} -body {
    model::window_average {0 1} {0 1} 1 1
} -returnCodes error -match glob -result {*not after*}

# comparison
proc sinks {value args} {
    set list [lrepeat 8 $value]
    foreach {index other} $args {
        lset list $index $other
    }
    return $list
}

test error-1 {worst sink and temperature} -body {
    set transistors [dict create 10 [sinks 1e-6] 40 [sinks 1e-6]]
    set model [dict create 10 [sinks 1e-6 2 1.01e-6] 40 [sinks 1e-6 5 0.97e-6]]
    model::error_pct $model $transistors
} -match within -result {3.0 1e-9}

test error-2 {the same in the other order} -body {
    set transistors [dict create 10 [sinks 1e-6] 40 [sinks 1e-6]]
    set model [dict create 10 [sinks 1e-6 5 0.97e-6] 40 [sinks 1e-6 2 1.01e-6]]
    model::error_pct $model $transistors
} -match within -result {3.0 1e-9}

test error-3 {in percent of the transistors, not of the model} -body {
    model::error_pct [dict create 10 [sinks 1.5e-6]] [dict create 10 [sinks 1e-6]]
} -match within -result {50.0 1e-9}

test error-4 {a temperature that the model lacks fails} -body {
    model::error_pct [dict create 10 [sinks 1e-6]] [dict create 20 [sinks 1e-6]]
} -returnCodes error -match glob -result {*no result at 20 C*}

test error-5 {seven sinks fail} -body {
    model::error_pct [dict create 10 [lrange [sinks 1e-6] 1 end]] [dict create 10 [sinks 1e-6]]
} -returnCodes error -match glob -result {*not eight*}

test error-6 {nothing to compare fails} -body {
    model::error_pct {} {}
} -returnCodes error -match glob -result {*no transistor*}

# parameter file
set params {I_UNTRIMMED 9.9e-07 TEMP_EXPONENT -0.3 TEMP_CURVATURE 2 SUPPLY_SLOPE 0.004
    I_OFF 2.5e-10 T_SUPPLY 1.1e-05 T_ENABLE 9e-06}

proc write_text {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test params-1 {written and read back} -body {
    set path [write_text ""]
    model::write_params $path $params
    set back [model::read_params $path]
    file delete $path
    lmap name [dict keys $params] {expr {[dict get $back $name] == [dict get $params $name]}}
} -result {1 1 1 1 1 1 1}

test params-2 {a missing coefficient fails} -body {
    model::read_params [write_text "I_UNTRIMMED 1e-6\n"]
} -returnCodes error -match glob -result {*no value for TEMP_EXPONENT*}

proc params_text {params name value} {
    set text ""
    dict for {key number} $params {
        if {$key eq $name} {
            set number $value
        }
        append text "$key $number\n"
    }
    return $text
}

test params-3 {a hexadecimal value fails} -body {
    model::read_params [write_text [params_text $params T_ENABLE 0x10]]
} -returnCodes error -match glob -result {*T_ENABLE*plain decimal*}

test params-4 {a value with a unit fails} -body {
    model::read_params [write_text "I_UNTRIMMED 1e-6 A\n"]
} -returnCodes error -match glob -result {*a name and a value*}

test params-5 {an unknown coefficient fails} -body {
    model::read_params [write_text "GAIN 2\n"]
} -returnCodes error -match glob -result {*unknown coefficient*}

test params-6 {a coefficient given twice fails} -body {
    model::read_params [write_text "I_OFF 1e-10\nI_OFF 2e-10\n"]
} -returnCodes error -match glob -result {*twice*}

test params-7 {a missing file fails} -body {
    model::read_params /nonexistent/model.params
} -returnCodes error -match glob -result {*no such file*}

test params-8 {a NaN fails} -body {
    model::read_params [write_text [params_text $params I_OFF nan]]
} -returnCodes error -match glob -result {*I_OFF*plain decimal*}

# the model's output
test sweep-1 {two temperatures} -body {
    set sweep [model::read_sweep "0.000 [sinks 1e-6]\n85.000 [sinks 2e-6]\n" {0 85}]
    list [dict keys $sweep] [lindex [dict get $sweep 85] 7]
} -result {{0 85} 2e-6}

test sweep-2 {fewer lines than temperatures fail} -body {
    model::read_sweep "0.000 [sinks 1e-6]\n" {0 85}
} -returnCodes error -match glob -result {*1 lines for 2*}

test sweep-3 {a NaN sink fails} -body {
    model::read_sweep "0.000 [sinks 1e-6 3 nan]\n" {0}
} -returnCodes error -match glob -result {*nan*}

test sweep-4 {temperatures out of order fail} -body {
    model::read_sweep "85.000 [sinks 1e-6]\n0.000 [sinks 1e-6]\n" {0 85}
} -returnCodes error -match glob -result {*85.0 C where 0 C*}

test sweep-5 {a message among the lines fails} -body {
    model::read_sweep "0.000 [sinks 1e-6]\nsome warning\n" {0}
} -returnCodes error -match glob -result {*some warning*}

# the model itself in Icarus, against the laws worked by hand
test icarus-1 {code 17 at 27 C, code 16 at 85 C and at 1.98 V} -setup {
    set directory [file join [::tcltest::temporaryDirectory] model_icarus]
    file mkdir $directory
} -body {
    set at17 [dict get [model::run_icarus $root $directory $params 17 1.8 {27}] 27]
    set hot [dict get [model::run_icarus $root $directory $params 16 1.8 {85}] 85]
    set high [dict get [model::run_icarus $root $directory $params 16 1.98 {27}] 27]
    set u [expr {log(358.15 / 300.15)}]
    list [expr {abs([lindex $at17 0] / (9.9e-7 * 1.024999) - 1) < 1e-6}] \
        [expr {abs([lindex $hot 7] / (9.9e-7 * exp(-0.3 * $u + 2 * $u * $u)) - 1) < 1e-6}] \
        [expr {abs([lindex $high 4] / (9.9e-7 * (1 + 0.004 * 0.18)) - 1) < 1e-6}]
} -cleanup {
    file delete -force $directory
} -result {1 1 1}

cleanupTests
