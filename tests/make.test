# Builds without the kit or with a broken layout, in a copy of the project

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases views]

# A fresh copy of what make needs
proc make_copy {} {
    global root
    set copy [temporary_folder make]
    foreach name {Makefile template.tcl flow cells lef signoff} {
        file copy [file join $root $name] $copy
    }
    return $copy
}

proc bytes {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# Every file under lef/, hidden ones too, by name with its bytes
proc lef_files {copy} {
    set files [dict create]
    set folder [file join $copy lef]
    foreach path [lsort [glob -nocomplain -types f -directory $folder * .*]] {
        dict set files [file tail $path] [bytes $path]
    }
    return $files
}

proc cell_list {copy} {
    listed_cells [file join $copy signoff knevra.toml]
}

# Exit status of a command, or the reason it did not run, and its output
proc run {args} {
    if {![catch {exec {*}$args < /dev/null 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    list "not run: $output" $output
}

# Runs make in the copy with PDK_ROOT set to the given folder, or unset when
# it is empty. Flags of an enclosing make are dropped so that a suite started
# by make test runs the same.
proc run_make {copy pdk_root args} {
    set names {PDK_ROOT MAKEFLAGS MFLAGS MAKELEVEL}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    if {$pdk_root ne ""} {
        set ::env(PDK_ROOT) $pdk_root
    }
    try {
        run make -C $copy {*}$args
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
}

# Runs flow/views.tcl in Magic for one cell, from the copy's root like make
proc run_views {copy magicrc cell} {
    set saved [expr {[info exists ::env(CELL)] ? [list $::env(CELL)] : {}}]
    set ::env(CELL) $cell
    set here [pwd]
    cd $copy
    try {
        run magic -dnull -noconsole -rcfile $magicrc [file join $copy flow views.tcl]
    } finally {
        cd $here
        unset ::env(CELL)
        if {$saved ne ""} {
            set ::env(CELL) [lindex $saved 0]
        }
    }
}

# The kit of the machine, an error when PDK_ROOT is not set
proc kit_magicrc {} {
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc
}

proc built_lef {copy} {
    lsort [glob -nocomplain -tails -directory [file join $copy build lef] *]
}

# Failures before any Magic run
test make-kit-empty-folder {PDK_ROOT naming an empty folder stops make} -setup {
    set copy [make_copy]
    file mkdir [file join $copy nokit]
    set before [lef_files $copy]
} -body {
    lassign [run_make $copy [file join $copy nokit]] status output
    list $status \
        [string match "*No ihp-sg13g2 kit in PDK_ROOT */nokit. */nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc is missing*" $output] \
        [expr {[lef_files $copy] eq $before}] \
        [file exists [file join $copy build]]
} -cleanup {
    file delete -force $copy
} -result {2 1 1 0}

test make-kit-unset {make without PDK_ROOT stops} -setup {
    set copy [make_copy]
    set before [lef_files $copy]
} -body {
    lassign [run_make $copy ""] status output
    list $status \
        [string match "*PDK_ROOT is not set*" $output] \
        [expr {[lef_files $copy] eq $before}] \
        [file exists [file join $copy build]]
} -cleanup {
    file delete -force $copy
} -result {2 1 1 0}

# The last cell of the list, so that a check made cell by cell would already
# have run Magic on the others
test make-layout-missing {a cell of the list without its .mag stops make} -setup {
    set copy [make_copy]
    set cell [lindex [cell_list $copy] end]
    file delete [file join $copy cells $cell.mag]
    set before [lef_files $copy]
} -body {
    lassign [run_make $copy $::env(PDK_ROOT)] status output
    list $status \
        [string match "*Missing layout of signoff/knevra.toml cells: cells/$cell.mag*" $output] \
        [expr {[lef_files $copy] eq $before}] \
        [file exists [file join $copy build]]
} -cleanup {
    file delete -force $copy
} -result {2 1 1 0}

# Goals without Magic
test make-clean-without-kit {make clean needs no kit} -setup {
    set copy [make_copy]
    file mkdir [file join $copy build lef]
} -body {
    lassign [run_make $copy "" clean] status output
    list $status [file exists [file join $copy build]]
} -cleanup {
    file delete -force $copy
} -result {0 0}

# A real make suite would run this file again, so it is a dry run here
test make-suite-without-kit {make suite needs no kit} -setup {
    set copy [make_copy]
} -body {
    lassign [run_make $copy "" -n suite] status output
    list $status [string match "*tclsh tests/all.tcl*" $output]
} -cleanup {
    file delete -force $copy
} -result {0 1}

# flow/views.tcl run directly
test views-no-technology {a magicrc under nokit leaves Magic without the technology} -setup {
    set copy [make_copy]
    file mkdir [file join $copy nokit]
    set before [lef_files $copy]
} -body {
    lassign [run_views $copy [file join $copy nokit ihp-sg13g2.magicrc] knv_fill_1] status output
    list $status \
        [string match "*views: knv_fill_1: technology is * not ihp-sg13g2*" $output] \
        [built_lef $copy] \
        [expr {[lef_files $copy] eq $before}]
} -cleanup {
    file delete -force $copy
} -result {1 1 {} 1}

test views-no-layout {a cell without a .mag} -setup {
    set copy [make_copy]
    set before [lef_files $copy]
} -body {
    lassign [run_views $copy [kit_magicrc] knv_nosuch_1] status output
    list $status \
        [string match "*views: knv_nosuch_1: cells/knv_nosuch_1.mag not found*" $output] \
        [built_lef $copy] \
        [expr {[lef_files $copy] eq $before}]
} -cleanup {
    file delete -force $copy
} -result {1 1 {} 1}

test views-template-garbled {a template that Tcl cannot read stops the run} -setup {
    set copy [make_copy]
    file copy -force [file join $root tests cases template_garbled.tcl] [file join $copy template.tcl]
} -body {
    lassign [run_views $copy [kit_magicrc] knv_fill_1] status output
    list $status \
        [string match "*views: knv_fill_1: stopped by a Tcl error: *" $output] \
        [built_lef $copy]
} -cleanup {
    file delete -force $copy
} -result {1 1 {}}

# The library LEF from the built LEF of the site and the cells named in CELLS
proc run_library {copy cells} {
    set ::env(CELLS) $cells
    try {
        run_views $copy [kit_magicrc] library
    } finally {
        unset ::env(CELLS)
    }
}

test views-library {the library LEF of two built cells holds the site and both, in the order given} -setup {
    set copy [make_copy]
    foreach cell {site knv_fill_2 knv_fill_1} {
        run_views $copy [kit_magicrc] $cell
    }
} -body {
    lassign [run_library $copy {knv_fill_2 knv_fill_1}] status output
    set text [bytes [file join $copy build lef knevra.lef]]
    list $status [regexp -all -inline -line {^(?:SITE|MACRO|END) \S+$} $text]
} -cleanup {
    file delete -force $copy
} -result {0 {{SITE KnevraSite} {END KnevraSite} {MACRO knv_fill_2} {END knv_fill_2} {MACRO knv_fill_1} {END knv_fill_1} {END LIBRARY}}}

test views-library-missing-cell {a cell in CELLS without a built LEF stops the library LEF} -setup {
    set copy [make_copy]
    foreach cell {site knv_fill_1} {
        run_views $copy [kit_magicrc] $cell
    }
} -body {
    lassign [run_library $copy {knv_fill_1 knv_nosuch_1}] status output
    list $status \
        [lindex [regexp -all -inline -line {^views: .*$} $output] 0] \
        [file exists [file join $copy build lef knevra.lef]]
} -cleanup {
    file delete -force $copy
} -result {1 {views: library: LEF not written (knv_nosuch_1.lef)} 0}

# Layouts from tests/cases/views put in as knv_fill_2
proc views_of_case {copy name} {
    file copy -force [file join $::cases $name.mag] [file join $copy cells knv_fill_2.mag]
    lassign [run_views $copy [kit_magicrc] knv_fill_2] status output
    list $status [lindex [regexp -all -inline -line {^views: .*$} $output] 0] [built_lef $copy]
}

test views-loads-empty {a .mag with a header only} -setup {
    set copy [make_copy]
} -body {
    views_of_case $copy loads_empty
} -cleanup {
    file delete -force $copy
} -result {1 {views: knv_fill_2: cells/knv_fill_2.mag loaded empty (no FIXED_BBOX)} {}}

test views-other-technology {a .mag of technology nokit loads empty} -setup {
    set copy [make_copy]
} -body {
    views_of_case $copy other_tech
} -cleanup {
    file delete -force $copy
} -result {1 {views: knv_fill_2: cells/knv_fill_2.mag loaded empty (no FIXED_BBOX)} {}}

test views-no-pins {a layout without ports gives a LEF without pins} -setup {
    set copy [make_copy]
} -body {
    views_of_case $copy no_pins
} -cleanup {
    file delete -force $copy
} -result {1 {views: knv_fill_2: LEF has no PIN} {}}

test views-bbox-past-drawing {FIXED_BBOX 0.01 um right of the drawn nwell} -setup {
    set copy [make_copy]
} -body {
    views_of_case $copy bbox_past_drawing
} -cleanup {
    file delete -force $copy
} -result {1 {views: knv_fill_2: cells/knv_fill_2.mag drawn box -0.24 -0.22 1.2 4.17 does not cover FIXED_BBOX 0 0 1.21 3.78} {}}

test views-bbox-at-drawing {FIXED_BBOX ending at the drawn nwell} -setup {
    set copy [make_copy]
} -body {
    set result [views_of_case $copy bbox_at_drawing]
    lappend result [string match "*\n  SIZE 1.200 BY 3.780 ;\n*" \
        [bytes [file join $copy build lef knv_fill_2.lef]]]
} -cleanup {
    file delete -force $copy
} -result {0 {} knv_fill_2.lef 1}

test views-failure-removes-old-views {a failed run leaves none of the cell's views} -setup {
    set copy [make_copy]
} -body {
    set good [lindex [run_views $copy [kit_magicrc] knv_fill_2] 0]
    set status [lindex [views_of_case $copy loads_empty] 0]
    set left {}
    foreach path {gds/knv_fill_2.gds lef/knv_fill_2.lef pex/knv_fill_2.ext pex/knv_fill_2.spice stage/knv_fill_2} {
        if {[file exists [file join $copy build $path]]} {
            lappend left $path
        }
    }
    list $good $status $left
} -cleanup {
    file delete -force $copy
} -result {0 1 {}}

# Through make
test make-magic-fails {make -k with one broken layout builds the rest and leaves lef/ alone} -setup {
    set copy [make_copy]
    file copy -force [file join $cases loads_empty.mag] [file join $copy cells knv_fill_2.mag]
    set before [lef_files $copy]
} -body {
    lassign [run_make $copy $::env(PDK_ROOT) -k] status output
    set others [lsearch -all -inline -not [cell_list $copy] knv_fill_2]
    list $status \
        [string match "*views: knv_fill_2: cells/knv_fill_2.mag loaded empty*" $output] \
        [expr {[lef_files $copy] eq $before}] \
        [expr {[built_lef $copy] eq [lsort [list knevra_site.lef {*}[lmap cell $others {string cat $cell .lef}]]]}]
} -cleanup {
    file delete -force $copy
} -result {2 1 1 1}

test make-views {make views with the kit writes a LEF of every cell} -setup {
    set copy [make_copy]
    set before [lef_files $copy]
} -body {
    lassign [run_make $copy $::env(PDK_ROOT) views] status output
    set missing {}
    foreach cell [cell_list $copy] {
        set path [file join $copy build lef $cell.lef]
        if {![file exists $path] || ![string match "# Generated*\nMACRO $cell\n*\nEND LIBRARY*" [bytes $path]]} {
            lappend missing $cell
        }
    }
    list $status $missing [file exists [file join $copy build lef knevra_site.lef]] \
        [expr {[lef_files $copy] eq $before}]
} -cleanup {
    file delete -force $copy
} -result {0 {} 1 1}

cleanupTests
