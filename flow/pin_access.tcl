# Usage: PIN_ACCESS_LEF="lef/knevra_site.lef lef/CELL.lef ..." PIN_ACCESS_RUN=folder openroad -exit -no_init flow/pin_access.tcl

namespace eval pin_access {
    variable site KnevraSite
    variable orientations {R0 MY MX R180}
    variable gap_sites 10
    variable module pin_access_top
}

proc pin_access::say {text} {
    puts "pin_access: $text"
    flush stdout
}

proc pin_access::input {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc pin_access::verilog_name {name} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        return $name
    }
    return "\\$name "
}

proc pin_access::signal_pins {master} {
    set pins {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} {
            lappend pins $mterm
        }
    }
    return $pins
}

# Masters with signal pins, in the order read. The others are named in the
# output, so that a tap or filler is seen to have been read.
proc pin_access::masters {} {
    set placed {}
    set read 0
    foreach library [[ord::get_db] getLibs] {
        foreach master [$library getMasters] {
            incr read
            set name [$master getName]
            if {![$master isCore]} {
                say "cell $name class [$master getType] not placed"
                continue
            }
            set pins [signal_pins $master]
            if {![llength $pins]} {
                say "cell $name no signal pins"
                continue
            }
            say "cell $name pins [lmap mterm $pins {$mterm getName}]"
            lappend placed $master
        }
    }
    if {!$read} {
        error "no MACRO in [input PIN_ACCESS_LEF]"
    }
    return $placed
}

proc pin_access::instance_name {master orientation} {
    return u_[$master getName]_$orientation
}

proc pin_access::write_netlist {path masters} {
    variable orientations
    variable module
    set ports {}
    set declarations {}
    set instances {}
    foreach master $masters {
        foreach orientation $orientations {
            set instance [instance_name $master $orientation]
            set connections {}
            foreach mterm [signal_pins $master] {
                set port [verilog_name ${instance}_[$mterm getName]]
                lappend ports $port
                set direction [dict get {INPUT input OUTPUT output INOUT inout FEEDTHRU inout} [$mterm getIoType]]
                lappend declarations "  $direction $port;"
                lappend connections ".[verilog_name [$mterm getName]]($port)"
            }
            lappend instances "  [verilog_name [$master getName]] $instance ([join $connections {, }]);"
        }
    }
    set channel [open $path w]
    puts $channel "module $module ([join $ports {, }]);"
    puts $channel [join $declarations \n]
    puts $channel [join $instances \n]
    puts $channel endmodule
    close $channel
}

proc pin_access::find_site {} {
    variable site
    foreach library [[ord::get_db] getLibs] {
        set found [$library findSite $site]
        if {$found ne "NULL"} {
            return $found
        }
    }
    error "no LEF read defines SITE $site"
}

# Each master takes an R0 row and the MX row above it, then two empty rows.
# R0 and MX are placed at the same x, MY and R180 beside them.
proc pin_access::place {masters} {
    variable site
    variable gap_sites
    set microns [expr {double([[ord::get_db_tech] getDbUnitsPerMicron])}]
    set row_site [find_site]
    set site_width [expr {[$row_site getWidth] / $microns}]
    set row_height [expr {[$row_site getHeight] / $microns}]
    set gap [expr {$gap_sites * $site_width}]

    set widest 0
    foreach master $masters {
        set widest [expr {max($widest, [$master getWidth] / $microns)}]
    }
    set columns [expr {int(ceil($widest / $site_width))}]
    set width [expr {(3 * $gap_sites + 2 * $columns) * $site_width}]
    set height [expr {(4 * [llength $masters] - 2) * $row_height}]
    initialize_floorplan -site $site -die_area [list 0 0 $width $height] -core_area [list 0 0 $width $height]
    make_tracks

    set block [ord::get_db_block]
    set row 0
    foreach master $masters {
        set right [expr {2 * $gap + $columns * $site_width}]
        foreach {orientation x y} [list \
                R0 $gap [expr {$row * $row_height}] \
                MY $right [expr {$row * $row_height}] \
                MX $gap [expr {($row + 1) * $row_height}] \
                R180 $right [expr {($row + 1) * $row_height}]] {
            set instance [instance_name $master $orientation]
            place_inst -name $instance -location [list $x $y] -orientation $orientation -status FIRM
            set placed [[$block findInst $instance] getOrient]
            if {$placed ne $orientation} {
                error "$instance was placed $placed, not $orientation"
            }
        }
        incr row 4
    }
}

# pin_access stops with DRT-0073 once it has named every pin without an
# access point, and then leaves no access point in the database. Those pins
# are disconnected, because pin_access skips a pin without a net, and it is
# run again, so that the other pins of the cell get their pattern without
# them.
proc pin_access::access {} {
    set block [ord::get_db_block]
    while 1 {
        utl::teeStringBegin
        try {
            set code [catch {pin_access} message]
        } finally {
            set log [utl::teeStringEnd]
        }
        if {!$code} {
            return
        }
        set named 0
        foreach {- instance pin} [regexp -all -inline {DRT-0073\] No access point for (\S+)/(\S+) } $log] {
            set iterm [$block findITerm $instance/$pin]
            if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
                continue
            }
            $iterm disconnect
            incr named
        }
        if {!$named} {
            error "pin_access stopped with '$message' and named no further pin without an access point"
        }
    }
}

# The count is the number of the pin's preferred access points, one per
# MPin in the pattern pin_access chose. getAccessPoints and dbMPin
# getPinAccess return C++ containers that Tcl cannot read.
proc pin_access::report {masters} {
    variable orientations
    set block [ord::get_db_block]
    set pins 0
    foreach master $masters {
        foreach orientation $orientations {
            set instance [$block findInst [instance_name $master $orientation]]
            foreach mterm [signal_pins $master] {
                set iterm [$instance findITerm [$mterm getName]]
                say "pin [$master getName] $orientation [$mterm getName] [llength [$iterm getPrefAccessPoints]]"
                incr pins
            }
        }
    }
    return $pins
}

proc pin_access::main {} {
    set kit [file join [input PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set lefs [input PIN_ACCESS_LEF]
    set run [input PIN_ACCESS_RUN]
    foreach path [concat [list $kit] $lefs] {
        if {![file isfile $path]} {
            error "LEF $path does not exist"
        }
    }
    file mkdir $run

    set_thread_count 1
    foreach path [concat [list $kit] $lefs] {
        read_lef $path
    }
    set masters [masters]
    if {![llength $masters]} {
        say "finished 0 cells 0 pins"
        return
    }

    set netlist [file join $run pin_access.v]
    write_netlist $netlist $masters
    read_verilog $netlist
    link_design $pin_access::module
    place $masters
    place_pins -hor_layers Metal3 -ver_layers Metal2
    set_routing_layers -signal Metal2-Metal5

    access
    set pins [report $masters]
    say "finished [llength $masters] cells $pins pins"
}

if {[catch {pin_access::main} message]} {
    pin_access::say "stopped: $message"
    exit 1
}
