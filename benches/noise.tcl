source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]

set vdd [dentil::corner_vdd]
set temp [spice::env SIGNOFF_TEMP]
set directory [spice::env SIGNOFF_DIR]

# SINK0 alone, and the eight sinks summed by a chain of current-controlled
# sources, each as 1 V per uA
set body [dentil::pinned_ip]
append body "\nhsingle single 0 vpin0 1meg\nhsum0 sum0 0 vpin0 1meg"
for {set sink 1} {$sink < 8} {incr sink} {
    append body "\nhsum$sink sum$sink sum[expr {$sink - 1}] vpin$sink 1meg"
}

lassign [dentil::start start "noise: transient start" $temp $vdd $body {i(vpin0)}] nodeset started

# signoff's header names no solver and KLU breaks .noise, so the deck asks
# for Sparse and its log must say that Sparse ran
set control [list "op" "let point = vector(1)" "let point\[0\] = i(vpin0)" {*}[spice::detach point] \
    "wrdata point.dat point" "setplot \$run" \
    "noise v(single) vsupply dec 20 1k 1meg" "noise v(sum7) vsupply dec 20 1k 1meg" \
    "let totals = vector(2)" "let totals\[0\] = noise2.onoise_total" "let totals\[1\] = noise4.onoise_total" \
    {*}[spice::detach totals] "wrdata totals.dat totals" \
    "setplot noise1" "wrdata single.dat onoise_spectrum" "setplot noise3" "wrdata sum.dat onoise_spectrum"]
set log [spice::run noise [dentil::bench_deck "noise: SINK0 and the sum of eight" $temp "$vdd ac 1" 16 \
    "$body\n.option sparse\n[join $nodeset \n]" $control] -expect point.dat totals.dat single.dat sum.dat]
set text [spice::read_file $log]
if {[regexp -nocase {using klu} $text] || ![regexp -nocase {using sparse} $text]} {
    error "$log: the noise run did not use the Sparse solver"
}

set point [lindex [measure::column [measure::read_columns [file join $directory point.dat] 2] 1] 0]
dentil::check_point "noise: SINK0" $point [lindex $started 0]

# spectra and totals in A, from 1 V per uA
set scale 1e-6
set single [measure::read_columns [file join $directory single.dat] 2]
set sum [measure::read_columns [file join $directory sum.dat] 2]
lassign [lmap value [measure::column [measure::read_columns [file join $directory totals.dat] 2] 1] {
    expr {$value * $scale}
}] single_rms sum_rms

foreach frequency {1e3 1e5} name {1k 100k} {
    set density [expr {[lindex [measure::at_frequency $single $frequency] 1] * $scale}]
    set common [measure::common_part [expr {[lindex [measure::at_frequency $sum $frequency] 1] * $scale}] $density 8]
    spice::figure sink_${name}_pa [expr {$density * 1e12}]
    spice::figure common_${name}_pa [expr {$common * 1e12}]
}
set common_rms [measure::common_part $sum_rms $single_rms 8]
spice::figure sink_rms_na [expr {$single_rms * 1e9}]
spice::figure sink_rms_pct [expr {$single_rms / 1e-6 * 100}]
spice::figure common_rms_na [expr {$common_rms * 1e9}]
spice::figure common_rms_pct [expr {$common_rms / 1e-6 * 100}]
