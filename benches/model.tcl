source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]
source [file join [dentil::root] benches lib model.tcl]

set vdd [dentil::corner_vdd]
set corner_temp [spice::env SIGNOFF_TEMP]
set directory [spice::env SIGNOFF_DIR]
set root [dentil::root]
set vdd_min 1.62
set fit_temps {0 27 85}
set compare_temps {10 20 40 50 60 70 80}
set supplies {1.62 1.8 1.98}

if {$vdd < $vdd_min} {
    error "the model bench needs a supply of at least $vdd_min V, not $vdd V"
}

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

# columns sensed at their pins, for the fast events
proc pin_body {} {
    set lines [list "xdut vddip 0 en stby trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 p4 p5 p6 p7 dentil"]
    set saves {v(vdd)}
    for {set sink 0} {$sink < 8} {incr sink} {
        lappend lines "vpin$sink s$sink p$sink 0"
        lappend saves "i(vpin$sink)"
    }
    lappend lines ".save [join $saves]"
    return [list [join $lines \n] [join $saves]]
}

# times in s, supply and the eight sinks of a wrdata file of v(vdd) and eight currents
proc read_run {name} {
    set rows [measure::read_columns [file join [spice::env SIGNOFF_DIR] $name.dat] 18]
    set sinks {}
    for {set sink 0} {$sink < 8} {incr sink} {
        lappend sinks [measure::column $rows [expr {2 * $sink + 3}]]
    }
    return [list [measure::column $rows 0] [measure::column $rows 1] $sinks]
}

proc mean_sink {sinks} {
    lassign $sinks s0 s1 s2 s3 s4 s5 s6 s7
    return [lmap a $s0 b $s1 c $s2 d $s3 e $s4 f $s5 g $s6 h $s7 {expr {($a + $b + $c + $d + $e + $f + $g + $h) / 8.0}}]
}

# supply sweep at the corner's temperature: down to 0.6 V and back at 1 mV/us
lassign [pin_body] body saves
set slow_start [expr {50e-6 + ($vdd - 1.4) / 10e3}]
set bottom [expr {$slow_start + 800e-6}]
set top [expr {$bottom + 800e-6}]
set sweep_supply [format "pwl(0 0 10u %g 50u %g %.6g 1.4 %.6g 0.6 %.6g 1.4 %.6g 1.4)" \
    $vdd $vdd $slow_start $bottom $top [expr {$top + 20e-6}]]
spice::run sweep [dentil::bench_deck "model: supply sweep" $corner_temp $sweep_supply 16 $body \
    [list "tran 0.5u [format %.6g [expr {$top + 20e-6}]]" "wrdata sweep.dat $saves"]] -expect sweep.dat
lassign [read_run sweep] times supply_trace sinks
set mean [mean_sink $sinks]
set half [expr {0.5 * [model::window_average $times $mean 40e-6 50e-6]}]
set falls [model::crossing $times $mean $half falling 50e-6]
set returns [model::crossing $times $mean $half rising $bottom]
set vdd_off [model::value_at $times $supply_trace $falls]
set vdd_on [model::value_at $times $supply_trace $returns]
if {!($vdd_off < $vdd_on)} {
    error "sweep: the sinks fall at $vdd_off V and return at $vdd_on V, so there is no hysteresis"
}

