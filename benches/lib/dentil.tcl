package require Tcl 8.6
package provide dentil::deck 1.0

namespace eval dentil {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $dentil::root benches lib spice.tcl]
source [file join $dentil::root benches lib measure.tcl]
source [file join $dentil::root trim trim.tcl]

proc dentil::root {} {
    variable root
    return $root
}

# kit inverters drive EN, STBY and the trim bits, as the sensor's registers
# would; EN is the inverse of the node ENABLE, held low unless a bench drives
# it, STBY that of STANDBY, held high, and INPUTS maps a trim bit to a bench's
# own node in place of its code
proc dentil::controls {code {enable low} {standby high} {inputs {}}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code \"$code\" is not an integer from 0 to 31"
    }
    set lines [list "rlow low 0 1k" "rhigh high vdd 1k" \
        "xien $enable 0 0 vdd vdd en sky130_fd_sc_hd__inv_1" \
        "xisb $standby 0 0 vdd vdd stby sky130_fd_sc_hd__inv_1"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set input [expr {($code >> $bit) & 1 ? "low" : "high"}]
        if {[dict exists $inputs $bit]} {
            set input [dict get $inputs $bit]
        }
        lappend lines "xit$bit $input 0 0 vdd vdd trim$bit sky130_fd_sc_hd__inv_1"
    }
    return $lines
}

# a deck around BODY: the corner's models at TEMP, the cells, kit inverters on
# EN, STBY and TRIM (INPUTS as controls takes it), column loads on the sinks in
# COLUMNS and the supply VDD (a source value)
proc dentil::bench_deck {title temp supply code body control {enable low} {standby high} {columns {0 1 2 3 4 5 6 7}} {inputs {}}} {
    set root [root]
    set lines [list "* $title" [spice::header $temp]]
    lappend lines \
        ".include [spice::env SIGNOFF_NETLIST]" \
        ".include [spice::env PDK_ROOT]/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include $root/ip/dentil_core.spice" \
        ".include $root/ip/dentil.spice" \
        ".include $root/benches/columns.spice" \
        ".option num_threads=1 method=gear" "" \
        "vsupply vdd 0 $supply" "vip vdd vddip 0" {*}[controls $code $enable $standby $inputs] $body
    foreach sink $columns {
        if {![string is integer -strict $sink] || $sink < 0 || $sink > 7} {
            error "column \"$sink\" is not a sink from 0 to 7"
        }
        lappend lines "xcol$sink s$sink vdd g$sink column"
    }
    lappend lines "" ".control" {*}$control ".endc" ".end" ""
    return [join $lines "\n"]
}

# whole IP from a 10 us supply ramp; the deck writes the eight sink currents,
# averaged from 130 us to 150 us, to DATA
proc dentil::sink_deck {title code vdd temp data} {
    set saves {}
    set control [list "tran 0.2u 150u" "let sinks = vector(8)"]
    for {set sink 0} {$sink < 8} {incr sink} {
        lappend saves "i(v.xcol$sink.vsense)"
        lappend control \
            "meas tran sink$sink avg i(v.xcol$sink.vsense) from=130u to=150u" \
            "let sinks\[$sink\] = sink$sink"
    }
    lappend control {*}[spice::detach sinks] "wrdata $data sinks"
    set body "xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 s0 s1 s2 s3 s4 s5 s6 s7 dentil\n.save [join $saves]"
    return [bench_deck $title $temp "pwl(0 0 10u $vdd)" $code $body $control]
}

# eight sink currents in A, from one transient run
proc dentil::sinks {name code vdd temp} {
    set data $name.dat
    spice::run $name [sink_deck "$name, code $code, $vdd V, $temp C" $code $vdd $temp $data] -expect $data
    return [read_sinks [file join [spice::env SIGNOFF_DIR] $data]]
}

proc dentil::read_sinks {path} {
    set rows [measure::read_columns $path 2]
    if {[llength $rows] != 8} {
        error "$path: expected eight sink currents, got [llength $rows] rows"
    }
    set currents [measure::column $rows 1]
    foreach current $currents {
        if {$current <= 0} {
            error "$path: a sink carries $current A, so the reference is off"
        }
    }
    return $currents
}

proc dentil::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# the tester's file: one eighth of the total sink current at code 16
proc dentil::write_measurement {path currents} {
    set channel [open $path w]
    puts $channel [format "%.6f uA" [expr {[mean $currents] * 1e6}]]
    close $channel
}

# the production procedure: code 16, the tester's file, the code it returns
proc dentil::trim_code {vdd temp} {
    set untrimmed [sinks untrimmed 16 $vdd $temp]
    set measurement [file join [spice::env SIGNOFF_DIR] measured.txt]
    write_measurement $measurement $untrimmed
    return [list [trim::code $measurement] $untrimmed]
}

proc dentil::corner_vdd {} {
    set vdd [spice::env SIGNOFF_VDD]
    if {![string is double -strict $vdd]} {
        error "SIGNOFF_VDD \"$vdd\" is not a number"
    }
    return $vdd
}

