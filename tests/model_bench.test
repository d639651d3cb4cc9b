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
    SUPPLY_KICK 0.25 T_KICK 2e-06 I_OFF 2.5e-10 I_STANDBY 1e-10 VDD_OFF 1.1 VDD_ON 1.3
    T_SUPPLY_1V62 1.3e-05 T_SUPPLY_1V80 1.1e-05 T_SUPPLY_1V98 1e-05
    T_ENABLE_1V62 1.5e-05 T_ENABLE_1V80 9e-06 T_ENABLE_1V98 8e-06
    T_WAKE_1V62 8e-07 T_WAKE_1V80 6e-07 T_WAKE_1V98 5e-07 T_TRIM 1.6e-06}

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
} -result [lrepeat 20 1]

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
    model::read_params [write_text [params_text $params T_ENABLE_1V80 0x10]]
} -returnCodes error -match glob -result {*T_ENABLE_1V80*plain decimal*}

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
    list [expr {abs([lindex $at17 0] / (9.9e-7 * 1.024953) - 1) < 1e-6}] \
        [expr {abs([lindex $hot 7] / (9.9e-7 * exp(-0.3 * $u + 2 * $u * $u)) - 1) < 1e-6}] \
        [expr {abs([lindex $high 4] / (9.9e-7 * (1 + 0.004 * 0.18)) - 1) < 1e-6}]
} -cleanup {
    file delete -force $directory
} -result {1 1 1}

# crossings
test crossing-1 {a falling ramp crosses half way at its middle} -body {
    model::crossing {0 1 2 3 4} {1 0.75 0.5 0.25 0} 0.4 falling 0
} -match within -result {2.4 1e-12}

test crossing-2 {a rising signal, after START only} -body {
    model::crossing {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 rising 1.5
} -match within -result {3.5 1e-12}

test crossing-3 {the falling crossing is not the rising one} -body {
    list [model::crossing {0 1 2 3} {0 1 0 1} 0.5 rising 0] [model::crossing {0 1 2 3} {0 1 0 1} 0.5 falling 0]
} -result {0.5 1.5}

test crossing-4 {no crossing fails} -body {
    model::crossing {0 1 2} {1 0.9 0.8} 0.5 falling 0
} -returnCodes error -match glob -result {*never crosses*}

test crossing-5 {a direction that is neither fails} -body {
    model::crossing {0 1 2} {1 0.9 0.8} 0.5 down 0
} -returnCodes error -match glob -result {*neither falling nor rising*}

# mean delay of a step, on first-order approaches sampled every 10 ns
proc approach {from to tau delay change end} {
    set times {}
    set values {}
    for {set step 0} {$step * 10e-9 <= $end + 1e-12} {incr step} {
        set time [expr {$step * 10e-9}]
        lappend times $time
        set started [expr {$time - $change - $delay}]
        lappend values [expr {$started < 0 ? $from : $to + ($from - $to) * exp(-$started / $tau)}]
    }
    return [list $times $values]
}

test delay-1 {a rising first-order step gives its tau} -body {
    lassign [approach 1e-6 1.2e-6 1e-6 0 5e-6 25e-6] times values
    model::step_delay $times $values 3e-6 5e-6 25e-6
} -match within -result {1e-6 0.01e-6}

test delay-2 {a falling step and twice the tau} -body {
    lassign [approach 1.2e-6 1e-6 2e-6 0 5e-6 45e-6] times values
    model::step_delay $times $values 3e-6 5e-6 45e-6
} -match within -result {2e-6 0.01e-6}

test delay-3 {a dead time adds to the tau} -body {
    lassign [approach 1e-6 1.2e-6 1e-6 0.5e-6 5e-6 25e-6] times values
    model::step_delay $times $values 3e-6 5e-6 25e-6
} -match within -result {1.5e-6 0.01e-6}

test delay-4 {no step fails} -body {
    lassign [approach 1e-6 1e-6 1e-6 0 5e-6 25e-6] times values
    model::step_delay $times $values 3e-6 5e-6 25e-6
} -returnCodes error -match glob -result {*too little for a step*}

test delay-5 {a window out of order fails} -body {
    model::step_delay {0 1 2 3} {0 0 1 1} 2 1 3
} -returnCodes error -match glob -result {*before < change < end*}

# low pass and the kick of a supply step
test lowpass-1 {a step held for one tau reaches 63.2%} -body {
    set out [model::lowpass {0 1e-12 1e-6 2e-6} {0 1 1 1} 1e-6]
    list [format %.4f [lindex $out 2]] [format %.4f [lindex $out 3]]
} -result {0.6321 0.8647}

test lowpass-2 {a ramp lags by tau} -body {
    set out [model::lowpass {0 10e-6 20e-6} {0 10 20} 1e-6]
    format %.6f [lindex $out 2]
} -result 19.000000

proc kicked {kick tau} {
    set times {}
    set supplies {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 10e-9}]
        lappend times $time
        lappend supplies [expr {$time < 5e-6 ? 1.8 : $time < 6e-6 ? 1.8 - 0.3 * ($time - 5e-6) / 1e-6 : 1.5}]
    }
    set slow [model::lowpass $times $supplies $tau]
    set deviations [lmap supply $supplies low $slow {expr {$kick * ($supply - $low)}}]
    return [list $times $supplies $deviations]
}

