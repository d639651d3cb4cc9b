package provide dentil::acm 1.0

namespace eval acm {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
    variable floor_ratio 100.0
    variable minimum_points 5
}

proc acm::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    variable kelvin
    set kelvins [expr {$temp_c + $kelvin}]
    if {$kelvins <= 0} {
        error "temperature $temp_c C is below absolute zero"
    }
    return [expr {$boltzmann * $kelvins / $charge}]
}

proc acm::check_numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value
            || abs($value) > 1.7976931348623157e308} {
            error "$name holds \"$value\", which is not a finite number"
        }
    }
}

proc acm::extract {vgs id temp_c w l} {
    variable floor_ratio
    variable minimum_points

    set count [llength $vgs]
    if {$count != [llength $id]} {
        error "V_GS has $count points and I_D has [llength $id]"
    }
    if {$count < $minimum_points} {
        error "a sweep of $count points is too short (at least $minimum_points)"
    }
    acm::check_numbers V_GS $vgs
    acm::check_numbers I_D $id
    acm::check_numbers "W and L" [list $w $l $temp_c]
    if {$w <= 0 || $l <= 0} {
        error "W and L must be positive"
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $vgs $k] <= [lindex $vgs [expr {$k - 1}]]} {
            error "V_GS must rise at every point (point $k)"
        }
    }
    set phi_t [acm::thermal_voltage $temp_c]

    # leakage floor
    set floor [lindex $id 0]
    set threshold [expr {$floor_ratio * abs($floor)}]
    set net {}
    set usable {}
    foreach current $id {
        set value [expr {$current - $floor}]
        lappend net $value
        lappend usable [expr {$value > 0 && $value >= $threshold}]
    }

    # gm/ID from the log derivative
    set ratio {}
    set best -1
    set best_ratio 0.0
    for {set k 0} {$k < $count} {incr k} {
        set below [expr {$k - 1}]
        set above [expr {$k + 1}]
        if {$k == 0 || $above >= $count || ![lindex $usable $below]
            || ![lindex $usable $k] || ![lindex $usable $above]} {
            lappend ratio {}
            continue
        }
        set value [expr {(log([lindex $net $above]) - log([lindex $net $below]))
                         / ([lindex $vgs $above] - [lindex $vgs $below])}]
        lappend ratio $value
        if {$value > $best_ratio} {
            set best_ratio $value
            set best $k
        }
    }
    if {$best < 0} {
        error "no point of the sweep rises above $floor_ratio times the leakage floor ($floor A)"
    }

    # i_f = 3 where gm/ID falls to 2/3 of its peak
    set target [expr {2.0 * $best_ratio / 3.0}]
    set crossing -1
    for {set k [expr {$best + 1}]} {$k < $count} {incr k} {
        set value [lindex $ratio $k]
        if {$value eq ""} {
            break
        }
        if {$value <= $target} {
            set crossing $k
            break
        }
    }
    if {$crossing < 0} {
        error "gm/ID never falls to 2/3 of its peak after V_GS = [lindex $vgs $best] V"
    }

    set before [expr {$crossing - 1}]
    set ratio_before [lindex $ratio $before]
    set ratio_after [lindex $ratio $crossing]
    set fraction [expr {($ratio_before - $target) / ($ratio_before - $ratio_after)}]
    set v_before [lindex $vgs $before]
    set vt0 [expr {$v_before + $fraction * ([lindex $vgs $crossing] - $v_before)}]
    set log_before [expr {log([lindex $net $before])}]
    set log_after [expr {log([lindex $net $crossing])}]
    set current [expr {exp($log_before + $fraction * ($log_after - $log_before))}]

    set n [expr {1.0 / ($phi_t * $best_ratio)}]
    set is [expr {$current / 3.0}]
    set ish [expr {$is * $l / $w}]
    return [dict create n $n vt0 $vt0 is $is ish $ish]
}

proc acm::ute {ish0 ish85 n0 n85} {
    variable kelvin
    acm::check_numbers "I_SH and n" [list $ish0 $ish85 $n0 $n85]
    foreach value [list $ish0 $ish85 $n0 $n85] {
        if {$value <= 0} {
            error "I_SH and n must be positive, got $value"
        }
    }

    # I_SH scales with n mu phi_t^2 and mu with T^UTE
    set cold [expr {$kelvin}]
    set hot [expr {$kelvin + 85.0}]
    return [expr {log(($ish85 / $ish0) / ($n85 / $n0)) / log($hot / $cold) - 2.0}]
}

