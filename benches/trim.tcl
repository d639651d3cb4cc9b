source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]

set vdd [dentil::corner_vdd]
set temp [spice::env SIGNOFF_TEMP]

lassign [dentil::trim_code $vdd $temp] code untrimmed
set trimmed [dentil::sinks trimmed $code $vdd $temp]

spice::figure error_pct [measure::worst_error_pct $trimmed 1e-6]
spice::figure untrimmed_ua [expr {[dentil::mean $untrimmed] * 1e6}]
spice::figure code $code %d
