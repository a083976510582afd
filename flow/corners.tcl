# Corners of the specification, for benches and the characteriser

namespace eval corners {}

# Each corner is a dict of name, process, vdd and temp
proc corners::read {path} {
    if {![file isfile $path]} {
        error "the specification $path does not exist"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set corners {}
    set corner {}
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string index $line 0] eq "\["} {
            if {[dict size $corner]} {
                lappend corners [check $path $corner]
            }
            set corner [expr {$line eq {[[corner]]} ? [dict create line $number] : {}}]
            continue
        }
        if {![dict size $corner] || $line eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path line $number: '$line' is not key = value"
        }
        dict set corner $key $value
    }
    if {![llength $corners]} {
        error "$path has no \[\[corner\]\] table"
    }
    return $corners
}

proc corners::check {path corner} {
    set where "$path: the corner at line [dict get $corner line]"
    set patterns {
        name    {^"(\w+)"$}
        process {^"([a-z]+)"$}
        vdd     {^([0-9]+(?:\.[0-9]+)?)$}
        temp    {^(-?[0-9]+(?:\.[0-9]+)?)$}
    }
    set checked [dict create]
    dict for {key pattern} $patterns {
        if {![dict exists $corner $key]} {
            error "$where has no $key"
        }
        if {![regexp $pattern [dict get $corner $key] -> value]} {
            error "$where has $key = [dict get $corner $key], which cannot be read"
        }
        dict set checked $key $value
    }
    if {[dict get $checked vdd] <= 0} {
        error "$where has vdd = [dict get $checked vdd]"
    }
    return $checked
}

# The corner of that name
proc corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "the specification has no corner $name"
}
