source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]

set vdd [dentil::corner_vdd]
set temp [spice::env SIGNOFF_TEMP]

# mean of the eight sinks at a spread of codes, for the datasheet's trim plot
set lines [list "# code mean_a"]
foreach code {0 4 8 12 16 20 24 28 31} {
    set mean [dentil::mean [dentil::sinks code$code $code $vdd $temp]]
    lappend lines [format "%d %.9g" $code $mean]
    spice::figure code${code}_ua [expr {$mean * 1e6}]
}
spice::write_file [file join [spice::env SIGNOFF_DIR] codes.dat] "[join $lines \n]\n"
