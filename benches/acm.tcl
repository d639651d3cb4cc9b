set library [file join [file dirname [file normalize [info script]]] lib]
source [file join $library spice.tcl]
source [file join $library measure.tcl]
source [file join $library acm.tcl]

# devices of the design, W and L in um
set devices {
    scm_mi  {type nfet_01v8 w 4.3 l 20}
    scm_wi  {type nfet_01v8 w 8   l 3}
    sink    {type nfet_01v8 w 9   l 18}
    mirror  {type pfet_01v8 w 4   l 5}
}

set temperatures {0 27 85}
set step 0.002
set diffusion 0.29

proc device_lines {index name device half} {
    global diffusion
    set w [dict get $device w]
    set l [dict get $device l]
    set area [expr {$w * $diffusion}]
    set perimeter [expr {2 * ($w + $diffusion)}]
    set geometry "w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"
    switch -- [dict get $device type] {
        nfet_01v8 {
            return [list "* $name" \
                "x$index d_$name gate 0 0 sky130_fd_pr__nfet_01v8 $geometry" \
                "vd_$name d_$name 0 $half"]
        }
        pfet_01v8 {
            return [list "* $name" \
                "x$index d_$name gate vdd vdd sky130_fd_pr__pfet_01v8 $geometry" \
                "vd_$name vdd d_$name $half"]
        }
        default {
            error "device $name has an unknown type [dict get $device type]"
        }
    }
}

proc sweep_deck {temp vdd data} {
    global devices step
    set half [expr {$vdd / 2.0}]
    set lines [list "* acm sweep at $temp C" [spice::header $temp]]
    lappend lines ".include [spice::env SIGNOFF_NETLIST]" ".option num_threads=1" ""
    lappend lines "vdd vdd 0 $vdd" "vgate gate 0 0"
    set probes {}
    set shows {}
    set index 0
    dict for {name device} $devices {
        incr index
        lappend lines {*}[device_lines $index $name $device $half]
        lappend probes "i(vd_$name)"
        lappend shows "showmod m.x$index.msky130_fd_pr__[dict get $device type] : ute"
    }
    lappend lines "" ".dc vgate 0 $vdd $step" "" ".control" "set wr_singlescale" "run"
    lappend lines "wrdata $data [join $probes]" {*}$shows ".endc" ".end" ""
    return [join $lines "\n"]
}

proc check_bins {log} {
    global devices cards
    set simulated [acm::simulated_bins $log]
    set result [dict create]
    set index 0
    dict for {name device} $devices {
        incr index
        if {![dict exists $simulated $index model] || ![dict exists $simulated $index ute]} {
            error "the log $log does not say which model bin $name used"
        }
        set model [dict get $simulated $index model]
        set bins [dict get $cards [dict get $device type]]
        set candidates [acm::geometry_bins $bins [dict get $device w] [dict get $device l]]
        if {$model ni $candidates} {
            error "$name used bin $model, but its geometry selects [list $candidates]"
        }

        # the card must agree with what the simulator loaded
        foreach bin $bins {
            if {[dict get $bin name] eq $model} {
                set card [dict get $bin ute]
            }
        }
        set loaded [dict get $simulated $index ute]
        if {![string is double -strict $loaded] || abs($loaded - $card) > 1e-4 * abs($card)} {
            error "$name: the card gives ute $card for $model but ngspice loaded $loaded"
        }
        dict set result $name $model
    }
    return $result
}

proc main {} {
    global devices temperatures step cards

    set vdd [spice::env SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD \"$vdd\" is not a positive number"
    }

    # model cards, read from the file the header includes
    set model_file [file join [spice::env PDK_ROOT] sky130A libs.tech combined continuous models_fet.spice]
    set included 0
    foreach {-> path} [regexp -all -inline -nocase -line {^\s*\.include\s+"?([^\s"]+)} [spice::header]] {
        if {[file normalize $path] eq [file normalize $model_file]} {
            set included 1
        }
    }
    if {!$included} {
        error "the corner header does not include $model_file"
    }
    set cards [dict create]
    dict for {name device} $devices {
        set type [dict get $device type]
        if {![dict exists $cards $type]} {
            dict set cards $type [acm::card_bins $model_file sky130_fd_pr__$type]
        }
    }

    set results [dict create]
    set chosen {}
    foreach temp $temperatures {
        set data acm_${temp}c.dat
        set log [spice::run acm_${temp}c [sweep_deck $temp $vdd $data] -expect $data]
        set bins [check_bins $log]
        if {$chosen ne "" && $bins ne $chosen} {
            error "model bins changed with temperature: $chosen against $bins"
        }
        set chosen $bins

        set width [expr {[dict size $devices] + 1}]
        set rows [measure::read_columns [file join [spice::env SIGNOFF_DIR] $data] $width]
        set columns {}
        for {set index 0} {$index < $width} {incr index} {
            lappend columns [measure::column $rows $index]
        }
        set gate [lindex $columns 0]
        set points [expr {round($vdd / $step) + 1}]
        if {[llength $gate] < $points || abs([lindex $gate end] - $vdd) > $step / 2} {
            error "$data does not sweep the gate from 0 to $vdd V"
        }

        set column 1
        dict for {name device} $devices {
            set current [lindex $columns $column]
            incr column

            # orient the drain current by its strong-inversion sign
            if {[lindex $current end] == 0} {
                error "$name carries no current at the top of the sweep"
            }
            set sign [expr {[lindex $current end] < 0 ? -1.0 : 1.0}]
            set id {}
            foreach value $current {
                lappend id [expr {$sign * $value}]
            }
            if {[string match pfet* [dict get $device type]]} {
                set vgs {}
                foreach value [lreverse $gate] {
                    lappend vgs [expr {$vdd - $value}]
                }
                set id [lreverse $id]
            } else {
                set vgs $gate
            }
            dict set results $name $temp [acm::extract $vgs $id $temp [dict get $device w] [dict get $device l]]
        }
    }

    dict for {name device} $devices {
        foreach temp $temperatures {
            set values [dict get $results $name $temp]
            spice::figure ish_na_${name}_${temp}c [expr {abs([dict get $values ish]) * 1e9}]
            spice::figure n_${name}_${temp}c [expr {abs([dict get $values n])}]
            spice::figure vt0_v_${name}_${temp}c [expr {abs([dict get $values vt0])}]
        }
        set cold [dict get $results $name 0]
        set hot [dict get $results $name 85]
        set ute [acm::ute [dict get $cold ish] [dict get $hot ish] [dict get $cold n] [dict get $hot n]]
        spice::figure ute_$name [expr {abs($ute)}]
        set card [acm::card_ute [dict get $cards [dict get $device type]] [dict get $chosen $name] \
                      [dict get $device w] [dict get $device l]]
        spice::figure ute_card_$name [expr {abs($card)}]
    }
}

if {[catch main message]} {
    puts stderr "acm: $message"
    exit 1
}
