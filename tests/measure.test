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

# interpolate
foreach {label xs ys} {
    rising {0 1 2 3} {0 10 20 40}
    falling {3 2 1 0} {40 20 10 0}
} {
    test measure-interpolate-$label "linear interpolation, $label x" -body {
        lmap x {2.5 0.25 0 3 1} {measure::interpolate $xs $ys $x}
    } -result {30.0 2.5 0.0 40.0 10.0}
}

foreach {label xs ys x} {
    below {0 1 2 3} {0 10 20 40} -0.1
    above {0 1 2 3} {0 10 20 40} 3.5
    above-falling {3 2 1 0} {40 20 10 0} 3.01
    nonmonotonic {0 2 1 3} {0 10 20 40} 1.5
    lengths {0 1 2 3} {0 10 20} 1.5
    single {1} {10} 1
    flat {1 1 1} {1 2 3} 1
    nan {0 1 2 3} {0 10 nan 40} 1.5
    text {0 1 2 3} {0 10 20 40} middle
} {
    test measure-interpolate-$label "interpolation fails: $label" -body {
        measure::interpolate $xs $ys $x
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

# spread_pct
foreach {label values expected} {
    symmetric {0.99 1.01 1.00} 2.0
    reversed {1.00 1.01 0.99} 2.0
    negative {-0.99 -1.01 -1.00} 2.0
    skewed {1.0 1.0 1.03} 2.9702970297
    skewed-first {1.03 1.0 1.0} 2.9702970297
} {
    test measure-spread-$label "spread of $values" -body {
        measure::spread_pct $values
    } -match near -result [list $expected 1e-9]
}

foreach {label values} {
    empty {}
    zero-mean {1 -1}
    text {1 x}
} {
    test measure-spread-fail-$label "spread_pct fails: $label" -body {
        measure::spread_pct $values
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

# settle_time
# A first-order step settles to 2 % at tau ln 50 and to 1 % at tau ln 100.
set tau 1e-6
set times {}
set rising {}
set falling {}
for {set step 0} {$step <= 2000} {incr step} {
    set time [expr {$step * 10e-9}]
    lappend times $time
    lappend rising [expr {1.0 - exp(-$time / $tau)}]
    lappend falling [expr {0.5 + 0.5 * exp(-$time / $tau)}]
}

test measure-settle-rising {first-order rise, 2 % band} -body {
    measure::settle_time $times $rising 2
} -match near -result [list [expr {$tau * log(50)}] 1e-10]

test measure-settle-rising-final {first-order rise, given final value} -body {
    measure::settle_time $times $rising 2 1.0
} -match near -result [list [expr {$tau * log(50)}] 1e-10]

test measure-settle-falling {first-order fall to 0.5, 1 % band} -body {
    measure::settle_time $times $falling 1
} -match near -result [list [expr {$tau * log(100)}] 1e-10]

test measure-settle-negative {first-order step to -1} -body {
    measure::settle_time $times [negate $rising] 2
} -match near -result [list [expr {$tau * log(50)}] 1e-10]

# The undershoot leaves the band through its lower edge at 4, so the crossing
# is at 4.5 (the upper edge would give 5.17). The signal already passed
# through the band at 2.
set steps {0 1 2 3 4 5 6 7 8 9 10}
set undershoot {0 0.6 1.0 1.10 0.95 1.01 1.0 1.0 1.0 1.0 1.0}
set overshoot {0 0.6 0.90 0.96 1.05 0.99 1.0 1.0 1.0 1.0 1.0}
set early {0 0.5 0.9 0.97 1.0 1.0 1.0 1.0 1.0 1.0 1.0}

test measure-settle-undershoot {undershoot, lower edge} -body {
    measure::settle_time $steps $undershoot 2
} -match near -result {4.5 1e-12}

test measure-settle-overshoot {overshoot, upper edge} -body {
    measure::settle_time $steps $overshoot 2
} -match near -result {4.5 1e-12}

test measure-settle-undershoot-negative {undershoot towards -1} -body {
    measure::settle_time $steps [negate $undershoot] 2
} -match near -result {4.5 1e-12}

test measure-settle-band {wider band} -body {
    measure::settle_time $steps $undershoot 6
} -match near -result {3.2666666667 1e-9}

test measure-settle-early {monotonic approach} -body {
    measure::settle_time $steps $early 2
} -match near -result {3.3333333333 1e-9}

test measure-settle-inside {never leaves the band} -body {
    measure::settle_time {5 6 7 8} {1.0 1.01 0.99 1.0} 2
} -result 5.0

foreach {label times values band final} {
    unsettled {0 1 2 3} {0 0.5 0.9 1.0} 2 2.0
    zero-final {0 1 2} {1 2 3} 2 0
    zero-last {0 1 2} {1 2 0} 2 {}
    lengths {0 1 2} {1 2} 2 {}
    empty {} {} 2 {}
    band {0 1 2} {1 2 3} 0 {}
    backwards {0 2 1} {1 2 3} 2 {}
    nan {0 1 2} {1 nan 3} 2 {}
} {
    test measure-settle-fail-$label "settle_time fails: $label" -body {
        measure::settle_time $times $values $band {*}$final
    } -returnCodes error -match glob -result "measure: *"
}

# settle_time_worst
test measure-worst-settle-1 {latest signal last} -body {
    measure::settle_time_worst $steps [list $early $undershoot] 2
} -match near -result {4.5 1e-12}

test measure-worst-settle-2 {latest signal first} -body {
    measure::settle_time_worst $steps [list $undershoot $early] 2
} -match near -result {4.5 1e-12}

test measure-worst-settle-3 {one signal with a zero final value} -body {
    measure::settle_time_worst $steps [list $early [lreplace $early end end 0.0]] 2
} -returnCodes error -match glob -result "measure: *"

test measure-worst-settle-4 {no signals} -body {
    measure::settle_time_worst $steps {} 2
} -returnCodes error -match glob -result "measure: *"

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
