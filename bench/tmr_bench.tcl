# Forced-copy bench of knv_regtmr_1 and the invariant description of its trace

namespace eval tmr_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator "bench/tmr_bench.tcl"

    # Cases
    variable copies {a b c}
    variable values {0 1}
    variable ways {low high other}

    # Timing in ns. RST falls at reset_ns, and the stretches before, during
    # and after the force are made of parts of part_ns.
    variable reset_ns 1
    variable part_ns 2.5
    variable ramp_ns 0.1
    variable environment_ns 0.5
    variable step 10p

    # Longest cycle of the register at the slow corner, which part_ns must
    # exceed by a fifth
    variable slow_cycle_ns 1.99
    variable slow_cycle_source "the schematic of knv_regtmr_1 takes with a copy forced"

    # Force and load
    variable force_siemens 20m
    variable fight_amperes 20u
    variable load_farads 5f

    # Trace of the ports, in the run folder
    variable trace tmr_trace.data
}

source [file join $tmr_bench::root flow library.tcl]

# Name of a case, such as a0_low
proc tmr_bench::tag {copy value way} {
    return $copy$value\_$way
}

proc tmr_bench::cases {} {
    variable copies
    variable values
    variable ways
    set cases {}
    foreach value $values {
        foreach way $ways {
            foreach copy $copies {
                lappend cases [list $copy $value $way]
            }
        }
    }
    return $cases
}

# Forced copy net and level (0 or 1) of a case
proc tmr_bench::force {copy value way} {
    switch -- $way {
        low { return [list q$value$copy 0] }
        high { return [list q$value$copy 1] }
        other { return [list q[expr {1 - $value}]$copy 1] }
        default { error "tmr_bench: '$way' is not a way of forcing a copy" }
    }
}

# Times of the run, in ns
proc tmr_bench::times {} {
    variable reset_ns
    variable part_ns
    variable ramp_ns
    set on [expr {$reset_ns + 2 * $part_ns}]
    set off [expr {$on + $ramp_ns + 3 * $part_ns}]
    dict create reset $reset_ns on $on off $off end [expr {$off + $ramp_ns + 3 * $part_ns}] \
        ramp $ramp_ns part $part_ns settled [expr {$on + 2 * $ramp_ns}]
}

proc tmr_bench::ns {value} {
    set text [format %.3f $value]
    regsub {\.?0+$} $text "" text
    return ${text}n
}

# Time in ns as a comment gives it, such as 2.5 ns
proc tmr_bench::duration {value} {
    return "[string range [ns $value] 0 end-1]~ns"
}

# Parts of the three stretches, as a dict of stretch name to a list of
# {kind from to} in ns, where kind is data, null or idle (a NULL part that
# opens a stretch). Q is NULL when RST falls, and the stretches during
# and after the force begin with a NULL part of their own, so that Q must
# rise in each DATA part.
proc tmr_bench::stretches {} {
    set times [times]
    set starts [dict with times {
        list before $reset {data null} during [expr {$on + $ramp}] {idle data null} \
            after [expr {$off + $ramp}] {idle data null}
    }]
    set stretches [dict create]
    foreach {name from kinds} $starts {
        set parts {}
        foreach kind $kinds {
            set to [expr {$from + [dict get $times part]}]
            lappend parts [list $kind $from $to]
            set from $to
        }
        dict set stretches $name $parts
    }
    return $stretches
}

