package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases measure]
source [file join $root benches lib measure.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# Expected results are {value tolerance}, and every number in the actual
# result must lie within the absolute tolerance of the value.
proc near {expected actual} {
    lassign $expected value tolerance
    if {[llength $actual] == 0} {
        return 0
    }
    foreach number $actual {
        if {![string is double -strict $number]
                || !(abs($number - $value) <= $tolerance)} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch near near

proc negate {values} {
    return [lmap value $values {expr {-$value}}]
}

# read_columns
test measure-read-1 {transient file with two vectors} -body {
    set rows [measure::read_columns [case tran.txt] 4]
    list [llength $rows] [lindex $rows end 1] \
        [lmap value [lindex $rows 1] wanted {1e-6 0.5 1e-6 -1.01e-6} {expr {$value == $wanted}}]
} -result {4 1.8 {1 1 1 1}}

test measure-read-2 {ac file with re and im columns} -body {
    set rows [measure::read_columns [case ac.txt] 6]
    list [llength $rows] [measure::column $rows 0] [measure::column $rows 2]
} -result {3 {1000.0 10000.0 100000.0} {-0.8 -1.6 -0.4}}

test measure-read-3 {values are doubles, not octal} -setup {
    set channel [file tempfile path]
    puts $channel " 010  08 "
    puts $channel ""
    puts $channel " 1.5e+01  -.25 "
    close $channel
} -body {
    measure::read_columns $path 2
} -cleanup {
    file delete $path
} -result {{10.0 8.0} {15.0 -0.25}}

foreach {name ncols pattern} {
    empty.txt 4 {*empty.txt: no data}
    short_row.txt 4 {*short_row.txt line 2: 3 columns, expected 4}
    tran.txt 2 {*tran.txt line 1: 4 columns, expected 2}
    nan.txt 4 {*nan.txt line 2: "nan" is not finite}
    inf.txt 4 {*inf.txt line 2: "-inf" is not finite}
    header.txt 4 {*header.txt line 1: "time" is not a number}
    hexadecimal.txt 4 {*hexadecimal.txt line 2: "0x1" is not a number}
    text.txt 5 {*text.txt line 1: "Error:" is not a number}
    missing.txt 4 {*missing.txt: no such file}
    tran.txt 0 {*column count "0" is not a positive integer}
    tran.txt four {*column count "four" is not a positive integer}
} {
    test measure-read-$name-$ncols "[file rootname $name] with $ncols columns fails" -body {
        measure::read_columns [case $name] $ncols
    } -returnCodes error -match glob -result "measure: $pattern"
}

# column
test measure-column-1 {one column of every row} -body {
    measure::column {{1 2 3} {4 5 6}} 1
} -result {2 5}

foreach {label rows index} {
    past {{1 2 3} {4 5}} 2
    negative {{1 2}} -1
    end {{1 2}} end
    none {} 0
} {
    test measure-column-$label "column $index of $rows fails" -body {
        measure::column $rows $index
    } -returnCodes error -match glob -result "measure: *"
}

# pp_pct
# A parabola over 0 to 85 C with its vertex at 40 C, referred to its 27 C
# value, which lies between the extremes.
set temperatures {}
set parabola {}
for {set temperature 0} {$temperature <= 85} {incr temperature 5} {
    lappend temperatures $temperature
    lappend parabola [expr {1.0 + 1e-5 * ($temperature - 40) ** 2}]
}
set reference [expr {1.0 + 1e-5 * 13 ** 2}]
set expected [expr {100.0 * 1e-5 * 45 ** 2 / $reference}]

test measure-pp-1 {parabola, reference in the middle} -body {
    measure::pp_pct $parabola $reference
} -match near -result [list 2.021583 1e-6]

test measure-pp-2 {parabola in reverse order} -body {
    measure::pp_pct [lreverse $parabola] $reference
} -match near -result [list $expected 1e-12]

test measure-pp-3 {negative currents and reference} -body {
    list [measure::pp_pct [negate $parabola] [expr {-$reference}]] \
        [measure::pp_pct $parabola [expr {-$reference}]]
} -match near -result [list $expected 1e-12]

test measure-pp-4 {both signs are positive} -body {
    set minus [measure::pp_pct [negate $parabola] [expr {-$reference}]]
    set plus [measure::pp_pct $parabola [expr {-$reference}]]
    expr {$minus == $plus && $plus > 0}
} -result 1

foreach {label values reference} {
    empty {} 1.0
    zero {1 2} 0
    nan {1 nan} 1.0
    text {1 2} one
} {
    test measure-pp-$label "pp_pct fails: $label" -body {
        measure::pp_pct $values $reference
    } -returnCodes error -match glob -result "measure: *"
}

# worst_error_pct
foreach {label values target expected} {
    low-first {0.97 1.02 1.01} 1.0 3.0
    low-last {1.01 1.02 0.97} 1.0 3.0
    high-first {1.03 0.98} 1.0 3.0
    high-last {0.98 1.03} 1.0 3.0
    negative {-0.97 -1.02} -1.0 3.0
    half {0.52 0.49} 0.5 4.0
} {
    test measure-worst-$label "worst error of $values from $target" -body {
        measure::worst_error_pct $values $target
    } -match near -result [list $expected 1e-9]
}

foreach {label values target} {
    empty {} 1.0
    zero {1 2} 0.0
    text {1 abc} 1.0
    inf {1 Inf} 1.0
} {
    test measure-worst-fail-$label "worst_error_pct fails: $label" -body {
        measure::worst_error_pct $values $target
    } -returnCodes error -match glob -result "measure: *"
}

# differ_pct
foreach {a b expected} {
    1.0 0.5 100.0
    0.5 1.0 50.0
    1.02 1.0 2.0
    0.98 1.0 2.0
    -1.02 -1.0 2.0
} {
    test measure-differ-$a-$b "$a against $b" -body {
        measure::differ_pct $a $b
    } -match near -result [list $expected 1e-9]
}

foreach {label a b} {
    zero 1.0 0
    text 1.0 x
    nan nan 1.0
} {
    test measure-differ-fail-$label "differ_pct fails: $label" -body {
        measure::differ_pct $a $b
    } -returnCodes error -match glob -result "measure: *"
}

# peak_magnitude
test measure-peak-1 {peak of known phasors} -body {
    measure::peak_magnitude {0.6 1.2 -0.3} {-0.8 -1.6 -0.4}
} -match near -result {2.0 1e-12}

test measure-peak-2 {peak first} -body {
    measure::peak_magnitude {1.2 0.6 -0.3} {-1.6 -0.8 -0.4}
} -match near -result {2.0 1e-12}

test measure-peak-3 {peak from the imaginary part and with negative parts} -body {
    list [measure::peak_magnitude {-3 0} {-4 6}] [measure::peak_magnitude {0 -3} {6 -4}]
} -result {6.0 6.0}

test measure-peak-4 {peak from an ac file} -body {
    set rows [measure::read_columns [case ac.txt] 6]
    list [measure::peak_magnitude [measure::column $rows 1] [measure::column $rows 2]] \
        [measure::peak_magnitude [measure::column $rows 4] [measure::column $rows 5]]
} -result {2.0 1.0}

foreach {label re im} {
    lengths {1 2} {1}
    empty {} {}
    text {1 2} {1 j}
} {
    test measure-peak-fail-$label "peak_magnitude fails: $label" -body {
        measure::peak_magnitude $re $im
    } -returnCodes error -match glob -result "measure: *"
}

# tian: probe readings made from a known loop, left side -yL v_a + k v_b,
# right side yR v_b, return ratio k / (yL + yR)
proc cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set s [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $s}] [expr {($ai * $br - $ar * $bi) / $s}]
}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc cneg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}
proc probe_readings {yL yR k} {
    set denominator [cadd [cadd $yR $yL] [cneg $k]]
    set node1 [cdiv [cneg $yL] $denominator]
    set current1 [cmul $yR $node1]
    set node2 [cdiv {1.0 0.0} $denominator]
    set current2 [cmul [cadd $k [cneg $yL]] $node2]
    list $node1 $current1 $node2 $current2
}
proc near_pair {expected actual} {
    expr {abs([lindex $expected 0] - [lindex $actual 0]) < 1e-9
          && abs([lindex $expected 1] - [lindex $actual 1]) < 1e-9}
}
tcltest::customMatch pair near_pair

