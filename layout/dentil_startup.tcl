# devices of each row, left to right, as {w l left gate right}
# the injectors and the switches on VGP and VCP sit at the left end, next to
# their own links and pins, and the STU devices at the right end, so that no
# STU wire runs beside VGP or VCP
set p_row {
    {0.42 0.6 VCP ENI VDD}
    {0.42 0.6 VGP ENI VDD}
    {3 5 VDD VGP HLD}
    {0.42 0.6 HLD ENI VDD}
    {0.84 0.6 VDD ENB ENI}
    {0.84 0.6 ENB EN VDD}
}
set upper_row {
    {2 1 VCP STU VSS}
    {1 1 VGP STU VSS}
    {0.42 0.6 VSS EN ENB}
    {0.42 0.6 VSS ENB ENI}
    {0.42 0.6 VSS ENB GMI}
    {1 2 VSS GMI STU}
    {0.5 8 VSS STU STU}
    {0.42 0.6 VSS ENB STU}
}
set lower_row {
    {0.42 0.6 VCN ENB VSS}
    {0.9 20 VSS VCN HLD}
    {1 4 HLD VGN VSS}
    {2 0.5 VSS HLD VGN}
    {0.42 0.6 VGN ENB VSS}
}

# metal 2 tracks of each channel, from the bottom
array set channel_nets {
    lower_drain {VSS HLD VGN VCN}
    lower_gate {ENB HLD VGN VCN}
    upper_gate {GMI ENB STU EN}
    upper_drain {VGP VSS VCP ENB ENI GMI STU}
    p_drain {VDD VCP VGP HLD ENI ENB STU}
    p_gate {ENI VGP ENB EN}
}

# vertical links in metal 1, outwards from the rows
set left_links {VCP VGP}
set right_links {VDD EN ENB ENI HLD STU GMI VSS VGN VCN}

# pins on metal 3 at the cell edge, in the order of the subcircuit
set pins {
    VDD p_drain right
    VSS lower_drain right
    EN p_gate right
    GMI upper_gate right
    VGP upper_drain left
    VCP upper_drain left
    VGN lower_drain right
    VCN lower_gate right
    STU upper_gate right
}

set track_pitch 0.6
set device_gap 0.9
set link_pitch 0.6
set stack_pitch 1.6
set row_left 2.6

# distance from a channel's edge to the gate contact's centre
array set gate_offset {nfet 0.275 pfet 0.32}

# the generator centres a device on its outline, so a gate contact on one
# side only puts the channel this far off the origin
array set contact_shift {nfet 0.155 pfet 0.18}

source [file join [file dirname [info script]] paint.tcl]

