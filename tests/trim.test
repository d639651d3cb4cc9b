package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases trim]
source [file join $root trim trim.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc readtext {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# tables
set ascending [string trim [readtext [case nominal.table]]]
set descending {}
foreach code [lsort -integer -decreasing [dict keys $ascending]] {
    dict set descending $code [dict get $ascending $code]
}

proc gain {code} {
    return [dict get $::ascending $code]
}

test trim-table-1 {nominal table follows (24 + c) / 40} -body {
    set wrong {}
    dict for {code gain} $ascending {
        if {abs($gain - (24.0 + $code) / 40.0) > 1e-12} {
            lappend wrong $code
        }
    }
    list [dict size $ascending] [lindex [dict keys $descending] 0] $wrong
} -result {32 31 {}}

# known currents
foreach {name expected} {
    nominal.txt 16
    low.txt 26
    high.txt 8
    compact.txt 17
} {
    test trim-known-$name "code for [string trim [readtext [case $name]]]" -body {
        list [trim::code [case $name] $ascending] [trim::code [case $name] $descending]
    } -result [list $expected $expected]
}

test trim-known-ends {currents that need the end codes} -body {
    list [trim::code [write end0.txt "1.6667 uA\n"] $ascending] \
        [trim::code [write end31.txt "0.7273 uA\n"] $ascending]
} -result {0 31}

test trim-read-1 {read_current gives the value in uA} -body {
    list [trim::read_current [case nominal.txt]] [trim::read_current [case compact.txt]]
} -result {1.0 0.9873}

# A leading zero must not be taken as octal (expr reads 010 as 8 and
# rejects 08).
test trim-read-2 {leading zeros are decimal} -body {
    list [trim::read_current [write octal1.txt "010 uA\n"]] \
        [trim::read_current [write octal2.txt "08 uA\n"]] \
        [trim::read_current [write octal3.txt "0.5 uA\n"]]
} -result {10.0 8.0 0.5}

test trim-read-3 {accepted layouts} -body {
    lmap text [list "1 uA" "1.0uA" "\t 1.0 uA \t\n" "1.0 uA\r\n" ".98 uA\n"] {
        trim::read_current [write layout.txt $text]
    }
} -result {1.0 1.0 1.0 1.0 0.98}

# trim range
test trim-range-above {2.0 uA lies above the trim range} -body {
    trim::code [case above_range.txt] $ascending
} -returnCodes error -result "trim: [case above_range.txt]: 2.0 uA is outside the trim range"

test trim-range-below {0.5 uA lies below the trim range} -body {
    trim::code [case below_range.txt] $ascending
} -returnCodes error -result "trim: [case below_range.txt]: 0.5 uA is outside the trim range"

# Code 0 reaches up to 1 / (0.6 - 0.0125) = 1.70213 uA and code 31 down to
# 1 / (1.375 + 0.0125) = 0.720721 uA.
foreach {name text expected} {
    inside_top.txt 1.702 0
    inside_bottom.txt 0.7208 31
} {
    test trim-range-$name "$text uA is just inside the range" -body {
        trim::code [write $name "$text uA\n"] $descending
    } -result $expected
}
foreach {name text} {
    outside_top.txt 1.7022
    outside_bottom.txt 0.7207
} {
    test trim-range-$name "$text uA is just outside the range" -body {
        trim::code [write $name "$text uA\n"] $descending
    } -returnCodes error -result "trim: [file join $scratch $name]: $text uA is outside the trim range"
}

# With a narrow step below code 16, 0.99 uA is only in range when the half
# step is taken towards the target (code 17), not away from it.
test trim-range-uneven {half step towards the target} -body {
    set uneven [dict replace $ascending 15 0.999]
    list [trim::code [write uneven.txt "0.99 uA\n"] $uneven] \
        [trim::code [write uneven.txt "1.01 uA\n"] [dict replace $ascending 17 1.001]]
} -result {16 16}

# midpoints
# The exact midpoint and 1 ppm above it give the lower code, 1 ppm below
# gives the upper one, whatever the key order of the table.
for {set code 0} {$code < 31} {incr code} {
    set middle [expr {2.0 / ([gain $code] + [gain [expr {$code + 1}]])}]
    foreach {label factor expected} [list \
            middle 1.0 $code \
            above [expr {1.0 + 1e-6}] $code \
            below [expr {1.0 - 1e-6}] [expr {$code + 1}]] {
        set text [format %.15g [expr {$middle * $factor}]]
        set path [write mid-$code-$label.txt "$text uA\n"]
        foreach order {ascending descending} {
            test trim-mid-$code-$label-$order "$text uA, $order keys" -body {
                trim::code $path [set $order]
            } -result $expected
        }
    }
}

# Without the tie tolerance some of the midpoints above would go to the upper
# code, which this checks so that those tests keep their teeth.
test trim-mid-rounding {floating point breaks some midpoint ties upwards} -body {
    set upward 0
    for {set code 0} {$code < 31} {incr code} {
        set upper [gain [expr {$code + 1}]]
        set text [format %.15g [expr {2.0 / ([gain $code] + $upper)}]]
        if {abs($text * [gain $code] - 1.0) > abs($text * $upper - 1.0)} {
            incr upward
        }
    }
    expr {$upward > 0}
} -result 1

test trim-mid-tie {0.1 ppm below a midpoint still counts as a tie} -body {
    set text [format %.15g [expr {2.0 / ([gain 15] + [gain 16]) * (1.0 - 1e-10)}]]
    list [trim::code [write tie.txt "$text uA\n"] $ascending] \
        [trim::code [write tie.txt "$text uA\n"] $descending]
} -result {15 15}

# rejected files
foreach {name shown} {
    hexadecimal.txt {"0x1 uA\n"}
    infinite.txt {"Inf uA\n"}
    two_numbers.txt {"0.98 1.02 uA\n"}
    wrong_unit.txt {"0.98 nA\n"}
    garbled.txt {"\x1b[1mI(sinks)/8 =\x00 0,98\xb5A\n\x7f\n"}
} {
    test trim-reject-$name "[file rootname $name] file is rejected" -body {
        trim::code [case $name] $ascending
    } -returnCodes error -result "trim: [case $name]: expected one current such\
        as \"0.9873 uA\", found $shown"

    test trim-reject-read-$name "read_current rejects [file rootname $name] too" -body {
        trim::read_current [case $name]
    } -returnCodes error -match glob -result "trim: [case $name]: *"
}

test trim-reject-empty {empty file is rejected} -body {
    trim::code [case empty.txt] $ascending
} -returnCodes error -match glob -result "trim: [case empty.txt]: empty file*"

test trim-reject-missing {missing file is rejected} -body {
    trim::code [case missing.txt] $ascending
} -returnCodes error -result "trim: [case missing.txt]: no such file"

test trim-reject-directory {directory is rejected} -body {
    trim::code $cases $ascending
} -returnCodes error -result "trim: $cases: not a regular file"

set index 0
foreach text {
    "0b1 uA" "0o7 uA" "0X1A uA" "NaN uA" "nan uA" "-Inf uA" "inf uA"
    "+1.0 uA" "-1.0 uA" "1e0 uA" "1.0E0 uA" "1.0" "uA" "1.0 UA" "1.0 mA"
    "1.0 A" "1,0 uA" "1.0 uA 1.0 uA" "1.0 uA\n\n" "\n1.0 uA" "1.0\nuA"
    "1.0 u A" "1..0 uA" "one uA" "   \n"
} {
    incr index
    set path [write reject-$index.txt $text]
    test trim-reject-text-$index "[trim::Show $text] is rejected" -body {
        trim::code $path $ascending
    } -returnCodes error -result "trim: $path: expected one current such\
        as \"0.9873 uA\", found [trim::Show $text]"
}

set micro {"1.0 \xc2\xb5A\n"}
test trim-reject-unicode {micro sign in UTF-8 is rejected} -body {
    trim::code [write micro.txt [encoding convertto utf-8 "1.0 \u00b5A\n"]] $ascending
} -returnCodes error -result "trim: [file join $scratch micro.txt]: expected one current\
    such as \"0.9873 uA\", found $micro"

foreach {label text} [list \
        small "0.05 uA" \
        zero "0 uA" \
        large "10.5 uA" \
        huge "1[string repeat 0 400] uA"] {
    test trim-reject-$label "$label currents are rejected" -body {
        trim::code [write $label.txt $text] $ascending
    } -returnCodes error -match glob -result "trim: [file join $scratch $label.txt]: *\
        is not a plausible mean sink current*"
}

test trim-reject-long {long content is shortened} -body {
    set path [write long.txt [string repeat "abc " 200]]
    catch {trim::code $path $ascending} message
    list [string match "trim: $path: *..." $message] \
        [expr {[string length $message] - [string length $path] < 140}]
} -result {1 1}

# tables
proc nominal {args} {
    return [dict replace $::ascending {*}$args]
}

foreach {label table pattern} [list \
        31codes [dict remove $ascending 31] {code 31 is missing*} \
        nonmonotonic [nominal 10 0.875 11 0.85] {gain does not increase from code 10*} \
        flat [nominal 20 1.125] {gain does not increase from code 20*} \
        midscale [dict map {key value} $ascending {expr {$value * 1.01}}] {gain of code 16*not 1} \
        negative [nominal 0 -0.6] {gain of code 0 is "-0.6"*} \
        zero [nominal 0 0] {gain of code 0 is "0"*} \
        infinite [nominal 31 Inf] {gain of code 31 is "Inf"*} \
        nan [nominal 31 NaN] {gain of code 31 is "NaN"*} \
        text [nominal 5 high] {gain of code 5 is "high"*} \
        extra [nominal 32 1.4] {key "32" is not a code*} \
        octal [dict replace [dict remove $ascending 14] 016 0.95] {key "016" is not a code*} \
        hexadecimal [dict replace [dict remove $ascending 16] 0x10 1.0] {key "0x10" is not a code*} \
        duplicate [concat $ascending {3 0.675}] {a code is given more than once} \
        odd [concat $ascending 1.4] {not a dict*} \
        empty {} {code 0 is missing*}] {
    test trim-badtable-$label "$label table is rejected" -body {
        trim::code [case nominal.txt] $table
    } -returnCodes error -match glob -result "trim: table: $pattern"
}

test trim-badtable-descending {a bad table in either key order} -body {
    set table {}
    foreach code [lsort -integer -decreasing [dict keys $ascending]] {
        dict set table $code [dict get $ascending $code]
    }
    dict set table 10 0.875
    dict set table 11 0.85
    trim::code [case nominal.txt] $table
} -returnCodes error -match glob -result {trim: table: gain does not increase from code 10*}

# default table
# trim.tcl is copied beside a table.tcl of its own and loaded in a child
# interpreter, because the table in trim/ is generated elsewhere.
proc install {name table} {
    set directory [file join $::scratch $name]
    file mkdir $directory
    file copy -force [file join $::root trim trim.tcl] $directory
    if {$table ne ""} {
        set channel [open [file join $directory table.tcl] w]
        puts $channel $table
        close $channel
    }
    return [file join $directory trim.tcl]
}

proc isolated {script args} {
    set interpreter [interp create]
    try {
        $interpreter eval [list source $script]
        return [$interpreter eval $args]
    } finally {
        interp delete $interpreter
    }
}

test trim-default-1 {table.tcl beside trim.tcl is used} -body {
    set script [install default1 [list set ::trim::table $descending]]
    list [isolated $script trim::code [case nominal.txt]] \
        [isolated $script trim::code [case low.txt]]
} -result {16 26}

test trim-default-2 {missing table.tcl is an error} -body {
    isolated [install default2 ""] trim::code [case nominal.txt]
} -returnCodes error -result "trim: no trim table: [file join $scratch default2 table.tcl]\
    is missing; it must set ::trim::table"

test trim-default-3 {table.tcl that sets no table is an error} -body {
    isolated [install default3 "set table {}"] trim::code [case nominal.txt]
} -returnCodes error -match glob -result "trim: table *table.tcl: does not set ::trim::table"

test trim-default-4 {default table is validated} -body {
    isolated [install default4 [list set ::trim::table [dict remove $ascending 0]]] \
        trim::code [case nominal.txt]
} -returnCodes error -match glob -result {trim: table: code 0 is missing*}

test trim-default-5 {given table takes precedence} -body {
    isolated [install default5 ""] trim::code [case nominal.txt] $ascending
} -result 16

test trim-package {package name and version} -body {
    package present dentil::trim
} -result 1.0

# command line
set script [install command [list set ::trim::table $ascending]]

test trim-command-1 {prints the code and exits 0} -body {
    exec [info nameofexecutable] $script [case high.txt]
} -result 8

test trim-command-2 {prints the error and exits 1} -body {
    set status [catch {exec [info nameofexecutable] $script [case hexadecimal.txt]} output options]
    list $status [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] \
        [string match "trim: [case hexadecimal.txt]: *" $output]
} -result {1 CHILDSTATUS 1 1}

test trim-command-3 {out of range exits 1} -body {
    catch {exec [info nameofexecutable] $script [case above_range.txt]} output options
    list [lindex [dict get $options -errorcode] 2] $output
} -result [list 1 "trim: [case above_range.txt]: 2.0 uA is outside the trim range"]

test trim-command-4 {no file argument exits 1} -body {
    catch {exec [info nameofexecutable] $script} output options
    list [lindex [dict get $options -errorcode] 2] [string match usage:* $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