# subcircuits of netlist TEXTS as name -> {ports lines}, lines as lists of
# lower-case tokens with continuation lines joined
proc dentil::subcircuits {texts} {
    set cells {}
    foreach text $texts {
        set text [regsub -all {\n[ \t]*\+} [string tolower $text] " "]
        set name ""
        foreach line [split $text "\n"] {
            set tokens [regexp -all -inline {\S+} $line]
            if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "*"} {
                continue
            }
            switch -- [lindex $tokens 0] {
                .subckt {
                    if {$name ne ""} {
                        error "subcircuit [lindex $tokens 1] starts inside $name"
                    }
                    set name [lindex $tokens 1]
                    if {[dict exists $cells $name]} {
                        error "subcircuit $name is defined twice"
                    }
                    set ports [lsearch -all -inline -not [lrange $tokens 2 end] *=*]
                    set lines {}
                }
                .ends {
                    if {$name eq ""} {
                        error "an .ends stands outside any subcircuit"
                    }
                    dict set cells $name [list $ports $lines]
                    set name ""
                }
                default {
                    if {$name ne ""} {
                        lappend lines $tokens
                    }
                }
            }
        }
        if {$name ne ""} {
            error "subcircuit $name has no .ends"
        }
    }
    return $cells
}

# every node inside INSTANCE of CELL but its ports, by its path as ngspice
# names it (xdut.xcore.xscm.xmi), through the subcircuits that CELLS holds
proc dentil::inner_nodes {cells cell instance} {
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell"
    }
    lassign [dict get $cells $cell] ports lines
    set nodes {}
    foreach tokens $lines {
        set name [lindex $tokens 0]
        switch -- [string index $name 0] {
            x {
                set words [lsearch -all -inline -not [lrange $tokens 1 end] *=*]
                set terminals [lrange $words 0 end-1]
                set child [lindex $words end]
                if {[dict exists $cells $child]} {
                    lappend nodes {*}[inner_nodes $cells $child $instance.$name]
                }
            }
            c - r {
                set terminals [lrange $tokens 1 2]
            }
            default {
                error "cannot read the nodes of \"[join $tokens]\" in $cell"
            }
        }
        if {[llength $terminals] == 0} {
            error "\"[join $tokens]\" in $cell has no nodes"
        }
        foreach node $terminals {
            if {$node ne "0" && $node ni $ports} {
                lappend nodes $instance.$node
            }
        }
    }
    return [lsort -unique $nodes]
}

# inner nodes of the whole IP as the instance xdut
proc dentil::ip_nodes {} {
    set root [root]
    set texts {}
    foreach path [list [spice::env SIGNOFF_NETLIST] $root/ip/dentil_core.spice $root/ip/dentil.spice] {
        lappend texts [spice::read_file $path]
    }
    return [inner_nodes [subcircuits $texts] dentil xdut]
}

# control lines that write the last point of a transient run to DATA, the
# voltage of each node and then each probe expression
proc dentil::state_control {nodes probes data} {
    set count [expr {[llength $nodes] + [llength $probes]}]
    set lines [list "let last = length(time) - 1" "let state = vector($count)"]
    set index 0
    foreach node $nodes {
        lappend lines "let state\[$index\] = v($node)\[last\]"
        incr index
    }
    foreach probe $probes {
        lappend lines "let state\[$index\] = ($probe)\[last\]"
        incr index
    }
    lappend lines {*}[spice::detach state] "wrdata $data state"
    return $lines
}

# the values that state_control wrote, as {node voltages} {probe values}
proc dentil::read_state {path nodes probes} {
    set values [measure::column [measure::read_columns $path 2] 1]
    set count [expr {[llength $nodes] + [llength $probes]}]
    if {[llength $values] != $count} {
        error "$path: [llength $values] values for [llength $nodes] nodes and [llength $probes] probes"
    }
    return [list [lrange $values 0 [llength $nodes]-1] [lrange $values [llength $nodes] end]]
}

proc dentil::nodeset {nodes voltages} {
    if {[llength $nodes] != [llength $voltages]} {
        error "[llength $voltages] voltages for [llength $nodes] nodes"
    }
    return [lmap node $nodes voltage $voltages {format ".nodeset v(%s)=%.9g" $node $voltage}]
}

# an operating point that carries a current more than 2% from the transient's
# has left the started state, and no small-signal figure from it counts
proc dentil::check_point {what point started} {
    if {[measure::differ_pct $point $started] > 2.0} {
        error "$what: [format %.6g $point] A at the operating point against [format %.6g $started] A in the transient"
    }
}

# the whole IP with a 0 V source between each SINK pin and its column
proc dentil::pinned_ip {} {
    set lines [list "xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 p4 p5 p6 p7 dentil"]
    for {set sink 0} {$sink < 8} {incr sink} {
        lappend lines "vpin$sink s$sink p$sink 0"
    }
    return [join $lines "\n"]
}

# a transient start of BODY from a 10 us supply ramp at code 16; returns the
# .nodeset lines of the IP's inner nodes at 150 us and the values of PROBES
# there. OPTIONS may set enable, standby and columns as bench_deck takes them.
proc dentil::start {name title temp vdd body probes {options {}}} {
    set settings [dict merge {enable low standby high columns {0 1 2 3 4 5 6 7}} $options]
    if {[dict size $settings] != 3} {
        error "start takes enable, standby and columns, not [join [dict keys $options] {, }]"
    }
    set nodes [ip_nodes]
    set control [list "tran 0.2u 150u" {*}[state_control $nodes $probes $name.dat]]
    set deck [bench_deck $title $temp "pwl(0 0 10u $vdd)" 16 $body $control \
        [dict get $settings enable] [dict get $settings standby] [dict get $settings columns]]
    spice::run $name $deck -expect $name.dat
    lassign [read_state [file join [spice::env SIGNOFF_DIR] $name.dat] $nodes $probes] voltages values
    return [list [nodeset $nodes $voltages] $values]
}