test kick-1 {kick and time constant of a known response} -body {
    lassign [kicked 0.2 2e-6] times supplies deviations
    lassign [model::supply_kick $times $supplies $deviations] kick tau
    list [expr {abs($kick - 0.2) < 1e-6}] [expr {abs($tau / 2e-6 - 1) < 1e-6}]
} -result {1 1}

test kick-2 {a current rising as the supply falls gives a negative kick} -body {
    lassign [kicked -0.1 0.5e-6] times supplies deviations
    lassign [model::supply_kick $times $supplies $deviations] kick tau
    list [expr {abs($kick + 0.1) < 1e-6}] [expr {abs($tau / 0.5e-6 - 1) < 1e-6}]
} -result {1 1}

test kick-3 {a supply that does not move fails} -body {
    model::supply_kick {0 1e-6 2e-6} {1.8 1.8 1.8} {0 0.01 0}
} -returnCodes error -match glob -result {*does not move*}

test kick-4 {a time constant beyond the grid fails} -body {
    lassign [kicked 0.2 1e-3] times supplies deviations
    model::supply_kick $times $supplies $deviations
} -returnCodes error -match glob -result {*end of the grid*}

# the model against the transistors through a waveform
test deviation-1 {worst over the window, skipping an edge} -body {
    model::worst_deviation_pct {0 1 2 3 4} {1 1 2 1 1} {0 2.5} {1 1.03} 0 4 {{1.5 2.5}}
} -match within -result {3.0 1e-9}

test deviation-2 {the worst sample counts wherever it lies, both orders} -body {
    list [model::worst_deviation_pct {0 1 2 3} {1 1 1 1} {0 1 2} {1.02 1 0.95} 0 3 {}] \
        [model::worst_deviation_pct {0 1 2 3} {1 1 1 1} {0 1 2} {0.95 1 1.02} 0 3 {}]
} -match glob -result {5.0* 5.0*}

test deviation-3 {in percent of the transistors} -body {
    model::worst_deviation_pct {0 1} {2 2} {0 0.5} {3 3} 0 1 {}
} -match within -result {50.0 1e-9}

test deviation-4 {a window that skips every sample fails} -body {
    model::worst_deviation_pct {0 1} {1 1} {0 0.5} {1 1} 0 1 {{0 1}}
} -returnCodes error -match glob -result {*no transistor sample*}

test deviation-5 {a garbled model value fails} -body {
    model::worst_deviation_pct {0 1} {1 1} {0 0.5} {1 nan} 0 1 {}
} -returnCodes error -match glob -result {*plain decimal*}

test held-1 {a step waveform holds its last sample} -body {
    list [model::held_at {0 1 1 3} {5 5 7 7} 0.99] [model::held_at {0 1 1 3} {5 5 7 7} 1] [model::held_at {0 1 1 3} {5 5 7 7} 9]
} -result {5 7 7}

test relative-1 {worst relative error, both orders} -body {
    list [model::worst_relative_pct {{a 11 10} {b 9.5 10}}] [model::worst_relative_pct {{b 9.5 10} {a 11 10}}]
} -match glob -result {10.0* 10.0*}

test relative-2 {in percent of the transistors} -body {
    model::worst_relative_pct {{a 15 10}}
} -match within -result {50.0 1e-9}

test relative-3 {nothing to compare fails} -body {
    model::worst_relative_pct {}
} -returnCodes error -match glob -result {*no times*}

test relative-4 {a garbled time fails} -body {
    model::worst_relative_pct {{a 1e-6x 1e-6}}
} -returnCodes error -match glob -result {*plain decimal*}

# the model's waveform
test wave-1 {changes become steps, in seconds} -body {
    lassign [model::read_wave "0.000 [sinks 1e-10]\n1500.000 [sinks 1e-6]\n"] times sinks
    list $times [lindex $sinks 3]
} -result {{0.0 1.5e-6 1.5e-6} {1e-10 1e-10 1e-6}}

