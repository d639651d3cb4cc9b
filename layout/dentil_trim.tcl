# unit row, left to right, mirror-symmetric about slot 30
# a always on, b cascode bias, 0 to 4 trim bit, d dummy
set slots {
    d a 4 a 3 4 a b 2 a 4 a 3 4 a 1 a 4 a 3 4 a b 2 a 4 a 3 4 a
    0
    a 4 3 a 4 a 2 b a 4 3 a 4 a 1 a 4 3 a 4 a 2 b a 4 3 a 4 a d
}

# master row, d dummy, m sink cell
set masters {d m m m m m d}

# channel centres
set pitch 6.4
set row_mirror 0.0
set row_cascode -5.0
set row_switch -10.6
set row_master_cascode -24.8
set row_sink -34.675
set row_diode -20.75
set row_driver_p -10.6
set row_driver_n -20.6
set master_pitch 19.4
set master_right 376.0
set diode_x 238.0
set driver_left -14.8
set driver_pitch 2.2

# metal 2 tracks, each over a row of gate contacts or between rows
set track_vgp 2.32
set track_vcp -2.68
set track_vgn -7.6
set track_vcn -8.2
set track_gate(a) -13.6
set track_gate(b) -13.6
for {set bit 0} {$bit < 5} {incr bit} {
    set track_gate($bit) [expr {-14.2 - 0.6 * $bit}]
}
set master_vcn -20.025
set master_vgn -29.9

# taps, rails and vertical connectors
set tap_top 3.2
set tap_well -17.5
set tap_substrate -19.0
set rail_vss -40.0
set left -17.5
set right 390.5
set vss_x -17.0
set connector_vcn 388.5
set connector_vgn 389.6

# the generator puts source and drain stripes 0.145 um past the gate edge
# and gate contacts 0.32 um (pfet) or 0.275 um (nfet) past the channel edge
proc stripe {l} {
    return [expr {$l / 2.0 + 0.145}]
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# each device is drawn once into a cell of its own and placed by its origin.
# the generator centres a device on its outline, so a gate contact on one
# side only puts the channel this far off the origin.
array set contact_shift {pfet_01v8 0.18 nfet_01v8 0.155}

proc device {name type params} {
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0} $params]
    set shift $::contact_shift($type)
    if {![dict get $parameters topc]} {
        set shift [expr {-$shift}]
    }
    set ::shift($name) $shift
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $parameters
    load dentil_trim
}

