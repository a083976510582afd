# Cells of the sign-off configuration, as the view writers need them

namespace eval library {
    variable supplies {VDD VSS}
}

# Corner reader
source [file join [file dirname [file normalize [info script]]] corners.tcl]

# Strings of a one-line TOML value: "name" or ["a", "b"]
proc library::strings {path number value} {
    set value [string trim $value]
    if {[regexp {^"([^"]*)"$} $value -> text]} {
        return [list $text]
    }
    if {![regexp {^\[(.*)\]$} $value -> inside]} {
        error "$path line $number: '$value' is neither a string nor a list of strings"
    }
    set items {}
    foreach item [split $inside ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"([^"]*)"$} $item -> text]} {
            error "$path line $number: '$item' is not a quoted string"
        }
        lappend items $text
    }
    return $items
}

# Cells in the order of [library] cells, each a dict of name, ports (signal
# pins in the configuration's order, supplies left out) and kind: gate for a
# cell of the reference model, whose ports are its inputs and then its
# outputs, tap for the library's tap, filler for the rest
proc library::cells {path} {
    variable supplies
    if {![file isfile $path]} {
        error "the configuration $path does not exist"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set section ""
    set names {}
    set tap ""
    set ports [dict create]
    set entry {}
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {[dict exists $entry name]} {
                if {![dict exists $entry ports]} {
                    error "$path: the \[\[cell\]\] entry of [dict get $entry name] has no ports"
                }
                dict set ports [dict get $entry name] [dict get $entry ports]
            }
            set entry {}
            set section [string trim $line {[] }]
            if {$line eq {[[cell]]}} {
                set entry [dict create]
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        switch -- $section,$key {
            library,cells {
                set names [strings $path $number $value]
            }
            library,tap {
                set tap [lindex [strings $path $number $value] 0]
            }
            cell,name {
                dict set entry name [lindex [strings $path $number $value] 0]
            }
            cell,ports {
                dict set entry ports [regexp -all -inline {\S+} [lindex [strings $path $number $value] 0]]
            }
        }
    }
    if {![llength $names]} {
        error "$path has no \[library\] cells list"
    }

    set cells {}
    foreach name $names {
        if {![dict exists $ports $name]} {
            error "$path gives no ports for $name"
        }
        set signals {}
        foreach port [dict get $ports $name] {
            if {$port ni $supplies} {
                lappend signals $port
            }
        }
        if {$name in [ncl::cells]} {
            set expected [concat [ncl::pins $name] [ncl::outputs $name]]
            if {$signals ne $expected} {
                error "$path gives $name the signal ports $signals, and the model $expected"
            }
            set kind gate
        } elseif {[llength $signals]} {
            error "$path gives $name the signal ports $signals, and the model has no such cell"
        } elseif {$name eq $tap} {
            set kind tap
        } else {
            set kind filler
        }
        lappend cells [dict create name $name ports $signals kind $kind]
    }
    return $cells
}

# Width and height of a cell from its LEF, in um
proc library::size {path cell} {
    if {![file isfile $path]} {
        error "the LEF $path does not exist"
    }
    lassign [checks::read_lef $path] problems contents
    if {[llength $problems]} {
        error "$path cannot be read: [lindex $problems 0]"
    }
    array set lef $contents
    if {![info exists lef(macro,$cell,size)]} {
        error "$path has no SIZE of $cell"
    }
    return $lef(macro,$cell,size)
}

# Writes beside the target and renames, so a failed run leaves no file
proc library::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp
    set channel [open $temporary w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Command line of a view writer: a count of leading arguments, then pairs of
# options. The text comes from build, given the leading arguments and the
# options. It goes to -output, or by default to the file that output names
# for the leading arguments.
proc library::main {name usage count output build arguments} {
    if {[llength $arguments] < $count || ([llength $arguments] - $count) % 2} {
        puts stderr "usage: $usage"
        return 2
    }
    set leading [lrange $arguments 0 [expr {$count - 1}]]
    set options [lrange $arguments $count end]
    set path [{*}$output {*}$leading]
    if {[dict exists $options -output]} {
        set path [dict get $options -output]
        dict unset options -output
    }
    try {
        write_file $path [{*}$build {*}$leading {*}$options]
    } on error message {
        puts stderr "$name: $message"
        return 1
    }
    puts "wrote $path"
    return 0
}
