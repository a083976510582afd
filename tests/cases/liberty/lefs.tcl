# Case LEFs of knv_maj3_1 and knv_regtmr_1 for the writers' tests: tclsh tests/cases/liberty/lefs.tcl tests/cases/liberty/lef
set out [lindex $argv 0]
foreach {cell width step inputs outputs} {knv_maj3_1 3.360 0.720 {A B C} Y knv_regtmr_1 46.080 0.960 {D0 D1 KI RST} {Q0 Q1 KO}} {
    set lines [list "# Case LEF of $cell for the writers' tests, written by tests/cases/liberty/lefs.tcl, not from a layout" "VERSION 5.7 ;" \
        "  DIVIDERCHAR \"/\" ;" "  BUSBITCHARS \"\[\]\" ;" "MACRO $cell" "  CLASS CORE ;" "  FOREIGN $cell ;" \
        "  ORIGIN 0.000 0.000 ;" "  SIZE $width BY 3.780 ;" "  SYMMETRY X Y ;" "  SITE KnevraSite ;"]
    set x 0.400
    foreach pins [list $inputs $outputs] direction {INPUT OUTPUT} {
        foreach pin $pins {
            lappend lines "  PIN $pin" "    DIRECTION $direction ;" "    USE SIGNAL ;" "    PORT" "      LAYER Metal1 ;" \
                [format "        RECT %.3f 0.760 %.3f 2.600 ;" $x [expr {$x + 0.160}]] "    END" "  END $pin"
            set x [expr {$x + $step}]
        }
    }
    foreach pin {VDD VSS} use {POWER GROUND} y {{3.560 4.000} {-0.220 0.220}} {
        lappend lines "  PIN $pin" "    DIRECTION INOUT ;" "    USE $use ;" "    SHAPE ABUTMENT ;" "    PORT" "      LAYER Metal1 ;" \
            [format "        RECT 0.000 %.3f %.3f %.3f ;" [lindex $y 0] $width [lindex $y 1]] "    END" "  END $pin"
    }
    lappend lines "END $cell" "" "END LIBRARY"
    set channel [open [file join $out $cell.lef] w]
    puts $channel [join $lines \n]
    close $channel
}
