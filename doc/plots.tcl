# generated PNGs: doc/plot_temperature.png, plot_supply.png, plot_compliance.png, plot_trim.png
# and plot_startup.png are written by this script, and make plots regenerates every one of them
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root trim trim.tcl]

set corners {tt_1v80_27C ss_1v62_0C ff_1v98_85C}
set colours {tt_1v80_27C #202020 ss_1v62_0C #1f5fbf ff_1v98_85C #c8321e}
set style {set terminal pngcairo size 640,400 font "Sans,9" linewidth 1.2
set grid lc rgb "#d8d8d8"
set key box opaque samplen 2 spacing 1.1 font ",8"}

proc fail {message} {
    return -code error -errorcode {PLOTS} $message
}

proc corner_parts {corner} {
    if {![regexp {^(tt|ss|ff)_(\d)v(\d\d)_(\d+)C$} $corner -> process volts hundredths temp]} {
        fail "corner name \"$corner\" is not PROCESS_XvXX_TC"
    }
    return [list $process "$volts.$hundredths V" "$temp C"]
}

# one run folder of a bench at a corner, under the runs folder that make plots fills
proc run_folder {runs bench name} {
    set path [file join $runs $bench $name]
    if {![file isdirectory $path]} {
        fail "$path is missing: make plots runs signoff sim for $bench and copies its run folders there"
    }
    return $path
}

# wrdata pairs every vector with its own copy of the time scale; keep one
proc read_wrdata {path vectors} {
    set rows [measure::read_columns $path [expr {2 * $vectors}]]
    set table {}
    set line 0
    foreach row $rows {
        incr line
        set time [lindex $row 0]
        set values {}
        foreach {scale value} $row {
            if {$scale != $time} {
                fail "$path row $line: time columns differ ($time and $scale)"
            }
            lappend values $value
        }
        lappend table [list $time {*}$values]
    }
    if {[llength $table] < 100} {
        fail "$path: [llength $table] rows, too few for a transient run"
    }
    return $table
}

# the lines after a header line that must match HEADER
proc read_lines {path header} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    if {[lindex $lines 0] ne $header} {
        fail "$path: first line is not \"$header\""
    }
    return [lrange $lines 1 end]
}

proc window {path table start stop} {
    set kept {}
    foreach row $table {
        set time [lindex $row 0]
        if {$time >= $start && $time <= $stop} {
            lappend kept $row
        }
    }
    if {[llength $kept] < 50} {
        fail "$path: [llength $kept] rows from $start s to $stop s"
    }
    return $kept
}

proc check_span {path name values low high tolerance} {
    set least [tcl::mathfunc::min {*}$values]
    set most [tcl::mathfunc::max {*}$values]
    if {$least > $low + $tolerance || $most < $high - $tolerance} {
        fail "$path: $name spans $least to $most, not $low to $high"
    }
}

# sink currents must lie near 1 uA wherever they are plotted as settled
proc check_current {path name values} {
    foreach value $values {
        if {!($value > 0.3e-6 && $value < 3e-6)} {
            fail "$path: $name of $value A is outside 0.3 uA to 3 uA"
        }
    }
}

proc datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.7g $value}]] "\n"
    }
    return "${text}EOD\n"
}

# drawn in the runs folder first, so that a failed plot leaves the last good PNG
proc draw {runs target script} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is missing: make plots installs Debian's gnuplot-nox"
    }
    set drawn [file join $runs [file tail $target]]
    file delete $drawn
    if {[catch {exec gnuplot << "set output \"$drawn\"\n$script"} message]} {
        fail "gnuplot failed: $message"
    }
    if {![file isfile $drawn] || [file size $drawn] == 0} {
        fail "gnuplot wrote no $drawn"
    }
    file rename -force $drawn $target
    puts "$target: [file size $target] bytes"
}

