# unit columns of each row, left to right
# r reference, m and w the MI and WI feeds, s the SBS diode feed, c the feed
# of the SBS cascode bias, d dummy. Each column is a mirror unit under its
# cascode. Both rows read the same from either end and hold every branch four
# times, so every branch has its centroid at the centre of the array.
set rows {
    {0 {d s c r m w w m r c s s c r m w w m r c s d}}
    {13.4 {d r m w s c c s w m r r m w s c c s w m r d}}
}
set top_rail 26.8

# tracks over the mirrors and over the cascodes, one index for each branch
array set branch {r 0 m 1 w 2 s 3 c 4}
set mirror_tracks {PR PMI PWI PSB PCS}
set cascode_tracks {VGP GMI GWI GSB VCS}

# unit geometry, heights from the row's VDD rail
set pitch 6.4
set rail_half 1.5
set mirror_y 3.8
set cascode_y 8.8
set stripe 2.645
set gate_rise 2.32
set track_offsets {-1.54 -0.77 0 0.77 1.54}
set track_width 0.36
set array_edge 70.4
set well_top [expr {$top_rail + 2.0}]

# VCP bias branch under the lower row, diode in the well and NMOS copy below
set diode_y -3.55
set diode_stripe 4.145
set diode_gate -5.62
set well_bottom -6.2
set copy_y -9.6
set copy_pitch 10.29
set copy_gate -12.025
set vss_y -14.2
set vss_half 0.8
set vss_reach 20.0

# pin straps under the VSS rail, each with its pin at the given x
set straps {VGP -1.5 VCP 1.5 GMI -7.5 GWI -4.5 GSB 4.5 VCS 7.5}
set strap_top -15.8
set strap_pitch 0.8
set strap_width 0.4

# buses at both ends, from the array outwards, with their widths
set buses {VDD 2.0 VGP 0.4 VCP 0.4 PR 0.4 PMI 0.4 PWI 0.4 PSB 0.4 PCS 0.4 \
    GMI 0.4 GWI 0.4 GSB 0.4 VCS 0.4}
set ports {VDD VSS VGP VCP GMI GWI GSB VCS}

source [file join [file dirname [info script]] paint.tcl]

proc vertical {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via {x y {width 0.26} {height 0.26}} {
    centred_box $x $y $width $height
    sky130::via1_draw
}

proc mcon {x y {width 0.17}} {
    centred_box $x $y $width 0.17
    sky130::mcon_draw
}

# metal 1 and metal 2 rail over a tap, joined to the tap between tap_left and tap_right
proc rail {y half x1 x2 tap_left tap_right} {
    set inner [expr {$half - 0.2}]
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect via1 [expr {$x1 + 0.3}] [expr {$y - $inner}] [expr {$x2 - 0.3}] [expr {$y + $inner}]
    rect mcon [expr {$tap_left + 0.3}] [expr {$y - 0.085}] [expr {$tap_right - 0.3}] [expr {$y + 0.085}]
}

# each device is drawn once into a cell of its own and placed by its origin;
# a gate contact on one side only puts the channel this far off the origin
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
    load dentil_mirror
}

