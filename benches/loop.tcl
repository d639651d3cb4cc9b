source [file join [file dirname [file normalize [info script]]] lib dentil.tcl]

set vdd [dentil::corner_vdd]
set temp [spice::env SIGNOFF_TEMP]
set directory [spice::env SIGNOFF_DIR]

# the core is opened at VGP, between the sbs cascode drain (vgp_scm) and the
# PMOS reference with every gate on it (vgp)
set top {
xscm 0 vgp_scm gmi gwi gsb vcs dentil_scm
vprobe vgp_scm vgp dc 0 ac 1
iprobe 0 vgp dc 0 ac 0
xmirror vddip 0 vgp vcp gmi gwi gsb vcs dentil_mirror
xstartup vddip 0 en gmi vgp vcp vgn vcn stu dentil_startup
xtrim vddip 0 vgp vcp trim0 trim1 trim2 trim3 trim4 vgn vcn dentil_trim
xbank vddip 0 vgn vcn 0 s0 s1 s2 s3 s4 s5 s6 s7 dentil_bank
}
set instances {xscm dentil_scm xmirror dentil_mirror xstartup dentil_startup xtrim dentil_trim xbank dentil_bank}

# nodes of the deck: top-level lines and the inner nodes of each leaf
proc leaf_nodes {netlist cell} {
    set ports {}
    set nodes {}
    set inside 0
    foreach line [split [spice::read_file $netlist] "\n"] {
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "*"} {
            continue
        }
        if {[lindex $tokens 0] eq ".subckt" && [lindex $tokens 1] eq $cell} {
            set ports [lrange $tokens 2 end]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $tokens 0] eq ".ends"} {
            return [lsort -unique $nodes]
        }
        switch -glob -- [lindex $tokens 0] {
            x* { set terminals [lrange $tokens 1 4] }
            c* - r* { set terminals [lrange $tokens 1 2] }
            default { error "$netlist: cannot read the nodes of \"$line\" in $cell" }
        }
        foreach node $terminals {
            if {$node ni $ports && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    error "$netlist has no subcircuit $cell"
}

proc deck_nodes {top instances} {
    set nodes {}
    foreach line [split $top "\n"] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} continue
        foreach node [lrange $tokens 1 end-1] {
            if {$node ne "0" && ![regexp {^(dc|ac)$} $node] && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set netlist [spice::env SIGNOFF_NETLIST]
    dict for {instance cell} $instances {
        foreach node [leaf_nodes $netlist $cell] {
            lappend nodes $instance.$node
        }
    }
    return [lsearch -all -inline -not -regexp $nodes {^[0-9.]+$}]
}

set nodes [deck_nodes $top $instances]

# transient start; the state at 150 us becomes the AC run's nodeset
set control [list "tran 0.2u 150u" "let last = length(time) - 1" \
    "let state = vector([expr {[llength $nodes] + 1}])"]
set index 0
foreach node $nodes {
    lappend control "let state\[$index\] = v($node)\[last\]"
    incr index
}
lappend control "let state\[$index\] = i(vprobe)\[last\]" {*}[spice::detach state] "wrdata state.dat state"
spice::run start [dentil::bench_deck "loop: transient start" $temp "pwl(0 0 10u $vdd)" 16 $top $control] -expect state.dat
set state [measure::column [measure::read_columns [file join $directory state.dat] 2] 1]
if {[llength $state] != [llength $nodes] + 1} {
    error "start: [llength $state] values for [llength $nodes] nodes and the probe"
}
set transient_ua [expr {abs([lindex $state end]) * 1e6}]

set nodeset {}
foreach node $nodes value [lrange $state 0 end-1] {
    lappend nodeset ".nodeset v($node)=$value"
}

# operating point, then the voltage run and the current run of the probe
set control [list "op" "let core = vector(1)" "let core\[0\] = i(vprobe)" {*}[spice::detach core] \
    "wrdata op.dat core" "setplot \$run" "ac dec 20 1 1g" "wrdata voltage.dat v(vgp) i(vprobe)" \
    "alter vprobe acmag = 0" "alter iprobe acmag = 1" \
    "ac dec 20 1 1g" "wrdata current.dat v(vgp) i(vprobe)"]
spice::run ac [dentil::bench_deck "loop: Tian probe at VGP" $temp $vdd 16 "$top\n[join $nodeset \n]" $control] \
    -expect op.dat voltage.dat current.dat

set ac_ua [expr {abs([lindex [measure::column [measure::read_columns [file join $directory op.dat] 2] 1] 0]) * 1e6}]
if {[measure::differ_pct $ac_ua $transient_ua] > 2.0} {
    error "the AC operating point carries $ac_ua uA in the core, the transient $transient_ua uA"
}

set voltage [measure::read_columns [file join $directory voltage.dat] 6]
set current [measure::read_columns [file join $directory current.dat] 6]
if {[llength $voltage] != [llength $current]} {
    error "the two probe runs differ in length"
}
set re {}
set im {}
foreach row1 $voltage row2 $current {
    if {[lindex $row1 0] != [lindex $row2 0]} {
        error "the two probe runs differ in frequency"
    }
    lassign [measure::tian [lrange $row1 1 2] [lrange $row1 4 5] [lrange $row2 1 2] [lrange $row2 4 5]] real imaginary
    lappend re $real
    lappend im $imaginary
}

spice::figure gain_peak [measure::peak_magnitude $re $im]
spice::figure core_ua $transient_ua
