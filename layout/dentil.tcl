# leaves as their own scripts wrote them
gds readonly true
foreach leaf {dentil_scm dentil_mirror dentil_startup dentil_trim dentil_bank} {
    gds read $leaf.gds
}

set ports {VDD VSS EN STBY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 \
    SINK0 SINK1 SINK2 SINK3 SINK4 SINK5 SINK6 SINK7}

# widths and spacings in um
set rail 3.0
set track 0.5
set line 0.4
set space 0.5
set margin 1.0

# channel tracks from the bottom, each with its width. The rows are, from the
# bottom, channel C, the start-up, mirror and SCM cells, channel B, the trim
# cell, channel A and the bank. Metal 3 runs along the channels and metal 4
# up and down, over the leaves where it must.
set channel_tracks {
    C {VSS 3.0 VGP 0.5 VCP 0.5 GMI 0.5 GWI 0.5 GSB 0.5 VCS 0.5}
    B {VDD 3.0 VGP 0.5 VCP 0.5 VGN 0.5 VCN 0.5 VSS 3.0}
    A {STBY 0.5 VCN 0.5 VGN 0.5 VDD 3.0 VSS 3.0}
}

# columns beside the start-up cell, each with its width, from the cell outwards
set right_columns {VDD 1.0 VSS 1.0 GMI 0.4 VGN 0.4 VCN 0.4 EN 0.4}
set left_columns {VGP 0.4 VCP 0.4}

source [file join [file dirname [info script]] paint.tcl]

proc vertical {x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# one via, or an array over the overlap of two crossing wires
proc via {x y {width 0.32} {height 0.32}} {
    if {$width <= 0.32 && $height <= 0.32} {
        box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] \
            [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
        sky130::via3_draw
        return
    }
    set half_width [expr {max($width / 2.0 - 0.2, 0.16)}]
    set half_height [expr {max($height / 2.0 - 0.2, 0.16)}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - $half_width - 0.07}] [expr {$y - $half_height - 0.07}] \
            [expr {$x + $half_width + 0.07}] [expr {$y + $half_height + 0.07}]
    }
    rect via3 [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# outline and pins of a leaf, in its own um
proc outline {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {magic::i2u $value}]
}

proc pin_boxes {cell net} {
    load $cell
    box 0 0 0 0
    set boxes {}
    set count [llength [findlabel -glob $net]]
    for {set index 0} {$index < $count} {incr index} {
        findlabel $net $index
        set found [lmap value [box values] {magic::i2u $value}]
        select clear
        select area label
        if {"metal3" ni [setlabel layer]} {
            error "$cell: pin $net is not on metal 3"
        }
        lappend boxes $found
    }
    if {$boxes eq ""} {
        error "$cell has no pin $net"
    }
    load dentil
    return $boxes
}

# leaf placement as x offset, y offset and x sign
proc to_top {cell x y} {
    lassign $::placed($cell) dx dy sx
    return [list [expr {$dx + $sx * $x}] [expr {$dy + $y}]]
}

