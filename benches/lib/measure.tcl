package require Tcl 8.6
package provide dentil::measure 1.0

namespace eval measure {}

proc measure::Fail {message} {
    return -code error -errorcode {MEASURE} "measure: $message"
}

# input checks
proc measure::Number {name value} {
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]
            || !(abs($number) < Inf)} {
        Fail "$name is \"$value\", not a finite number"
    }
    return $number
}

proc measure::Numbers {name values} {
    if {[catch {llength $values} count]} {
        Fail "$name is not a list"
    }
    if {$count == 0} {
        Fail "$name is empty"
    }
    set numbers {}
    foreach value $values {
        lappend numbers [Number "a value in $name" $value]
    }
    return $numbers
}

proc measure::Nonzero {name value} {
    set number [Number $name $value]
    if {$number == 0.0} {
        Fail "$name is zero"
    }
    return $number
}

proc measure::SameLength {names args} {
    set counts [lmap list $args {llength $list}]
    if {[llength [lsort -unique $counts]] != 1} {
        Fail "[join $names { and }] differ in length ([join $counts { and }])"
    }
}

# wrdata files
# Tokens are matched before conversion because Tcl would also take hex, Inf
# and NaN as doubles, and scan is used because expr reads a leading zero as
# octal.
proc measure::read_columns {path ncols} {
    if {![string is integer -strict $ncols] || $ncols < 1} {
        Fail "column count \"$ncols\" is not a positive integer"
    }
    if {![file isfile $path]} {
        Fail "$path: no such file"
    }
    if {[catch {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        Fail "$path: cannot read: $message"
    }

    set decimal {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    set rows {}
    set line 0
    foreach text [split $text "\n"] {
        incr line
        if {[string trim $text] eq ""} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $text]
        if {[llength $tokens] != $ncols} {
            Fail "$path line $line: [llength $tokens] columns, expected $ncols"
        }
        set row {}
        foreach token $tokens {
            if {[regexp -nocase {^[+-]?(nan|inf|infinity)$} $token]} {
                Fail "$path line $line: \"$token\" is not finite"
            }
            if {![regexp $decimal $token] || [scan $token %f value] != 1} {
                Fail "$path line $line: \"[string range $token 0 39]\" is not a number"
            }
            if {!(abs($value) < Inf)} {
                Fail "$path line $line: \"$token\" overflows a double"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        Fail "$path: no data"
    }
    return $rows
}

proc measure::column {rows index} {
    if {![string is integer -strict $index] || $index < 0} {
        Fail "column index \"$index\" is not a non-negative integer"
    }
    if {[llength $rows] == 0} {
        Fail "no rows"
    }
    set values {}
    foreach row $rows {
        if {$index >= [llength $row]} {
            Fail "column $index is past the end of a row of [llength $row]"
        }
        lappend values [lindex $row $index]
    }
    return $values
}

# sweeps and waveforms
proc measure::interpolate {xs ys x} {
    set xs [Numbers xs $xs]
    set ys [Numbers ys $ys]
    set x [Number x $x]
    SameLength {xs ys} $xs $ys
    if {[llength $xs] < 2} {
        Fail "interpolation needs two points or more"
    }

    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$first == $last} {
        Fail "xs has no range"
    }
    set sign [expr {$last > $first ? 1.0 : -1.0}]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$sign * ($b - $a) < 0} {
            Fail "xs is not monotonic ($a then $b)"
        }
    }
    if {$sign * ($x - $first) < 0 || $sign * ($x - $last) > 0} {
        Fail "x = $x lies outside $first to $last"
    }

    for {set i 1} {$i < [llength $xs]} {incr i} {
        set b [lindex $xs $i]
        if {$sign * ($x - $b) <= 0} {
            break
        }
    }
    set a [lindex $xs $i-1]
    set ya [lindex $ys $i-1]
    set yb [lindex $ys $i]
    if {$b == $a} {
        return $ya
    }
    return [expr {$ya + ($yb - $ya) * ($x - $a) / ($b - $a)}]
}

# figures in percent
proc measure::pp_pct {values reference} {
    set values [Numbers values $values]
    set reference [Nonzero reference $reference]
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {100.0 * $span / abs($reference)}]
}

proc measure::worst_error_pct {values target} {
    set values [Numbers values $values]
    set target [Nonzero target $target]
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value - $target))}]
    }
    return [expr {100.0 * $worst / abs($target)}]
}