test measure-tian-1 {positive feedback below one} -body {
    measure::tian {*}[probe_readings {2e-6 0} {3e-6 0} {2.5e-6 0}]
} -match pair -result {0.5 0.0}

test measure-tian-2 {negative feedback keeps its sign} -body {
    measure::tian {*}[probe_readings {2e-6 0} {3e-6 0} {-5e-6 0}]
} -match pair -result {-1.0 0.0}

test measure-tian-3 {complex load} -body {
    # k / (yL + yR) = 4e-6 / (5e-6 + 5e-6 j) = 0.4 - 0.4 j
    measure::tian {*}[probe_readings {2e-6 1e-6} {3e-6 4e-6} {4e-6 0}]
} -match pair -result {0.4 -0.4}

test measure-tian-4 {swapped runs give another answer} -body {
    lassign [probe_readings {2e-6 0} {3e-6 0} {2.5e-6 0}] node1 current1 node2 current2
    near_pair {0.5 0.0} [measure::tian $node2 $current2 $node1 $current1]
} -result 0

test measure-tian-5 {garbled reading} -body {
    measure::tian {1 0} {nan 0} {1 0} {0 0}
} -returnCodes error -match glob -result "measure: *"

test measure-tian-6 {reading that is not a pair} -body {
    measure::tian {1 0 0} {0 0} {1 0} {0 0}
} -returnCodes error -match glob -result "measure: *"

