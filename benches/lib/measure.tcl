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

# Tian probe
# Run 1 drives the series source (V = 1), run 2 the shunt source into the far
# side (I = 1). node is the far-side voltage and current the series source's
# current, each {re im}. The return ratio is positive for positive feedback.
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
