package require Tcl 8.6
package provide dentil::model 1.0
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval model {
    variable nominal_k 300.15
    variable names {
        I_UNTRIMMED TEMP_EXPONENT TEMP_CURVATURE SUPPLY_SLOPE I_OFF T_SUPPLY T_ENABLE
    }
}

proc model::Fail {message} {
    return -code error -errorcode {MODEL} "model: $message"
}

proc model::Number {name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        Fail "$name is \"$value\", not a plain decimal number"
    }
    set number [expr {double([scan $value %g])}]
    if {!(abs($number) < Inf)} {
        Fail "$name is \"$value\", not finite"
    }
    return $number
}

proc model::Positive {name value} {
    set number [Number $name $value]
    if {$number <= 0} {
        Fail "$name is $value, not positive"
    }
    return $number
}

proc model::log_ratio {temp_c} {
    variable nominal_k
    set kelvin [expr {[Number temperature $temp_c] + 273.15}]
    if {$kelvin <= 0} {
        Fail "temperature $temp_c C is below absolute zero"
    }
    return [expr {log($kelvin / $nominal_k)}]
}

# ln(I / I27) = k u + c u^2 with u = ln(T / 300.15 K), through the 27 C point
# and the two others; returns {k c}
proc model::temperature_law {points} {
    if {[catch {dict size $points} count] || $count != 3} {
        Fail "the temperature law needs three points, temperature and current, not \"$points\""
    }
    if {![dict exists $points 27]} {
        Fail "the temperature law needs a point at 27 C"
    }
    set reference [Positive "current at 27 C" [dict get $points 27]]
    set rows {}
    dict for {temp current} $points {
        if {$temp == 27} {
            continue
        }
        set u [log_ratio $temp]
        if {abs($u) < 1e-6} {
            Fail "temperature $temp C is too close to 27 C"
        }
        lappend rows [list $u [expr {log([Positive "current at $temp C" $current] / $reference)}]]
    }
    lassign $rows first second
    lassign $first u1 y1
    lassign $second u2 y2
    set determinant [expr {$u1 * $u2 * $u2 - $u2 * $u1 * $u1}]
    if {abs($determinant) < 1e-12} {
        Fail "the temperature points [dict keys $points] do not fix a curvature"
    }
    set k [expr {($y1 * $u2 * $u2 - $y2 * $u1 * $u1) / $determinant}]
    set c [expr {($u1 * $y2 - $u2 * $y1) / $determinant}]
    return [list $k $c]
}

# relative change of the current per volt, about the nominal supply's current
proc model::supply_slope {low_v low_a high_v high_a nominal_a} {
    set span [expr {[Number "high supply" $high_v] - [Number "low supply" $low_v]}]
    if {$span <= 0} {
        Fail "the high supply $high_v V is not above the low one $low_v V"
    }
    set change [expr {[Positive "current at $high_v V" $high_a] - [Positive "current at $low_v V" $low_a]}]
    return [expr {$change / $span / [Positive "nominal current" $nominal_a]}]
}

# time from START until the signal last lay outside TOLERANCE of its value at
# END, the last sample up to END
proc model::settle_time {times values start end tolerance} {
    Samples $times $values
    set start [Number start $start]
    set end [Number end $end]
    set tolerance [Positive tolerance $tolerance]
    if {$end <= $start} {
        Fail "the settling window ends at $end, not after its start $start"
    }
    set final ""
    foreach time $times value $values {
        if {$time <= $end} {
            set final $value
            set final_time $time
        }
    }
    if {$final eq "" || $final_time < $start} {
        Fail "no sample lies between $start and $end"
    }
    if {$final == 0} {
        Fail "the signal ends at zero, so it never started"
    }
    set last $start
    foreach time $times value $values {
        if {$time >= $start && $time <= $end && abs($value - $final) > $tolerance * abs($final)} {
            set last $time
        }
    }
    return [expr {$last - $start}]
}

proc model::write_params {path params} {
    variable names
    set lines [list "# dentil model coefficients, measured by the model bench"]
    foreach name $names {
        if {![dict exists $params $name]} {
            Fail "no value for $name"
        }
        lappend lines [format "%s %.9g" $name [Number $name [dict get $params $name]]]
    }
    spice::write_file $path "[join $lines \n]\n"
}

