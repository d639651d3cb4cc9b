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

test measure-package {package name and version} -body {
    package present dentil::measure
} -result 1.0

cleanupTests
