# The README's section on OpenROAD, OpenSTA and Icarus, run on a small block

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root flow taps.tcl]
source [file join $root flow liberty_reader.tcl]

set usage_cases [file join $root tests cases usage]
set usage_heading "## Using the library"
set usage_labels {{tcl openroad} {tcl opensta} {sh icarus} {verilog testbench}}
set usage_folders {}

proc usage_template {} {
    global root
    source [file join $root template.tcl]
    array get template
}
array set usage_template [usage_template]

proc usage_read {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc usage_save {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc usage_kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell
}

# README blocks

# Lines of the section, from its heading to the next heading of its level
proc usage_section {text} {
    global usage_heading
    set lines [split $text \n]
    set first [lsearch -exact $lines $usage_heading]
    if {$first < 0} {
        error "README has no section '$usage_heading'"
    }
    set section {}
    foreach line [lrange $lines $first+1 end] {
        if {[string match "## *" $line]} {
            break
        }
        lappend section $line
    }
    return $section
}

# Fenced blocks of the section as a list of {label body}. Every block must
# carry one of the known labels, so that none goes unrun.
proc usage_blocks {text} {
    global usage_labels
    set blocks {}
    set label ""
    set inside 0
    set number 0
    foreach line [usage_section $text] {
        incr number
        if {![string match "```*" $line]} {
            if {$inside} {
                lappend body $line
            }
            continue
        }
        if {$inside} {
            if {[string trim $line] ne "```"} {
                error "README section line $number: '$line' inside a block"
            }
            lappend blocks [list $label [join $body \n]]
            set inside 0
            continue
        }
        set label [string trim [string range $line 3 end]]
        if {[lsearch -exact $usage_labels $label] < 0} {
            error "README section line $number: block label '$label' is none of [join $usage_labels {, }]"
        }
        set body {}
        set inside 1
    }
    if {$inside} {
        error "README section: block '$label' is not closed"
    }
    return $blocks
}

# Text of every block with the label, in order
proc usage_code {text label} {
    set code {}
    foreach block [usage_blocks $text] {
        lassign $block found body
        if {$found ne $label} {
            continue
        }
        if {[string trim $body] eq ""} {
            error "README section has an empty '$label' block"
        }
        lappend code $body
    }
    if {![llength $code]} {
        error "README section has no '$label' block"
    }
    return "[join $code \n]\n"
}

proc usage_readme {} {
    global root
    usage_read [file join $root README.md]
}

# The text without the one block of the label
proc usage_without {text label} {
    set pattern "\n```$label\n"
    set first [string first $pattern $text]
    if {$first < 0 || [string first $pattern $text [expr {$first + 1}]] >= 0} {
        error "README does not hold exactly one '$label' block"
    }
    set last [string first "\n```\n" $text [expr {$first + [string length $pattern] - 1}]]
    if {$last < 0} {
        error "the '$label' block of README is not closed"
    }
    string replace $text $first [expr {$last + 4}] \n
}

proc usage_extract_error {text label} {
    if {![catch {usage_code $text $label} message]} {
        return "extracted: $message"
    }
    return $message
}

# Runs

# A folder with the block's files and the repository linked as knevra
proc usage_folder {} {
    global root usage_cases usage_folders
    set folder [temporary_folder usage]
    lappend usage_folders $folder
    foreach name {top.v top.sdc tb.v} {
        file copy [file join $usage_cases $name] $folder
    }
    file link -symbolic [file join $folder knevra] $root
    return $folder
}

# Exit status and output of a command run in the folder, or the reason it did
# not run. A run that hangs is stopped after two minutes.
proc usage_run {folder args} {
    set here [pwd]
    cd $folder
    try {
        if {![catch {exec timeout 120 {*}$args < /dev/null 2>@1} output options]} {
            return [list 0 $output]
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list "not run: $output" $output]
    } finally {
        cd $here
    }
}

proc usage_tcl {folder tool name script} {
    usage_save [file join $folder $name] $script
    usage_run $folder $tool -no_init -no_splash -exit $name
}

proc usage_shell {folder name script} {
    usage_save [file join $folder $name] $script
    usage_run $folder sh -e $name
}

# Lines that mention a warning or an error
proc usage_complaints {output} {
    lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}
}

# Problems of a tool run: status, complaints and the last line it must print
proc usage_run_problems {result {last ""}} {
    lassign $result status output
    set problems {}
    if {$status ne "0"} {
        lappend problems "exit status $status"
    }
    lappend problems {*}[usage_complaints $output]
    if {$last ne "" && [lsearch -exact [split $output \n] $last] < 0} {
        lappend problems "no line '$last'"
    }
    return $problems
}

