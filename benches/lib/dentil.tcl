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
# EN and TRIM, eight column loads and the supply VDD (a source value)
proc dentil::bench_deck {title temp supply code body control {enable low} {standby high} {inputs {}}} {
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
    for {set sink 0} {$sink < 8} {incr sink} {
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