proc place {name x y} {
    set y [expr {$y + $::shift($name)}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# heights that each bus must reach
proc bus_reach {net y} {
    if {![info exists ::bus_low($net)] || $y < $::bus_low($net)} {set ::bus_low($net) $y}
    if {![info exists ::bus_high($net)] || $y > $::bus_high($net)} {set ::bus_high($net) $y}
}

proc to_buses {net y {width 0}} {
    if {$width == 0} {
        set width $::track_width
    }
    set x $::bus_x($net)
    set half [expr {$::bus_width($net) / 2.0}]
    horizontal metal2 $y [expr {-$x - $half}] [expr {$x + $half}] $width
    foreach end {-1 1} {
        via [expr {$end * $x}] $y
    }
    bus_reach $net $y
}

drc off
load dentil_mirror

# the long devices get narrow gate contacts, so that the stripes pass them in metal 1
device dentil_mirror_unit pfet_01v8 {w 4 l 5 botc 0 polycov 20 viagate 0}
device dentil_mirror_diode pfet_01v8 {w 3.5 l 8 topc 0 polycov 20 viagate 0}
device dentil_mirror_copy nfet_01v8 {w 4.3 l 10 topc 0 polycov 20 viagate 0}

set position [expr {$array_edge + 0.7}]
foreach {net width} $buses {
    set bus_x($net) [expr {$position + $width / 2.0}]
    set bus_width($net) $width
    set position [expr {$position + $width + 0.4}]
}
set bus_edge [expr {$position - 0.4}]
set rail_end [expr {$bus_x(VDD) + $bus_width(VDD) / 2.0}]

# one column: mirror from the rail, cascode on its drain stripe
proc unit {x base kind} {
    global mirror_y cascode_y stripe gate_rise rail_half branch track_offsets
    set mirror [expr {$base + $mirror_y}]
    set cascode [expr {$base + $cascode_y}]
    place dentil_mirror_unit $x $mirror
    place dentil_mirror_unit $x $cascode
    vertical [expr {$x + $stripe}] [expr {$base + $rail_half - 0.1}] [expr {$mirror - 2.0}]
    vertical [expr {$x - $stripe}] [expr {$mirror + 2.0}] [expr {$cascode - 2.0}]
    mcon $x [expr {$mirror + $gate_rise}]
    mcon $x [expr {$cascode + $gate_rise}]

    if {$kind eq "d"} {
        # every terminal on VDD
        foreach row [list $mirror $cascode] {
            rect metal1 [expr {$x - 2.76}] [expr {$row + 1.8}] [expr {$x + 2.76}] [expr {$row + 2.435}]
        }
        return
    }

    set offset [lindex $track_offsets $branch($kind)]
    via $x [expr {$mirror + $gate_rise}]
    via $x [expr {$cascode + $gate_rise}]
    via [expr {$x - $stripe}] [expr {$mirror + $offset}]
    via [expr {$x + $stripe}] [expr {$cascode + $offset}]
}

# unit rows, every track drawn over every column
foreach row $rows {
    lassign $row base kinds
    rail $base $rail_half -$rail_end $rail_end -$array_edge $array_edge
    tap n -$array_edge $array_edge $base
    bus_reach VDD $base

    set first [expr {-([llength $kinds] - 1) * $pitch / 2.0}]
    set index 0
    foreach kind $kinds {
        unit [expr {$first + $index * $pitch}] $base $kind
        incr index
    }

    foreach offset $track_offsets mirror_net $mirror_tracks cascode_net $cascode_tracks {
        to_buses $mirror_net [expr {$base + $mirror_y + $offset}]
        to_buses $cascode_net [expr {$base + $cascode_y + $offset}]
    }
    to_buses VGP [expr {$base + $mirror_y + $gate_rise}]
    to_buses VCP [expr {$base + $cascode_y + $gate_rise}]
}

# top rail, which also carries the VDD pin
rail $top_rail $rail_half -$rail_end $rail_end -$array_edge $array_edge
tap n -$array_edge $array_edge $top_rail
bus_reach VDD $top_rail

# VCP diode, source on the lower rail, gate joined to its drain under the channel
place dentil_mirror_diode 0 $diode_y
vertical $diode_stripe [expr {$diode_y + 1.75}] [expr {-$rail_half + 0.1}]
mcon 0 $diode_gate
rect metal1 [expr {-$diode_stripe - 0.115}] [expr {$diode_gate - 0.115}] \
    [expr {-$diode_stripe + 0.115}] [expr {$diode_y - 1.65}]
rect metal1 [expr {-$diode_stripe - 0.115}] [expr {$diode_gate - 0.115}] 0.145 [expr {$diode_gate + 0.115}]
via -$diode_stripe $diode_y
to_buses VCP $diode_y
rect nwell [expr {-$array_edge - 0.2}] $well_bottom [expr {$array_edge + 0.2}] $well_top

# NMOS copy, three devices in series on shared stripes, gates on GMI
set copy_stripes {}
foreach index {-1 0 1} {
    set x [expr {$index * $copy_pitch}]
    place dentil_mirror_copy $x $copy_y
    mcon $x $copy_gate
    via $x $copy_gate
}
to_buses GMI $copy_gate
set drain [expr {-1.5 * $copy_pitch}]
set source [expr {1.5 * $copy_pitch}]
vertical $drain [expr {$copy_y + 2.15}] $diode_y
via $drain $diode_y
vertical $source [expr {$vss_y + $vss_half - 0.1}] [expr {$copy_y - 2.15}]

# VSS rail, its tap running out to the guard ring
rail $vss_y $vss_half -$vss_reach $vss_reach -$vss_reach $vss_reach
set ring_half [expr {$bus_edge + 1.0}]
tap p [expr {-$ring_half - 0.3}] [expr {$ring_half + 0.3}] $vss_y

# pin straps
set y $strap_top
foreach {net x} $straps {
    to_buses $net $y $strap_width
    set strap_y($net) $y
    set strap_x($net) $x
    set y [expr {$y - $strap_pitch}]
}
set strap_bottom [expr {$y + $strap_pitch}]

# guard ring on VSS around the cell
set ring_top [expr {$well_top + 1.2}]
set ring_bottom [expr {$strap_bottom - 1.0}]
foreach y [list $ring_top $ring_bottom] {
    tap p [expr {-$ring_half - 0.3}] [expr {$ring_half + 0.3}] $y
}
foreach x [list [expr {-$ring_half}] $ring_half] {
    rect psd [expr {$x - 0.3}] $ring_bottom [expr {$x + 0.3}] $ring_top
    rect li [expr {$x - 0.2}] [expr {$ring_bottom + 0.1}] [expr {$x + 0.2}] [expr {$ring_top - 0.1}]
    rect psc [expr {$x - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$x + 0.085}] [expr {$ring_top - 0.4}]
}

# buses
foreach {net width} $buses {
    foreach end {-1 1} {
        vertical [expr {$end * $bus_x($net)}] [expr {$bus_low($net) - 0.2}] [expr {$bus_high($net) + 0.2}] $width
    }
}
foreach end {-1 1} {
    vertical [expr {$end * $bus_x(VDD)}] [expr {$bus_low(VDD) - $rail_half}] \
        [expr {$bus_high(VDD) + $rail_half}] $bus_width(VDD)
}

# ports on metal 3, in the order of the subcircuit
proc pin {net x y} {
    centred_box $x $y 0.3 0.3
    sky130::via2_draw
    centred_box $x $y 1.0 1.0
    paint metal3
    label $net c metal3
    port make [expr {[lsearch $::ports $net] + 1}]
}
pin VDD 0 $top_rail
pin VSS 0 $vss_y
foreach {net x} $straps {
    pin $net $x $strap_y($net)
}

select top cell
gds write dentil_mirror
quit -noprompt
