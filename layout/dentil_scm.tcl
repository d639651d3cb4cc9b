# placement, rows from the top
# every set of W 8 L 3 units has its centroid at the middle of the array, and
# the MSA units are the MSB units mirrored across either axis
set rows {
    {p {DUM M1 M2 DUM}}
    {u {DUM M3 MCA MSB MSA M4 MSB MSA MCB M3 DUM}}
    {u {DUM M3 M3 M3 M3 M3 M3 M3 M3 M3 DUM}}
    {u {DUM M3 MCB MSA MSB M4 MSA MSB MCA M3 DUM}}
    {c {DUM MCS DUM}}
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
    p {4.3 10 11.2}
    c {1.5 15 16.2}
}

set nets {VSS GWI XWI GSB VCS DA DB XMI VGP GMI}
set ports {VSS VGP GMI GWI GSB VCS}
set gap 1.6
set track 0.36
set bus_pitch 1.0
set bus_width 0.4

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc draw_via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc draw_mcon {x y} {
    box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
}

proc on_grid {x} {
    expr {round($x * 200) / 200.0}
}

# one cell for each unit size, from the kit's generator
foreach size [array names units] {
    lassign $units($size) w l pitch
    load dentil_scm_$size
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l guard 0]]
}

load dentil_scm
set half_width 0
foreach row $rows {
    lassign $units([lindex $row 0]) w l pitch
    set half [expr {[llength [lindex $row 1]] * $pitch / 2.0}]
    if {$half > $half_width} {set half_width $half}
}
set bus_left [expr {$half_width + 1.2}]
foreach net $nets {
    set bus_x($net) [expr {$bus_left + [lsearch $nets $net] * $bus_pitch}]
    set bus_low($net) 1e9
    set bus_high($net) -1e9
}

# rows, with a metal 2 track over the diffusion for each net of the row
set tap 0
set taps {0}
foreach row $rows {
    lassign $row size devices
    lassign $units($size) w l pitch
    set half_height [expr {$w / 2.0 + 0.44}]
    set y [expr {$tap - $gap / 2.0 - $half_height}]
    set tap [expr {$y - $half_height - $gap / 2.0}]
    lappend taps $tap

    set used {}
    foreach net $nets {
        foreach device $devices {
            if {$net in $pins($device)} {lappend used $net; break}
        }
    }
    set step [expr {floor(($w - 0.9) / ([llength $used] - 1) * 100) / 100}]
    set first [expr {-$step * ([llength $used] - 1) / 2.0}]
    foreach net $used {
        set track_y($net) [on_grid [expr {$y + $first + [lsearch $used $net] * $step}]]
    }

    set count [llength $devices]
    set left [expr {-($count - 1) * $pitch / 2.0}]
    foreach net $used {
        set ty $track_y($net)
        paint_box m2 [expr {$left - $l / 2.0 - 0.5}] [expr {$ty - $track / 2.0}] \
            [expr {$bus_x($net) + $bus_width / 2.0}] [expr {$ty + $track / 2.0}]
        draw_via1 $bus_x($net) $ty
        if {$ty < $bus_low($net)} {set bus_low($net) $ty}
        if {$ty > $bus_high($net)} {set bus_high($net) $ty}
    }

    # units, with metal 1 over the gate joining both gate contacts
    set gate_reach [expr {$w / 2.0 + 0.39}]
    set edge [expr {$l / 2.0 + 0.145}]
    for {set column 0} {$column < $count} {incr column} {
        set x [on_grid [expr {$left + $column * $pitch}]]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell dentil_scm_$size child 0 0
        paint_box m1 [expr {$x - 0.15}] [expr {$y - $gate_reach}] [expr {$x + 0.15}] [expr {$y + $gate_reach}]
        lassign $pins([lindex $devices $column]) drain gate source
        draw_via1 [expr {$x - $edge}] $track_y($drain)
        draw_via1 $x $track_y($gate)
        draw_via1 [expr {$x + $edge}] $track_y($source)
    }
}

# substrate ring and taps, all on VSS
# a tap strip runs in every gap between rows, because no diffusion may lie
# 15 um or more from a tap (LU.2) and the array is 45 um tall
set ring_left [expr {-$half_width - 0.6}]
set ring_right [expr {$bus_x([lindex $nets end]) + 1.2}]
set ring_top [lindex $taps 0]
set ring_bottom [lindex $taps end]
set tap_rules [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub}]
box values [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_top + $ring_bottom) / 2.0}]um \
    [expr {($ring_left + $ring_right) / 2.0}]um [expr {($ring_top + $ring_bottom) / 2.0}]um
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] $tap_rules
foreach tap [lrange $taps 1 end-1] {
    box values [expr {($ring_left + $ring_right) / 2.0}]um ${tap}um \
        [expr {($ring_left + $ring_right) / 2.0}]um ${tap}um
    sky130::draw_contact [expr {$ring_right - $ring_left}] 0 0 0.08 0.17 psd psc li horz
}
set bus_low(VSS) $ring_bottom
set bus_high(VSS) $ring_top
foreach tap $taps {
    draw_mcon $bus_x(VSS) $tap
}

# one metal 1 bus for each net, labelled
foreach net $nets {
    set x $bus_x($net)
    paint_box m1 [expr {$x - $bus_width / 2.0}] [expr {$bus_low($net) - 0.2}] \
        [expr {$x + $bus_width / 2.0}] [expr {$bus_high($net) + 0.2}]
    box values [expr {$x - $bus_width / 2.0}]um [expr {$bus_high($net) - 0.2}]um \
        [expr {$x + $bus_width / 2.0}]um [expr {$bus_high($net) + 0.2}]um
    label $net n metal1
    set index [lsearch $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

select top cell
gds write dentil_scm
quit -noprompt
