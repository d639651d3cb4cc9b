package require Tcl 8.6
package provide dentil::model 1.0
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval model {
    variable nominal_k 300.15
    variable names {
        I_UNTRIMMED TEMP_EXPONENT TEMP_CURVATURE SUPPLY_SLOPE SUPPLY_KICK T_KICK I_OFF I_STANDBY
        VDD_OFF VDD_ON T_SUPPLY_1V62 T_SUPPLY_1V80 T_SUPPLY_1V98 T_ENABLE_1V62 T_ENABLE_1V80
        T_ENABLE_1V98 T_WAKE_1V62 T_WAKE_1V80 T_WAKE_1V98 T_TRIM
    }
    variable corners {tt tt_1v80_27C ss ss_1v62_0C ff ff_1v98_85C}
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

# the model's driver in Icarus with PARAMS, built in DIRECTORY
proc model::Compile {root directory params} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            Fail "$tool is not installed"
        }
    }
    set flags {}
    dict for {name value} $params {
        lappend flags [format "-Pmodel_sweep.%s=%.9g" $name [Number $name $value]]
    }
    set binary [file join $directory model_sweep.vvp]
    file delete -force $binary
    if {[catch {exec iverilog -g2012 -grelative-include -o $binary {*}$flags \
            [file join $root model dentil.sv] [file join $root benches model_sweep.sv] 2>@1} output]} {
        Fail "iverilog failed: $output"
    }
    return $binary
}

# the model with PARAMS in Icarus at CODE and VDD, sinks at each of TEMPS
proc model::run_icarus {root directory params code vdd temps} {
    dict set params CODE $code
    dict set params VDD [Number supply $vdd]
    set temps_path [file join $directory temps.txt]
    set lines [lmap temp $temps {Number temperature $temp}]
    spice::write_file $temps_path "[join $lines \n]\n"
    set binary [Compile $root $directory $params]
    if {[catch {exec vvp -n $binary +temps=$temps_path 2>@1} output]} {
        Fail "the model's sweep failed: $output"
    }
    return [read_sweep $output $temps]
}

