source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]

set vdd [dentil::corner_vdd]
set temp [spice::env SIGNOFF_TEMP]
set directory [spice::env SIGNOFF_DIR]

# SINK0's column gate sits at 1.3 V whatever the supply, so its pin holds
# still and the figure is the IP's own
set body [dentil::pinned_ip]
lassign [dentil::start start "psrr: transient start" $temp $vdd $body {i(vpin0)}] nodeset started

set control [list "op" "let point = vector(1)" "let point\[0\] = i(vpin0)" {*}[spice::detach point] \
    "wrdata point.dat point" "setplot \$run" "ac dec 10 1k 1meg" "wrdata ripple.dat i(vpin0)"]
spice::run ripple [dentil::bench_deck "psrr: 1 V of ripple on VDD, SINK0" $temp "$vdd ac 1" 16 \
    "$body\n[join $nodeset \n]" $control] -expect point.dat ripple.dat

set point [lindex [measure::column [measure::read_columns [file join $directory point.dat] 2] 1] 0]
dentil::check_point "psrr: SINK0" $point [lindex $started 0]

set rows [measure::read_columns [file join $directory ripple.dat] 3]
foreach frequency {1e3 1e5 1e6} name {1k 100k 1m} {
    set response [lrange [measure::at_frequency $rows $frequency] 1 2]
    spice::figure psrr_${name}_db [measure::rejection_db $response $point $vdd]
}

# the least rejection over the sweep
set least Inf
foreach row $rows {
    set least [expr {min($least, [measure::rejection_db [lrange $row 1 2] $point $vdd])}]
}
spice::figure psrr_least_db $least
