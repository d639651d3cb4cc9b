package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set model [file join $root model]

# defines gains_text and ::trim::table; it writes the header only as the main script
source [file join $model make_gains.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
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

proc gains_file {name table} {
    set lines {}
    foreach {code gain} $table {
        lappend lines "$code $gain"
    }
    return [write $name "[join $lines \n]\n"]
}

# Compiles the sources, runs them with the expected gains and returns PASS, or
# fails on a tool that is missing or fails, any FAIL line, a non-zero exit
# status or a missing PASS line.
proc run_testbench {gains {sources {}}} {
    if {$sources eq ""} {
        set sources [list [file join $::model dentil_tb.sv] [file join $::model dentil.sv]]
    }
    set image [file join $::scratch dentil_tb.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -I $::model -o $image {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
    set status [catch {exec vvp -n $image +gains=$gains 2>@1} output]
    set lines [split $output \n]
    set failures [lsearch -all -inline -glob $lines FAIL*]
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    if {$status != 0} {
        error "vvp: $output"
    }
    if {"PASS" ni $lines} {
        error "no PASS line in:\n$output"
    }
    return PASS
}

proc with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

set gains [gains_file gains.txt $::trim::table]

# the model against its testbench
test model-1 {the model passes its testbench} -body {
    run_testbench $gains
} -result PASS

test model-2 {a gain off by 1e-5 fails} -body {
    set table $::trim::table
    dict set table 9 [expr {[dict get $table 9] * 1.00001}]
    run_testbench [gains_file off.txt $table]
} -returnCodes error -match glob -result {*FAIL: code 9: SINK0 gain 0.825004, table 0.825012 *}

test model-3 {a table without code 31 fails} -body {
    run_testbench [gains_file short.txt [lrange $::trim::table 0 end-2]]
} -returnCodes error -match glob -result {*holds 31 gains, not 32*}

test model-4 {a missing gains file fails} -body {
    run_testbench [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*FAIL: cannot open *absent.txt*}

# the runner itself
test runner-1 {no PASS line fails} -body {
    run_testbench $gains [list [write quiet.sv "module quiet; initial \$display(\"done\"); endmodule\n"]]
} -returnCodes error -match glob -result {no PASS line in:*done*}

test runner-2 {PASS with a FAIL line fails} -body {
    set source [write mixed.sv [join {
        "module mixed;"
        "  initial begin"
        "    \$display(\"FAIL: planted\");"
        "    \$display(\"PASS\");"
        "  end"
        "endmodule"
        ""
    } \n]]
    run_testbench $gains [list $source]
} -returnCodes error -result {FAIL: planted}

test runner-3 {PASS with a non-zero exit status fails} -body {
    set source [write fatal.sv [join {
        "module fatal;"
        "  initial begin"
        "    \$display(\"PASS\");"
        "    \$fatal(1, \"planted\");"
        "  end"
        "endmodule"
        ""
    } \n]]
    run_testbench $gains [list $source]
} -returnCodes error -match glob -result {vvp: *planted*}

test runner-4 {a compile error fails} -body {
    run_testbench $gains [list [write broken.sv "module broken; initial begin endmodule\n"]]
} -returnCodes error -match glob -result {iverilog: *}

test runner-5 {missing iverilog fails} -body {
    file mkdir [file join $scratch empty]
    with_path [file join $scratch empty] {
        run_testbench $gains
    }
} -returnCodes error -match glob -result {iverilog: *}

test runner-6 {missing vvp fails} -body {
    set bin [file join $scratch bin]
    file mkdir $bin
    file link -symbolic [file join $bin iverilog] [auto_execok iverilog]
    with_path $bin {
        run_testbench $gains
    }
} -returnCodes error -match glob -result {vvp: couldn't execute*}

# the generated trim function
test gains-1 {dentil_gains.svh is what make_gains.tcl writes from the table} -body {
    expr {[gains_text $::trim::table] eq [readtext [file join $model dentil_gains.svh]]}
} -result 1

test gains-2 {a missing code fails} -body {
    gains_text [lreplace $::trim::table 14 15]
} -returnCodes error -result {trim table holds 31 codes, not 32}

test gains-3 {a repeated code fails} -body {
    gains_text [lreplace $::trim::table 14 14 6]
} -returnCodes error -match glob -result {*repeated code "6"}

test gains-4 {a gain that is not a number fails} -body {
    gains_text [lreplace $::trim::table 17 17 0.8OO005]
} -returnCodes error -result {trim table: code 8 has gain "0.8OO005"}

test gains-5 {a code that is not a number fails} -body {
    gains_text [lreplace $::trim::table 20 20 ten]
} -returnCodes error -match glob -result {*bad or repeated code "ten"}

test gains-6 {a non-finite gain fails} -body {
    list [catch {gains_text [lreplace $::trim::table 17 17 NaN]}] \
        [catch {gains_text [lreplace $::trim::table 17 17 Inf]}]
} -result {1 1}

file delete -force $scratch
cleanupTests
