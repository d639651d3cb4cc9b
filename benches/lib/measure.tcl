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

# spectra
# ROWS hold a frequency and then values; the row at exactly FREQUENCY (within
# 1 ppm, as a decade sweep computes its points) is returned.
proc measure::at_frequency {rows frequency} {
    set frequency [Nonzero frequency $frequency]
    set found {}
    foreach row $rows {
        set here [Number "a frequency" [lindex $row 0]]
        if {abs($here - $frequency) <= 1e-6 * abs($frequency)} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        Fail "[llength $found] points at $frequency Hz, expected one"
    }
    return [lindex $found 0]
}

# The part common to COUNT alike outputs, from the noise of their sum and of
# one of them (densities or rms values). With S the power of one and C the
# power that every pair shares, the sum carries COUNT S + COUNT (COUNT - 1) C.
proc measure::common_part {sum single count} {
    set sum [Number sum $sum]
    set single [Number single $single]
    if {![string is integer -strict $count] || $count < 2} {
        Fail "count \"$count\" is not an integer of 2 or more"
    }
    if {$sum < 0 || $single < 0} {
        Fail "noise of $sum and $single is negative"
    }
    set power [expr {($sum * $sum - $count * $single * $single) / ($count * ($count - 1.0))}]
    if {$power < 0} {
        Fail "the sum ($sum) is less than $count uncorrelated outputs of $single carry"
    }
    return [expr {sqrt($power)}]
}

# Supply rejection in dB: the relative supply change over the relative
# current change, 20 log10((dV / V) / (dI / I)), for 1 V of ripple that
# moves CURRENT by RESPONSE {re im}. Positive while the current moves less.
proc measure::rejection_db {response current supply} {
    lassign [Complex response $response] re im
    set current [Nonzero current $current]
    set supply [Nonzero supply $supply]
    set moved [expr {hypot($re, $im)}]
    if {$moved == 0.0} {
        Fail "the ripple does not move the current"
    }
    return [expr {20.0 * log10(abs($current) / (abs($supply) * $moved))}]
}

# Output resistance in ohm and capacitance in F of a pin from its admittance
# {re im} at FREQUENCY; a pin that gives current back is no sink and fails.
proc measure::output_rc {admittance frequency} {
    lassign [Complex admittance $admittance] conductance susceptance
    set frequency [Nonzero frequency $frequency]
    if {$frequency < 0} {
        Fail "frequency $frequency is negative"
    }
    if {$conductance <= 0} {
        Fail "output conductance $conductance S is not positive"
    }
    return [list [expr {1.0 / $conductance}] [expr {$susceptance / (2.0 * acos(-1) * $frequency)}]]
}

# Y at X by straight lines between the points of XS, which must rise or fall
# throughout; X outside XS fails.
proc measure::value_at {xs ys x} {
    set xs [Numbers xs $xs]
    set ys [Numbers ys $ys]
    set x [Number x $x]
    SameLength {xs ys} $xs $ys
    if {[llength $xs] < 2} {
        Fail "xs has fewer than two points"
    }
    set direction [expr {[lindex $xs 1] > [lindex $xs 0] ? 1 : -1}]
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set step [expr {[lindex $xs $index] - [lindex $xs $index-1]}]
        if {$step * $direction <= 0} {
            Fail "xs does not rise or fall throughout (point $index)"
        }
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs $index-1]
        set x1 [lindex $xs $index]
        if {($x - $x0) * ($x - $x1) <= 0} {
            set y0 [lindex $ys $index-1]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    Fail "$x lies outside [lindex $xs 0] to [lindex $xs end]"
}