# trimmed current against temperature, transistors and model
proc plot_temperature {runs target} {
    global corners colours style
    set data ""
    set plots {}
    foreach corner $corners {
        set path [file join [run_folder $runs model ${corner}_vdd_1.8] model_curve.dat]
        set lines [read_lines $path "# temp_c transistors_a model_a fit"]
        set model {}
        set fitted {}
        set compared {}
        set temps {}
        set number 1
        foreach line $lines {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4} {
                fail "$path line $number: [llength $fields] fields, expected 4"
            }
            lassign $fields temp transistors modelled fit
            set temp [measure::Number "$path line $number temperature" $temp]
            set transistors [measure::Number "$path line $number transistor current" $transistors]
            set modelled [measure::Number "$path line $number model current" $modelled]
            check_current $path "transistor current at $temp C" [list $transistors]
            check_current $path "model current at $temp C" [list $modelled]
            if {$temps ne {} && $temp <= [lindex $temps end]} {
                fail "$path line $number: temperature $temp C does not rise"
            }
            lappend temps $temp
            lappend model [list $temp [expr {$modelled * 1e6}]]
            switch -- $fit {
                1 {lappend fitted [list $temp [expr {$transistors * 1e6}]]}
                0 {lappend compared [list $temp [expr {$transistors * 1e6}]]}
                default {fail "$path line $number: fit flag \"$fit\" is not 0 or 1"}
            }
        }
        if {[llength $temps] < 4 || [lindex $temps 0] != 0 || [lindex $temps end] != 85} {
            fail "$path: temperatures [join $temps {, }] do not run from 0 C to 85 C"
        }
        if {[llength $fitted] == 0 || [llength $compared] == 0} {
            fail "$path: needs both fitting and compared temperatures"
        }
        set process [string range $corner 0 1]
        set colour [dict get $colours $corner]
        append data [datablock model_$process $model] [datablock fitted_$process $fitted] \
            [datablock compared_$process $compared]
        lappend plots "\$model_$process with lines lc rgb \"$colour\" title \"$process model\"" \
            "\$compared_$process with points pt 6 ps 1.1 lc rgb \"$colour\" title \"$process transistors\"" \
            "\$fitted_$process with points pt 7 ps 1.1 lc rgb \"$colour\" notitle"
    }
    draw $runs $target "$style
$data
set title \"Trimmed sink current against temperature at 1.8 V, transistors (extracted core) and model\"
set xlabel \"Temperature (C)\"
set ylabel \"Sink current, mean of eight (uA)\"
set xrange \[-5:90\]
set key bottom right
set label 1 \"filled points: the model's fitting temperatures\" at graph 0.02, graph 0.05 font \",8\"
plot [join $plots ", \\\n    "]
"
}

# SINK0 against a swept voltage in percent of its own value at REFERENCE
# volts, one curve a corner: {datablocks plot-clauses}
proc sink_curves {runs bench what low high slack reference label} {
    global corners colours
    set data ""
    set plots {}
    foreach corner $corners {
        set path [file join [run_folder $runs $bench $corner] $bench.dat]
        set rows [window $path [read_wrdata $path 2] 150e-6 650e-6]
        set swept [measure::column $rows 1]
        set current [measure::column $rows 2]
        check_span $path $what $swept $low $high $slack
        check_current $path "SINK0 current" $current
        set nominal [measure::value_at $swept $current $reference]
        set process [string range $corner 0 1]
        append data [datablock ${bench}_$process [lmap volts $swept amps $current {
            list $volts [expr {100.0 * ($amps / $nominal - 1.0)}]
        }]]
        lappend plots "\$${bench}_$process with lines lc rgb \"[dict get $colours $corner]\"\
            title \"[{*}$label $corner]\""
    }
    return [list $data [join $plots ", \\\n    "]]
}

proc process_and_temp {corner} {
    return "[string range $corner 0 1], [lindex [corner_parts $corner] 2]"
}

proc whole_corner {corner} {
    return [join [corner_parts $corner] {, }]
}

# SINK0 against the slow supply ramp of the line bench
proc plot_supply {runs target} {
    global style
    lassign [sink_curves $runs line "the supply" 1.62 1.98 0.002 1.8 process_and_temp] data plots
    draw $runs $target "$style
$data
set title \"SINK0 current against supply at code 16, each corner at its own temperature\"
set xlabel \"VDD (V)\"
set ylabel \"Change from the value at 1.8 V (%)\"
set format y \"%.2f\"
set xrange \[1.6:2.0\]
set key center right
plot $plots
"
}

# SINK0 through 1 kohm from a swept source, against its own node
proc plot_compliance {runs target} {
    global style
    lassign [sink_curves $runs compliance "the SINK0 node" 0.4 1.5 0.005 1.0 whole_corner] data plots
    draw $runs $target "$style
$data
set title \"SINK0 current against its node voltage at code 16\"
set xlabel \"SINK0 voltage (V)\"
set ylabel \"Change from the value at 1.0 V (%)\"
set format y \"%.3f\"
set xrange \[0.35:1.55\]
set key center right
plot $plots
"
}

