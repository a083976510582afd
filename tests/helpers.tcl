# Procs shared by the test files

# A fresh, empty folder under the system's temporary folder
proc temporary_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base knevra_${name}_[pid]_[incr ::temporary_folders]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Cells listed in a sign-off configuration, empty when it has no cells line
proc listed_cells {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^cells\s*=\s*\[(.*)\]} $text -> list]} {
        return {}
    }
    regexp -all -inline {[A-Za-z0-9_]+} $list
}