test measure-tian-7 {singular loop} -body {
    measure::tian {0 0} {0 0} {0 0} {-1 0}
} -returnCodes error -match glob -result "measure: *"

# at_frequency: a decade sweep computes its points, so they miss by rounding
set sweep {}
for {set point 0} {$point <= 60} {incr point} {
    set frequency [expr {1e3 * 10 ** ($point / 20.0)}]
    lappend sweep [list $frequency $point]
}

test measure-frequency-1 {the row at 100 kHz of a decade sweep} -body {
    lassign [measure::at_frequency $sweep 1e5] frequency point
    list [expr {abs($frequency - 1e5) < 1e-6}] $point
} -result {1 40}

test measure-frequency-2 {the first and the last row} -body {
    list [lindex [measure::at_frequency $sweep 1e3] 1] [lindex [measure::at_frequency $sweep 1e6] 1]
} -result {0 60}

test measure-frequency-3 {the same rows in reverse order} -body {
    lindex [measure::at_frequency [lreverse $sweep] 1e5] 1
} -result 40

foreach {label rows frequency} {
    between {{1000.0 1} {1258.9 2}} 1100
    twice {{1000.0 1} {1000.0 2}} 1000
    garbled {{1e3 1} {x 2}} 1000
    zero {{0 1} {1e3 2}} 0
    empty {} 1000
} {
    test measure-frequency-fail-$label "at_frequency fails: $label" -body {
        measure::at_frequency $rows $frequency
    } -returnCodes error -match glob -result "measure: *"
}

# common_part: each of eight carries 4 (shared) + 1 (own), in any unit squared
test measure-common-1 {shared power of 4 among eight} -body {
    measure::common_part [expr {sqrt(8 * 5 + 56 * 4)}] [expr {sqrt(5)}] 8
} -match near -result {2.0 1e-12}

test measure-common-2 {uncorrelated outputs share nothing} -body {
    measure::common_part [expr {sqrt(8) * 3e-12}] 3e-12 8
} -match near -result {0.0 1e-18}

test measure-common-3 {fully correlated outputs share all} -body {
    measure::common_part [expr {8 * 3e-12}] 3e-12 8
} -match near -result {3e-12 1e-24}

test measure-common-4 {two outputs} -body {
    measure::common_part [expr {sqrt(2 * 5 + 2 * 4)}] [expr {sqrt(5)}] 2
} -match near -result {2.0 1e-12}

test measure-common-5 {sum and single swapped fail} -body {
    measure::common_part [expr {sqrt(5)}] [expr {sqrt(8 * 5 + 56 * 4)}] 8
} -returnCodes error -match glob -result "measure: *less than*"

foreach {label sum single count} {
    negative -1.0 0.1 8
    one 2.0 1.0 1
    count 2.0 1.0 eight
    garbled 2.0 nan 8
} {
    test measure-common-fail-$label "common_part fails: $label" -body {
        measure::common_part $sum $single $count
    } -returnCodes error -match glob -result "measure: *"
}

# rejection_db: 1 V of ripple on 1.8 V moving 1 uA by 1/180 uA is 40 dB
test measure-rejection-1 {40 dB} -body {
    set moved [expr {1e-6 / 180}]
    measure::rejection_db [list [expr {0.6 * $moved}] [expr {-0.8 * $moved}]] 1e-6 1.8
} -match near -result {40.0 1e-9}

