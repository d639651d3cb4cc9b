source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]

set vdd [dentil::corner_vdd]
set temp [spice::env SIGNOFF_TEMP]
set directory [spice::env SIGNOFF_DIR]

# every SINK pin held at 1.5 V, the top of its range, where the off sinks leak most
set body "xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 p4 p5 p6 p7 dentil"

# gmin stands across every junction, and the default 1e-12 S alone would put
# 1.5 pA on each pin. At 1e-15 S a pin carries about 2 fA of it, which sets the
# figure at 0 C, and a smaller gmin leaves the EN-low point unsolved for minutes.
append body "\n.option gmin=1e-15"
set probes {i(vip)}
for {set sink 0} {$sink < 8} {incr sink} {
    append body "\nvhold$sink p$sink 0 1.5"
    lappend probes "-i(vhold$sink)"
}

# EN low with STBY low, and STBY high with EN high
foreach name {off standby} enable {high low} standby {high low} {
    set settings [list enable $enable standby $standby columns {}]
    lassign [dentil::start start_$name "leakage: transient start, $name" $temp $vdd $body $probes $settings] \
        nodeset started

    set control [list "op" "let point = vector([llength $probes])"]
    set index 0
    foreach probe $probes {
        lappend control "let point\[$index\] = $probe"
        incr index
    }
    lappend control {*}[spice::detach point] "wrdata point_$name.dat point"
    spice::run point_$name [dentil::bench_deck "leakage: operating point, $name" $temp $vdd 16 \
        "$body\n[join $nodeset \n]" $control $enable $standby {}] -expect point_$name.dat
    set point [measure::column [measure::read_columns [file join $directory point_$name.dat] 2] 1]
    if {[llength $point] != [llength $probes]} {
        error "leakage: [llength $point] values for [llength $probes] probes"
    }

    # in standby the core and the gate lines still run
    if {$name eq "standby"} {
        dentil::check_point "leakage: supply in standby" [lindex $point 0] [lindex $started 0]
    }
    set largest [tcl::mathfunc::max {*}[lmap current [lrange $point 1 end] {expr {abs($current)}}]]
    spice::figure ${name}_pa [expr {$largest * 1e12}]
}