# time of the first crossing of LEVEL after START, falling or rising, by
# linear interpolation between samples
proc model::crossing {times values level direction start} {
    Samples $times $values
    set level [Number level $level]
    set start [Number start $start]
    if {$direction ni {falling rising}} {
        Fail "direction \"$direction\" is neither falling nor rising"
    }
    set sign [expr {$direction eq "falling" ? -1 : 1}]
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$previous_time ne "" && $sign * ($previous_value - $level) < 0 && $sign * ($value - $level) >= 0} {
            return [expr {$previous_time + ($time - $previous_time) * ($level - $previous_value) / double($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    Fail "the signal never crosses $level $direction after $start"
}

# mean delay of a step that starts at CHANGE: the area between the signal and
# its final value, over the step; tau for a first-order approach
proc model::step_delay {times values before change end} {
    Samples $times $values
    set before [Number before $before]
    set change [Number change $change]
    set end [Number end $end]
    if {!($before < $change && $change < $end)} {
        Fail "the step needs before < change < end, not $before, $change, $end"
    }
    set initial [window_average $times $values $before $change]
    set final [window_average $times $values [expr {$end - 0.2 * ($end - $change)}] $end]
    set step [expr {$final - $initial}]
    if {abs($step) <= 0.01 * abs($final)} {
        Fail "the signal moves from $initial to $final, too little for a step"
    }
    set average [window_average $times $values $change $end]
    return [expr {($final - $average) * ($end - $change) / $step}]
}

# first-order low pass of a piecewise-linear input, exact between samples
proc model::lowpass {times inputs tau} {
    Samples $times $inputs
    set tau [Positive "time constant" $tau]
    set output {}
    set previous_time [lindex $times 0]
    set previous_input [lindex $inputs 0]
    set state $previous_input
    foreach time $times input $inputs {
        set step [expr {$time - $previous_time}]
        if {$step > 0} {
            set slope [expr {($input - $previous_input) / $step}]
            set state [expr {$input - $slope * $tau + ($state - $previous_input + $slope * $tau) * exp(-$step / $tau)}]
        }
        lappend output $state
        set previous_time $time
        set previous_input $input
    }
    return $output
}

# DEVIATION = KICK (VDD - VDD low-passed by TAU), by least squares: a grid of
# 40 time constants a decade from 10 ns to 100 us, then a golden-section search
# between the best point's neighbours; returns {KICK TAU}
proc model::supply_kick {times supplies deviations} {
    Samples $times $supplies
    Samples $times $deviations
    set best ""
    for {set step 0} {$step <= 160} {incr step} {
        set fit [KickFit $times $supplies $deviations [expr {1e-8 * pow(10, $step / 40.0)}]]
        if {$best eq "" || [lindex $fit 0] < [lindex $best 0]} {
            set best $fit
            set best_step $step
        }
    }
    if {$best_step == 0 || $best_step == 160} {
        Fail "the kick's time constant lies at the end of the grid, [lindex $best 2] s"
    }
    set golden [expr {(sqrt(5) - 1) / 2}]
    set low [expr {($best_step - 1) / 40.0 - 8}]
    set high [expr {($best_step + 1) / 40.0 - 8}]
    for {set round 0} {$round < 40} {incr round} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        set left_fit [KickFit $times $supplies $deviations [expr {pow(10, $left)}]]
        set right_fit [KickFit $times $supplies $deviations [expr {pow(10, $right)}]]
        if {[lindex $left_fit 0] < [lindex $right_fit 0]} {
            set high $right
        } else {
            set low $left
        }
    }
    set fit [KickFit $times $supplies $deviations [expr {pow(10, ($low + $high) / 2)}]]
    if {[lindex $fit 0] < [lindex $best 0]} {
        set best $fit
    }
    return [lrange $best 1 2]
}

# residual, kick and time constant of the least-squares kick at TAU
proc model::KickFit {times supplies deviations tau} {
    set fast [lmap supply $supplies slow [lowpass $times $supplies $tau] {expr {$supply - $slow}}]
    set cross 0.0
    set square 0.0
    foreach value $fast deviation $deviations {
        set cross [expr {$cross + $value * $deviation}]
        set square [expr {$square + $value * $value}]
    }
    if {$square <= 0} {
        Fail "the supply does not move, so no kick can be fitted"
    }
    set kick [expr {$cross / $square}]
    set residual 0.0
    foreach value $fast deviation $deviations {
        set residual [expr {$residual + ($deviation - $kick * $value) ** 2}]
    }
    return [list $residual $kick $tau]
}

# largest |MODEL - TRANSISTORS| in percent of TRANSISTORS over the samples from
# START to END outside the windows of SKIP (a list of {from to}); the model is a
# step waveform held from each of its samples
proc model::worst_deviation_pct {times transistors model_times model_values start end skip} {
    Samples $times $transistors
    Samples $model_times $model_values
    set start [Number start $start]
    set end [Number end $end]
    foreach window $skip {
        if {[llength $window] != 2} {
            Fail "a skipped window is \"$window\", not a start and an end"
        }
    }
    set worst ""
    foreach time $times value $transistors {
        if {$time < $start || $time > $end} {
            continue
        }
        set skipped 0
        foreach window $skip {
            lassign $window from to
            if {$time >= $from && $time <= $to} {
                set skipped 1
            }
        }
        if {$skipped} {
            continue
        }
        set reference [Positive "transistor current at $time s" $value]
        set error [expr {100.0 * abs([held_at $model_times $model_values $time] - $reference) / $reference}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        Fail "no transistor sample lies between $start and $end outside the skipped windows"
    }
    return $worst
}

# value of a step waveform at TIME: that of the last sample at or before it
proc model::held_at {times values time} {
    set time [Number time $time]
    if {$time < [lindex $times 0]} {
        Fail "time $time is before the first sample"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    return [lindex $values $index]
}

# largest |model - transistors| / transistors in percent over PAIRS, each a
# list of a name, the model's value and the transistors'
proc model::worst_relative_pct {pairs} {
    if {[llength $pairs] == 0} {
        Fail "no times to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 3} {
            Fail "a comparison is \"$pair\", not a name and two values"
        }
        lassign $pair name model transistors
        set transistors [Positive "transistors' $name" $transistors]
        set error [expr {100.0 * abs([Number "model's $name" $model] - $transistors) / $transistors}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# the model's waveform prints "TIME_NS SINK0 .. SINK7" whenever a sink moves;
# returns the times in seconds and the eight sinks as step waveforms, each
# change carried as two samples at its time
proc model::read_wave {text} {
    set times {}
    for {set sink 0} {$sink < 8} {incr sink} {
        set sinks($sink) {}
    }
    foreach line [split [string trim $text] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            Fail "the model's waveform printed \"$line\", not a time and eight sinks"
        }
        set time [expr {[Number "the model's time" [lindex $fields 0]] * 1e-9}]
        set first [expr {[llength $times] == 0}]
        if {!$first && $time < [lindex $times end]} {
            Fail "the model's waveform goes back in time at \"$line\""
        }
        if {!$first} {
            lappend times $time
        }
        lappend times $time
        for {set sink 0} {$sink < 8} {incr sink} {
            set value [Number "the model's SINK$sink" [lindex $fields $sink+1]]
            if {!$first} {
                lappend sinks($sink) [lindex $sinks($sink) end]
            }
            lappend sinks($sink) $value
        }
    }
    if {[llength $times] < 2} {
        Fail "the model's waveform holds [llength $times] samples"
    }
    return [list $times [lmap sink {0 1 2 3 4 5 6 7} {set sinks($sink)}]]
}

# stimulus lines "TIME_NS VDD TEMP EN STBY CODE" for the model's waveform: VDD
# a piecewise-linear list of times and volts sampled every STEP seconds, and
# EN, STBY and CODE lists of times and values that hold from their time
proc model::stimulus {temp supply enable standby code step} {
    set step [Positive step $step]
    set events {}
    foreach {name points} [list enable $enable standby $standby code $code] {
        if {[llength $points] % 2 || [llength $points] == 0} {
            Fail "$name needs pairs of a time and a value, not \"$points\""
        }
        foreach {time value} $points {
            if {![string is integer -strict $value] || $value < 0} {
                Fail "$name is \"$value\" at $time s, not a level"
            }
            lappend events [Number "$name time" $time]
        }
    }
    if {[llength $supply] % 2 || [llength $supply] < 4} {
        Fail "the supply needs two or more pairs of a time and a value, not \"$supply\""
    }
    foreach {time value} $supply {
        Number "supply time" $time
        Number supply $value
    }
    foreach {t0 v0} [lrange $supply 0 end-2] {t1 v1} [lrange $supply 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$t1 < $t0} {
            Fail "the supply's times go backwards at $t1 s"
        }
        if {$v1 != $v0} {
            for {set time $t0} {$time < $t1} {set time [expr {$time + $step}]} {
                lappend events $time
            }
        }
        lappend events $t0 $t1
    }
    set lines {}
    set previous ""
    foreach time [lsort -real -unique $events] {
        set nanoseconds [format %.3f [expr {$time * 1e9}]]
        if {$nanoseconds eq $previous} {
            continue
        }
        set previous $nanoseconds
        lappend lines [format "%s %.6f %s %d %d %d" $nanoseconds [Supply $supply $time] $temp \
            [Held $enable $time] [Held $standby $time] [Held $code $time]]
    }
    return $lines
}

proc model::Supply {points time} {
    if {$time <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 ne "" && $time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

proc model::Held {points time} {
    set value [lindex $points 1]
    foreach {at level} $points {
        if {$at <= $time} {
            set value $level
        }
    }
    return $value
}

# the model with PARAMS in Icarus through the lines of a stimulus
proc model::run_wave {root directory params name lines} {
    set path [file join $directory $name.stimulus]
    spice::write_file $path "[join $lines \n]\n"
    set binary [Compile $root $directory $params]
    if {[catch {exec vvp -n $binary +stimulus=$path 2>@1} output]} {
        Fail "the model's waveform failed: $output"
    }
    spice::write_file [file join $directory $name.wave] $output
    return [read_wave $output]
}

# the corners file: each corner's set as `define lines
proc model::corners_text {sets} {
    variable names
    variable corners
    set lines [list \
        "// generated by model/make_corners.tcl (make model-params); do not edit" \
        "// each set is the model.params of signoff sim signoff/dentil.toml model --corner CORNER --samples 0"]
    foreach {prefix corner} $corners {
        if {![dict exists $sets $prefix]} {
            Fail "no coefficient set for $prefix"
        }
        lappend lines "" "// $corner"
        set params [dict get $sets $prefix]
        foreach name $names {
            if {![dict exists $params $name]} {
                Fail "the $prefix set has no value for $name"
            }
            lappend lines [format "`define DENTIL_%s_%s %.9g" [string toupper $prefix] $name \
                [Number $name [dict get $params $name]]]
        }
    }
    return "[join $lines \n]\n"
}

# the sets of a corners file, as a dict of corner and coefficients
proc model::read_corners {text} {
    variable names
    variable corners
    set sets {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq "" || [string match "//*" [string trim $line]]} {
            continue
        }
        if {![regexp {^`define DENTIL_([A-Z]+)_([A-Z0-9_]+) (\S+)$} $line -> prefix name value]} {
            Fail "the corners file holds \"$line\""
        }
        set prefix [string tolower $prefix]
        if {$prefix ni [dict keys $corners] || $name ni $names} {
            Fail "the corners file names an unknown coefficient in \"$line\""
        }
        if {[dict exists $sets $prefix $name]} {
            Fail "the corners file gives $prefix $name twice"
        }
        dict set sets $prefix $name [Number $name $value]
    }
    foreach prefix [dict keys $corners] {
        foreach name $names {
            if {![dict exists $sets $prefix $name]} {
                Fail "the corners file has no $prefix $name"
            }
        }
    }
    return $sets
}
