# placement, rows from the top, each row with a flag that mirrors its units
# every set of W 8 L 3 units has its centroid at the middle of the array, and
# the MSA units are the MSB units mirrored across either axis
# the M1 and M2 rows are mirror images on either side of the W 8 L 3 rows, so
# both devices have their centroid there too and each has one unit of either
# current direction
set rows {
    {p 0 {DUM M1 M2 DUM}}
    {u 0 {DUM M3 MCA MSB MSA M4 MSB MSA MCB M3 DUM}}
    {u 0 {DUM M3 M3 M3 M3 M3 M3 M3 M3 M3 DUM}}
    {u 0 {DUM M3 MCB MSA MSB M4 MSA MSB MCA M3 DUM}}
    {p 1 {DUM M2 M1 DUM}}
    {c 0 {DUM MCS DUM}}
}

# drain, gate and source
array set pins {
    M1  {GMI GMI XMI}
    M2  {XMI GMI VSS}
    M3  {GWI GWI XWI}
    M4  {XWI GWI VSS}
    MSA {DA GSB XWI}
    MSB {DB GSB XMI}
    MCA {GSB VCS DA}
    MCB {VGP VCS DB}
    MCS {VCS VCS VSS}
    DUM {VSS VSS VSS}
}

# w, l and column pitch in um
array set units {
    u {8 3 4.4}
    p {4.3 20 21.2}
    c {1.5 15 16.2}
}

# metal 2 tracks over the rows of each size, from the bottom, with their widths
array set tracks {
    u {VSS 0.5 GWI 0.36 XWI 0.5 GSB 0.36 VCS 0.36 DA 0.36 DB 0.36 XMI 0.5 VGP 0.36}
    p {VSS 1.0 XMI 1.0 GMI 0.5}
    c {VSS 0.36 VCS 0.36}
}