# mean sink current at the simulated codes of each corner, 1.8 V and 27 C,
# beside the trim table's gains times that corner's own code-16 current
proc plot_trim {runs target} {
    global corners colours style
    set gains [trim::CheckTable [trim::DefaultTable]]
    set data ""
    set plots {}
    foreach corner $corners {
        set folders [glob -nocomplain -types d -directory [file join $runs codes] ${corner}_*]
        if {[llength $folders] != 1} {
            fail "[file join $runs codes]: [llength $folders] run folders of $corner, expected one from make plots"
        }
        set path [file join [lindex $folders 0] codes.dat]
        set codes {}
        set currents {}
        set number 1
        foreach line [read_lines $path "# code mean_a"] {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 2} {
                fail "$path line $number: [llength $fields] fields, expected 2"
            }
            lassign $fields code current
            if {![string is integer -strict $code] || $code < 0 || $code > 31} {
                fail "$path line $number: code \"$code\" is not 0 to 31"
            }
            if {$codes ne {} && $code <= [lindex $codes end]} {
                fail "$path line $number: code $code does not rise"
            }
            set current [measure::Number "$path line $number current" $current]
            check_current $path "mean sink current at code $code" [list $current]
            lappend codes $code
            lappend currents [expr {$current * 1e6}]
        }
        if {[lindex $codes 0] != 0 || [lindex $codes end] != 31 || 16 ni $codes || [llength $codes] < 5} {
            fail "$path: codes [join $codes {, }] do not run from 0 to 31 through 16"
        }
        set untrimmed [lindex $currents [lsearch -exact $codes 16]]
        set table {}
        for {set code 0} {$code < 32} {incr code} {
            lappend table [list $code [expr {[lindex $gains $code] * $untrimmed}]]
        }
        set process [string range $corner 0 1]
        set colour [dict get $colours $corner]
        append data [datablock codes_$process [lmap code $codes current $currents {list $code $current}]] \
            [datablock table_$process $table]
        lappend plots "\$table_$process with lines dt 2 lc rgb \"$colour\" notitle" \
            "\$codes_$process with points pt 7 ps 0.9 lc rgb \"$colour\" title \"$process, simulated\""
    }
    draw $runs $target "$style
$data
set title \"Mean sink current against trim code at 1.8 V and 27 C, each process corner\"
set xlabel \"Trim code\"
set ylabel \"Sink current, mean of eight (uA)\"
set format y \"%.2f\"
set xrange \[-1:32\]
set xtics 0, 4, 31
set key top left
plot [join $plots ", \\\n    "], \\
    NaN with lines dt 2 lc rgb \"#808080\" title \"trim table x code 16\", \\
    1.0 with lines dt 3 lc rgb \"#808080\" title \"1.00 uA\"
"
}

# SINK0 and VDD in the supply ramp and after EN is raised at 350 us, 1.62 V
proc plot_startup {runs target} {
    global corners colours style
    set data ""
    set ramp {}
    set restart {}
    foreach corner $corners {
        set path [file join [run_folder $runs startup ${corner}_vdd_1.62] startup.dat]
        set rows [read_wrdata $path 3]
        if {[lindex $rows end 0] < 649e-6} {
            fail "$path: ends at [lindex $rows end 0] s, before 650 us"
        }
        set supply [measure::column $rows 1]
        check_span $path "the supply" $supply 0.0 1.62 0.002
        foreach {name stop} {ramp 199e-6 enable 499e-6} {
            set settled [lindex [window $path $rows [expr {$stop - 5e-6}] $stop] end 3]
            check_current $path "SINK0 current at the end of the $name phase" [list $settled]
        }
        set process [string range $corner 0 1]
        set colour [dict get $colours $corner]
        append data [datablock startup_$process [lmap row $rows {
            lassign $row time volts enable amps
            list [expr {$time * 1e6}] $volts $enable [expr {$amps * 1e6}]
        }]]
        lappend ramp "\$startup_$process using 1:4 with lines lc rgb \"$colour\" title \"$process SINK0\""
        lappend restart "\$startup_$process using 1:4 with lines lc rgb \"$colour\" notitle"
    }
    lappend ramp "\$startup_tt using 1:2 axes x1y2 with lines dt 2 lc rgb \"#808080\" title \"VDD\""
    lappend restart "\$startup_tt using 1:3 axes x1y2 with lines dt 3 lc rgb \"#808080\" title \"EN\""
    draw $runs $target "$style
$data
set multiplot layout 1,2 margins 0.1, 0.9, 0.13, 0.85 spacing 0.04\
    title \"SINK0 current and VDD after a 10 us ramp to 1.62 V, and after EN is raised at 350 us\" font \",9\"
set yrange \[0:1.3\]
set y2range \[0:2.0\]
set ytics 0, 0.2 nomirror
set y2tics 0, 0.5
set xlabel \"Time (us)\"
set key bottom right
set xrange \[0:60\]
set xtics 0, 10, 50
set title \"Supply ramp\"
set format y \"%.1f\"
set format y2 \"\"
set ylabel \"SINK0 current (uA)\"
plot [join $ramp ", \\\n    "]
set xrange \[340:400\]
set xtics 350, 10, 400
set title \"EN restart\"
set format y \"\"
set format y2 \"%.1f\"
unset ylabel
set y2label \"VDD, EN (V)\"
plot [join $restart ", \\\n    "]
unset multiplot
"
}

set runs [file join $root build plots]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh doc/plots.tcl ?RUNS?"
    exit 2
}
if {[llength $argv] == 1} {
    set runs [file normalize [lindex $argv 0]]
}

set status 0
foreach name {temperature supply compliance trim startup} {
    set target [file join $root doc plot_$name.png]
    if {[catch {plot_$name $runs $target} message]} {
        puts stderr "plots: $target: $message"
        set status 1
    }
}
exit $status