test wave-2 {a line of seven sinks fails} -body {
    model::read_wave "0.000 [lrange [sinks 1e-10] 1 end]\n1.000 [sinks 1e-6]\n"
} -returnCodes error -match glob -result {*not a time and eight sinks*}

test wave-3 {a time going back fails} -body {
    model::read_wave "2.000 [sinks 1e-10]\n1.000 [sinks 1e-6]\n"
} -returnCodes error -match glob -result {*back in time*}

test wave-4 {a single sample fails} -body {
    model::read_wave "0.000 [sinks 1e-10]\n"
} -returnCodes error -match glob -result {*holds 1 samples*}

test stimulus-1 {a ramp sampled every step, levels held from their times} -body {
    model::stimulus 27 {0 0 20e-9 1.8 40e-9 1.8} {0 1} {0 0 30e-9 1} {0 16} 10e-9
} -result {{0.000 0.000000 27 1 0 16} {10.000 0.900000 27 1 0 16} {20.000 1.800000 27 1 0 16} {30.000 1.800000 27 1 1 16} {40.000 1.800000 27 1 1 16}}

test stimulus-2 {a level that is not a number fails} -body {
    model::stimulus 27 {0 0 20e-9 1.8} {0 high} {0 0} {0 16} 10e-9
} -returnCodes error -match glob -result {*not a level*}

test stimulus-3 {supply times going back fail} -body {
    model::stimulus 27 {0 0 20e-9 1.8 10e-9 1.8} {0 1} {0 0} {0 16} 10e-9
} -returnCodes error -match glob -result {*backwards*}

# the corners file
set sets [dict create tt $params ss [dict replace $params I_UNTRIMMED 9.7e-07] ff [dict replace $params T_TRIM 1.2e-06]]

test corners-1 {written and read back} -body {
    set back [model::read_corners [model::corners_text $sets]]
    list [expr {[dict get $back ss I_UNTRIMMED] == 9.7e-7}] [expr {[dict get $back ff T_TRIM] == 1.2e-6}] \
        [expr {[dict get $back tt VDD_ON] == 1.3}] [expr {[dict get $back tt I_UNTRIMMED] == 9.9e-7}]
} -result {1 1 1 1}

test corners-2 {it says that it is generated and by what} -body {
    string match "// generated by model/make_corners.tcl (make model-params)*" [model::corners_text $sets]
} -result 1

test corners-3 {a set missing a corner fails} -body {
    model::corners_text [dict remove $sets ff]
} -returnCodes error -match glob -result {*no coefficient set for ff*}

test corners-4 {a line that is not a define fails} -body {
    model::read_corners "[model::corners_text $sets]parameter real X = 1;\n"
} -returnCodes error -match glob -result {*holds "parameter real X = 1;"*}

test corners-5 {a coefficient given twice fails} -body {
    model::read_corners "[model::corners_text $sets]`define DENTIL_SS_T_TRIM 1e-06\n"
} -returnCodes error -match glob -result {*gives ss T_TRIM twice*}

test corners-6 {a missing coefficient fails} -body {
    model::read_corners [string map [list "`define DENTIL_FF_VDD_ON 1.3\n" ""] [model::corners_text $sets]]
} -returnCodes error -match glob -result {*has no ff VDD_ON*}

test corners-7 {a garbled value fails} -body {
    model::read_corners [string map {"DENTIL_TT_VDD_ON 1.3" "DENTIL_TT_VDD_ON 1.3V"} [model::corners_text $sets]]
} -returnCodes error -match glob -result {*VDD_ON*plain decimal*}

# the model's waveform in Icarus: a start from EN and a wake at 1.8 V
test icarus-2 {start from EN and wake from standby} -setup {
    set directory [file join [::tcltest::temporaryDirectory] model_wave]
    file mkdir $directory
} -body {
    set lines [model::stimulus 27 {0 1.8 100e-6 1.8} {0 0 10e-6 1} {0 0 40e-6 1 50e-6 0} {0 16} 10e-9]
    lassign [model::run_wave $root $directory $params wave $lines] times sinks
    set sink [lindex $sinks 5]
    list [format %.3f [expr {[model::settle_time $times $sink 10e-6 39e-6 0.02] * 1e6}]] \
        [format %.3f [expr {[model::settle_time $times $sink 50e-6 99e-6 0.01] * 1e6}]] \
        [expr {[model::held_at $times $sink 45e-6] == 1e-10}]
} -cleanup {
    file delete -force $directory
} -result {9.000 0.600 1}

cleanupTests