proc acm::card_bins {path subckt} {
    if {![file isfile $path]} {
        error "model file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # statements of the subcircuit block, continuations joined
    set statements {}
    set inside 0
    set closed 0
    foreach line [split $text "\n"] {
        if {!$inside} {
            if {[regexp -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $subckt]\\s" $line]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set closed 1
            break
        }
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $statements] > 0} {
                lset statements end "[lindex $statements end] $rest"
            }
            continue
        }
        lappend statements $line
    }
    if {!$inside} {
        error "model file $path has no subcircuit $subckt"
    }
    if {!$closed} {
        error "subcircuit $subckt in $path has no .ends"
    }

    set bins {}
    foreach statement $statements {
        if {![regexp -nocase {^\s*\.model\s+(\S+)\s+\S+(.*)$} $statement -> name body]} {
            continue
        }
        set parameters [dict create lute 0 wute 0 pute 0 binunit 1]
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $body] {
            dict set parameters [string tolower $key] $value
        }
        foreach key {lmin lmax wmin wmax ute lute wute pute binunit} {
            if {![dict exists $parameters $key]} {
                error "model $name in $path has no $key"
            }
            if {![string is double -strict [dict get $parameters $key]]} {
                error "model $name in $path gives $key as \"[dict get $parameters $key]\", not a number"
            }
        }
        set bin [dict create name [string tolower $name]]
        foreach key {lmin lmax wmin wmax ute lute wute pute binunit} {
            dict set bin $key [dict get $parameters $key]
        }
        lappend bins $bin
    }
    if {[llength $bins] == 0} {
        error "subcircuit $subckt in $path holds no model bins"
    }
    return $bins
}

proc acm::in_bin {bin w_um l_um} {
    set w [expr {$w_um * 1e-6}]
    set l [expr {$l_um * 1e-6}]
    set margin 1e-9
    return [expr {$l >= [dict get $bin lmin] * (1 - $margin) && $l <= [dict get $bin lmax] * (1 + $margin)
                  && $w >= [dict get $bin wmin] * (1 - $margin) && $w <= [dict get $bin wmax] * (1 + $margin)}]
}

proc acm::geometry_bins {bins w_um l_um} {
    set names {}
    foreach bin $bins {
        if {[acm::in_bin $bin $w_um $l_um]} {
            lappend names [dict get $bin name]
        }
    }
    return $names
}

# The bin terms use the drawn W and L, which differ from the effective ones by
# the card's lint and wint (about 0.02 um), well under 1% of these devices.
proc acm::card_ute {bins name w_um l_um} {
    foreach bin $bins {
        if {[dict get $bin name] ne [string tolower $name]} {
            continue
        }
        if {![acm::in_bin $bin $w_um $l_um]} {
            error "bin $name does not hold W = $w_um um, L = $l_um um"
        }
        set unit [expr {[dict get $bin binunit] == 1 ? 1.0 : 1e-6}]
        set w [expr {$w_um * $unit}]
        set l [expr {$l_um * $unit}]
        return [expr {[dict get $bin ute] + [dict get $bin lute] / $l
                      + [dict get $bin wute] / $w + [dict get $bin pute] / ($w * $l)}]
    }
    error "no model bin named $name"
}

# ngspice cuts the model name in this listing at 21 characters, so the
# instances are numbered (x1, x2) to keep the bin number readable.
proc acm::simulated_bins {log} {
    if {![file isfile $log]} {
        error "log $log is missing"
    }
    set channel [open $log r]
    set lines [split [read $channel] "\n"]
    close $channel

    set result [dict create]
    set device ""
    foreach line $lines {
        if {[regexp {^\s*model\s+x(\d+):(\S+)\s*$} $line -> device model]} {
            dict set result $device model [string tolower $model]
            continue
        }
        if {$device ne "" && [regexp {^\s*ute\s+(\S+)\s*$} $line -> value]} {
            dict set result $device ute $value
            set device ""
        }
    }
    return $result
}
