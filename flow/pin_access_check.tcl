# Pin access of the row cells, from a run of flow/pin_access.tcl in OpenROAD

namespace eval pin_access {
    variable flow [file dirname [file normalize [info script]]]
    variable root [file dirname $flow]
    variable orientations {R0 MY MX R180}
    variable limit 600
}

source [file join $pin_access::root model ncl.tcl]
source [file join $pin_access::root flow library.tcl]

# Problems in the output of flow/pin_access.tcl. The expected cells are a
# dict of name and signal pins, and each must be in the output with exactly
# those pins, a result in every orientation and no pin without an access
# point. Problems are sorted and each is given once.
proc pin_access::problems {text expected} {
    variable orientations
    set problems {}
    set declared [dict create]
    set counts [dict create]
    set finished 0
    set number 0
    foreach line [split $text \n] {
        incr number

        # Messages of OpenROAD
        if {[regexp {DRT-0073\] No access point for u_(\S+)_(R0|MY|MX|R180)/(\S+) } $line -> cell orientation pin]} {
            lappend problems "pin $pin of $cell in $orientation has no access point"
            continue
        }
        if {[regexp {^\[ERROR |^Error: } $line]} {
            lappend problems "OpenROAD: $line"
            continue
        }
        if {![regexp {^pin_access: (.*)$} $line -> body]} {
            continue
        }

        # Lines of the script
        if {$finished} {
            lappend problems "line $number comes after the finished line: $line"
            continue
        }
        if {[regexp {^cell (\S+) pins((?: \S+)+)$} $body -> cell pins]} {
            dict set declared $cell [list pins [regexp -all -inline {\S+} $pins]]
        } elseif {[regexp {^cell (\S+) no signal pins$} $body -> cell]} {
            dict set declared $cell [list pins {}]
        } elseif {[regexp {^cell (\S+) class (\S+) not placed$} $body -> cell class]} {
            dict set declared $cell [list class $class]
        } elseif {[regexp {^pin (\S+) (R0|MY|MX|R180) (\S+) (\d+)$} $body -> cell orientation pin count]} {
            if {[dict exists $counts $cell $orientation $pin]} {
                lappend problems "line $number gives pin $pin of $cell in $orientation a second time"
            }
            dict set counts $cell $orientation $pin $count
            if {$count == 0} {
                lappend problems "pin $pin of $cell in $orientation has no access point"
            }
        } elseif {[regexp {^finished \d+ cells \d+ pins$} $body]} {
            set finished 1
        } elseif {[regexp {^stopped: (.*)$} $body -> message]} {
            lappend problems "stopped: $message"
        } else {
            lappend problems "line $number is not understood: $line"
        }
    }
    if {!$finished} {
        lappend problems "the output ends before 'pin_access: finished'"
    }

    # Every expected cell and pin
    dict for {cell pins} $expected {
        if {![dict exists $declared $cell]} {
            lappend problems "$cell is not in the output"
            continue
        }
        set entry [dict get $declared $cell]
        if {[dict exists $entry class]} {
            lappend problems "$cell is of class [dict get $entry class] and was not placed"
            continue
        }
        if {[lsort [dict get $entry pins]] ne [lsort $pins]} {
            lappend problems "$cell has the LEF signal pins {[dict get $entry pins]}, not {$pins}"
        }
        foreach orientation $orientations {
            foreach pin [dict get $entry pins] {
                if {![dict exists $counts $cell $orientation $pin]} {
                    lappend problems "pin $pin of $cell in $orientation has no result"
                }
            }
        }
    }
    lsort -unique $problems
}

# Looked up on every call, because auto_execok keeps what it found once
proc pin_access::on_path {tool} {
    foreach folder [split $::env(PATH) :] {
        if {$folder ne "" && [file executable [file join $folder $tool]]} {
            return 1
        }
    }
    return 0
}

# Runs OpenROAD on the LEF files with its netlist in folder. Returns a
# problem, empty when OpenROAD ended with status 0, and the output.
proc pin_access::run {lefs folder} {
    variable flow
    variable limit
    foreach tool {openroad timeout} {
        if {![on_path $tool]} {
            return [list "$tool is not on PATH" ""]
        }
    }
    file mkdir $folder
    set names {PIN_ACCESS_LEF PIN_ACCESS_RUN}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(PIN_ACCESS_LEF) $lefs
    set ::env(PIN_ACCESS_RUN) $folder
    try {
        set code [catch {exec timeout -k 10 $limit openroad -exit -no_init [file join $flow pin_access.tcl] < /dev/null 2>@1} output options]
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
    library::write_file [file join $folder openroad.txt] $output\n

    # exec adds its own line when the exit status is not zero
    regsub {\nchild process exited abnormally$} $output {} output
    if {!$code} {
        return [list "" $output]
    }
    set error [dict get $options -errorcode]
    switch [lindex $error 0] {
        CHILDSTATUS {
            if {[lindex $error 2] == 124} {
                return [list "OpenROAD was stopped after $limit s" $output]
            }
            return [list "OpenROAD exited with status [lindex $error 2]" $output]
        }
        CHILDKILLED {
            return [list "OpenROAD was killed by [lindex $error 2]" $output]
        }
    }
    list "OpenROAD did not run: $output" $output
}

# Problems of a run on the LEF files, and its output
proc pin_access::check {lefs expected folder} {
    lassign [run $lefs $folder] failure output
    set problems [problems $output $expected]
    if {$failure ne ""} {
        set problems [linsert $problems 0 $failure]
    }
    list $problems $output
}

# The cells of the configuration, each from its own LEF in the folder
proc pin_access::check_library {config lef_folder folder} {
    set lefs [list [file join $lef_folder knevra_site.lef]]
    set expected [dict create]
    foreach cell [library::cells $config] {
        set name [dict get $cell name]
        lappend lefs [file join $lef_folder $name.lef]
        dict set expected $name [dict get $cell ports]
    }
    check $lefs $expected $folder
}

# Command line: tclsh flow/pin_access_check.tcl ?folder?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [file join $pin_access::root build pin_access]
    if {[llength $argv]} {
        set folder [lindex $argv 0]
    }
    try {
        lassign [pin_access::check_library [file join $pin_access::root signoff knevra.toml] \
            [file join $pin_access::root lef] $folder] problems output
    } on error message {
        puts stderr "pin access: $message"
        exit 1
    }
    foreach line [split $output \n] {
        if {[regexp {^pin_access: (cell .*no signal pins|finished .*)$} $line -> text]} {
            puts "pin access: $text"
        }
    }
    foreach problem $problems {
        puts "pin access: $problem"
    }
    puts "pin access: output in [file join $folder openroad.txt]"
    exit [expr {[llength $problems] > 0}]
}