# metal 1 buses in mirrored pairs, from the array outwards, with their widths
# the inner ones sit beside the W 8 L 3 rows, the outer ones run the full height
set inner_buses {XWI 1.5 GWI 0.4 GSB 0.4 DA 0.4 DB 0.4 VGP 0.4}
set outer_buses {XMI 1.5 VSS 2.0 GMI 0.4 VCS 0.4}
set ports {VSS VGP GMI GWI GSB VCS}
set gap 1.6
set bus_space 0.6

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc draw_via1 {x y {width 0.26} {height 0.26}} {
    box values [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um \
        [expr {$x + $width / 2.0}]um [expr {$y + $height / 2.0}]um
    sky130::via1_draw
}

proc draw_mcon {x y {width 0.17}} {
    box values [expr {$x - $width / 2.0}]um [expr {$y - 0.085}]um \
        [expr {$x + $width / 2.0}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
}

# metal 3 pad on a metal 2 track, for a via stack from the level above
proc draw_pad {x y} {
    box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    sky130::via2_draw
    paint_box m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc on_grid {x} {
    expr {round($x * 200) / 200.0}
}

proc row_width {row} {
    global units
    lassign $row size flip devices
    expr {[llength $devices] * [lindex $units($size) 2]}
}

# one cell for each unit size, from the kit's generator
foreach size [array names units] {
    lassign $units($size) w l pitch
    load dentil_scm_$size
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l guard 0]]
}

# bus positions, the same on both sides
load dentil_scm
set inner_edge 0
set outer_edge 0
foreach row $rows {
    set half [expr {[row_width $row] / 2.0}]
    if {[lindex $row 0] eq "u" && $half > $inner_edge} {set inner_edge $half}
    if {$half > $outer_edge} {set outer_edge $half}
}
foreach {buses position} [list $inner_buses [expr {$inner_edge + 1.2}] $outer_buses [expr {$outer_edge + 1.2}]] {
    foreach {net width} $buses {
        set bus_x($net) [expr {$position + $width / 2.0}]
        set bus_width($net) $width
        set bus_low($net) 1e9
        set bus_high($net) -1e9
        set position [expr {$position + $width + $bus_space}]
    }
}
set outer_limit [expr {$position - $bus_space}]

# rows, each with the full set of tracks of its size
# a row that does not use a track's net ties that track to VSS, so every
# unit of a size carries the same metal over its gate
set tap 0
set taps {0}
foreach row $rows {
    lassign $row size flip devices
    lassign $units($size) w l pitch
    set half_height [expr {$w / 2.0 + 0.44}]
    set y [expr {$tap - $gap / 2.0 - $half_height}]
    set tap [expr {$y - $half_height - $gap / 2.0}]
    lappend taps $tap

    set used {}
    foreach device $devices {
        lappend used {*}$pins($device)
    }
    set count [expr {[llength $tracks($size)] / 2}]
    set step [expr {floor(($w - 0.9) / ($count - 1) * 100) / 100}]
    set first [expr {-$step * ($count - 1) / 2.0}]
    set index 0
    foreach {slot width} $tracks($size) {
        set ty [on_grid [expr {$y + $first + $index * $step}]]
        incr index
        set track_y($slot) $ty
        set track_width($slot) $width
        set net [expr {$slot in $used ? $slot : "VSS"}]
        if {$net eq "VSS"} {
            lappend vss_tracks $ty
        }
        set reach [expr {$bus_x($net) + $bus_width($net) / 2.0}]
        paint_box m2 -$reach [expr {$ty - $width / 2.0}] $reach [expr {$ty + $width / 2.0}]
        foreach side {-1 1} {
            draw_via1 [expr {$side * $bus_x($net)}] $ty [expr {$bus_width($net) - 0.1}] [expr {$width - 0.1}]
        }
        if {$ty < $bus_low($net)} {set bus_low($net) $ty}
        if {$ty > $bus_high($net)} {set bus_high($net) $ty}
    }

    # units, with metal 1 over the gate joining both gate contacts
    set gate_reach [expr {$w / 2.0 + 0.39}]
    set edge [expr {($flip ? -1 : 1) * ($l / 2.0 + 0.145)}]
    set left [expr {-([llength $devices] - 1) * $pitch / 2.0}]
    set column 0
    foreach device $devices {
        set x [on_grid [expr {$left + $column * $pitch}]]
        incr column
        box values ${x}um ${y}um ${x}um ${y}um
        getcell dentil_scm_$size child 0 0
        paint_box m1 [expr {$x - 0.15}] [expr {$y - $gate_reach}] [expr {$x + 0.15}] [expr {$y + $gate_reach}]
        lassign $pins($device) drain gate source
        draw_via1 [expr {$x - $edge}] $track_y($drain) 0.26 [expr {$track_width($drain) - 0.1}]
        draw_via1 $x $track_y($gate) 0.26 [expr {$track_width($gate) - 0.1}]
        draw_via1 [expr {$x + $edge}] $track_y($source) 0.26 [expr {$track_width($source) - 0.1}]
    }
}

# substrate ring and taps, all on VSS
# a tap strip runs in every gap between rows, because no diffusion may lie
# 15 um or more from a tap (LU.2)
set ring_half [expr {$outer_limit + 1.2}]
set ring_top [lindex $taps 0]
set ring_bottom [lindex $taps end]
set ring_middle [expr {($ring_top + $ring_bottom) / 2.0}]
set tap_rules [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub}]
box values 0um ${ring_middle}um 0um ${ring_middle}um
sky130::guard_ring [expr {2 * $ring_half}] [expr {$ring_top - $ring_bottom}] $tap_rules
foreach tap [lrange $taps 1 end-1] {
    box values 0um ${tap}um 0um ${tap}um
    sky130::draw_contact [expr {2 * $ring_half}] 0 0 0.08 0.17 psd psc li horz
}
set bus_low(VSS) $ring_bottom
set bus_high(VSS) $ring_top
foreach tap $taps {
    foreach side {-1 1} {
        draw_mcon [expr {$side * $bus_x(VSS)}] $tap [expr {$bus_width(VSS) - 0.3}]
    }
}

# buses, each net labelled once on its right-hand bus, ports on a metal 3 pad
# at the top track of their bus. VSS has a pad on both of its buses, at the
# track nearest the middle, so neither side is its far end.
set vss_pad [lindex $vss_tracks 0]
foreach ty $vss_tracks {
    if {abs($ty - $ring_middle) < abs($vss_pad - $ring_middle)} {
        set vss_pad $ty
    }
}
foreach net [concat [dict keys $inner_buses] [dict keys $outer_buses]] {
    set x $bus_x($net)
    set half [expr {$bus_width($net) / 2.0}]
    foreach side {-1 1} {
        paint_box m1 [expr {$side * $x - $half}] [expr {$bus_low($net) - 0.2}] \
            [expr {$side * $x + $half}] [expr {$bus_high($net) + 0.2}]
    }
    set index [lsearch $ports $net]
    if {$net eq "VSS"} {
        set places [list [list -$x $vss_pad] [list $x $vss_pad]]
    } elseif {$index >= 0} {
        set places [list [list $x $bus_high($net)]]
    } else {
        set places [list [list $x [expr {$bus_high($net) - 0.05}]]]
    }
    foreach place $places {
        lassign $place label_x label_y
        if {$index >= 0} {
            draw_pad $label_x $label_y
            label $net n metal3
            port make [expr {$index + 1}]
        } else {
            box values [expr {$label_x - $half}]um [expr {$label_y - 0.15}]um \
                [expr {$label_x + $half}]um [expr {$label_y + 0.15}]um
            label $net n metal1
        }
    }
}

select top cell
gds write dentil_scm
quit -noprompt
