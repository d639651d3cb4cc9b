package require Tcl 8.6
package provide dentil::trim 1.0

namespace eval trim {
    variable directory [file dirname [file normalize [info script]]]
    variable codes 32
    variable midscale 16
    variable target 1.0
    variable tie 1e-9
    variable minimum 0.1
    variable maximum 10.0
}

# file contents for messages
proc trim::Show {text} {
    set shown ""
    foreach char [split $text ""] {
        if {[string length $shown] >= 60} {
            return "\"$shown\"..."
        }
        scan $char %c point
        switch -- $char {
            "\n" {append shown {\n}}
            "\r" {append shown {\r}}
            "\t" {append shown {\t}}
            "\\" {append shown {\\}}
            "\"" {append shown {\"}}
            default {
                if {$point < 0x20 || ($point >= 0x7f && $point <= 0xff)} {
                    append shown [format {\x%02x} $point]
                } elseif {$point > 0xff} {
                    append shown [format {\u%04x} $point]
                } else {
                    append shown $char
                }
            }
        }
    }
    return "\"$shown\""
}

proc trim::Fail {path message} {
    return -code error -errorcode {TRIM} "trim: $path: $message"
}

# tester file
# The file is read as bytes, and the number is converted with scan rather than
# expr, because expr takes a leading zero as octal (010 is 8, 08 is an error).
proc trim::ReadFile {path} {
    variable minimum
    variable maximum

    if {![file exists $path]} {
        Fail $path "no such file"
    }
    if {![file isfile $path]} {
        Fail $path "not a regular file"
    }
    if {[catch {
        set channel [open $path r]
        try {
            fconfigure $channel -encoding iso8859-1
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        Fail $path "cannot read: $message"
    }

    set pattern {^[ \t]*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)[ \t]*uA[ \t]*\n?$}
    if {![regexp $pattern $text -> number]} {
        if {$text eq ""} {
            Fail $path "empty file, expected a current such as \"0.9873 uA\""
        }
        Fail $path "expected one current such as \"0.9873 uA\", found [Show $text]"
    }
    scan $number %f value

    if {[string length $number] > 60} {
        set number [string range $number 0 56]...
    }
    if {!($value >= $minimum && $value <= $maximum)} {
        Fail $path "$number uA is not a plausible mean sink current\
            (expected $minimum to $maximum uA)"
    }
    return [list $number $value]
}

proc trim::read_current {path} {
    return [lindex [ReadFile $path] 1]
}

# gain tables
proc trim::DefaultTable {} {
    variable directory
    set path [file join $directory table.tcl]
    if {![file isfile $path]} {
        return -code error -errorcode {TRIM TABLE} \
            "trim: no trim table: $path is missing; it must set ::trim::table"
    }
    unset -nocomplain ::trim::table
    if {[catch {uplevel #0 [list source $path]} message]} {
        return -code error -errorcode {TRIM TABLE} \
            "trim: table $path: $message"
    }
    if {![info exists ::trim::table]} {
        return -code error -errorcode {TRIM TABLE} \
            "trim: table $path: does not set ::trim::table"
    }
    return $::trim::table
}

proc trim::TableError {message} {
    return -code error -errorcode {TRIM TABLE} "trim: table: $message"
}

# Keys are compared as text so that a leading zero (octal in Tcl) or a hex
# code cannot alias another code.
proc trim::CheckTable {table} {
    variable codes
    variable midscale

    if {[catch {dict size $table} size]} {
        TableError "not a dict of code and gain"
    }
    if {[llength $table] != 2 * $size} {
        TableError "a code is given more than once"
    }
    set decimal {^[ \t]*([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?[ \t]*$}
    dict for {code gain} $table {
        if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code >= $codes} {
            TableError "key [Show $code] is not a code from 0 to [expr {$codes - 1}]"
        }
        if {![regexp $decimal $gain] || [scan $gain %f value] != 1
                || !($value > 0.0 && $value < Inf)} {
            TableError "gain of code $code is [Show $gain],\
                not a finite positive number"
        }
    }
    set gains {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $table $code]} {
            TableError "code $code is missing ($size codes given, $codes needed)"
        }
        scan [dict get $table $code] %f value
        lappend gains $value
    }
    for {set code 1} {$code < $codes} {incr code} {
        set below [lindex $gains $code-1]
        set gain [lindex $gains $code]
        if {!($gain > $below)} {
            TableError "gain does not increase from code [expr {$code - 1}]\
                ($below) to code $code ($gain)"
        }
    }
    set centre [lindex $gains $midscale]
    if {abs($centre - 1.0) > 1e-6} {
        TableError "gain of code $midscale is $centre, not 1"
    }
    return $gains
}

# code selection
proc trim::code {path args} {
    variable codes
    variable target
    variable tie

    if {[llength $args] > 1} {
        return -code error "wrong # args: should be \"trim::code path ?table?\""
    }
    if {[llength $args] == 1} {
        set gains [CheckTable [lindex $args 0]]
    } else {
        set gains [CheckTable [DefaultTable]]
    }
    lassign [ReadFile $path] number current

    set errors {}
    foreach gain $gains {
        lappend errors [expr {abs($current * $gain - $target)}]
    }
    set least [tcl::mathfunc::min {*}$errors]
    for {set best 0} {$best < $codes} {incr best} {
        if {[lindex $errors $best] <= $least + $tie} {
            break
        }
    }

    # half a step towards the target, also past either end of the table
    set gain [lindex $gains $best]
    if {$best == 0} {
        set neighbour 1
    } elseif {$best == $codes - 1} {
        set neighbour [expr {$codes - 2}]
    } elseif {$current * $gain < $target} {
        set neighbour [expr {$best + 1}]
    } else {
        set neighbour [expr {$best - 1}]
    }
    set step [expr {$current * abs($gain - [lindex $gains $neighbour])}]
    if {[lindex $errors $best] > $step / 2.0 + $tie} {
        Fail $path "$number uA is outside the trim range"
    }
    return $best
}

# command line
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh [info script] FILE"
        exit 1
    }
    if {[catch {trim::code [lindex $::argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
    exit 0
}