# pin centre and size in the top cell, one for each label of the net
proc pins {cell net} {
    set found {}
    foreach leaf_box [pin_boxes $cell $net] {
        lassign $leaf_box x1 y1 x2 y2
        lassign [to_top $cell [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] x y
        lappend found [list $x $y [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    return $found
}

proc pin {cell net} {
    return [lindex [pins $cell $net] 0]
}

proc top_outline {cell} {
    lassign $::outlines($cell) x1 y1 x2 y2
    lassign [to_top $cell $x1 $y1] xa ya
    lassign [to_top $cell $x2 $y2] xb yb
    return [list [expr {min($xa, $xb)}] $ya [expr {max($xa, $xb)}] $yb]
}

# track positions of a channel above a given height; returns its top
proc channel {name bottom} {
    set y [expr {$bottom + $::margin}]
    foreach {net width} [dict get $::channel_tracks $name] {
        set ::track_y($name,$net) [expr {$y + $width / 2.0}]
        set ::track_width($name,$net) $width
        set y [expr {$y + $width + $::space}]
    }
    return [expr {$y - $::space + $::margin}]
}

# the x extent that a signal track must cover
proc reach {name net x} {
    lappend ::track_reach($name,$net) $x
}

# metal 4 from a point down or up to a channel track, with a via at the track
proc to_track {name net x y width} {
    set ty $::track_y($name,$net)
    vertical $x $y $ty $width
    via $x $ty $width $::track_width($name,$net)
    reach $name $net $x
}

# metal 4 from a leaf pin to a channel track
proc pin_to_track {cell net name {width 0.4}} {
    lassign [pin $cell $net] x y pin_width pin_height
    via $x $y [expr {min($width, $pin_width)}] [expr {min($width, $pin_height)}]
    to_track $name $net $x $y $width
}

# placement
foreach cell {dentil_scm dentil_mirror dentil_startup dentil_trim dentil_bank} {
    set outlines($cell) [outline $cell]
}
load dentil

set row_bottom [channel C 0]

# mirror in the middle of the row
lassign $outlines(dentil_mirror) x1 y1 x2 y2
set placed(dentil_mirror) [list 0 [expr {$row_bottom - $y1}] 1]
set mirror_left $x1
set mirror_right $x2

# SCM cell mirrored, so that its pins face the mirror's
lassign $outlines(dentil_scm) x1 y1 x2 y2
set placed(dentil_scm) [list [expr {$mirror_right + 2.0 + $x2}] [expr {$row_bottom - $y1}] -1]

# start-up cell left of the mirror, its right-hand columns between the two
set position 0
foreach {net width} $right_columns {
    set position [expr {$position + $margin + $width / 2.0}]
    set column_offset($net) $position
    set position [expr {$position + $width / 2.0}]
}
set startup_right [expr {$mirror_left - $position - $margin}]
lassign $outlines(dentil_startup) x1 y1 x2 y2
set placed(dentil_startup) [list [expr {$startup_right - $x2}] [expr {$row_bottom - $y1}] 1]
set startup_left [expr {$startup_right - ($x2 - $x1)}]
foreach {net width} $right_columns {
    set column_x($net) [expr {$startup_right + $column_offset($net)}]
}
set position $startup_left
foreach {net width} $left_columns {
    set position [expr {$position - $margin - $width / 2.0}]
    set column_x($net) $position
    set position [expr {$position - $width / 2.0}]
}
set row_left [expr {$position - $margin}]

set row_top $row_bottom
foreach cell {dentil_startup dentil_mirror dentil_scm} {
    set row_top [expr {max($row_top, [lindex [top_outline $cell] 3])}]
}

# trim cell over channel B, its VDD pin straight above the mirror's
set channel_b_top [channel B $row_top]
lassign $outlines(dentil_trim) x1 y1 x2 y2
lassign [lindex [pin_boxes dentil_trim VDD] 0] vdd_left - vdd_right
set mirror_vdd [lindex [pin dentil_mirror VDD] 0]
set placed(dentil_trim) [list [expr {$mirror_vdd - ($vdd_left + $vdd_right) / 2.0}] \
    [expr {$channel_b_top - $y1}] 1]
set trim_top [lindex [top_outline dentil_trim] 3]

# bank over channel A, centred on the cells below it
set inner_left $row_left
set inner_right [expr {[lindex [top_outline dentil_scm] 2] + $margin}]
lassign [top_outline dentil_trim] x1 y1 x2 y2
set inner_left [expr {min($inner_left, $x1 - $margin)}]
set inner_right [expr {max($inner_right, $x2 + $margin)}]
set channel_a_top [channel A $trim_top]
lassign $outlines(dentil_bank) x1 y1 x2 y2
set placed(dentil_bank) [list [expr {($inner_left + $inner_right - $x1 - $x2) / 2.0}] \
    [expr {$channel_a_top - $y1}] 1]
lassign [top_outline dentil_bank] x1 y1 x2 y2
set inner_left [expr {min($inner_left, $x1 - $margin)}]
set inner_right [expr {max($inner_right, $x2 + $margin)}]
set macro_top $y2

foreach cell {dentil_scm dentil_mirror dentil_startup dentil_trim dentil_bank} {
    lassign $placed($cell) dx dy sx
    box values [um $dx] [um $dy] [um $dx] [um $dy]
    getcell $cell [expr {$sx < 0 ? "h" : "0"}] child 0 0
    identify [string map {dentil_ x} $cell]
}

# side straps, VDD inside VSS; STBY runs up inside the right VDD strap
set stby_x [expr {$inner_right + $line / 2.0}]
set strap_x(VDD,right) [expr {$stby_x + $line / 2.0 + $margin + $rail / 2.0}]
set strap_x(VSS,right) [expr {$strap_x(VDD,right) + $rail + $margin}]
set strap_x(VDD,left) [expr {$inner_left - $rail / 2.0}]
set strap_x(VSS,left) [expr {$strap_x(VDD,left) - $rail - $margin}]

# rails across the channels, each joined to both straps of its net
foreach {name net} {C VSS B VDD B VSS A VDD A VSS} {
    set y $track_y($name,$net)
    horizontal $y [expr {$strap_x($net,left) - $rail / 2.0}] [expr {$strap_x($net,right) + $rail / 2.0}] $rail
    foreach side {left right} {
        via $strap_x($net,$side) $y $rail $rail
    }
}
foreach net {VDD VSS} {
    set low [expr {$track_y(B,VDD) - $rail / 2.0}]
    if {$net eq "VSS"} {
        set low [expr {$track_y(C,VSS) - $rail / 2.0}]
    }
    set high [expr {$track_y(A,$net) + $rail / 2.0}]
    vertical $strap_x($net,left) 0 $high $rail
    vertical $strap_x($net,right) $low $high $rail
}

# mirror and SCM cell, on channel C
pin_to_track dentil_mirror VSS C 1.0
foreach net {VGP VCP GMI GWI GSB VCS} {
    pin_to_track dentil_mirror $net C
}
foreach net {VGP GMI GWI GSB VCS} {
    pin_to_track dentil_scm $net C
}
foreach found [pins dentil_scm VSS] {
    lassign $found x y
    via $x $y
    to_track C VSS $x $y $track
}

# VDD straight from the mirror to the trim cell, tapped at channel B
lassign [pin dentil_mirror VDD] x low
set high [lindex [pin dentil_trim VDD] 1]
vertical $x $low $high 2.0
foreach y [list $low $high] {
    via $x $y 1.0 1.0
}
via $x $track_y(B,VDD) 2.0 $rail

# start-up cell, pins taken out sideways to its columns
foreach {net width} [concat $right_columns $left_columns] {
    lassign [pin dentil_startup $net] pin_x y pin_width pin_height
    set x $column_x($net)
    set end [expr {$x + ($x > $pin_x ? 1 : -1) * $width / 2.0}]
    horizontal $y $pin_x $end $pin_height
    via $x $y $width $pin_height
    set column_y($net) $y
}
foreach net {VSS GMI} {
    to_track C $net $column_x($net) $column_y($net) [dict get $right_columns $net]
}
foreach net {VDD VGN VCN} {
    to_track B $net $column_x($net) $column_y($net) [dict get $right_columns $net]
}
foreach net {VGP VCP} {
    to_track C $net $column_x($net) $column_y($net) $line
    to_track B $net $column_x($net) $column_y($net) $line
}

# trim cell: VSS down onto its rail in metal 3, bias lines down to channel B,
# VGN and VCN through from channel B to channel A
lassign [pin dentil_trim VSS] x y pin_width
rect metal3 [expr {$x - $pin_width / 2.0}] $track_y(B,VSS) [expr {$x + $pin_width / 2.0}] $y
foreach net {VGP VCP} {
    pin_to_track dentil_trim $net B
}
foreach net {VGN VCN} {
    lassign [pin dentil_trim $net] x y
    via $x $y
    to_track B $net $x $y $line
    to_track A $net $x $y $line
}

# bank: VSS down onto its rail in metal 3, the rest in metal 4
lassign [pin dentil_bank VSS] x y pin_width
rect metal3 [expr {$x - $pin_width / 2.0}] $track_y(A,VSS) [expr {$x + $pin_width / 2.0}] $y
pin_to_track dentil_bank VDD A 0.5
foreach net {VGN VCN STBY} {
    pin_to_track dentil_bank $net A
}

# ports on the macro's edges, in the order of the subcircuit
proc port_label {net layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [expr {[lsearch $::ports $net] + 1}]
}
foreach net {VDD VSS} {
    set x $strap_x($net,left)
    port_label $net metal4 [expr {$x - $rail / 2.0}] 0 [expr {$x + $rail / 2.0}] 0.5
}

# EN from the bottom edge up to the start-up cell, STBY up the right side
vertical $column_x(EN) 0 $column_y(EN) $line
port_label EN metal4 [expr {$column_x(EN) - 0.2}] 0 [expr {$column_x(EN) + 0.2}] 0.5
vertical $stby_x 0 $track_y(A,STBY) $line
via $stby_x $track_y(A,STBY)
reach A STBY $stby_x
port_label STBY metal4 [expr {$stby_x - 0.2}] 0 [expr {$stby_x + 0.2}] 0.5

# trim inputs straight up from the bottom edge
for {set bit 0} {$bit < 5} {incr bit} {
    lassign [pin dentil_trim TRIM$bit] x y
    vertical $x 0 $y $line
    via $x $y
    port_label TRIM$bit metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
}

# sinks straight up to the top edge
for {set sink 0} {$sink < 8} {incr sink} {
    lassign [pin dentil_bank SINK$sink] x y pin_width
    set half [expr {$pin_width / 2.0}]
    rect metal3 [expr {$x - $half}] $y [expr {$x + $half}] $macro_top
    port_label SINK$sink metal3 [expr {$x - $half}] [expr {$macro_top - 0.5}] [expr {$x + $half}] $macro_top
}

# signal tracks over the reach of their routes
foreach key [array names track_reach] {
    lassign [split $key ,] name net
    set xs $track_reach($key)
    horizontal $track_y($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $track_width($key)
}

# the LEF shows only the pins at the edges, the rest as obstruction
select top cell
gds write dentil
lef write dentil -hide -toplayer
quit -noprompt