proc tmr_bench::block {copy value way} {
    set tag [tag $copy $value $way]
    set upper [string toupper $tag]
    set other [expr {1 - $value}]
    lassign [force $copy $value $way] net level
    set node x$tag.$net
    set times [times]

    switch -- $way {
        low { set what "rail $value of copy $copy held low" }
        high { set what "rail $value of copy $copy held high through NULL" }
        other { set what "rail $other of copy $copy held high" }
    }
    set lines [list "* case $tag: DATA$value, $what"]
    lappend lines "X$upper d0_$tag d1_$tag ki_$tag rst q0_$tag q1_$tag ko_$tag vdd 0 knv_regtmr_1" \
        "CQ0_$upper q0_$tag 0 {cload}" \
        "CQ1_$upper q1_$tag 0 {cload}" \
        "CKO_$upper ko_$tag 0 {cload}"

    # Producer and consumer
    lappend lines "BP_$upper p_$tag 0 V={v(ko_$tag)*(1-on(v(rst)))}" \
        "RPS_$upper p_$tag ps_$tag {zline}" \
        "TP_$upper ps_$tag 0 pl_$tag 0 Z0={zline} TD={tenv} REL=100 ABS=100" \
        "RPL_$upper pl_$tag 0 {zline}" \
        "BD${value}_$upper d${value}_$tag 0 V={vdd*on(2*v(pl_$tag))}" \
        "VD${other}_$upper d${other}_$tag 0 0" \
        "BC_$upper c_$tag 0 V={vdd-max(v(q0_$tag),v(q1_$tag))}" \
        "RCS_$upper c_$tag cs_$tag {zline}" \
        "TC_$upper cs_$tag 0 cl_$tag 0 Z0={zline} TD={tenv} REL=100 ABS=100" \
        "RCL_$upper cl_$tag 0 {zline}" \
        "BKI_$upper ki_$tag 0 V={vdd*on(2*v(cl_$tag))}"

    # Force
    set target [expr {$level ? "vdd" : "0"}]
    lappend lines "VF_$upper $node f_$tag 0" \
        "BF_$upper 0 f_$tag I={gforce*v(window)*($target-v(f_$tag))}" \
        "RF_$upper f_$tag 0 1g"

    # Cycles
    set rail v(q${value}_$tag)
    set terms {}
    dict for {name parts} [stretches] {
        set conditions {}
        foreach part $parts {
            lassign $part kind from to
            set measure ${kind}_${name}_$tag
            if {$kind eq "data"} {
                lappend lines ".meas tran $measure max $rail from=[ns $from] to=[ns $to]"
                lappend conditions "$measure > 0.9*vdd"
            } else {
                lappend lines ".meas tran $measure min $rail from=[ns $from] to=[ns $to]"
                lappend conditions "$measure < 0.1*vdd"
            }
        }
        lappend terms "([join $conditions { && }])"
    }
    lappend lines ".meas tran cycles_$tag param='[join $terms { + }]'" \
        ".meas tran wrong_$tag max v(q${other}_$tag) from=0 to=[ns [dict get $times end]]"

    # Forced level and the copy's fight against it. The current of VF is
    # positive where it flows from the copy into the force.
    set from [ns [dict get $times settled]]
    set to [ns [dict get $times off]]
    set first "data_before_$tag > 0.9*vdd && null_before_$tag < 0.1*vdd"
    if {$level} {
        lappend lines ".meas tran forced_$tag min v($node) from=$from to=$to" \
            ".meas tran fight_$tag min i(vf_$upper) from=$from to=$to" \
            ".meas tran reached_$tag param='$first && forced_$tag > 0.9*vdd && fight_$tag + ifight < 0'"
    } else {
        lappend lines ".meas tran forced_$tag max v($node) from=$from to=$to" \
            ".meas tran fight_$tag max i(vf_$upper) from=$from to=$to" \
            ".meas tran reached_$tag param='$first && forced_$tag < 0.1*vdd && fight_$tag > ifight'"
    }
    lappend lines ".meas tran unmasked_$tag param='wrong_$tag > 0.5*vdd || cycles_$tag < 3'"
    join $lines \n
}

# Comment lines of the deck that give its numbers
proc tmr_bench::comments {} {
    variable environment_ns
    variable step
    variable slow_cycle_ns
    variable slow_cycle_source
    variable force_siemens
    variable fight_amperes
    variable load_farads
    set times [times]
    set ratio [format %.2f [expr {[dict get $times part] / $slow_cycle_ns}]]
    if {$ratio < 1.2} {
        error [string map {~ " "} "tmr_bench: a part of [duration [dict get $times part]] is less than 1.2 times the slow cycle of [duration $slow_cycle_ns]"]
    }
    set text [dict with times {
        string cat \
            "Each case has its own register in a handshake loop. The producer presents " \
            "the case's DATA value while KO is high and NULL while KO is low, and the " \
            "consumer drives KI low while Q is DATA and high while Q is NULL, each " \
            "[duration $environment_ns] after the port that it follows, from 50% to 50%. The delays are " \
            "lossless lines, so they do not depend on how long a level was held, and a " \
            "smooth threshold squares each signal up again. REL and ABS keep the lines " \
            "from setting breakpoints. With their defaults a run of one register at a " \
            "50~ps step took five times the time points, and a run at a 1~ps step " \
            "stopped with its time step too small. Every source is analog, because " \
            "signoff drops a deck's own models. RST falls at [duration $reset], and the producer " \
            "holds D NULL while RST is high. Q0, Q1 and KO each carry [string map {f "~fF"} $load_farads].\n" \
            "One copy is forced through [string map {m "~mS"} $force_siemens] to its level from [duration $on] to [duration $off], " \
            "ramped over [duration $ramp] at each end. The run has three stretches, before, during " \
            "and after the force, made of parts of [duration $part]. That is $ratio times the cycle " \
            "of [duration $slow_cycle_ns] that $slow_cycle_source at the slow corner, so Q " \
            "meets both its DATA and its NULL level in every part. A stretch holds a cycle when " \
            "the case's rail of Q rises above 90% of VDD in one part and falls below 10% " \
            "in the next. The stretches during and after the force begin with a part in " \
            "which the rail must first fall below 10%, so that a DATA wavefront that " \
            "entered before the stretch does not count.\n" \
            "A case counts when the stretch before the force holds a cycle, the forced " \
            "net stays within 10% of its level once the force has settled, and the copy " \
            "fights the force with more than [string map {u "~uA"} $fight_amperes]. A probe that misses the net forces " \
            "a node that nothing else drives, so that case does not count. A case is " \
            "unmasked when the other rail of Q passes VDD/2 at any time, which includes " \
            "both rails asserted at once, or when a stretch holds no cycle.\n" \
            "The transistor models barely shorten the step at an edge, so the step " \
            "limit of [string map {p "~ps"} $step] sets both the run time and the accuracy. From a 1~ps limit " \
            "to 10~ps, the sixth rise of Q on one register of the schematic at the slow corner moved by 6~ps, and its cycle by 0.4~ps."
    }]
    # A tilde keeps a number and its unit on one line
    set lines {}
    foreach paragraph [split $text \n] {
        if {[llength $lines]} {
            lappend lines "*"
        }
        set line "*"
        foreach word [split $paragraph " "] {
            if {[string length "$line $word"] > 78} {
                lappend lines $line
                set line "*"
            }
            append line " $word"
        }
        lappend lines $line
    }
    lmap line $lines {string map {~ " "} $line}
}

