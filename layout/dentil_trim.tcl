# unit columns of the upper row, left to right
# a always on, v copy into VCN, 0 to 4 trim bit, d dummy
# the lower row is the upper one turned by 180 degrees about the centre, so
# every set has its centroid there. Bit 0 sits alone in the centre column of
# the upper row, with a dummy under it.
# The bits are grouped at the centre beside their drivers, so that each bit's
# gate lines carry wire in about the proportion of its units. The make before
# break needs the switches of every bit to move in step.
set upper [list d a v a v a v a v 4 4 4 4 4 4 4 4 2 2 0 1 3 3 3 3 \
    v a a v a a v a a v a a d d]
set lower [lreplace $upper 19 19 d]

# unit rows, heights from a row's VDD rail towards the drivers
set pitch 6.4
set rail_half 1.5
set mirror_y 3.8
set cascode_y 8.8
set switch_y 13.8
set track_vgp [expr {$mirror_y + 2.32}]
set track_vcp [expr {$cascode_y + 2.32}]
array set body_track {VSS 12.4 VGN 13.6 VCN 14.8}
set gate_nets {VSS VDD gfeed0 gdump0 gfeed1 gdump1 gfeed2 gdump2 gfeed3 gdump3 gfeed4 gdump4}
set index 0
foreach net $gate_nets {
    set gate_track($net) [expr {16.8 + 0.8 * $index}]
    incr index
}
set gate_top $gate_track(gdump4)
set inner_tap [expr {$gate_top + 0.8}]
set well_inner [expr {$inner_tap + 0.6}]
set well_outer -2.0
set array_edge 125.3
set row_offset 53.4

# buses at both ends, from the array outwards, with their widths
set buses {VDD 2.0 VSS 2.0 VGN 0.8 VCN 0.8 VGP 0.4 VCP 0.4}

# master, five cells of sink under cascode with a dummy at each end
set masters {d m m m m m d}
set master_pitch 20.4
set row_substrate -56.1
set vgn_drain -57.0
set cascode_row -62.5
set sink_row -72.5
set vcn_track [expr {$cascode_row + 4.775}]
set vgn_gate [expr {$sink_row + 4.775}]
set vss_rail -78.5
set vss_half 1.0
set diode_row -75.5
set diode_pairs {-96.5 96.5}

# drivers between the rows, heights from the VDD rail at the centre
set band_left -37.0
set band_well_top 19.7
set band_well_bottom 0.5
set vgp_exit 18.4
array set channel_top {top 11.8 P 0 N -4.6 bottom -22.4}
set pgate_row 8.8
set ngate_row -21.8
set ntap_row 1.0
set ptap_row -3.8
set band_bottom_tap -25.6
set band_order {4 2 0 1 3}