test measure-rejection-2 {twice the response is 6 dB less} -body {
    set moved [expr {2e-6 / 180}]
    measure::rejection_db [list 0 $moved] 1e-6 1.8
} -match near -result {33.9794 1e-4}

test measure-rejection-3 {a negative current or response gives the same} -body {
    set moved [expr {1e-6 / 180}]
    list [measure::rejection_db [list [expr {-$moved}] 0] -1e-6 1.8] \
        [measure::rejection_db [list 0 [expr {-$moved}]] 1e-6 1.8]
} -match near -result {40.0 1e-9}

test measure-rejection-4 {a current that moves more than the supply is negative} -body {
    measure::rejection_db {1e-5 0} 1e-6 1.0
} -match near -result {-20.0 1e-9}

foreach {label response current supply} {
    still {0 0} 1e-6 1.8
    zero {1e-9 0} 0 1.8
    supply {1e-9 0} 1e-6 0
    garbled {1e-9 x} 1e-6 1.8
    single {1e-9} 1e-6 1.8
} {
    test measure-rejection-fail-$label "rejection_db fails: $label" -body {
        measure::rejection_db $response $current $supply
    } -returnCodes error -match glob -result "measure: *"
}

# output_rc: 1 Gohm beside 40 fF at 1 kHz
test measure-output-1 {1 Gohm and 40 fF} -body {
    set susceptance [expr {2 * acos(-1) * 1e3 * 40e-15}]
    lassign [measure::output_rc [list 1e-9 $susceptance] 1e3] resistance capacitance
    list [expr {abs($resistance - 1e9) < 1}] [expr {abs($capacitance - 40e-15) < 1e-21}]
} -result {1 1}

test measure-output-2 {conductance and susceptance swapped give another answer} -body {
    set susceptance [expr {2 * acos(-1) * 1e3 * 40e-15}]
    lassign [measure::output_rc [list $susceptance 1e-9] 1e3] resistance capacitance
    expr {abs($resistance - 1e9) < 1e6 || abs($capacitance - 40e-15) < 1e-17}
} -result 0

test measure-output-3 {a tenfold frequency reads a tenth of the capacitance} -body {
    set susceptance [expr {2 * acos(-1) * 1e3 * 40e-15}]
    lindex [measure::output_rc [list 1e-9 $susceptance] 1e4] 1
} -match near -result {4e-15 1e-21}

foreach {label admittance frequency} {
    negative {-1e-9 1e-10} 1e3
    open {0 1e-10} 1e3
    zero {1e-9 1e-10} 0
    backwards {1e-9 1e-10} -1e3
    garbled {1e-9 inf} 1e3
} {
    test measure-output-fail-$label "output_rc fails: $label" -body {
        measure::output_rc $admittance $frequency
    } -returnCodes error -match glob -result "measure: *"
}

# value_at
test measure-value-1 {between two points} -body {
    measure::value_at {1.6 1.7 1.9 2.0} {10 20 40 50} 1.8
} -match near -result {30.0 1e-9}

test measure-value-2 {on a point and at both ends} -body {
    list [measure::value_at {1 2 3} {5 7 4} 2] [measure::value_at {1 2 3} {5 7 4} 1] [measure::value_at {1 2 3} {5 7 4} 3]
} -result {7.0 5.0 4.0}

test measure-value-3 {falling xs give the same line} -body {
    measure::value_at {2.0 1.9 1.7 1.6} {50 40 20 10} 1.8
} -match near -result {30.0 1e-9}

test measure-value-4 {a quarter of the way, not halfway} -body {
    measure::value_at {0 4} {0 1} 1
} -match near -result {0.25 1e-12}

foreach {label xs ys x} {
    outside {1 2 3} {1 2 3} 3.5
    below {1 2 3} {1 2 3} 0.5
    flat {1 2 2 3} {1 2 3 4} 2.5
    turning {1 3 2} {1 2 3} 2.5
    lengths {1 2 3} {1 2} 1.5
    single {1} {1} 1
    garbled {1 x 3} {1 2 3} 2
} {
    test measure-value-fail-$label "value_at fails: $label" -body {
        measure::value_at $xs $ys $x
    } -returnCodes error -match glob -result "measure: *"
}

test measure-package {package name and version} -body {
    package present dentil::measure
} -result 1.0

cleanupTests