# The mean is taken as a magnitude so that sink currents, which ngspice
# reports as negative, give a positive spread.
proc measure::spread_pct {values} {
    set values [Numbers values $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0.0} {
        Fail "values have a zero mean"
    }
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {100.0 * $span / abs($mean)}]
}

proc measure::differ_pct {a b} {
    set a [Number a $a]
    set b [Nonzero b $b]
    return [expr {100.0 * abs($a - $b) / abs($b)}]
}

proc measure::peak_magnitude {re im} {
    set re [Numbers re $re]
    set im [Numbers im $im]
    SameLength {re im} $re $im
    set peak 0.0
    foreach x $re y $im {
        set peak [expr {max($peak, hypot($x, $y))}]
    }
    return $peak
}

# settling
proc measure::settle_time {times values band_pct args} {
    if {[llength $args] > 1} {
        return -code error "wrong # args: should be\
            \"measure::settle_time times values band_pct ?final?\""
    }
    set times [Numbers times $times]
    set values [Numbers values $values]
    SameLength {times values} $times $values
    set band_pct [Number band_pct $band_pct]
    if {!($band_pct > 0)} {
        Fail "band_pct is $band_pct, not positive"
    }
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$b < $a} {
            Fail "times go backwards ($a then $b)"
        }
    }
    if {[llength $args] == 1} {
        set final [Nonzero final [lindex $args 0]]
    } else {
        set final [Nonzero "final value" [lindex $values end]]
    }

    set band [expr {abs($final) * $band_pct / 100.0}]
    set outside -1
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $band} {
            set outside $i
            break
        }
    }
    if {$outside < 0} {
        return [lindex $times 0]
    }
    if {$outside == [llength $values] - 1} {
        Fail "signal is still outside the $band_pct% band at the last time"
    }

    # crossing of the edge that the signal leaves from
    set ta [lindex $times $outside]
    set tb [lindex $times $outside+1]
    set va [lindex $values $outside]
    set vb [lindex $values $outside+1]
    if {$va > $final} {
        set edge [expr {$final + $band}]
    } else {
        set edge [expr {$final - $band}]
    }
    return [expr {$ta + ($tb - $ta) * ($edge - $va) / ($vb - $va)}]
}

proc measure::settle_time_worst {times signals band_pct} {
    if {[catch {llength $signals} count] || $count == 0} {
        Fail "no signals"
    }
    set worst {}
    foreach values $signals {
        set time [settle_time $times $values $band_pct]
        if {$worst eq "" || $time > $worst} {
            set worst $time
        }
    }
    return $worst
}

# loop gain from a Tian probe: a series source between the two sides of the
# break (voltage run: V = 1) and a shunt source into the far side (current
# run: I = 1); node is the far-side voltage and current the series source's
# current, each a complex number {re im}. With D = node1 current2 - node2
# current1, the return ratio is (current2 + D) / (current2 + D + 1), positive
# for positive feedback.
proc measure::Complex {name value} {
    if {[catch {llength $value} count] || $count != 2} {
        Fail "$name is \"$value\", not a pair {re im}"
    }
    return [list [Number "$name re" [lindex $value 0]] [Number "$name im" [lindex $value 1]]]
}

proc measure::tian {node1 current1 node2 current2} {
    lassign [Complex node1 $node1] a1r a1i
    lassign [Complex current1 $current1] b1r b1i
    lassign [Complex node2 $node2] a2r a2i
    lassign [Complex current2 $current2] b2r b2i

    set dr [expr {($a1r * $b2r - $a1i * $b2i) - ($a2r * $b1r - $a2i * $b1i)}]
    set di [expr {($a1r * $b2i + $a1i * $b2r) - ($a2r * $b1i + $a2i * $b1r)}]
    set nr [expr {$b2r + $dr}]
    set ni [expr {$b2i + $di}]
    set mr [expr {$nr + 1.0}]
    set mi $ni
    set scale [expr {$mr * $mr + $mi * $mi}]
    if {$scale == 0.0} {
        Fail "the probe runs give a singular loop (denominator zero)"
    }
    return [list [expr {($nr * $mr + $ni * $mi) / $scale}] [expr {($ni * $mr - $nr * $mi) / $scale}]]
}
