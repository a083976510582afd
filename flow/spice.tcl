# ngspice run folders and runs, for benches and the characteriser

namespace eval spice {}

# A fresh run folder with the kit's .spiceinit and the cell as dut.spice, so
# no result of an earlier run is left to be read
proc spice::prepare {folder netlist} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        error "the kit's $spiceinit does not exist"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    file copy $netlist [file join $folder dut.spice]
}

# Runs a command in the folder with PDK set to ihp-sg13g2, and returns its
# result. The kit's .spiceinit finds the models through PDK, which the
# machine sets to another kit.
proc spice::run {folder args} {
    set saved [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    set here [pwd]
    cd $folder
    try {
        set ::env(PDK) ihp-sg13g2
        {*}$args
    } finally {
        cd $here
        unset ::env(PDK)
        if {[llength $saved]} {
            set ::env(PDK) [lindex $saved 0]
        }
    }
}

# Starts ngspice -b with the arguments, a deck and its redirections, in the
# folder, and returns the channel to wait on with spice::finish
proc spice::start {folder args} {
    run $folder open |[list ngspice -b {*}$args] w
}

# Waits for a run of spice::start, and returns why it failed or an empty
# string
proc spice::finish {channel} {
    if {[catch {close $channel} message options]} {
        return [failure $message $options]
    }
    return ""
}

# Why ngspice failed, from the message and options of the error that exec or
# close raised
proc spice::failure {message options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS { return "ngspice exited with status [lindex $code 2]" }
        CHILDKILLED { return "ngspice was killed by [lindex $code 2]" }
        default { return "ngspice failed: $message" }
    }
}

# The lines of ngspice's output that start with Error, each marked as ngspice's
proc spice::error_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            lappend lines "ngspice: [string trim $line]"
        }
    }
    return $lines
}