# LEF reads

proc usage_lef_script {files} {
    set script ""
    foreach file $files {
        append script [list read_lef $file] \n
    }
    return $script
}

proc usage_macro_count {path} {
    regexp -all -line {^MACRO } [usage_read $path]
}

# The LEF files read in one OpenROAD run, and the cells each must create
proc usage_lef_problems {folder files cells} {
    set result [usage_tcl $folder openroad lef.tcl [usage_lef_script $files]]
    set problems [usage_run_problems $result]
    set output [lindex $result 1]
    foreach file $files count $cells {
        if {$count eq ""} {
            continue
        }
        set pattern "*LEF file: $file, created $count library cells*"
        if {[lsearch -glob [split $output \n] $pattern] < 0} {
            lappend problems "[file tail $file]: no line 'created $count library cells'"
        }
    }
    return $problems
}

# The OpenROAD flow and its report

# Rows and instances as the test reads them, after the README's blocks
set usage_report {
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
foreach row [$block getRows] {
    set box [$row getBBox]
    puts [list row [[$row getSite] getName] [expr {[$box xMin] / $micron}] \
        [expr {[$box yMin] / $micron}] [expr {[$box xMax] / $micron}] [$row getOrient]]
}
foreach inst [$block getInsts] {
    set box [$inst getBBox]
    puts [list inst [$inst getName] [[$inst getMaster] getName] [expr {[$box xMin] / $micron}] \
        [expr {[$box yMin] / $micron}] [$inst getOrient] [$inst getPlacementStatus]]
}
puts "usage: end"
}

proc usage_flow {} {
    global usage_flow_result usage_report
    if {![info exists usage_flow_result]} {
        set folder [usage_folder]
        set script [usage_code [usage_readme] "tcl openroad"]
        append script $usage_report
        set usage_flow_result [list $folder [usage_tcl $folder openroad flow.tcl $script]]
    }
    return $usage_flow_result
}

proc usage_records {output kind} {
    set records {}
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $kind} {
            lappend records [lrange $line 1 end]
        }
    }
    return $records
}

proc usage_same {a b} {
    expr {abs($a - $b) < 1e-6}
}

proc usage_tap_problems {rows insts} {
    global usage_template
    set problems {}
    set bottom [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 2}]]
    set expected {}
    foreach row $rows {
        lassign $row site left y right orient
        if {$site ne $usage_template(site_name)} {
            continue
        }
        set index [expr {round(($y - $bottom) / $usage_template(row_height))}]
        foreach x [taps::positions usage_template [expr {$right - $left}] $index] {
            lappend expected [format "%.3f %.3f %s" [expr {$left + $x}] $y $orient]
        }
    }
    set found {}
    foreach inst $insts {
        lassign $inst name master x y orient status
        if {$master ne $usage_template(tap_cell)} {
            continue
        }
        if {$status ne "FIRM"} {
            lappend problems "$name is $status, not FIRM"
        }
        lappend found [format "%.3f %.3f %s" $x $y $orient]
    }
    if {![llength $expected]} {
        lappend problems "no tap positions, so no row of $usage_template(site_name)"
    }
    foreach place [lsort $expected] {
        if {[lsearch -exact $found $place] < 0} {
            lappend problems "no tap at $place"
        }
    }
    foreach place [lsort $found] {
        if {[lsearch -exact $expected $place] < 0} {
            lappend problems "a tap at $place, where flow/taps.tcl has none"
        }
    }
    return $problems
}

# SDF and simulation

proc usage_sta {folder script} {
    usage_tcl $folder sta sdf.tcl $script
}