proc model::read_params {path} {
    variable names
    if {![file isfile $path]} {
        Fail "$path: no such file"
    }
    set text [spice::read_file $path]
    set params {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[llength [set fields [regexp -all -inline {\S+} $line]]] != 2} {
            Fail "$path:$number: expected a name and a value, got \"$line\""
        }
        lassign $fields name value
        if {$name ni $names} {
            Fail "$path:$number: unknown coefficient \"$name\""
        }
        if {[dict exists $params $name]} {
            Fail "$path:$number: $name is given twice"
        }
        dict set params $name [Number "$name in $path" $value]
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            Fail "$path: no value for $name"
        }
    }
    return $params
}

# the model's sweep prints "TEMP SINK0 .. SINK7" a line, in the order asked
proc model::read_sweep {text temps} {
    set rows {}
    foreach line [split [string trim $text] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            Fail "the model's sweep printed \"$line\", not a temperature and eight sinks"
        }
        set row {}
        foreach field $fields {
            lappend row [Number "the model's output" $field]
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $temps]} {
        Fail "the model's sweep printed [llength $rows] lines for [llength $temps] temperatures"
    }
    set sweep {}
    foreach row $rows temp $temps {
        if {abs([lindex $row 0] - $temp) > 1e-6} {
            Fail "the model's sweep printed [lindex $row 0] C where $temp C was asked"
        }
        dict set sweep $temp [lrange $row 1 end]
    }
    return $sweep
}

# largest |model - transistors| in percent of the transistors, over every
# temperature and sink
proc model::error_pct {model transistors} {
    if {[dict size $transistors] == 0} {
        Fail "no transistor results to compare"
    }
    set worst 0.0
    dict for {temp measured} $transistors {
        if {![dict exists $model $temp]} {
            Fail "the model has no result at $temp C"
        }
        set predicted [dict get $model $temp]
        if {[llength $measured] != 8 || [llength $predicted] != 8} {
            Fail "at $temp C the sinks number [llength $measured] and [llength $predicted], not eight"
        }
        foreach value $predicted reference $measured {
            set reference [Positive "transistor sink at $temp C" $reference]
            set error [expr {100.0 * abs([Number "model sink at $temp C" $value] - $reference) / $reference}]
            set worst [expr {max($worst, $error)}]
        }
    }
    return $worst
}

proc model::Samples {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        Fail "needs equal lists of two or more times and values"
    }
    set previous -Inf
    foreach time $times value $values {
        set time [Number time $time]
        Number value $value
        if {$time < $previous} {
            Fail "times go backwards at $time"
        }
        set previous $time
    }
}

# linear interpolation at TIME, which must lie within the samples
proc model::value_at {times values time} {
    Samples $times $values
    set time [Number time $time]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        Fail "time $time is outside the samples"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    if {$index == [llength $times] - 1 || $time == $t0} {
        return [expr {double($v0)}]
    }
    set t1 [lindex $times $index+1]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# time average from START to END by the trapezoid rule
proc model::window_average {times values start end} {
    Samples $times $values
    set start [Number start $start]
    set end [Number end $end]
    if {$end <= $start} {
        Fail "the window ends at $end, not after its start $start"
    }
    set points [list [list $start [value_at $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $end} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $end [value_at $times $values $end]]
    set area 0.0
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] t0 v0
        lassign [lindex $points $index] t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($end - $start)}]
}

# the model with PARAMS in Icarus at CODE and VDD, sinks at each of TEMPS
proc model::run_icarus {root directory params code vdd temps} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            Fail "$tool is not installed"
        }
    }
    set flags {}
    dict for {name value} $params {
        lappend flags [format "-Pmodel_sweep.%s=%.9g" $name [Number $name $value]]
    }
    lappend flags -Pmodel_sweep.CODE=$code -Pmodel_sweep.VDD=[Number supply $vdd]
    set temps_path [file join $directory temps.txt]
    set lines [lmap temp $temps {Number temperature $temp}]
    spice::write_file $temps_path "[join $lines \n]\n"
    set binary [file join $directory model_sweep.vvp]
    file delete -force $binary
    if {[catch {exec iverilog -g2012 -I [file join $root model] -o $binary {*}$flags \
            [file join $root model dentil.sv] [file join $root benches model_sweep.sv] 2>@1} output]} {
        Fail "iverilog failed: $output"
    }
    if {[catch {exec vvp -n $binary +temps=$temps_path 2>@1} output]} {
        Fail "the model's sweep failed: $output"
    }
    return [read_sweep $output $temps]
}