# drawing frame as x sign, y sign and y offset; each row is drawn in its own
# coordinates, the lower one turned by 180 degrees against the upper
set frame {1 1 0}

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc to_cell {x y} {
    lassign $::frame sx sy oy
    return [list [expr {$sx * $x}] [expr {$oy + $sy * $y}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [to_cell $x1 $y1] xa ya
    lassign [to_cell $x2 $y2] xb yb
    box values [um [expr {min($xa, $xb)}]] [um [expr {min($ya, $yb)}]] \
        [um [expr {max($xa, $xb)}]] [um [expr {max($ya, $yb)}]]
    paint $layer
}

proc vertical {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc centred_box {x y width height} {
    lassign [to_cell $x $y] x y
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
}

proc via {x y {width 0.26} {height 0.26}} {
    centred_box $x $y $width $height
    sky130::via1_draw
}

proc mcon {x y {width 0.17}} {
    centred_box $x $y $width 0.17
    sky130::mcon_draw
}

# kind n ties the well, p the substrate; metal 0 leaves the tap in local interconnect
proc tap {kind x1 x2 y {metal 1}} {
    rect ${kind}sd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect ${kind}sc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    if {$metal} {
        horizontal metal1 $y $x1 $x2 0.4
        rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    }
}

# stacked rail; metal 1 only between m1_left and m1_right, none if they are equal
proc rail {y half x1 x2 m1_left m1_right} {
    set inner [expr {$half - 0.2}]
    if {$m1_left != $m1_right} {
        rect metal1 $m1_left [expr {$y - $half}] $m1_right [expr {$y + $half}]
    }
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    if {$m1_left != $m1_right} {
        rect via1 [expr {$m1_left + 0.3}] [expr {$y - $inner}] [expr {$m1_right - 0.3}] [expr {$y + $inner}]
    }
    rect via2 [expr {$x1 + 0.3}] [expr {$y - $inner}] [expr {$x2 - 0.3}] [expr {$y + $inner}]
}

# each device is drawn once into a cell of its own and placed by its origin.
# the generator centres a device on its outline, so a gate contact on one
# side only puts the channel this far off the origin.
array set contact_shift {pfet_01v8 0.18 nfet_01v8 0.155}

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
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $parameters
    load dentil_trim
}

proc place {name x y} {
    lassign [to_cell $x [expr {$y + $::shift($name)}]] x y
    box values [um $x] [um $y] [um $x] [um $y]
    set orientation [dict get {{1 1} 0 {1 -1} v {-1 1} h {-1 -1} 180} [lrange $::frame 0 1]]
    getcell $name $orientation child 0 0
}

# bus x positions and the heights that each bus must reach
proc bus_reach {net y {ends {-1 1}}} {
    set y [lindex [to_cell 0 $y] 1]
    foreach end $ends {
        set key $net,$end
        if {![info exists ::bus_low($key)] || $y < $::bus_low($key)} {set ::bus_low($key) $y}
        if {![info exists ::bus_high($key)] || $y > $::bus_high($key)} {set ::bus_high($key) $y}
    }
}

proc to_buses {net y} {
    set x $::bus_x($net)
    set half [expr {$::bus_width($net) / 2.0}]
    horizontal metal2 $y [expr {-$x - $half}] [expr {$x + $half}]
    foreach end {-1 1} {
        via [expr {$end * $x}] $y [expr {2 * $half - 0.1}]
    }
    bus_reach $net $y
}

drc off
load dentil_trim

# the long devices get narrow gate contacts, so that their source and drain
# stripes can pass them in metal 1
device dentil_trim_mirror pfet_01v8 {w 4 l 5 botc 0 polycov 20 viagate 0}
device dentil_trim_switch pfet_01v8 {w 4 l 0.4 botc 0}
device dentil_trim_sink nfet_01v8 {w 9 l 18 botc 0 polycov 20 viagate 0}
device dentil_trim_cascode nfet_01v8 {w 9 l 5 botc 0 polycov 20 viagate 0}
device dentil_trim_diode nfet_01v8 {w 0.9 l 20 botc 0 polycov 20 viagate 0}

set position [expr {$array_edge + 0.7}]
foreach {net width} $buses {
    set bus_x($net) [expr {$position + $width / 2.0}]
    set bus_width($net) $width
    set position [expr {$position + $width + 0.4}]
}
set bus_edge [expr {$position - 0.4}]
set rail_end [expr {$bus_x(VDD) + $bus_width(VDD) / 2.0}]
set vss_end [expr {$bus_x(VSS) + $bus_width(VSS) / 2.0}]

# driver band: a strip of pfets with their gates up and a strip of nfets with
# their gates down, each terminal on a track of its channel. Nets of one
# section use the same tracks in every section; links join a net's channels,
# and the links of the switch gates go on into the unit rows.
proc band_device {type w l} {
    set name [string map {. p} dentil_trim_${type}_${w}_${l}]
    if {![info exists ::shift($name)]} {
        if {$type eq "p"} {
            device $name pfet_01v8 [list w $w l $l botc 0]
        } else {
            device $name nfet_01v8 [list w $w l $l topc 0]
        }
    }
    return $name
}

proc track_y {channel net} {
    if {$net eq $::global_net($channel)} {
        return $::channel_top($channel)
    }
    set index [lsearch -exact $::slots($channel) $net]
    if {$index < 0} {
        error "no $channel track for $net"
    }
    # the centre VDD rail is wide
    set first [expr {$channel eq "P" ? 1.2 : 0.6}]
    return [expr {$::channel_top($channel) - $first - 0.6 * $index}]
}

proc reach {channel net x} {
    set key $channel,$net
    set ::track_at($key) [track_y $channel $net]
    if {![info exists ::track_low($key)] || $x < $::track_low($key)} {set ::track_low($key) $x}
    if {![info exists ::track_high($key)] || $x > $::track_high($key)} {set ::track_high($key) $x}
}

proc terminal {channel net x from} {
    if {$net eq "-"} return
    set y [track_y $channel $net]
    vertical $x $from $y
    via $x $y
    reach $channel $net $x
}

# devices as {w l left gate right abut}; abut 1 shares the left stripe with the device before
proc strip {type devices x suffix} {
    set last ""
    foreach device $devices {
        lassign $device w l left gate right abut
        set w [expr $w]
        set name [band_device $type $w $l]
        set stripe [expr {$l / 2.0 + 0.145}]
        if {$last eq ""} {
            set centre [expr {$x + $l / 2.0 + 0.29}]
        } elseif {$abut} {
            set centre [expr {$last + $stripe + $last_stripe}]
        } else {
            set centre [expr {$last + $last_stripe + 0.145 + 0.4 + 0.29 + $l / 2.0}]
        }
        set nets {}
        foreach net [list $left $gate $right] {
            lappend nets [expr {$net in {- VDD VSS slewp slewn VGP} ? $net : "$net$suffix"}]
        }
        lassign $nets left gate right
        if {$type eq "p"} {
            set channel_y [expr {$::pgate_row - 0.32 - $w / 2.0}]
            place $name $centre $channel_y
            terminal top $gate $centre $::pgate_row
            terminal P $left [expr {$centre - $stripe}] $channel_y
            terminal P $right [expr {$centre + $stripe}] $channel_y
        } else {
            set channel_y [expr {$::ngate_row + 0.275 + $w / 2.0}]
            place $name $centre $channel_y
            terminal bottom $gate $centre $::ngate_row
            terminal N $left [expr {$centre - $stripe}] $channel_y
            terminal N $right [expr {$centre + $stripe}] $channel_y
        }
        set last $centre
        set last_stripe $stripe
    }
    return [expr {$last + $last_stripe + 0.145}]
}

array set global_net {top slewp P VDD N VSS bottom slewn}

# a link that enters a unit row keeps within 1.6 um of a column centre,
# clear of the units' own gate lines in either row
proc row_clear {x} {
    set column [expr {round($x / $::pitch) * $::pitch}]
    if {$x - $column > -1.6 && $x - $column < 1.6 - 1.8} {
        return $x
    }
    return [expr {$column + $::pitch - 1.6}]
}

# links as {net channels}; upper and lower are the gate tracks of the unit rows
proc section {p_devices n_devices slot_lists links x suffix} {
    array set ::slots $slot_lists
    set p_end [strip p $p_devices $x $suffix]
    set n_end [strip n $n_devices $x $suffix]
    set link_x [expr {max($p_end, $n_end) + 0.6}]
    foreach link $links {
        lassign $link net channels
        if {$net ni {slewp slewn VGP}} {
            set net $net$suffix
        }
        if {"upper" in $channels && ![info exists rows_entered]} {
            set link_x [row_clear $link_x]
            set rows_entered 1
        }
        set heights {}
        foreach channel $channels {
            switch $channel {
                upper {
                    set y [expr {$::row_offset - $::gate_track($net)}]
                    lappend ::row_links(upper,$net) $link_x
                }
                lower {
                    set y [expr {$::gate_track($net) - $::row_offset}]
                    lappend ::row_links(lower,$net) $link_x
                }
                exit {
                    set y $::vgp_exit
                    lappend ::exits $link_x
                }
                default {
                    set y [track_y $channel $net]
                    reach $channel $net $link_x
                }
            }
            lappend heights $y
            via $link_x $y
        }
        vertical $link_x [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
        set link_x [expr {$link_x + 0.6}]
    }
    return [expr {$link_x + 0.4}]
}

# bits, the lowest in the middle; the two switch gate links of a bit have its
# trim links between them, because they swing in opposite directions
set exits {}
set x $band_left
foreach bit $band_order {
    set weight [expr {1 << $bit}]
    set p_devices [list \
        {1.5 0.6 VDD TRIM trimb 0} \
        {0.42 0.5 VDD TRIM - 0} \
        {0.42 0.5 - gdump feedq 1} \
        [list "0.42 * $weight" 2 feedq slewp gfeed 0] \
        {0.42 0.5 VDD trimb - 0} \
        {0.42 0.5 - gfeed dumpq 1} \
        [list "0.42 * $weight" 2 dumpq slewp gdump 0]]
    set n_devices [list \
        {0.75 0.6 VSS TRIM trimb 0} \
        {0.42 0.5 feedn TRIM VSS 0} \
        {0.42 0.5 VSS trimb dumpn 1} \
        {0.42 0.5 gfeed gdump VSS 0} \
        {0.42 0.5 VSS gfeed gdump 1} \
        [list "0.84 * $weight" 2 feedn slewn gfeed 0] \
        [list "0.84 * $weight" 2 dumpn slewn gdump 0]]
    set slot_lists [list \
        top [list TRIM$bit gdump$bit trimb$bit gfeed$bit] \
        P [list trimb$bit feedq$bit gfeed$bit dumpq$bit gdump$bit] \
        N [list trimb$bit gfeed$bit gdump$bit feedn$bit dumpn$bit] \
        bottom [list TRIM$bit gdump$bit gfeed$bit trimb$bit]]
    set rows [expr {$bit == 0 ? "upper" : "upper lower"}]
    set section_left($bit) $x
    set x [section $p_devices $n_devices $slot_lists [list \
        [list gfeed [concat $rows top P N bottom]] \
        {TRIM {top bottom}} \
        {trimb {top P N bottom}} \
        [list gdump [concat $rows top P N bottom]]] $x $bit]
}

# slew bias
set x [section {
    {4 5 VDD VGP slewn 0}
    {3.36 2 VDD slewp slewp 0}
} {
    {0.84 2 slewn slewn VSS 0}
    {0.84 2 VSS slewn slewp 1}
} {top {VGP} P {slewn slewp} N {slewn slewp} bottom {}} {
    {VGP {exit top}}
    {slewp {top P N}}
    {slewn {P N bottom}}
} $x ""]
set band_right $x

# band tracks, the centre VDD rail and the VGP line from the buses
foreach key [array names track_low] {
    if {$key eq "P,VDD"} continue
    set y $track_at($key)
    horizontal metal2 $y [expr {$track_low($key) - 0.13}] [expr {$track_high($key) + 0.13}]
}
rail 0 0.6 [expr {-$rail_end}] $rail_end 0 0
foreach end {-1 1} {
    via [expr {$end * $bus_x(VDD)}] 0 1.9 1.0
}
bus_reach VDD 0
to_buses VGP $vgp_exit
to_buses VSS [track_y N VSS]

# band well and taps; the taps stay in local interconnect under the stubs
# and links, and meet their rails at the band's ends
rect nwell [expr {$band_left - 1.5}] $band_well_bottom [expr {$band_right + 1.5}] $band_well_top
tap n [expr {$band_left - 1.2}] [expr {$band_right + 1.2}] $ntap_row 0
tap p [expr {$band_left - 1.2}] [expr {$band_right + 1.2}] $ptap_row 0
tap p [expr {$band_left - 1.2}] [expr {$band_right + 1.2}] $band_bottom_tap 0
foreach x [list [expr {$band_left - 0.8}] [expr {$band_right + 0.8}]] {
    mcon $x $ntap_row
    vertical $x $ntap_row 0
    via $x 0
    mcon $x $ptap_row
    mcon $x $band_bottom_tap
    vertical $x $band_bottom_tap $ptap_row
    via $x [track_y N VSS]
}

# one unit: mirror, cascode and the feed and dump switches on one diffusion,
# with the cascode drain straight into the switches' shared stripe
proc unit {x kind} {
    global mirror_y cascode_y switch_y track_vgp track_vcp gate_top
    set left [expr {$x - 2.645}]
    set right [expr {$x + 2.645}]
    set feed [expr {$x + 2.3}]
    set dump [expr {$x + 2.99}]
    place dentil_trim_mirror $x $mirror_y
    place dentil_trim_mirror $x $cascode_y
    place dentil_trim_switch $feed $switch_y
    place dentil_trim_switch $dump $switch_y

    vertical $right [expr {$::rail_half - 0.1}] [expr {$mirror_y - 2.0}]
    vertical $left [expr {$mirror_y + 2.0}] [expr {$cascode_y - 2.0}]
    vertical $right [expr {$cascode_y + 2.0}] [expr {$switch_y - 2.0}]
    mcon $x $track_vgp
    mcon $x $track_vcp
    foreach gate [list $feed $dump] {
        vertical $gate [expr {$switch_y + 2.32}] $gate_top
    }

    if {$kind eq "d"} {
        # every terminal on VDD
        foreach row [list $mirror_y $cascode_y] {
            rect metal1 [expr {$x - 2.76}] [expr {$row + 1.8}] [expr {$x + 2.76}] [expr {$row + 2.435}]
        }
        rect metal1 [expr {$x + 1.84}] [expr {$switch_y + 1.8}] [expr {$x + 3.45}] [expr {$switch_y + 2.435}]
        return
    }

    switch $kind {
        a - v {
            set feed_net VSS
            set dump_net VDD
        }
        default {
            set feed_net gfeed$kind
            set dump_net gdump$kind
        }
    }
    via $x $track_vgp
    via $x $track_vcp
    via [expr {$x + 1.955}] $::body_track([expr {$kind eq "v" ? "VCN" : "VGN"}])
    via [expr {$x + 3.335}] $::body_track(VSS)
    via $feed $::gate_track($feed_net)
    via $dump $::gate_track($dump_net)
    lappend ::row_vias($feed_net) $feed
    lappend ::row_vias($dump_net) $dump
}

# a switch gate track is live only between its bit's units and the link from
# its driver; the rest of it is drawn all the same and tied to VDD
proc gate_line {net links} {
    set y $::gate_track($net)
    set vdd_x $::bus_x(VDD)
    set xs $links
    if {[info exists ::row_vias($net)]} {
        lappend xs {*}$::row_vias($net)
    }
    if {$xs eq ""} {
        set dead [list [expr {-$vdd_x}] $vdd_x]
    } else {
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        horizontal metal2 $y $low $high
        set dead [list [expr {-$vdd_x}] [expr {$low - 0.5}] [expr {$high + 0.5}] $vdd_x]
    }
    foreach {from to} $dead {
        horizontal metal2 $y $from $to
    }
    foreach end {-1 1} {
        via [expr {$end * $vdd_x}] $y 1.9
    }
    bus_reach VDD $y
}

# unit rows, each in a well tapped at both edges, VDD rail outside
foreach row {upper lower} frame [list [list 1 -1 $row_offset] [list -1 1 [expr {-$row_offset}]]] \
        kinds [list $upper $lower] {
    array unset row_vias
    rect nwell [expr {-$array_edge - 0.2}] $well_outer [expr {$array_edge + 0.2}] $well_inner
    rail 0 $rail_half [expr {-$rail_end}] $rail_end [expr {-$rail_end}] $rail_end
    tap n [expr {-$array_edge}] $array_edge 0
    bus_reach VDD 0
    set index 0
    foreach kind $kinds {
        unit [expr {($index - 19) * $pitch}] $kind
        incr index
    }

    to_buses VGP $track_vgp
    to_buses VCP $track_vcp
    foreach net {VSS VGN VCN} {
        to_buses $net $body_track($net)
    }
    to_buses VSS $gate_track(VSS)
    to_buses VDD $gate_track(VDD)
    foreach net [lrange $gate_nets 2 end] {
        set links {}
        if {[info exists row_links($row,$net)]} {
            foreach x $row_links($row,$net) {
                lappend links [expr {[lindex $frame 0] * $x}]
            }
        }
        gate_line $net $links
    }

    # inner tap in local interconnect under the links, fed at one end
    tap n [expr {-$array_edge}] $array_edge $inner_tap 0
    set x [expr {0.4 - $array_edge}]
    mcon $x $inner_tap
    vertical $x $inner_tap $gate_track(VDD)
    via $x $gate_track(VDD)
}
set frame {1 1 0}

# substrate tap between the lower row and the master, tied to the VSS buses in metal 2
tap p [expr {-$array_edge}] $array_edge $row_substrate
foreach end {-1 1} {
    via [expr {$end * ($array_edge - 0.3)}] $row_substrate
    horizontal metal2 $row_substrate [expr {$end * ($array_edge - 0.3)}] [expr {$end * ($bus_x(VSS) + 0.5)}]
    via [expr {$end * $bus_x(VSS)}] $row_substrate 1.9
}
bus_reach VSS $row_substrate

# master, each cascode on its sink's drain stripe
set master_half [expr {([llength $masters] - 1) * $master_pitch / 2.0}]
set index 0
foreach kind $masters {
    set x [expr {$index * $master_pitch - $master_half}]
    set cascode_x [expr {$x + 6.5}]
    place dentil_trim_sink $x $sink_row
    place dentil_trim_cascode $cascode_x $cascode_row
    vertical [expr {$x - 9.145}] [expr {$vss_rail + $vss_half - 0.1}] [expr {$sink_row - 4.5}]
    vertical [expr {$x + 9.145}] [expr {$sink_row + 4.5}] [expr {$cascode_row - 4.5}]
    mcon $x $vgn_gate
    mcon $cascode_x $vcn_track

    # Magic's resistance extraction joins a source at the middle of its gate
    # edge, and with one contact column a sink saw about 96 ohm there, which
    # the bank's sinks do not. A second column on a widened source brings it to 10 ohm.
    set outer [expr {$x - 9.29}]
    rect ndiff [expr {$outer - 0.8}] [expr {$sink_row - 4.5}] $outer [expr {$sink_row + 4.5}]
    rect li [expr {$outer - 0.655}] [expr {$sink_row - 4.5}] [expr {$x - 9.06}] [expr {$sink_row + 4.5}]
    rect ndc [expr {$outer - 0.575}] [expr {$sink_row - 4.3}] [expr {$outer - 0.405}] [expr {$sink_row + 4.3}]
    rect metal1 [expr {$outer - 0.64}] [expr {$sink_row - 4.5}] [expr {$x - 9.03}] [expr {$sink_row + 4.5}]
    rect mcon [expr {$outer - 0.575}] [expr {$sink_row - 4.2}] [expr {$outer - 0.405}] [expr {$sink_row + 4.2}]

    if {$kind eq "d"} {
        # every terminal on VSS
        rect metal1 [expr {$x - 9.26}] [expr {$sink_row + 4.3}] [expr {$x + 9.26}] [expr {$sink_row + 4.915}]
        rect metal1 [expr {$cascode_x - 2.76}] [expr {$cascode_row + 4.3}] [expr {$cascode_x + 2.76}] [expr {$cascode_row + 4.915}]
    } else {
        via $x $vgn_gate
        via $cascode_x $vcn_track
        vertical [expr {$cascode_x - 2.645}] [expr {$cascode_row + 4.5}] $vgn_drain
        via [expr {$cascode_x - 2.645}] $vgn_drain
    }
    incr index
}

# the gate line meets the cascode drains once, at the centre cell, and carries
# no current, so VGN is read at the master's gates
horizontal metal2 $vgn_gate [expr {-$master_half - 9.3}] [expr {$master_half + 9.3}]
vertical 2.0 $vgn_gate $vgn_drain
via 2.0 $vgn_gate
via 2.0 $vgn_drain
to_buses VGN $vgn_drain
to_buses VCN $vcn_track

# VCN diodes in two pairs, one on either side of the master, sources shared
foreach centre $diode_pairs {
    foreach x [list [expr {$centre - 10.145}] [expr {$centre + 10.145}]] {
        place dentil_trim_diode $x $diode_row
        mcon $x [expr {$diode_row + 0.725}]
        via $x [expr {$diode_row + 0.725}]
    }
    vertical $centre [expr {$vss_rail + $vss_half - 0.1}] [expr {$diode_row - 0.45}]
    foreach x [list [expr {$centre - 20.29}] [expr {$centre + 20.29}]] {
        vertical $x $diode_row $vcn_track
        via $x [expr {$diode_row + 0.725}]
        via $x $vcn_track
    }
    horizontal metal2 [expr {$diode_row + 0.725}] [expr {$centre - 20.29}] [expr {$centre + 20.29}]
}

# VSS rail under the master, with the pin at its middle
rail $vss_rail $vss_half [expr {-$vss_end}] $vss_end [expr {-$array_edge}] $array_edge
tap p [expr {-$array_edge}] $array_edge $vss_rail
foreach end {-1 1} {
    via [expr {$end * $bus_x(VSS)}] $vss_rail 1.9 [expr {2 * $vss_half - 0.4}]
}
bus_reach VSS $vss_rail

# guard ring on VSS around the cell
set ring_half [expr {$bus_edge + 1.0}]
set ring_top [expr {$row_offset - $well_outer + 1.2}]
set ring_bottom [expr {$vss_rail - $vss_half - 1.3}]
foreach y [list $ring_top $ring_bottom] {
    tap p [expr {-$ring_half - 0.3}] [expr {$ring_half + 0.3}] $y 0
    foreach end {-1 1} {
        mcon [expr {$end * $bus_x(VSS)}] $y 1.7
    }
    bus_reach VSS $y
}
foreach x [list [expr {-$ring_half}] $ring_half] {
    rect psd [expr {$x - 0.3}] $ring_bottom [expr {$x + 0.3}] $ring_top
    rect li [expr {$x - 0.2}] [expr {$ring_bottom + 0.1}] [expr {$x + 0.2}] [expr {$ring_top - 0.1}]
    rect psc [expr {$x - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$x + 0.085}] [expr {$ring_top - 0.4}]
}

# buses
foreach {net width} $buses {
    foreach end {-1 1} {
        set key $net,$end
        vertical [expr {$end * $bus_x($net)}] [expr {$bus_low($key) - 0.2}] [expr {$bus_high($key) + 0.2}] $width
    }
}

# ports, in the order of the subcircuit, each on metal 3 for the level above
proc pin {index name x y {width 0.4} {height 0.7}} {
    centred_box $x $y $width $height
    paint metal3
    label $name c metal3
    port make $index
}

# via stack up to metal 3 from a track on metal 1 or 2
proc pad {x y from} {
    if {$from eq "metal1"} {
        via $x $y
    }
    centred_box $x $y 0.3 0.3
    sky130::via2_draw
}

pin 1 VDD 0 0 1.0 1.0
pin 2 VSS 0 $vss_rail 1.0 1.0
foreach {index net} {3 VGP 4 VCP} {
    set x [expr {-$bus_x($net)}]
    pad $x 0 metal1
    pin $index $net $x 0
}

# each trim pad at the outer end of its track, which keeps the middle of the
# band clear for routes from below
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$section_left($bit) < 0 ? $track_low(top,TRIM$bit) : $track_high(top,TRIM$bit)}]
    pad $x $track_at(top,TRIM$bit) metal2
    pin [expr {5 + $bit}] TRIM$bit $x $track_at(top,TRIM$bit)
}

# VGN and VCN either side of the centre line, which carries VDD from below
pad -5.0 $vgn_gate metal2
pin 10 VGN -5.0 $vgn_gate
pad 5.0 $vcn_track metal2
pin 11 VCN 5.0 $vcn_track

select top cell
gds write dentil_trim
quit -noprompt
