set library [file join [file dirname [file normalize [info script]]] lib]
source [file join $library spice.tcl]
source [file join $library measure.tcl]
source [file join $library dentil.tcl]
source [file join [dentil::root] trim trim.tcl]

set vdd [dentil::corner_vdd]
set temp [spice::env SIGNOFF_TEMP]

set untrimmed [dentil::sinks untrimmed 16 $vdd $temp]
set measurement [file join [spice::env SIGNOFF_DIR] measured.txt]
dentil::write_measurement $measurement $untrimmed
set code [trim::code $measurement]

set trimmed [dentil::sinks trimmed $code $vdd $temp]

spice::figure error_pct [measure::worst_error_pct $trimmed 1e-6]
spice::figure untrimmed_ua [expr {[dentil::mean $untrimmed] * 1e6}]
spice::figure code $code %d
