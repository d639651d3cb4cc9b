# Writes model/dentil_corners.svh from the model bench at tt, ss and ff, JOBS
# corners at a time (one by default).
# Run from the project's root: tclsh model/make_corners.tcl ?JOBS? (make model-params)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib model.tcl]

# the one model.params of a bench run folder
proc corner_params {folder} {
    set paths [glob -nocomplain -directory $folder -- spec/model/*/model.params]
    if {[llength $paths] != 1} {
        error "$folder holds [llength $paths] model.params files, not one"
    }
    return [model::read_params [lindex $paths 0]]
}

if {[info script] eq $::argv0} {
    cd $root
    set jobs [expr {[llength $::argv] ? [lindex $::argv 0] : 1}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "usage: tclsh model/make_corners.tcl ?JOBS?"
    }
    set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
    set queue $model::corners
    set sets {}
    while {[llength $queue]} {
        set running {}
        foreach {prefix corner} [lrange $queue 0 [expr {2 * $jobs - 1}]] {
            set folder [file join build model-params $corner]
            file delete -force $folder
            set command [list $signoff sim signoff/dentil.toml model --corner $corner --samples 0 -j 1 --out $folder]
            lappend running $prefix $folder [open |[concat $command [list 2>@1]] r]
        }
        set queue [lrange $queue [expr {2 * $jobs}] end]
        foreach {prefix folder channel} $running {
            puts -nonewline [read $channel]
            close $channel
            dict set sets $prefix [corner_params $folder]
        }
    }
    spice::write_file [file join $root model dentil_corners.svh] [model::corners_text $sets]
}