# start, standby and restart at each supply
# The supply ramps over 10 us, STBY is high from 60 us to 70 us and EN low from
# 80 us to 90 us. At 1.8 V the code then goes from 16 to 24 and back, and the
# supply steps to 1.62 V and later dips to 1.5 V, each for 20 us with 1 us edges.
set short_end 150e-6
set trim_at {150e-6 160e-6}
set step_at {175e-6 196e-6}
set dip_at {220e-6 241e-6}
set edge 1e-6
set long_end 265e-6
foreach supply $supplies {
    set stop $short_end
    set points "0 0 10u $supply"
    set inputs {}
    set extra {}
    if {$supply == 1.8} {
        set stop $long_end
        foreach {low level} [list $step_at 1.62 $dip_at 1.5] {
            lassign $low down up
            append points [format " %.6g 1.8 %.6g %g %.6g %g %.6g 1.8" $down [expr {$down + $edge}] $level \
                $up $level [expr {$up + $edge}]]
        }
        lassign $trim_at set clear
        lappend extra [format "vbit bit_drive 0 pwl(0 %g %.6g %g %.6g 0 %.6g 0 %.6g %g)" $supply $set $supply \
            [expr {$set + 5e-9}] $clear [expr {$clear + 5e-9}] $supply] "rbit bit_drive bit3 1k"
        set inputs {3 bit3}
    }
    set name timing_$supply
    set lines [list $body \
        [format "vsb standby_drive 0 pwl(0 %g 60u %g 60.005u 0 70u 0 70.005u %g)" $supply $supply $supply] \
        "rsb standby_drive standby 1k" \
        [format "venable enable_drive 0 pwl(0 0 80u 0 80.1u %g 90u %g 90.1u 0)" $supply $supply] \
        "renable enable_drive enable 1k" {*}$extra]
    spice::run $name [dentil::bench_deck "model: start, standby and restart at $supply V" $corner_temp \
        "pwl($points)" 16 [join $lines \n] [list "tran 50n [format %.6g $stop]" "wrdata $name.dat $saves"] \
        enable standby {0 1 2 3 4 5 6 7} $inputs] -expect $name.dat
    set run($supply) [read_run $name]
}

# delays at each supply, the worst of the eight sinks
proc delays {times sinks crossing} {
    set supply 0.0
    set enable 0.0
    set wake 0.0
    foreach current $sinks {
        foreach when {59.9e-6 149.9e-6} {
            set on [model::value_at $times $current $when]
            if {$on < 0.5e-6} {
                error "a sink carries [expr {$on * 1e6}] uA at [expr {$when * 1e6}] us, so the core did not start"
            }
        }
        set supply [expr {max($supply, [model::settle_time $times $current 0 59.9e-6 0.02] - $crossing)}]
        set wake [expr {max($wake, [model::settle_time $times $current 70e-6 79.9e-6 0.01])}]
        set enable [expr {max($enable, [model::settle_time $times $current 90e-6 149.9e-6 0.02])}]
    }
    if {$supply <= 0} {
        error "the sinks settled before the supply passed the start threshold"
    }
    return [list $supply $enable $wake]
}

set off {}
set standby {}
foreach supply $supplies {
    lassign $run($supply) times supply_trace sinks
    set crossing [expr {10e-6 * $vdd_on / $supply}]
    set transistor_delays($supply) [delays $times $sinks $crossing]
    foreach current $sinks {
        lappend off [model::window_average $times $current 87e-6 90e-6]
        lappend standby [model::window_average $times $current 67e-6 70e-6]
    }
}
set i_off [dentil::mean $off]
set i_standby [dentil::mean $standby]

# trim settling and the kick of the step to 1.62 V, from the 1.8 V run
lassign $run(1.8) times supply_trace sinks
set mean [mean_sink $sinks]
lassign $trim_at set clear
set t_trim [expr {0.5 * ([model::step_delay $times $mean [expr {$set - 2e-6}] $set $clear] \
    + [model::step_delay $times $mean [expr {$clear - 2e-6}] $clear [expr {$clear + 10e-6}]])}]
lassign $step_at down up
set from [expr {$down - 3e-6}]
set to [expr {$up + 20e-6}]
set before [model::window_average $times $mean $from $down]
set window_times {}
set window_supply {}
set deviations {}
foreach time $times supply $supply_trace current $mean {
    if {$time >= $from && $time <= $to} {
        lappend window_times $time
        lappend window_supply $supply
        lappend deviations [expr {$current / ($before * (1 + $slope * ($supply - 1.8))) - 1}]
    }
}
lassign [model::supply_kick $window_times $window_supply $deviations] kick t_kick

# parameter file
set params [dict create I_UNTRIMMED [dict get $fit 27] TEMP_EXPONENT $exponent TEMP_CURVATURE $curvature \
    SUPPLY_SLOPE $slope SUPPLY_KICK $kick T_KICK $t_kick I_OFF $i_off I_STANDBY $i_standby \
    VDD_OFF $vdd_off VDD_ON $vdd_on T_TRIM $t_trim]
