package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set model [file join $root model]

# defines gains_text and ::trim::table; it writes the header only as the main script
source [file join $model make_gains.tcl]
source [file join $root benches lib model.tcl]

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
    if {[catch {exec iverilog -g2012 -grelative-include -o $image {*}$sources 2>@1} message]} {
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

# the expected message follows the committed table, which make table renews
set gain9 [dict get $::trim::table 9]
test model-2 {a gain off by 1e-5 fails} -body {
    set table $::trim::table
    dict set table 9 [expr {$gain9 * 1.00001}]
    run_testbench [gains_file off.txt $table]
} -returnCodes error -match glob \
    -result [format {*FAIL: code 9: SINK0 gain %.6f, table %.6f *} $gain9 [expr {$gain9 * 1.00001}]]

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

# the model as the README compiles it, from a folder of its own
proc in_folder {folder script} {
    set here [pwd]
    cd $folder
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

test include-1 {the model compiles from another folder with the README's command} -body {
    set folder [file join $scratch elsewhere]
    file mkdir $folder
    in_folder $folder {
        exec iverilog -g2012 -grelative-include -o dentil.vvp [file join $model dentil.sv] 2>@1
    }
    file isfile [file join $folder dentil.vvp]
} -result 1

test include-2 {the testbench passes when compiled from another folder} -body {
    in_folder [file join $scratch elsewhere] {
        run_testbench $gains
    }
} -result PASS

# coefficients of a dentil elaborated from SOURCE with the parameter overrides OVERRIDES
proc coefficients {source {overrides ""}} {
    set lines [list "module show;" \
        "  real sink \[0:7\];" \
        "  dentil $overrides dut (.VDD(1.8), .TEMP(27.0), .EN(1'b1), .STBY(1'b0)," \
        "    .TRIM0(1'b0), .TRIM1(1'b0), .TRIM2(1'b0), .TRIM3(1'b0), .TRIM4(1'b1)," \
        "    .SINK0(sink\[0\]), .SINK1(sink\[1\]), .SINK2(sink\[2\]), .SINK3(sink\[3\])," \
        "    .SINK4(sink\[4\]), .SINK5(sink\[5\]), .SINK6(sink\[6\]), .SINK7(sink\[7\]));" \
        "  initial begin"]
    foreach name $model::names {
        lappend lines "    \$display(\"$name %.9g\", dut.$name);"
    }
    lappend lines "    \$finish;" "  end" "endmodule" ""
    set show [write show.sv [join $lines \n]]
    set image [file join $::scratch show.vvp]
    file delete $image
    exec iverilog -g2012 -grelative-include -o $image $source $show 2>@1
    set output [exec vvp -n $image 2>@1]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Z0-9_]+) (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# compares two sets of coefficients, name by name, to nine digits
proc same_set {got expected} {
    foreach name $model::names {
        if {![dict exists $got $name]} {
            error "$name is missing"
        }
        set value [dict get $got $name]
        set wanted [dict get $expected $name]
        if {abs($value - $wanted) > 1e-8 * abs($wanted)} {
            error "$name is $value, the corners file gives $wanted"
        }
    }
    return same
}

set corner_sets [model::read_corners [readtext [file join $model dentil_corners.svh]]]

test corner-1 {the defaults are the tt set of the corners file} -body {
    same_set [coefficients [file join $model dentil.sv]] [dict get $corner_sets tt]
} -result same

test corner-2 {CORNER selects the ss set} -body {
    same_set [coefficients [file join $model dentil.sv] {#(.CORNER("ss"))}] [dict get $corner_sets ss]
} -result same

test corner-3 {CORNER selects the ff set} -body {
    same_set [coefficients [file join $model dentil.sv] {#(.CORNER("ff"))}] [dict get $corner_sets ff]
} -result same

test corner-4 {the three sets differ, so a wrong selection shows} -body {
    list [catch {same_set [dict get $corner_sets ss] [dict get $corner_sets tt]}] \
        [catch {same_set [dict get $corner_sets ff] [dict get $corner_sets tt]}]
} -result {1 1}

test corner-5 {an unknown corner stops the model} -body {
    coefficients [file join $model dentil.sv] {#(.CORNER("nokit"))}
} -returnCodes error -match glob -result {*no coefficient set for corner "nokit"*}

# a copy of the model with one change, beside copies of its include files
proc changed_model {from to} {
    set folder [file join $::scratch changed]
    file delete -force $folder
    file mkdir $folder
    foreach file {dentil_gains.svh dentil_corners.svh} {
        file copy [file join $::model $file] $folder
    }
    set text [readtext [file join $::model dentil.sv]]
    if {[string first $from $text] < 0} {
        error "the model holds no \"$from\""
    }
    set path [file join $folder dentil.sv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test corner-6 {a changed default fails} -body {
    same_set [coefficients [changed_model {`DENTIL_COEFFICIENT(T_TRIM)} 1.0e-6]] [dict get $corner_sets tt]
} -returnCodes error -match glob -result {T_TRIM is 1e-06, the corners file gives *}

test corner-7 {a default taken from another corner fails} -body {
    same_set [coefficients [changed_model {parameter string CORNER = "tt"} {parameter string CORNER = "ff"}]] \
        [dict get $corner_sets tt]
} -returnCodes error -match glob -result {I_UNTRIMMED is *, the corners file gives *}

test corner-8 {the corners file is what its generator writes from its sets} -body {
    expr {[model::corners_text $corner_sets] eq [readtext [file join $model dentil_corners.svh]]}
} -result 1

# faults in a copy of the model, each caught by the testbench
proc faulty_run {from to} {
    run_testbench $::gains [list [file join $::model dentil_tb.sv] [changed_model $from $to]]
}

test fault-1 {wake delays of the two supply ends swapped} -body {
    faulty_run {by_supply(T_WAKE_1V62, T_WAKE_1V80, T_WAKE_1V98)} {by_supply(T_WAKE_1V98, T_WAKE_1V80, T_WAKE_1V62)}
} -returnCodes error -match glob -result {*FAIL: standby at 1.62 V, just before the wake*}

test fault-2 {no hysteresis: the core starts again at VDD_OFF} -body {
    faulty_run {if (VDD >= VDD_ON)} {if (VDD >= VDD_OFF)}
} -returnCodes error -match glob -result {*FAIL: back up, just below VDD_ON*}

test fault-3 {STBY ignored while running} -body {
    faulty_run {else if (!awake)} {else if (1'b0)}
} -returnCodes error -match glob -result {*FAIL: standby at 1.8 V, STBY high*}

test fault-4 {a code change applied at once} -body {
    faulty_run {if (running && T_TRIM > 0.0} {if (1'b0 && T_TRIM > 0.0}
} -returnCodes error -match glob -result {*FAIL: just after 16 to 24*}

test fault-5 {enable delays taken at 1.8 V alone} -body {
    faulty_run {by_supply(T_ENABLE_1V62, T_ENABLE_1V80, T_ENABLE_1V98)} {T_ENABLE_1V80}
} -returnCodes error -match glob -result {*FAIL: just before T_ENABLE at 1.62 V*}

test fault-6 {TEMP defaulting to 0 C when unconnected} -body {
    faulty_run {input  real  TEMP = 0.0 / 0.0} {input  real  TEMP = 0.0}
} -returnCodes error -match glob -result {*FAIL: TEMP unconnected: SINK0*}

test fault-7 {a tick chain that stops when a tick lands on its rounded time} -body {
    faulty_run {pending > now + SLACK &&} {pending > now &&}
} -returnCodes error -match glob -result {*FAIL: code 0: SINK0 gain*}

file delete -force $scratch
cleanupTests
