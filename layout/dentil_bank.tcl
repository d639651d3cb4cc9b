# columns, left to right: a dummy, sinks 0 to 7, a dummy
# each column holds a sink with its source switch on its left, the drain
# switch and the ties above it, its cascode on top and its gate filter below
set pitch 21.0
set columns 10
set sink_y 0.0
set switch_dx -10.855
set tie_y 7.7
set jog_y 5.3
set cascode_dx 2.255
set cascode_y 15.775
set filter_dx -6.145
set filter_y -8.3
set cap_y -19.675

# metal 2 tracks across the array
array set track {
    VCN 11.0 SON 10.0 TIE 9.3 HOLD 6.3
    VRG -8.785 VGN -9.7 CAP -11.9
}
set rail_y -6.3
set rail_half 1.3
set cap_tap -10.7
set ring_top 22.2
set ring_bottom -28.5
set bottom_rail -28.0
set bottom_half 0.7

# tie row, x from the column centre: hold tie at the source, hold tie at the
# drain, drain switch and cascode tie, each gate contact on top
set tie_dx {ts -9.085 td 2.2 sw 4.0 tc 5.8}
set tie_half 0.21

# buses right of the array, replica and capacitors beyond them, and the
# standby drivers with the filter gate line at the right end
set replica_y -4.5
set vgn_cap_y -6.0
set drive_tracks {VDD 10.7 SON 10.0 TIE 9.3 RUN 8.6 VSS 7.9}
set pgate_track {STBY 14.6 RUN 15.2}
set ngate_track {STBY 5.2 RUN 4.5}
set prow_y 13.3
set nrow_y 6.8
set drive_tap 3.5
set feed_y {16.0 17.5 19.0}
set ntap_y 20.5
set vgn_gate 11.775
set vcn_gate -20.775
set line_cap_y -21.8
set vss_low -26.0

source [file join [file dirname [info script]] paint.tcl]