# Delay triplets of the IOPATH and INTERCONNECT lines
proc usage_triplets {sdf} {
    set triplets {}
    foreach line [split $sdf \n] {
        if {[regexp {\((IOPATH|INTERCONNECT) } $line]} {
            lappend triplets {*}[regexp -all -inline {\([^()]*:[^()]*\)} $line]
        }
    }
    return $triplets
}

proc usage_sdf_problems {sdf} {
    set problems {}
    set triplets [usage_triplets $sdf]
    if {![llength $triplets]} {
        lappend problems "no delay triplets"
    }
    foreach triplet $triplets {
        if {![regexp {^\([0-9.]+:[0-9.]+:[0-9.]+\)$} $triplet]} {
            lappend problems "triplet $triplet has no typical value"
        }
    }
    lsort -unique $problems
}

# Typical value of one IOPATH of an instance, in ns
proc usage_sdf_delay {sdf instance from to edge} {
    set inside 0
    foreach line [split $sdf \n] {
        if {[regexp {^\s*\(INSTANCE (\S*)\)} $line -> name]} {
            set inside [expr {$name eq $instance}]
        } elseif {$inside && [regexp "^\\s*\\(IOPATH $from $to \\((\\S+)\\) \\((\\S+)\\)\\)" $line -> rise fall]} {
            return [lindex [split [expr {$edge eq "rise" ? $rise : $fall}] :] 1]
        }
    }
    error "no IOPATH $from $to of $instance in the SDF"
}

# Input slew and output load that top.sdc sets
proc usage_constraints {} {
    global usage_cases
    set sdc [usage_read [file join $usage_cases top.sdc]]
    if {![regexp -line {^set_input_transition (\S+) } $sdc -> slew]
            || ![regexp -line {^set_load (\S+) } $sdc -> load]} {
        error "top.sdc has no input transition or no load"
    }
    list $slew $load
}

# Liberty delay of knv_th22_1 at the example's slew and load
proc usage_liberty_delay {pin kind} {
    global root
    lassign [usage_constraints] slew load
    set library [libreader::read [file join $root lib knevra_typ_1p20V_25C.lib]]
    set timing [libreader::related [libreader::cell $library knv_th22_1] Y timing $pin]
    libreader::lookup [libreader::table [libreader::group $timing $kind]] $slew $load
}

# Edges of the testbench as {signal time value}
proc usage_edges {output} {
    set edges {}
    foreach line [split $output \n] {
        if {[regexp {^edge (\S+) +([0-9.]+) ([01xz])$} $line -> signal time value]} {
            lappend edges [list $signal $time $value]
        }
    }
    return $edges
}

# Time from the last input edge to the first edge of z to the value. Edges
# before the first input change after time 0 only settle the initial state.
proc usage_measured {edges value cause} {
    set input ""
    foreach edge $edges {
        lassign $edge signal time level
        if {$signal ne "z"} {
            if {$time > 0} {
                set input [list $signal $level $time]
            }
            continue
        }
        if {$input ne "" && $level eq $value} {
            if {[lrange $input 0 1] ne $cause} {
                error "z goes to $value after [lrange $input 0 1], not after $cause"
            }
            return [expr {$time - [lindex $input 2]}]
        }
    }
    error "z never goes to $value after time 0"
}

# SDF complaints other than the header's VOLTAGE and TEMPERATURE, which
# OpenSTA writes with no typical value even with -include_typ
proc usage_sdf_errors {output sdf} {
    set lines [split $sdf \n]
    set problems {}
    foreach line [lsearch -all -inline -glob [split $output \n] "*SDF ERROR*"] {
        if {[regexp {SDF ERROR: top\.sdf:(\d+): Chosen value not defined\.$} $line -> number]
                && [regexp {^\s*\((VOLTAGE|TEMPERATURE) [0-9.]+::[0-9.]+\)$} [lindex $lines $number-1]]} {
            continue
        }
        lappend problems $line
    }
    return $problems
}

# Delays of meet in the simulation against the Liberty, within a factor 1.5
proc usage_delay_problems {output} {
    set edges [usage_edges $output]
    set problems {}
    foreach {value cause pin kind what} {
        1 {a 1} A cell_rise "A to Y rise"
        0 {b 0} B cell_fall "B to Y fall"
    } {
        set measured [usage_measured $edges $value $cause]
        set expected [usage_liberty_delay $pin $kind]
        if {$measured < $expected / 1.5 || $measured > $expected * 1.5} {
            lappend problems [format "%s of meet is %.3f ns, the Liberty has %.3f ns" \
                $what $measured $expected]
        }
    }
    return $problems
}

# OpenSTA and Icarus in a fresh folder, on the SDF that sta_script writes or
# on the one that change turns it into
proc usage_simulate {sta_script {change ""}} {
    set folder [usage_folder]
    set problems [usage_run_problems [usage_sta $folder $sta_script]]
    set sdf_path [file join $folder top.sdf]
    if {![file isfile $sdf_path]} {
        error "OpenSTA wrote no top.sdf: $problems"
    }
    if {$change ne ""} {
        usage_save $sdf_path [{*}$change [usage_read $sdf_path]]
    }
    set result [usage_shell $folder icarus.sh [usage_code [usage_readme] "sh icarus"]]
    list $folder $problems $result [usage_read $sdf_path]
}

proc usage_zero_delays {sdf} {
    set changed ""
    foreach line [split $sdf \n] {
        if {[string match "*(IOPATH *" $line]} {
            regsub -all {[0-9]+\.[0-9]+} $line 0.000 line
        }
        append changed $line \n
    }
    return $changed
}

# Extraction
test usage-readme-blocks {the README section holds a block of every label} -body {
    set text [usage_readme]
    lmap label $usage_labels {expr {[string length [string trim [usage_code $text $label]]] > 0}}
} -result {1 1 1 1}

test usage-readme-block-removed {a README without its OpenSTA block} -body {
    usage_extract_error [usage_without [usage_readme] "tcl opensta"] "tcl opensta"
} -result {README section has no 'tcl opensta' block}

test usage-readme-block-empty {a README whose Icarus block holds blank lines} -body {
    set text [usage_readme]
    set block [usage_code $text "sh icarus"]
    set blank [string map [list $block "\n\n"] $text]
    usage_extract_error $blank "sh icarus"
} -result {README section has an empty 'sh icarus' block}

test usage-readme-no-section {a README without the section} -body {
    usage_extract_error [string map [list $usage_heading "## Use"] [usage_readme]] "tcl openroad"
} -result {README has no section '## Using the library'}

test usage-readme-unknown-label {a block labelled tcl alone is refused} -body {
    set text [string map [list "```tcl opensta\n" "```tcl\n"] [usage_readme]]
    string match "*block label 'tcl' is none of*" [usage_extract_error $text "tcl openroad"]
} -result 1

test usage-readme-corners {the README names the Liberty of every corner of lib/, ours and the kit's} -body {
    set problems {}
    set corners {}
    foreach line [usage_section [usage_readme]] {
        if {[regexp {^\| Liberty, (\S+) \| `lib/(\S+)` \| `lib/(\S+)` \|$} $line -> corner kit ours]} {
            lappend corners $corner
            if {$kit ne "sg13g2_stdcell_$corner.lib" || $ours ne "knevra_$corner.lib"} {
                lappend problems "corner $corner names $kit and $ours"
            }
            if {![file isfile [file join [usage_kit] lib $kit]]} {
                lappend problems "the kit has no lib/$kit"
            }
        }
    }
    set committed [lmap path [lsort [glob -nocomplain -directory [file join $root lib] knevra_*.lib]] {
        regsub {^knevra_(.*)\.lib$} [file tail $path] {\1}
    }]
    if {![llength $committed] || [lsort $corners] ne $committed} {
        lappend problems "the README has corners {$corners}, lib/ has {$committed}"
    }
    return $problems
} -result {}

test usage-readme-testbench {the testbench holds the README's annotation line} -body {
    set bench [split [usage_read [file join $usage_cases tb.v]] \n]
    set missing {}
    foreach line [split [usage_code [usage_readme] "verilog testbench"] \n] {
        set line [string trim $line]
        if {$line ne "" && [lsearch -exact [lmap text $bench {string trim $text}] $line] < 0} {
            lappend missing $line
        }
    }
    return $missing
} -result {}

# Committed LEF in OpenROAD, failing on any warning
test usage-lef-library {the kit's technology and cells and lef/knevra.lef} -setup {
    set folder [usage_folder]
} -body {
    set files [list [file join [usage_kit] lef sg13g2_tech.lef] \
        [file join [usage_kit] lef sg13g2_stdcell.lef] [file join $root lef knevra.lef]]
    usage_lef_problems $folder $files [list "" "" [usage_macro_count [lindex $files 2]]]
} -result {}

test usage-lef-per-cell {each lef/CELL.lef after the technology and the site} -setup {
    set folder [usage_folder]
} -body {
    set cells [lsearch -all -inline -not -regexp [lsort [glob -nocomplain -directory [file join $root lef] *.lef]] {/knevra(_site)?\.lef$}]
    if {![llength $cells]} {
        return "no cell LEF under lef/"
    }
    set problems {}
    foreach cell $cells {
        set files [list [file join [usage_kit] lef sg13g2_tech.lef] [file join $root lef knevra_site.lef] $cell]
        lappend problems {*}[usage_lef_problems $folder $files {"" "" 1}]
    }
    return $problems
} -result {}

test usage-lef-site-late {a cell read before the site draws the warning that the checks catch} -setup {
    set folder [usage_folder]
} -body {
    set files [list [file join [usage_kit] lef sg13g2_tech.lef] [file join $root lef knv_tap_1.lef] \
        [file join $root lef knevra_site.lef]]
    set problems [usage_lef_problems $folder $files {"" 1 ""}]
    list [llength $problems] [string match "*WARNING ODB-0186*unknown site KnevraSite*" [lindex $problems 0]]
} -result {1 1}

# The README's OpenROAD blocks
test usage-openroad-clean {the blocks run to the end with no warning} -body {
    lassign [usage_flow] folder result
    usage_run_problems $result "usage: end"
} -result {}

test usage-openroad-rows {rows of KnevraSite over every row of CoreSite, an even number} -body {
    lassign [usage_flow] folder result
    set rows [usage_records [lindex $result 1] row]
    set found [dict create]
    foreach site {CoreSite KnevraSite} {
        set lines [lsort -real [lmap row $rows {
            if {[lindex $row 0] ne $site} continue
            lindex $row 2
        }]]
        dict set found $site $lines
    }
    set knevra [dict get $found KnevraSite]
    list [expr {[llength $knevra] > 0 && [llength $knevra] % 2 == 0}] \
        [expr {$knevra eq [dict get $found CoreSite]}]
} -result {1 1}

test usage-openroad-taps {knv_tap_1 at exactly the positions of taps::positions in every row} -body {
    lassign [usage_flow] folder result
    set output [lindex $result 1]
    usage_tap_problems [usage_records $output row] [usage_records $output inst]
} -result {}

test usage-openroad-placed {every cell of the netlist is placed on a row in the row's orientation} -body {
    lassign [usage_flow] folder result
    set output [lindex $result 1]
    set rows [usage_records $output row]
    set problems {}
    set cells 0
    foreach inst [usage_records $output inst] {
        lassign $inst name master x y orient status
        if {$master eq $usage_template(tap_cell)} {
            continue
        }
        incr cells
        if {$status ne "PLACED"} {
            lappend problems "$name is $status"
        }
        set matches [lmap row $rows {
            lassign $row site left bottom right rowOrient
            if {![usage_same $y $bottom] || $x < $left - 1e-6 || $x > $right + 1e-6} continue
            set rowOrient
        }]
        if {[lsearch -exact $matches $orient] < 0} {
            lappend problems "$name at $x $y $orient lies on no row of that orientation"
        }
    }
    list $cells $problems
} -result {4 {}}

# The README's OpenSTA and Icarus blocks
test usage-sdf-include-typ {the SDF carries a typical value in every triplet, at the Liberty delay} -body {
    lassign [usage_simulate [usage_code [usage_readme] "tcl opensta"]] folder problems result sdf
    lappend problems {*}[usage_sdf_problems $sdf]
    set typical [usage_sdf_delay $sdf meet A Y rise]
    set expected [usage_liberty_delay A cell_rise]
    if {abs($typical - $expected) > 0.0015} {
        lappend problems "meet A to Y rise is $typical in the SDF, $expected in the Liberty"
    }
    return $problems
} -result {}

test usage-icarus-annotated {Icarus applies the SDF, and meet's delays are the Liberty's} -body {
    lassign [usage_simulate [usage_code [usage_readme] "tcl opensta"]] folder problems result sdf
    lassign $result status output
    if {$status ne "0"} {
        lappend problems "Icarus exit status $status"
    }
    if {![string match {*$finish called at*} $output]} {
        lappend problems "the simulation did not reach \$finish"
    }
    lappend problems {*}[usage_sdf_errors $output $sdf]
    lappend problems {*}[lsearch -all -inline -regexp [split $output \n] {Error:}]
    lappend problems {*}[usage_delay_problems $output]
} -result {}

test usage-icarus-plain-sdf {plain write_sdf leaves (min::max) triplets that Icarus does not apply} -body {
    set script [usage_code [usage_readme] "tcl opensta"]
    if {[regexp -all {write_sdf -include_typ } $script] != 1} {
        error "the OpenSTA block has no single write_sdf -include_typ"
    }
    set plain [string map {"write_sdf -include_typ " "write_sdf "} $script]
    lassign [usage_simulate $plain] folder problems result sdf
    list $problems [expr {[llength [usage_sdf_problems $sdf]] > 0}] \
        [lindex $result 0] [llength [usage_delay_problems [lindex $result 1]]]
} -result {{} 1 0 2}

test usage-icarus-zero-delay {an SDF with zero IOPATH delays fails the delay check} -body {
    lassign [usage_simulate [usage_code [usage_readme] "tcl opensta"] usage_zero_delays] folder problems result sdf
    list $problems [lindex $result 0] [llength [usage_delay_problems [lindex $result 1]]]
} -result {{} 0 2}

foreach folder $usage_folders {
    file delete -force $folder
}

cleanupTests
