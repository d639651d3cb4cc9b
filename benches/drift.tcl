source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]

set vdd [dentil::corner_vdd]
set temperatures {0 10 20 27 40 50 60 70 85}

lassign [dentil::trim_code $vdd 27] code

foreach temp $temperatures {
    dict set sweep $temp [dentil::sinks drift_$temp $code $vdd $temp]
}

# worst sink, peak to peak over temperature in percent of its 27 C value
set worst 0.0
for {set sink 0} {$sink < 8} {incr sink} {
    set values [lmap temp $temperatures {lindex [dict get $sweep $temp] $sink}]
    set reference [lindex [dict get $sweep 27] $sink]
    set worst [expr {max($worst, [measure::pp_pct $values $reference])}]
}

spice::figure drift_pct $worst
spice::figure code $code %d