proc vertical {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via {x y {width 0.26} {height 0.26}} {
    centred_box $x $y $width $height
    sky130::via1_draw
}

proc via2 {x y {width 0.4} {height 0.4}} {
    centred_box $x $y $width $height
    sky130::via2_draw
}

proc mcon {x y {width 0.17}} {
    centred_box $x $y $width 0.17
    sky130::mcon_draw
}

proc column_tap {x y1 y2} {
    rect psd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect li [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
}

# metal 2 and 3 rail
proc rail {y half x1 x2} {
    set inner [expr {$half - 0.2}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect via2 [expr {$x1 + 0.3}] [expr {$y - $inner}] [expr {$x2 - 0.3}] [expr {$y + $inner}]
}

# each device is drawn once into a cell of its own and placed by its channel
# centre; the generator centres a device on its outline, so a gate contact on
# one side only puts the channel off the origin
array set contact_shift {pfet_01v8 0.18 nfet_01v8 0.155}
array set contact_gap {pfet_01v8 0.32 nfet_01v8 0.275}

proc device {name type params} {
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0} $params]
    set shift 0
    if {[dict get $parameters topc] != [dict get $parameters botc]} {
        set shift $::contact_shift($type)
        if {![dict get $parameters topc]} {
            set shift [expr {-$shift}]
        }
    }
    set ::shift($name) $shift
    set w [dict get $parameters w]
    set l [grid [expr {[dict get $parameters l] / 2.0}]]
    set ::stripe($name) [expr {$l + 0.145}]
    set ::diffusion($name) [expr {$l + 0.29}]
    set ::gate($name) [expr {$w / 2.0 + $::contact_gap($type)}]
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $parameters
    load dentil_bank
}

proc place {name x y} {
    box values [um $x] [um [expr {$y + $::shift($name)}]] [um $x] [um [expr {$y + $::shift($name)}]]
    getcell $name 0 child 0 0
}

drc off
load dentil_bank

device bank_sink nfet_01v8 {w 9 l 18 topc 0 polycov 20 viagate 0}
device bank_cascode nfet_01v8 {w 9 l 5 topc 0 polycov 20 viagate 0}
device bank_source nfet_01v8 {w 8 l 0.15 botc 0}
device bank_drain nfet_01v8 {w 1 l 0.5 botc 0}
device bank_tie nfet_01v8 {w 0.42 l 0.5 botc 0}
device bank_filter nfet_01v8 {w 0.42 l 12 topc 0 polycov 20 viagate 0}
device bank_vcn_cap nfet_01v8 {w 15 l 20 botc 0}
device bank_head nfet_01v8 {w 32 l 5 topc 0}
device bank_upper nfet_01v8 {w 32 l 8.25 botc 0}
device bank_lower nfet_01v8 {w 32 l 13.875 botc 0}
device bank_vgn_cap nfet_01v8 {w 35 l 20 botc 0}
device bank_line_cap nfet_01v8 {w 10 l 20 botc 0}
device bank_feed pfet_01v8 {w 0.55 l 20 botc 0 polycov 20 viagate 0}
device bank_slow pfet_01v8 {w 0.55 l 1 botc 0}
device bank_pup pfet_01v8 {w 1 l 0.5 botc 0}
device bank_fast nfet_01v8 {w 1 l 0.15 topc 0}
device bank_pdown nfet_01v8 {w 1 l 0.5 topc 0}

proc column_x {index} {
    return [expr {($index - ($::columns - 1) / 2.0) * $::pitch}]
}

set left_edge [expr {[column_x 0] + $switch_dx - 0.365}]
set left_bus [expr {$left_edge - 1.8}]
set left_ring [expr {$left_bus - 1.7}]
set array_edge [expr {[column_x [expr {$columns - 1}]] + 9.29}]
set vss_bus [expr {$array_edge + 1.2}]
set vcn_bus [expr {$vss_bus + 1.5}]
set vgn_bus [expr {$vcn_bus + 1.5}]

# sink rows, every column alike
for {set index 0} {$index < $columns} {incr index} {
    set x [column_x $index]
    set dummy [expr {$index == 0 || $index == $columns - 1}]
    set switch_x [expr {$x + $switch_dx}]
    set cascode_x [expr {$x + $cascode_dx}]
    set source [expr {$x - $stripe(bank_sink)}]
    set drain [expr {$x + $stripe(bank_sink)}]

    place bank_sink $x $sink_y
    place bank_source $switch_x $sink_y
    place bank_cascode $cascode_x $cascode_y

    # second contact column on a widened source, as the trim master's sinks
    # have, so that both see the same source resistance in an rc extraction
    set outer [expr {$x - $diffusion(bank_sink)}]
    rect ndiff [expr {$outer - 0.8}] -4.5 $outer 4.5
    rect li [expr {$outer - 0.655}] -4.5 [expr {$x - 9.06}] 4.5
    rect ndc [expr {$outer - 0.575}] -4.3 [expr {$outer - 0.405}] 4.3
    rect metal1 [expr {$outer - 0.64}] -4.5 [expr {$x - 9.03}] 4.5
    rect mcon [expr {$outer - 0.575}] -4.2 [expr {$outer - 0.405}] 4.2

    # source switch drain onto the sink source, its source down to the rail
    rect metal1 [expr {$switch_x + 0.105}] -0.5 [expr {$outer - 0.64}] 0.5
    set ground [expr {$switch_x - $stripe(bank_source)}]
    vertical $ground $rail_y -4.0
    via $ground $rail_y 0.26 0.6
    mcon $ground $rail_y
    mcon $x [expr {$sink_y - $gate(bank_sink)}]
    mcon $cascode_x [expr {$cascode_y - $gate(bank_cascode)}]

    if {$dummy} {
        # every terminal on VSS
        set top [expr {$sink_y + $gate(bank_source)}]
        rect metal1 [expr {$switch_x - 0.335}] [expr {$top - 0.6}] [expr {$switch_x + 0.335}] [expr {$top + 0.115}]
        vertical $drain $rail_y -4.5
        via $drain $rail_y 0.26 0.6
        vertical $x $rail_y [expr {$sink_y - $gate(bank_sink)}]
        via $x $rail_y 0.26 0.6
        set strap [expr {$cascode_y - $gate(bank_cascode)}]
        rect metal1 [expr {$cascode_x - 2.76}] [expr {$strap - 0.15}] [expr {$cascode_x + 2.76}] [expr {$strap + 0.15}]
        foreach side {-1 1} {
            vertical [expr {$cascode_x + $side * 2.645}] [expr {$strap - 0.15}] [expr {$cascode_y - 4.4}]
        }
        vertical [expr {$cascode_x - 2.645}] [expr {$cascode_y + 4.4}] $ring_top
        mcon [expr {$cascode_x - 2.645}] $ring_top
        continue
    }
    set sink [expr {$index - 1}]

    # ties and drain switch
    foreach {kind dx} $tie_dx {
        set device_x($kind) [expr {$x + $dx}]
        place [expr {$kind eq "sw" ? "bank_drain" : "bank_tie"}] $device_x($kind) $tie_y
    }

    # source tie: sink source up into its left stripe, HOLD down from its right
    vertical [expr {$source - 0.335}] 4.0 [expr {$tie_y + $tie_half}]
    set hold [expr {$device_x(ts) + $stripe(bank_tie)}]
    vertical $hold $track(HOLD) [expr {$tie_y - $tie_half}]
    via $hold $track(HOLD)

    # drain: jog from the sink drain, joined to the drain tie and the switch
    rect metal1 [expr {$drain - 0.115}] 4.0 [expr {$drain + 0.115}] [expr {$jog_y + 0.15}]
    set rise [expr {$device_x(td) + 0.9}]
    horizontal metal1 $jog_y [expr {$rise - 0.115}] [expr {$drain + 0.115}]
    vertical $rise [expr {$jog_y - 0.15}] $tie_y
    rect metal1 [expr {$device_x(td) + $stripe(bank_tie) - 0.115}] [expr {$tie_y - $tie_half}] \
        [expr {$device_x(sw) - $stripe(bank_tie) + 0.115}] [expr {$tie_y + $tie_half}]
    set hold [expr {$device_x(td) - $stripe(bank_tie)}]
    vertical $hold $track(HOLD) [expr {$tie_y - $tie_half}]
    via $hold $track(HOLD)

    # cascode source: switch and cascode tie joined, up to the cascode
    rect metal1 [expr {$device_x(sw) + $stripe(bank_tie) - 0.115}] [expr {$tie_y - $tie_half}] \
        [expr {$device_x(tc) - $stripe(bank_tie) + 0.115}] [expr {$tie_y + $tie_half}]
    vertical [expr {$cascode_x + $stripe(bank_cascode)}] [expr {$tie_y - $tie_half}] [expr {$cascode_y - 4.4}]
    set vcn [expr {$device_x(tc) + 1.0}]
    rect metal1 [expr {$device_x(tc) + $stripe(bank_tie) - 0.115}] [expr {$tie_y - $tie_half}] \
        [expr {$vcn + 0.115}] [expr {$tie_y + $tie_half}]
    vertical $vcn [expr {$tie_y - $tie_half}] $track(VCN)
    via $vcn $track(VCN)

    # gates
    foreach {kind net} {ts TIE td TIE tc TIE sw SON} {
        set pad [expr {$tie_y + ($kind eq "sw" ? $gate(bank_drain) : $gate(bank_tie))}]
        vertical $device_x($kind) $pad $track($net)
        via $device_x($kind) $track($net)
    }
    vertical $switch_x [expr {$sink_y + $gate(bank_source)}] $track(SON)
    via $switch_x $track(SON)
    via $cascode_x [expr {$cascode_y - $gate(bank_cascode)}]

    # filter under the sink, its drain straight up to the sink gate
    set filter_x [expr {$x + $filter_dx}]
    place bank_filter $filter_x $filter_y
    vertical $x $filter_y [expr {$sink_y - $gate(bank_sink)}]
    set filter_gate [expr {$filter_y - $gate(bank_filter)}]
    mcon $filter_x $filter_gate
    via $filter_x $filter_gate
    set vgn [expr {$filter_x - $stripe(bank_filter)}]
    vertical $vgn $track(VGN) $filter_y
    via $vgn $track(VGN)

    # VCN capacitor under the column
    place bank_vcn_cap $x $cap_y
    via $x $track(CAP)
    foreach side {-1 1} {
        vertical [expr {$x + $side * $stripe(bank_vcn_cap)}] [expr {$bottom_rail}] [expr {$cap_y - 7.0}]
    }

    # output up to its pin at the top edge
    set output [expr {$cascode_x - $stripe(bank_cascode)}]
    vertical $output [expr {$cascode_y + 4.4}] 21.6
    set pin_x($sink) $output
}

# tracks and rails across the array
set track_left [expr {[column_x 0] - 10.5}]
set track_right [expr {[column_x [expr {$columns - 1}]] + 10.5}]
foreach net {TIE SON HOLD} {
    horizontal metal2 $track($net) $track_left $track_right
}
horizontal metal2 $track(VCN) $track_left [expr {$vcn_bus + 0.2}]
via $vcn_bus $track(VCN)
horizontal metal2 $track(CAP) [expr {[column_x 1] - 10.5}] [expr {$vcn_bus + 0.2}]
via $vcn_bus $track(CAP)
horizontal metal2 $track(VGN) [expr {[column_x 1] - 13.0}] [expr {$vgn_bus + 0.2}]
via $vgn_bus $track(VGN)
tap p [expr {$left_bus - 0.5}] [expr {$vss_bus + 0.5}] $rail_y
tap p [expr {$left_bus - 0.5}] [expr {$vss_bus + 0.5}] $cap_tap
foreach x [list $left_bus $vss_bus] {
    mcon $x $rail_y 0.6
    mcon $x $cap_tap 0.6
}

# bottom VSS rail on the ring, the capacitor sources on it
rect metal1 [expr {$left_bus - 0.5}] [expr {$bottom_rail - $bottom_half}] \
    [expr {$vss_bus + 0.5}] [expr {$bottom_rail + $bottom_half}]
rect mcon [expr {$left_bus - 0.2}] [expr {$ring_bottom - 0.085}] [expr {$vss_bus + 0.2}] [expr {$ring_bottom + 0.085}]

# blocks right of the array, with tap strips between them
set cursor [expr {$vgn_bus + 1.0}]
set strips {}
proc next_strip {} {
    lappend ::strips [expr {$::cursor + 0.3}]
    set ::cursor [expr {$::cursor + 1.2}]
}
proc next_device {name y} {
    set x [expr {$::cursor + $::diffusion($name)}]
    place $name $x $y
    set ::cursor [expr {$x + $::diffusion($name) + 0.6}]
    return $x
}

# hold replica, each segment between tap strips
next_strip
set head [next_device bank_head $replica_y]
next_strip
set upper [next_device bank_upper $replica_y]
next_strip
set lower0 [next_device bank_lower $replica_y]
next_strip
set lower1 [next_device bank_lower $replica_y]
next_strip
set vgn_cap [next_device bank_vgn_cap $vgn_cap_y]
next_strip
set centre [expr {$cursor + $diffusion(bank_line_cap)}]

# replica links: RT and RL at mid height, HOLD on its track
set mid 0.0
foreach {from to y} [list \
        [expr {$head + $stripe(bank_head)}] [expr {$upper - $stripe(bank_upper)}] $mid \
        [expr {$upper + $stripe(bank_upper)}] [expr {$lower0 - $stripe(bank_lower)}] $track(HOLD) \
        [expr {$lower0 + $stripe(bank_lower)}] [expr {$lower1 - $stripe(bank_lower)}] $mid] {
    horizontal metal1 $y [expr {$from - 0.115}] [expr {$to + 0.115}] 0.5
}
horizontal metal2 $track(HOLD) $track_right [expr {$upper + $stripe(bank_upper) + 0.2}]
via [expr {$upper + $stripe(bank_upper)}] $track(HOLD)

# replica and capacitor gates
foreach x [list $upper $lower0 $lower1 $vgn_cap] {
    via $x $vgn_gate
}
horizontal metal2 $vgn_gate [expr {$vgn_bus - 0.2}] [expr {$vgn_cap + 0.2}]
via $vgn_bus $vgn_gate
via $head $vcn_gate
horizontal metal2 $vcn_gate [expr {$vcn_bus - 0.2}] [expr {$head + 0.2}]
via $vcn_bus $vcn_gate

# drivers
set right_bus [expr {$centre + 13.2}]
set stby_x [expr {$centre + 11.0}]
set vdd_x [expr {$centre + 12.0}]
set run_x [expr {$centre + 7.8}]
set right_ring [expr {$right_bus + 1.4}]
array set drive [list \
    slow [list bank_slow $centre $prow_y VDD VSS SLOW] \
    sp [list bank_pup [expr {$centre + 1.8}] $prow_y SLOW STBY SON] \
    rp [list bank_pup [expr {$centre + 4.2}] $prow_y VDD STBY RUN] \
    tp [list bank_pup [expr {$centre + 6.6}] $prow_y VDD RUN TIE] \
    sn [list bank_fast [expr {$centre + 1.8}] $nrow_y VSS STBY SON] \
    rn [list bank_pdown [expr {$centre + 4.2}] $nrow_y VSS STBY RUN] \
    tn [list bank_pdown [expr {$centre + 6.6}] $nrow_y VSS RUN TIE]]
array set tracks $drive_tracks
foreach key [array names drive] {
    lassign $drive($key) name x y left control right
    place $name $x $y
    set p [expr {$y == $prow_y}]
    set half [expr {$name eq "bank_slow" ? 0.275 : 0.5}]
    set edge [expr {$p ? $y - $half : $y + $half}]
    set pad [expr {$p ? $y + $gate($name) : $y - $gate($name)}]
    foreach net [list $left $right] side {-1 1} {
        set sx [expr {$x + $side * $stripe($name)}]
        if {[info exists tracks($net)] && ($p || $net eq "VSS")} {
            vertical $sx $tracks($net) $edge
            via $sx $tracks($net)
        }
    }
    if {$control ne "VSS"} {
        set target [expr {$p ? [dict get $pgate_track $control] : [dict get $ngate_track $control]}]
        vertical $x $pad $target
        via $x $target
    }
}

# SLOW, and each output as one metal 1 line
rect metal1 [expr {$centre + $stripe(bank_slow) - 0.115}] [expr {$prow_y - 0.275}] \
    [expr {$centre + 1.8 - $stripe(bank_pup) + 0.115}] [expr {$prow_y + 0.275}]
foreach {p n} {sp sn rp rn tp tn} {
    set px [expr {[lindex $drive($p) 1] + $stripe(bank_pup)}]
    set nx [expr {[lindex $drive($n) 1] + $stripe([lindex $drive($n) 0])}]
    rect metal1 [expr {min($px, $nx) - 0.115}] [expr {$nrow_y + 0.5}] \
        [expr {max($px, $nx) + 0.115}] [expr {$prow_y - 0.5}]
}
foreach net {SON TIE} {
    horizontal metal2 $tracks($net) $track_right [expr {$centre + 7.3}]
}
horizontal metal2 $tracks(VDD) [expr {$head - $stripe(bank_head) - 0.2}] [expr {$vdd_x + 0.2}]
via [expr {$head - $stripe(bank_head)}] $tracks(VDD)
via $vdd_x $tracks(VDD)
horizontal metal2 $tracks(RUN) [expr {$centre + 4.4}] [expr {$run_x + 0.2}]
horizontal metal2 $tracks(VSS) [expr {$centre + 1.4}] [expr {$right_bus + 0.2}]
via $right_bus $tracks(VSS) 0.6
foreach {net y} [concat $pgate_track $ngate_track] {
    if {$net eq "RUN"} {
        horizontal metal2 $y [expr {$centre + 6.4}] [expr {$run_x + 0.2}]
    } else {
        horizontal metal2 $y [expr {$centre + 1.6}] [expr {$stby_x + 0.2}]
    }
}
vertical $run_x [dict get $ngate_track RUN] [dict get $pgate_track RUN]
foreach y [list [dict get $ngate_track RUN] $tracks(RUN) [dict get $pgate_track RUN]] {
    via $run_x $y
}
vertical $stby_x $ring_bottom [dict get $pgate_track STBY]
foreach y [list [dict get $ngate_track STBY] [dict get $pgate_track STBY]] {
    via $stby_x $y
}

# filter gate line, three long pfets from VDD down to VRG with their gates on VSS
set feed_stripe $stripe(bank_feed)
foreach y $feed_y {
    place bank_feed $centre $y
    mcon $centre [expr {$y + $gate(bank_feed)}]
}
lassign $feed_y feed0 feed1 feed2
vertical [expr {$centre + $feed_stripe}] [expr {$feed0 - 0.275}] [expr {$feed1 + 0.275}]
vertical [expr {$centre - $feed_stripe}] [expr {$feed1 - 0.275}] [expr {$feed2 + 0.275}]
vertical [expr {$centre + $feed_stripe}] [expr {$feed2 - 0.275}] $ntap_y
horizontal metal1 $ntap_y [expr {$centre + $feed_stripe - 0.115}] [expr {$vdd_x + 0.115}] 0.4
foreach x [list [expr {$centre + $feed_stripe}] $vdd_x] {
    mcon $x $ntap_y
}
vertical $vdd_x $ring_bottom $ntap_y
vertical $centre [expr {$prow_y + $gate(bank_slow)}] $ring_top
mcon $centre $ring_top
set vrg [expr {$centre - $feed_stripe}]
vertical $vrg $track(VRG) [expr {$feed0 + 0.275}]
via $vrg $track(VRG)

# driver well and its taps
rect nwell [expr {$centre - $diffusion(bank_feed) - 0.2}] [expr {$prow_y - 1.0}] \
    [expr {$vdd_x + 0.45}] [expr {$ntap_y + 0.5}]
tap n [expr {$centre - $diffusion(bank_feed) + 0.1}] [expr {$vdd_x + 0.25}] $ntap_y
tap p [expr {$centre - $diffusion(bank_feed) - 0.6}] [expr {$right_bus + 0.5}] $drive_tap
mcon $right_bus $drive_tap 0.6

# filter line capacitor, VRG up from its gate
place bank_line_cap $centre $line_cap_y
set line_gate [expr {$line_cap_y + $gate(bank_line_cap)}]
vertical [expr {$centre - 8.5}] $line_gate $track(VRG)
via [expr {$centre - 8.5}] $track(VRG)
foreach side {-1 1} {
    via [expr {$centre + $side * $stripe(bank_line_cap)}] $vss_low
}
horizontal metal2 $vss_low [expr {$centre - $stripe(bank_line_cap) - 0.2}] [expr {$right_bus + 0.2}]
via $right_bus $vss_low 0.6
horizontal metal2 $track(VRG) [expr {[column_x 1] + $filter_dx - 0.2}] [expr {$centre - 8.5 + 0.2}]

# replica and capacitor sources on the rail
foreach x [list [expr {$lower1 + $stripe(bank_lower)}] \
        [expr {$vgn_cap - $stripe(bank_vgn_cap)}] [expr {$vgn_cap + $stripe(bank_vgn_cap)}]] {
    via $x $rail_y 0.26 0.6
}

# VSS rail, joined at both ends and carried on to the right bus
rail $rail_y $rail_half [expr {$left_bus - 0.5}] [expr {$right_bus + 0.5}]
foreach x [list $left_bus $vss_bus $right_bus] {
    via $x $rail_y 0.6 0.8
}

# ring and buses
foreach y [list $ring_top $ring_bottom] {
    tap p [expr {$left_ring - 0.3}] [expr {$right_ring + 0.3}] $y
}
foreach x [list $left_ring $right_ring] {
    column_tap $x $ring_bottom $ring_top
}
foreach x $strips {
    column_tap $x $ring_bottom $ring_top
}
foreach x [list $left_bus $vss_bus $right_bus] {
    vertical $x [expr {$ring_bottom - 0.2}] [expr {$ring_top + 0.2}] 1.0
    mcon $x $ring_top 0.6
    mcon $x $ring_bottom 0.6
}
vertical $vcn_bus $ring_bottom $track(VCN) 0.4
vertical $vgn_bus $ring_bottom $vgn_gate 0.4

# ports, in the order of the subcircuit, on metal 3 at the edges
proc pin {index name x y} {
    via $x $y
    via2 $x $y
    centred_box $x $y 0.5 0.5
    paint metal3
    label $name c metal3
    port make $index
}
set pin_y [expr {$ring_bottom + 0.3}]
pin 1 VDD $vdd_x $pin_y
pin 2 VSS 0 $bottom_rail
pin 3 VGN $vgn_bus $pin_y
pin 4 VCN $vcn_bus $pin_y
pin 5 STBY $stby_x $pin_y
for {set sink 0} {$sink < 8} {incr sink} {
    pin [expr {6 + $sink}] SINK$sink $pin_x($sink) 21.6
}

select top cell
gds write dentil_bank
quit -noprompt