proc vertical {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via {x y} {
    centred_box $x $y 0.26 0.26
    sky130::via1_draw
}

proc mcon {x y} {
    centred_box $x $y 0.17 0.17
    sky130::mcon_draw
}

# each size and gate side is drawn once into a cell of its own
proc device_cell {type w l side {extra {}}} {
    set name [string map {. p} dentil_startup_${type}_${w}_${l}_$side]
    if {![info exists ::drawn($name)]} {
        set contacts [expr {$side eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set parameters [dict merge [sky130::sky130_fd_pr__${type}fet_01v8_defaults] \
            [list w $w l $l guard 0] $contacts $extra]
        load $name
        box 0 0 0 0
        sky130::sky130_fd_pr__${type}fet_01v8_draw $parameters
        load dentil_startup
        set ::drawn($name) 1
    }
    return $name
}

proc place {name type side x channel_y} {
    set shift $::contact_shift(${type}fet)
    set y [expr {$side eq "up" ? $channel_y + $shift : $channel_y - $shift}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name 0 child 0 0
}

proc track_y {channel net} {
    set index [lsearch -exact $::channel_nets($channel) $net]
    if {$index < 0} {
        error "no $channel track for $net"
    }
    return [grid [expr {$::channel_base($channel) + $index * $::track_pitch}]]
}

proc reach {channel net x} {
    set key $channel,$net
    if {![info exists ::track_low($key)] || $x < $::track_low($key)} {set ::track_low($key) $x}
    if {![info exists ::track_high($key)] || $x > $::track_high($key)} {set ::track_high($key) $x}
}

proc terminal {channel net x from} {
    set y [track_y $channel $net]
    vertical $x $from $y
    via $x $y
    reach $channel $net $x
}

# a row of devices whose diffusion edges line up on the drain channel's side;
# gates up puts the drain channel below the row
proc row {type devices side edge gate_channel drain_channel} {
    set x $::row_left
    foreach device $devices {
        lassign $device w l left gate right
        set stripe [expr {$l / 2.0 + 0.145}]
        set centre [expr {$x + $stripe}]
        if {$side eq "up"} {
            set channel_y [expr {$edge + $w / 2.0}]
            set gate_y [expr {$channel_y + $w / 2.0 + $::gate_offset(${type}fet)}]
        } else {
            set channel_y [expr {$edge - $w / 2.0}]
            set gate_y [expr {$channel_y - $w / 2.0 - $::gate_offset(${type}fet)}]
        }
        place [device_cell $type $w $l $side] $type $side $centre $channel_y
        terminal $drain_channel $left [expr {$centre - $stripe}] $channel_y
        terminal $drain_channel $right [expr {$centre + $stripe}] $channel_y
        terminal $gate_channel $gate $centre $gate_y
        set x [expr {$centre + $stripe + $::device_gap}]
    }
    return [expr {$x - $::device_gap}]
}

# highest gate contact edge of a row with its gates up, lowest with them down
proc gate_reach {type devices side edge} {
    set far $edge
    foreach device $devices {
        set w [lindex $device 0]
        set reach [expr {$w + $::gate_offset(${type}fet) + 0.115}]
        if {$side eq "up"} {
            set far [expr {max($far, $edge + $reach)}]
        } else {
            set far [expr {min($far, $edge - $reach)}]
        }
    }
    return $far
}

proc channel_top {channel} {
    return [track_y $channel [lindex $::channel_nets($channel) end]]
}

drc off
load dentil_startup

# heights, from the bottom ring upwards
set ring_bottom 0
set channel_base(lower_drain) 1.3
set lower_edge [grid [expr {[channel_top lower_drain] + 0.7}]]
set channel_base(lower_gate) [grid [expr {[gate_reach n $lower_row up $lower_edge] + 0.6}]]
set substrate_tap [grid [expr {[channel_top lower_gate] + 0.8}]]
set channel_base(upper_gate) [grid [expr {$substrate_tap + 0.8}]]
set upper_edge [grid [expr {[channel_top upper_gate] + 0.6 - [gate_reach n $upper_row down 0]}]]
set channel_base(upper_drain) [grid [expr {$upper_edge + 0.7}]]
set well_bottom [grid [expr {[channel_top upper_drain] + 0.45}]]
set channel_base(p_drain) [grid [expr {[channel_top upper_drain] + 0.9}]]
set p_edge [grid [expr {[channel_top p_drain] + 0.7}]]
set channel_base(p_gate) [grid [expr {[gate_reach p $p_row up $p_edge] + 0.6}]]

# rows
set p_end [row p $p_row up $p_edge p_gate p_drain]
set upper_end [row n $upper_row down $upper_edge upper_gate upper_drain]
set lower_end [row n $lower_row up $lower_edge lower_gate lower_drain]

# pull-up stack, five devices folded upwards from the row with their sources
# and drains joined at alternate ends; the narrow gate contacts let the joins pass
set stack_w 0.55
set stack_l 20
set stack_name [device_cell p $stack_w $stack_l up {polycov 20 viagate 0}]
set stripe [expr {$stack_l / 2.0 + 0.145}]
set half_w [expr {$stack_w / 2.0}]
set stack_x [expr {$p_end + $device_gap + $stripe}]
set stack_left [expr {$stack_x - $stripe}]
set stack_right [expr {$stack_x + $stripe}]
set bottom_channel [expr {$p_edge + $half_w}]
set gate_ys {}
for {set index 0} {$index < 5} {incr index} {
    set channel_y [expr {$bottom_channel + $index * $stack_pitch}]
    place $stack_name p up $stack_x $channel_y
    set gate_y [expr {$channel_y + $half_w + $gate_offset(pfet)}]
    mcon $stack_x $gate_y
    lappend gate_ys $gate_y
    if {$index < 4} {
        set join [expr {$index % 2 ? $stack_right : $stack_left}]
        vertical $join [expr {$channel_y - $half_w}] [expr {$channel_y + $stack_pitch + $half_w}]
    }
}
set stack_top [expr {$channel_y + $half_w}]
terminal p_drain STU $stack_right $bottom_channel
vertical $stack_x [lindex $gate_ys 0] [lindex $gate_ys end]
set enb_y [track_y p_gate ENB]
if {$enb_y < [lindex $gate_ys 0] || $enb_y > [lindex $gate_ys end]} {
    error "the ENB track misses the stack's gate line"
}
via $stack_x $enb_y
reach p_gate ENB $stack_x

# link positions, outwards from the rows on either side
set rows_end [expr {max($stack_right, $upper_end, $lower_end)}]
set index 0
foreach net $right_links {
    set link_x($net) [grid [expr {$rows_end + 1.0 + $index * $link_pitch}]]
    incr index
}
set right_edge [grid [expr {$link_x([lindex $right_links end]) + 1.2}]]
set index 0
foreach net $left_links {
    set link_x($net) [grid [expr {$row_left - 1.0 - $index * $link_pitch}]]
    incr index
}
set left_edge [grid [expr {$link_x([lindex $left_links end]) - 1.0}]]

# well, its tap and rail, and the stack's source on the rail
set well_tap [grid [expr {max($stack_top + 0.9, [channel_top p_gate] + 0.8)}]]
set well_top [expr {$well_tap + 0.6}]
rect nwell [expr {$left_edge + 0.9}] $well_bottom [expr {$link_x(VDD) + 0.6}] $well_top
tap n [expr {$left_edge + 1.2}] [expr {$stack_right + 0.6}] $well_tap
horizontal metal1 $well_tap [expr {$left_edge + 1.2}] [expr {$link_x(VDD) + 0.115}] 0.4
rect mcon [expr {$left_edge + 1.5}] [expr {$well_tap - 0.085}] [expr {$stack_right + 0.3}] [expr {$well_tap + 0.085}]
vertical $stack_left $stack_top $well_tap

# guard ring on VSS, and a substrate tap between the two nmos rows
set ring_top [grid [expr {$well_top + 0.8}]]
tap p [expr {$left_edge - 0.3}] [expr {$right_edge + 0.3}] $ring_bottom
tap p [expr {$left_edge - 0.3}] [expr {$right_edge + 0.3}] $ring_top
foreach x [list $left_edge $right_edge] {
    rect psd [expr {$x - 0.3}] $ring_bottom [expr {$x + 0.3}] $ring_top
    rect li [expr {$x - 0.2}] [expr {$ring_bottom + 0.1}] [expr {$x + 0.2}] [expr {$ring_top - 0.1}]
    rect psc [expr {$x - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$x + 0.085}] [expr {$ring_top - 0.4}]
}
tap p [expr {$left_edge + 0.9}] [expr {$right_edge - 0.9}] $substrate_tap

# links, each from its highest track or tap to its lowest
set link_ends(VDD) $well_tap
set link_ends(VSS) [list $ring_bottom $substrate_tap]
foreach y $link_ends(VSS) {
    mcon $link_x(VSS) $y
}

foreach net [concat $left_links $right_links] {
    set x $link_x($net)
    set ys {}
    if {[info exists link_ends($net)]} {
        lappend ys {*}$link_ends($net)
    }
    foreach channel [array names channel_nets] {
        if {$net in $channel_nets($channel)} {
            set y [track_y $channel $net]
            via $x $y
            reach $channel $net $x
            lappend ys $y
        }
    }
    vertical $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# pins
set index 1
foreach {net channel side} $pins {
    set y [track_y $channel $net]
    set x [expr {$side eq "left" ? $left_edge + 0.05 : $right_edge - 0.05}]
    reach $channel $net $x
    centred_box $x $y 0.4 0.4
    sky130::via2_draw
    centred_box $x $y 0.6 0.6
    paint metal3
    label $net c metal3
    port make $index
    incr index
}

# tracks
foreach key [array names track_low] {
    lassign [split $key ,] channel net
    horizontal metal2 [track_y $channel $net] [expr {$track_low($key) - 0.13}] [expr {$track_high($key) + 0.13}]
}

select top cell
gds write dentil_startup
quit -noprompt
