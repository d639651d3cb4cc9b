source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]

set vdd [dentil::corner_vdd]
set temp [spice::env SIGNOFF_TEMP]
set directory [spice::env SIGNOFF_DIR]

# SINK0 held by a source at each level, the other seven on their column loads
foreach level {0.4 1.5} name {low high} {
    set body "xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 p0 s1 s2 s3 s4 s5 s6 s7 dentil\nvtest p0 0 dc $level ac 1"
    lassign [dentil::start start_$name "output: transient start, SINK0 at $level V" $temp $vdd $body {-i(vtest)} \
        {columns {1 2 3 4 5 6 7}}] nodeset started

    set control [list "op" "let point = vector(1)" "let point\[0\] = -i(vtest)" {*}[spice::detach point] \
        "wrdata point_$name.dat point" "setplot \$run" "ac dec 10 1 100meg" "wrdata pin_$name.dat -i(vtest)"]
    spice::run pin_$name [dentil::bench_deck "output: SINK0 at $level V" $temp $vdd 16 \
        "$body\n[join $nodeset \n]" $control low high {1 2 3 4 5 6 7}] -expect point_$name.dat pin_$name.dat

    set point [lindex [measure::column [measure::read_columns [file join $directory point_$name.dat] 2] 1] 0]
    dentil::check_point "output: SINK0 at $level V" $point [lindex $started 0]

    set rows [measure::read_columns [file join $directory pin_$name.dat] 3]
    lassign [measure::output_rc [lrange [measure::at_frequency $rows 1e3] 1 2] 1e3] resistance capacitance
    spice::figure resistance_${name}_mohm [expr {$resistance * 1e-6}]
    spice::figure capacitance_${name}_ff [expr {$capacitance * 1e15}]
}
