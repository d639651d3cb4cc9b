source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]
source [file join [dentil::root] benches lib model.tcl]

set vdd [dentil::corner_vdd]
set corner_temp [spice::env SIGNOFF_TEMP]
set directory [spice::env SIGNOFF_DIR]
set root [dentil::root]
set vdd_min 1.62
set fit_temps {0 27 85}
set compare_temps {10 20 40 50 60 70 80}

# sinks by code and temperature; a production code of 16 reuses the fitting runs
proc sinks_at {code temp} {
    global runs vdd
    if {![dict exists $runs $code $temp]} {
        dict set runs $code $temp [dentil::sinks sinks_${code}_$temp $code $vdd $temp]
    }
    return [dict get $runs $code $temp]
}

# untrimmed core at three temperatures; the 27 C run is the tester's too
lassign [dentil::trim_code $vdd 27] code untrimmed
dict set runs 16 27 $untrimmed
foreach temp $fit_temps {
    dict set fit $temp [dentil::mean [sinks_at 16 $temp]]
}
lassign [model::temperature_law $fit] exponent curvature

# supply ends at 27 C
foreach supply {1.62 1.98} {
    set at_supply($supply) [dentil::mean [dentil::sinks supply_$supply 16 $supply 27]]
}
set slope [model::supply_slope 1.62 $at_supply(1.62) 1.98 $at_supply(1.98) [dict get $fit 27]]

# start-up at the corner's temperature: 10 us ramp, EN low from 200 us to 300 us
if {$vdd < $vdd_min} {
    error "the model bench needs a supply of at least $vdd_min V, not $vdd V"
}
set vectors {}
for {set sink 0} {$sink < 8} {incr sink} {
    lappend vectors "i(v.xcol$sink.vsense)"
}
set body [join [list \
    "venable enable_drive 0 pwl(0 0 200u 0 200.1u $vdd 300u $vdd 300.1u 0)" \
    "renable enable_drive enable 1k" \
    "xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 s0 s1 s2 s3 s4 s5 s6 s7 dentil" \
    ".save [join $vectors]"] "\n"]
set control [list "tran 0.1u 400u" "wrdata startup.dat [join $vectors]"]
spice::run startup [dentil::bench_deck "model: supply ramp and EN restart" $corner_temp \
    "pwl(0 0 10u $vdd)" 16 $body $control enable] -expect startup.dat
set rows [measure::read_columns [file join $directory startup.dat] 16]
set times [measure::column $rows 0]
set ramp_reached [expr {10e-6 * $vdd_min / $vdd}]
set t_supply 0.0
set t_enable 0.0
set off {}
for {set sink 0} {$sink < 8} {incr sink} {
    set current [measure::column $rows [expr {2 * $sink + 1}]]
    set t_supply [expr {max($t_supply, [model::settle_time $times $current 0 199e-6 0.02] - $ramp_reached)}]
    set t_enable [expr {max($t_enable, [model::settle_time $times $current 300e-6 399.9e-6 0.02])}]
    lappend off [model::window_average $times $current 290e-6 300e-6]
    foreach when {199e-6 399.9e-6} {
        set on [model::value_at $times $current $when]
        if {$on < 0.5e-6} {
            error "startup: sink $sink carries [expr {$on * 1e6}] uA at [expr {$when * 1e6}] us, so the core did not start"
        }
    }
}
if {$t_supply <= 0} {
    error "startup: the sinks settled before the supply reached $vdd_min V"
}
set i_off [dentil::mean $off]

# parameter file, then the model in Icarus at the production code
set params [dict create I_UNTRIMMED [dict get $fit 27] TEMP_EXPONENT $exponent \
    TEMP_CURVATURE $curvature SUPPLY_SLOPE $slope I_OFF $i_off T_SUPPLY $t_supply T_ENABLE $t_enable]
set params_path [file join $directory model.params]
model::write_params $params_path $params
set all_temps [lsort -real [concat $fit_temps $compare_temps]]
set sweep [model::run_icarus $root $directory [model::read_params $params_path] $code $vdd $all_temps]

# transistors at the production code
foreach temp $all_temps {
    dict set transistors $temp [sinks_at $code $temp]
}
set compared [dict filter $transistors script {temp values} {expr {$temp ni $fit_temps}}]
set fitted [dict filter $transistors script {temp values} {expr {$temp in $fit_temps}}]

# trimmed current against temperature, for the datasheet's plot
set lines [list "# temp_c transistors_a model_a fit"]
foreach temp $all_temps {
    lappend lines [format "%g %.9e %.9e %d" $temp [dentil::mean [dict get $transistors $temp]] \
        [dentil::mean [dict get $sweep $temp]] [expr {$temp in $fit_temps}]]
}
spice::write_file [file join $directory model_curve.dat] "[join $lines \n]\n"

spice::figure error_pct [model::error_pct $sweep $compared]
spice::figure fit_error_pct [model::error_pct $sweep $fitted]
spice::figure code $code %d
spice::figure untrimmed_ua [expr {[dict get $fit 27] * 1e6}]
spice::figure temp_exponent $exponent
spice::figure temp_curvature $curvature
spice::figure supply_pct_per_v [expr {$slope * 100}]
spice::figure off_na [expr {$i_off * 1e9}]
spice::figure supply_start_us [expr {$t_supply * 1e6}]
spice::figure enable_start_us [expr {$t_enable * 1e6}]