proc tmr_bench::deck {} {
    variable generator
    variable trace
    variable step
    variable environment_ns
    variable force_siemens
    variable fight_amperes
    variable load_farads
    set times [times]
    set sections [list [join [list \
        "* Forced-copy bench of knv_regtmr_1. Generated by $generator. Do not edit." \
        ".options num_threads=1" \
        ".param tenv=[ns $environment_ns] zline=1k cload=$load_farads gforce=$force_siemens ifight=$fight_amperes" \
        ".func on(x) {0.5*(1+tanh((x-vdd/2)/(vdd/10)))}"] \n]]

    set window [dict with times {
        list 0 0 [ns $on] 0 [ns [expr {$on + $ramp}]] 1 [ns $off] 1 [ns [expr {$off + $ramp}]] 0
    }]
    lappend sections [join [concat [comments] [list \
        "VDD vdd 0 {vdd}" \
        "VRST rst 0 PWL(0 {vdd} [ns [dict get $times reset]] {vdd} [ns [expr {[dict get $times reset] + 0.05}]] 0)" \
        "VWINDOW window 0 PWL([join $window])"]] \n]

    set tags {}
    foreach case [cases] {
        lappend sections [block {*}$case]
        lappend tags [tag {*}$case]
    }

    lappend sections [join [list "* Totals" \
        ".meas tran cases param='[join [lmap tag $tags {string cat reached_ $tag}] { + }]'" \
        ".meas tran unmasked param='[join [lmap tag $tags {string cat unmasked_ $tag}] { + }]'"] \n]

    set ports [list v(rst)]
    set probes {}
    foreach case [cases] {
        set tag [tag {*}$case]
        foreach port {d0 d1 ki q0 q1 ko} {
            lappend ports v(${port}_$tag)
        }
        lassign [force {*}$case] net
        lappend probes v(x$tag.$net) i(vf_[string toupper $tag])
    }
    lappend sections [join [list \
        ".tran $step [ns [dict get $times end]]" \
        "" \
        "* The trace holds the ports for the invariant checker. Only what the trace" \
        "* and the measures read is saved, and quit keeps batch mode from running" \
        "* the transient a second time after the control block." \
        ".control" \
        "save [join [concat $ports $probes]]" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $trace [join $ports]" \
        "quit" \
        ".endc" \
        ".end"] \n]
    return "[join $sections \n\n]\n"
}

# Invariant description of the ports, without vdd, which the post script
# takes from the corner. Only the rail of a case's DATA value is ever
# asserted, so only that rail's hysteresis can be judged.
proc tmr_bench::description {} {
    variable generator
    set times [times]
    set gates {}
    set groups {}
    set pairs {}
    foreach case [cases] {
        set tag [tag {*}$case]
        set value [lindex $case 1]
        lappend gates "{output q${value}_$tag inputs {d${value}_$tag ki_$tag} reset rst}"
        lappend groups "{inputs {{d0_$tag d1_$tag}} outputs {{q0_$tag q1_$tag}} reset rst}"
        lappend pairs "{d0_$tag d1_$tag}" "{q0_$tag q1_$tag}"
    }
    set lines [list "# Ports of the tmr bench's registers. Generated by $generator. Do not edit." \
        "end [dict get $times end]e-9" \
        "hysteresis {gates {" {*}[lmap gate $gates {string cat "    " $gate}] "}}" \
        "completeness {groups {" {*}[lmap group $groups {string cat "    " $group}] "}}" \
        "exclusion {pairs {" {*}[lmap pair $pairs {string cat "    " $pair}] "}}"]
    return "[join $lines \n]\n"
}

proc tmr_bench::main {arguments} {
    variable root
    set usage "usage: tclsh bench/tmr_bench.tcl ?-deck FILE? ?-description FILE?"
    set paths [dict create -deck [file join $root bench tmr.sp] -description [file join $root bench tmr.desc]]
    if {[llength $arguments] % 2} {
        puts stderr $usage
        return 2
    }
    foreach {option path} $arguments {
        if {![dict exists $paths $option]} {
            puts stderr $usage
            return 2
        }
        dict set paths $option $path
    }
    if {[catch {
        library::write_file [dict get $paths -deck] [deck]
        library::write_file [dict get $paths -description] [description]
    } message]} {
        puts stderr "tmr_bench: $message"
        return 1
    }
    puts "wrote [dict get $paths -deck] and [dict get $paths -description]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [tmr_bench::main $argv]
}
