package provide dentil::spice 1.0

namespace eval spice {
    variable tail_lines 20
}

proc spice::env {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "environment variable $name is unset or empty"
    }
    return $::env($name)
}

proc spice::read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc spice::write_file {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

proc spice::header {{temp ""}} {
    set path [spice::env SIGNOFF_HEADER]
    if {![file isfile $path]} {
        error "header $path is missing"
    }
    set text [spice::read_file $path]
    set pattern {(?in)^[ \t]*\.temp[ \t]+[^\n]*$}
    if {![regexp $pattern $text]} {
        error "header $path has no .temp line"
    }
    if {$temp ne ""} {
        if {![string is double -strict $temp]} {
            error "temperature \"$temp\" is not a number"
        }
        regsub -all $pattern $text ".temp $temp" text
    }
    return $text
}

proc spice::log_tail {path} {
    variable tail_lines
    if {![file isfile $path]} {
        return "(no log)"
    }
    set lines [split [string trimright [spice::read_file $path]] "\n"]
    return [join [lrange $lines end-[expr {$tail_lines - 1}] end] "\n"]
}

proc spice::run {name text args} {
    set expect {}
    if {[llength $args] > 0} {
        if {[lindex $args 0] ne "-expect"} {
            error "usage: spice::run NAME TEXT ?-expect FILE ...?"
        }
        set expect [lrange $args 1 end]
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        error "run name \"$name\" must be a plain file name"
    }
    set directory [spice::env SIGNOFF_DIR]
    file mkdir $directory

    foreach {-> count} [regexp -all -inline -nocase {num_threads\s*=\s*(\S+)} $text] {
        if {$count ne "1"} {
            error "deck $name asks for num_threads=$count, but every run is single-threaded"
        }
    }

    # the first line of a deck is its title, so the option goes after it
    if {![regexp -nocase {num_threads\s*=\s*1} $text]} {
        set lines [split $text "\n"]
        set text [join [linsert $lines 1 ".option num_threads=1"] "\n"]
    }

    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    foreach file [list $log {*}$expect] {
        file delete -force [file join $directory $file]
    }
    spice::write_file $deck $text

    set here [pwd]
    cd $directory
    try {
        set status [catch {exec ngspice -b $name.sp -o $name.log </dev/null 2>@1} output options]
    } finally {
        cd $here
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $code 2] on $deck\n[spice::log_tail $log]"
        } elseif {[lindex $code 0] ne "NONE"} {
            error "ngspice could not run on $deck: $output"
        }
    }

    if {![file isfile $log]} {
        error "ngspice wrote no log for $deck"
    }
    foreach line [split [spice::read_file $log] "\n"] {
        if {[regexp {^\s*Error|error:} $line]
            || [regexp -nocase {timestep too small|singular matrix|simulation\(s\) aborted} $line]} {
            error "ngspice failed on $deck: [string trim $line]\n[spice::log_tail $log]"
        }
    }

    foreach file $expect {
        set path [file join $directory $file]
        if {![file isfile $path] || [file size $path] == 0} {
            error "ngspice left $file missing or empty for $deck\n[spice::log_tail $log]"
        }
    }
    return $log
}

# control lines that move a computed vector into a plot of its own, so that
# wrdata writes it alone and not padded out to the analysis' scale
proc spice::detach {vector} {
    return [list "set run = \$curplot" "setplot new" "let $vector = {\$run}.$vector"]
}

proc spice::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value
                  && abs($value) <= 1.7976931348623157e308}]
}

proc spice::figure {name value {format %.6g}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "figure name \"$name\" is not a plain identifier"
    }
    if {![spice::finite $value]} {
        error "figure $name is not a finite number: \"$value\""
    }
    puts [format "%s = $format" $name $value]
}