proc place {name x y} {
    set y [expr {$y + $::shift($name)}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# kind n ties the well, p the substrate
proc tap {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ${kind}sc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

proc vertical {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin {index name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

drc off
load dentil_trim

device dentil_trim_mirror pfet_01v8 {w 4 l 5 botc 0 polycov 50 viagate 50}
device dentil_trim_switch pfet_01v8 {w 4 l 0.4 topc 0}
device dentil_trim_driver_p pfet_01v8 {w 1.5 l 0.6 topc 0}
device dentil_trim_driver_n nfet_01v8 {w 0.75 l 0.6 botc 0}
device dentil_trim_sink nfet_01v8 {w 9 l 18 botc 0 polycov 20 viagate 20}
device dentil_trim_cascode nfet_01v8 {w 9 l 5 botc 0 polycov 50 viagate 50}
device dentil_trim_diode nfet_01v8 {w 0.9 l 20 botc 0 polycov 20 viagate 20}

set last [expr {([llength $slots] - 1) * $pitch}]
set unit [stripe 5]
set switch [stripe 0.4]
set sink [stripe 18]
set driver [stripe 0.6]
set diode [stripe 20]

# well over the unit row and the driver pmos, tied at top and bottom
rect nwell [expr {$driver_left - 1.8}] [expr {$tap_well - 0.7}] [expr {$last + 3.6}] [expr {$tap_top + 0.7}]
tap n [expr {$driver_left - 1.4}] [expr {$last + 3.2}] $tap_top
tap n [expr {$driver_left - 1.4}] [expr {$last + 3.2}] $tap_well
rect mcon [expr {$driver_left - 1.0}] [expr {$tap_top - 0.085}] [expr {$last + 2.8}] [expr {$tap_top + 0.085}]
horizontal metal1 $tap_top [expr {$driver_left - 1.4}] [expr {$last + 3.2}] 0.8

# substrate taps above the master and under the VSS rail
tap p $left $right $tap_substrate
tap p $left $right $rail_vss
rect mcon [expr {$left + 0.4}] [expr {$rail_vss - 0.085}] [expr {$right - 0.4}] [expr {$rail_vss + 0.085}]
horizontal metal1 $rail_vss $left $right 0.8

# unit row, mirror over cascode over switch, with the switch under the cascode's left stripe
set index 0
foreach kind $slots {
    set x [expr {$index * $pitch}]
    set switch_x [expr {$x - $unit + $switch}]
    place dentil_trim_mirror $x $row_mirror
    place dentil_trim_mirror $x $row_cascode
    place dentil_trim_switch $switch_x $row_switch

    # source to the rail, mirror to cascode, cascode to switch
    vertical [expr {$x - $unit}] [expr {$row_mirror + 1.9}] [expr {$tap_top - 0.3}]
    vertical [expr {$x + $unit}] [expr {$row_cascode + 1.9}] [expr {$row_mirror - 1.9}]
    vertical [expr {$x - $unit}] [expr {$row_switch + 1.9}] [expr {$row_cascode - 1.9}]

    if {$kind eq "d"} {
        # every terminal on VDD
        vertical $x $tap_well [expr {$tap_top - 0.3}] 0.26
        mcon $x $tap_well
        horizontal metal1 $row_mirror [expr {$x - $unit - 0.115}] [expr {$x + $unit + 0.115}] 0.26
        horizontal metal1 $row_cascode [expr {$x - $unit - 0.115}] [expr {$x + $unit + 0.115}] 0.26
        horizontal metal1 $row_switch [expr {$x - $unit - 0.115}] [expr {$x + 0.13}] 0.26
        horizontal metal1 [expr {$row_switch - 2.32}] [expr {$switch_x - 0.18}] [expr {$x + 0.13}] 0.23
    } else {
        via $x $track_vgp
        via $x $track_vcp
        set output [expr {$kind eq "b" ? $track_vcn : $track_vgn}]
        vertical [expr {$switch_x + $switch}] $output [expr {$row_switch + 1.9}]
        via [expr {$switch_x + $switch}] $output
        vertical $switch_x $track_gate($kind) [expr {$row_switch - 2.32}] 0.26
        via $switch_x $track_gate($kind)
    }
    incr index
}

# switch drivers, pmos in the well, nmos under the substrate taps
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$driver_left + $bit * $driver_pitch}]
    place dentil_trim_driver_p $x $row_driver_p
    place dentil_trim_driver_n $x $row_driver_n
    vertical [expr {$x - $driver}] [expr {$row_driver_p + 0.65}] [expr {$tap_top - 0.3}]
    vertical [expr {$x - $driver}] [expr {$rail_vss + 0.3}] [expr {$row_driver_n - 0.275}]
    vertical $x [expr {$row_driver_n + 0.65}] [expr {$row_driver_p - 1.07}] 0.26

    # the output steps out to clear the gate contacts
    rect metal1 [expr {$x + $driver - 0.115}] [expr {$row_driver_p - 0.75}] [expr {$x + 0.88}] $row_driver_p
    rect metal1 [expr {$x + $driver - 0.115}] $row_driver_n [expr {$x + 0.88}] [expr {$row_driver_n + 0.375}]
    vertical [expr {$x + 0.75}] $row_driver_n $row_driver_p 0.26
    via [expr {$x + 0.75}] $track_gate($bit)
    set trim_x($bit) $x
}

# VSS to the always-on switch gates and the substrate taps
via $vss_x $track_gate(a)
vertical $vss_x $rail_vss $track_gate(a) 0.26
mcon $vss_x $tap_substrate

# master row, each cascode over its sink and on the sink's right stripe
set index 0
foreach kind $masters {
    set x [expr {$master_right - ([llength $masters] - 1 - $index) * $master_pitch}]
    set cascode_x [expr {$x + $sink - $unit}]
    place dentil_trim_sink $x $row_sink
    place dentil_trim_cascode $cascode_x $row_master_cascode
    vertical [expr {$x - $sink}] [expr {$rail_vss + 0.3}] [expr {$row_sink - 4.4}]
    vertical [expr {$x + $sink}] [expr {$row_sink + 4.4}] [expr {$row_master_cascode - 4.4}]

    if {$kind eq "d"} {
        # every terminal on VSS
        vertical $cascode_x [expr {$rail_vss + 0.3}] $tap_substrate 0.26
        mcon $cascode_x $tap_substrate
        horizontal metal1 $row_master_cascode [expr {$cascode_x - $unit - 0.115}] [expr {$x + $sink + 0.115}] 0.26
        horizontal metal1 $row_sink [expr {$x - $sink - 0.115}] [expr {$x + $sink + 0.115}] 0.26
        horizontal metal1 $master_vgn [expr {$x - 1.0}] [expr {$cascode_x + 0.13}] 0.23
    } else {
        via $cascode_x $master_vcn
        via $x $master_vgn
        vertical [expr {$cascode_x - $unit}] $master_vgn [expr {$row_master_cascode - 4.4}]
        via [expr {$cascode_x - $unit}] $master_vgn
    }
    incr index
}

# cascode bias diode
place dentil_trim_diode $diode_x $row_diode
via $diode_x $master_vcn
vertical [expr {$diode_x - $diode}] [expr {$row_diode + 0.35}] $master_vcn
via [expr {$diode_x - $diode}] $master_vcn
vertical [expr {$diode_x + $diode}] [expr {$rail_vss + 0.3}] [expr {$row_diode - 0.35}]

# tracks
horizontal metal2 $track_vgp $left [expr {$last + 0.2}]
horizontal metal2 $track_vcp $left [expr {$last + 0.2}]
horizontal metal2 $track_vgn 0 [expr {$connector_vgn + 0.16}]
horizontal metal2 $track_vcn 0 [expr {$connector_vcn + 0.16}]
foreach kind {a 0 1 2 3 4} {
    horizontal metal2 $track_gate($kind) [expr {$vss_x - 0.16}] [expr {$last - 8.0}]
}
horizontal metal2 $master_vcn [expr {$diode_x - $diode - 0.16}] [expr {$connector_vcn + 0.16}]
horizontal metal2 $master_vgn [expr {$master_right - 6 * $master_pitch - 1.0}] [expr {$connector_vgn + 0.16}]

# VGN and VCN down to the master
vertical $connector_vcn $master_vcn $track_vcn 0.26
via $connector_vcn $track_vcn
via $connector_vcn $master_vcn
vertical $connector_vgn $master_vgn $track_vgn 0.26
via $connector_vgn $track_vgn
via $connector_vgn $master_vgn

# ports, in the order of the subcircuit
pin 1 VDD metal1 0 [expr {$tap_top - 0.4}] 1 [expr {$tap_top + 0.4}]
pin 2 VSS metal1 0 [expr {$rail_vss - 0.4}] 1 [expr {$rail_vss + 0.4}]
pin 3 VGP metal2 $left [expr {$track_vgp - 0.16}] [expr {$left + 0.5}] [expr {$track_vgp + 0.16}]
pin 4 VCP metal2 $left [expr {$track_vcp - 0.16}] [expr {$left + 0.5}] [expr {$track_vcp + 0.16}]
for {set bit 0} {$bit < 5} {incr bit} {
    pin [expr {5 + $bit}] TRIM$bit metal1 [expr {$trim_x($bit) - 0.13}] -18.0 [expr {$trim_x($bit) + 0.13}] -17.0
}
pin 10 VGN metal1 [expr {$connector_vgn - 0.13}] -25.0 [expr {$connector_vgn + 0.13}] -24.0
pin 11 VCN metal1 [expr {$connector_vcn - 0.13}] -15.0 [expr {$connector_vcn + 0.13}] -14.0

gds write dentil_trim
quit -noprompt