foreach supply $supplies tag {1V62 1V80 1V98} {
    lassign $transistor_delays($supply) start enable wake
    dict set params T_SUPPLY_$tag $start
    dict set params T_ENABLE_$tag $enable
    dict set params T_WAKE_$tag $wake
}
set params_path [file join $directory model.params]
model::write_params $params_path $params
set params [model::read_params $params_path]

# the model through the same events
set comparisons {}
foreach supply $supplies {
    set points [list 0 0 10e-6 $supply]
    set code_points {0 16}
    if {$supply == 1.8} {
        foreach {low level} [list $step_at 1.62 $dip_at 1.5] {
            lassign $low down up
            lappend points $down 1.8 [expr {$down + $edge}] $level $up $level [expr {$up + $edge}] 1.8
        }
        lappend points $long_end 1.8
        lappend code_points {*}[lindex $trim_at 0] 24 [lindex $trim_at 1] 16
    } else {
        lappend points $short_end $supply
    }
    set stimulus [model::stimulus $corner_temp $points {0 1 80e-6 0 90e-6 1} {0 0 60e-6 1 70e-6 0} $code_points 10e-9]
    set wave($supply) [model::run_wave $root $directory $params model_$supply $stimulus]
    if {$supply != 1.8} {
        lassign $wave($supply) model_times model_sinks
        set crossing [expr {10e-6 * $vdd_on / $supply}]
        set model_delays [delays $model_times $model_sinks $crossing]
        foreach name {start enable wake} model $model_delays measured $transistor_delays($supply) {
            lappend comparisons [list "$name at $supply V" $model $measured]
        }
    }
}

# dip, every sink outside the first microsecond after each edge
lassign $run(1.8) times supply_trace sinks
lassign $wave(1.8) model_times model_sinks
lassign $dip_at down up
set skip [list [list $down [expr {$down + $edge + 1e-6}]] [list $up [expr {$up + $edge + 1e-6}]]]
set dip_error 0.0
set dip_depth 0.0
set settled [model::window_average $times [mean_sink $sinks] [expr {$down - 3e-6}] $down]
foreach current $sinks model_current $model_sinks {
    set dip_error [expr {max($dip_error, [model::worst_deviation_pct $times $current $model_times $model_current \
        [expr {$down - 5e-6}] [expr {$long_end - 1e-6}] $skip])}]
}
foreach time $times current [mean_sink $sinks] {
    if {$time >= $down && $time <= $long_end} {
        set dip_depth [expr {max($dip_depth, 100.0 * abs($current / $settled - 1))}]
    }
}

# temperature sweep of the model at the production code
set all_temps [lsort -real [concat $fit_temps $compare_temps]]
set sweep [model::run_icarus $root $directory $params $code $vdd $all_temps]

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
spice::figure timing_error_pct [model::worst_relative_pct $comparisons]
spice::figure dip_error_pct $dip_error
spice::figure dip_transistor_pct $dip_depth
spice::figure code $code %d
spice::figure untrimmed_ua [expr {[dict get $fit 27] * 1e6}]
spice::figure temp_exponent $exponent
spice::figure temp_curvature $curvature
spice::figure supply_pct_per_v [expr {$slope * 100}]
spice::figure kick_pct_per_v [expr {$kick * 100}]
spice::figure kick_us [expr {$t_kick * 1e6}]
spice::figure off_na [expr {$i_off * 1e9}]
spice::figure standby_na [expr {$i_standby * 1e9}]
spice::figure vdd_off_v $vdd_off
spice::figure vdd_on_v $vdd_on
spice::figure trim_us [expr {$t_trim * 1e6}]
foreach supply $supplies {
    lassign $transistor_delays($supply) start enable wake
    set tag [string map {. v} $supply]
    spice::figure supply_start_us_$tag [expr {$start * 1e6}]
    spice::figure enable_start_us_$tag [expr {$enable * 1e6}]
    spice::figure wake_us_$tag [expr {$wake * 1e6}]
}
