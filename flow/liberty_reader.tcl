# Liberty reader for our own library files

# A group is a dict of type, args, attributes (simple, as name value pairs in
# their order), complex (name and argument list pairs) and groups.
namespace eval libreader {}

proc libreader::read {path} {
    if {![file isfile $path]} {
        error "the Liberty file $path does not exist"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[catch {parse $text} library]} {
        error "$path cannot be read: $library"
    }
    return $library
}

# Tokens of the text with their line numbers. Every character that is not
# blank must belong to a token, so an unclosed string is caught here.
proc libreader::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text " \n" text
    set pattern {"[^"]*"|[(){};:,]|[^\s(){};:,"]+}
    set tokens {}
    set line 1
    set end 0
    foreach range [regexp -all -indices -inline $pattern $text] {
        lassign $range first last
        set gap [string range $text $end [expr {$first - 1}]]
        if {[string trim $gap] ne ""} {
            error "line $line: '[string trim $gap]' is no token"
        }
        incr line [regexp -all \n $gap]
        set token [string range $text $first $last]
        lappend tokens $token $line
        incr line [regexp -all \n $token]
        set end [expr {$last + 1}]
    }
    set rest [string range $text $end end]
    if {[string trim $rest] ne ""} {
        error "line $line: '[string trim $rest]' is no token"
    }
    return $tokens
}

proc libreader::parse {text} {
    variable tokens [tokens $text]
    variable position 0
    set library [statement]
    if {$library eq "" || [dict get $library kind] ne "group"
            || [dict get $library type] ne "library"} {
        error "the file does not begin with a library group"
    }
    if {$position < [llength $tokens]} {
        error "line [lindex $tokens $position+1]: '[lindex $tokens $position]' follows the library group"
    }
    dict unset library kind
    return $library
}

proc libreader::peek {} {
    variable tokens
    variable position
    lindex $tokens $position
}

proc libreader::take {{expected ""}} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        error "the file ends early[expr {$expected ne "" ? ", where '$expected' was expected" : ""}]"
    }
    set token [lindex $tokens $position]
    set line [lindex $tokens $position+1]
    incr position 2
    if {$expected ne "" && $token ne $expected} {
        error "line $line: '$token' where '$expected' was expected"
    }
    return $token
}

proc libreader::line {} {
    variable tokens
    variable position
    lindex $tokens $position+1
}

proc libreader::word {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    if {$token in {( ) \{ \} ; : ,}} {
        error "line [line]: '$token' where a value was expected"
    }
    return $token
}

# One simple attribute, complex attribute or group
proc libreader::statement {} {
    set line [line]
    set name [take]
    if {$name in {( ) \{ \} ; : ,} || [string index $name 0] eq "\""} {
        error "line $line: '$name' where a name was expected"
    }
    if {[peek] eq ":"} {
        take :
        set value [word [take]]
        take ";"
        return [dict create kind simple name $name value $value]
    }
    take (
    set args {}
    if {[peek] ne ")"} {
        lappend args [word [take]]
        while {[peek] eq ","} {
            take ,
            lappend args [word [take]]
        }
    }
    take )
    if {[peek] eq ";"} {
        take ";"
        return [dict create kind complex name $name args $args]
    }
    take "\{"
    set group [dict create kind group type $name args $args attributes {} complex {} groups {}]
    while {[peek] ne "\}"} {
        set inner [statement]
        switch [dict get $inner kind] {
            simple {
                dict lappend group attributes [dict get $inner name] [dict get $inner value]
            }
            complex {
                dict lappend group complex [dict get $inner name] [dict get $inner args]
            }
            group {
                dict unset inner kind
                dict lappend group groups $inner
            }
        }
    }
    take "\}"
    return $group
}

# Child groups of a type, and of a name where one is given
proc libreader::groups {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type
                && ($name eq "" || [lindex [dict get $child args] 0] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc libreader::group {group type {name ""}} {
    set found [groups $group $type $name]
    set what [string trim "$type $name"]
    if {[llength $found] != 1} {
        error "[describe $group] has [llength $found] groups $what, not one"
    }
    lindex $found 0
}

# The one group of a type, timing or internal_power, under the cell's
# output pin whose related_pin is the given pin
proc libreader::related {cell output type pin} {
    set found {}
    foreach group [groups [group $cell pin $output] $type] {
        if {[attribute $group related_pin] eq $pin} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "[describe $cell] has [llength $found] $type groups of pin $pin, not one"
    }
    lindex $found 0
}

proc libreader::describe {group} {
    string trim "[dict get $group type] [lindex [dict get $group args] 0]"
}

proc libreader::has {group name} {
    expr {[lsearch -exact [dict keys [dict get $group attributes]] $name] >= 0}
}

# Value of a simple or complex attribute that the group holds exactly once
proc libreader::only {group section name} {
    set values {}
    foreach {key value} [dict get $group $section] {
        if {$key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "[describe $group] has [llength $values] attributes $name, not one"
    }
    lindex $values 0
}

proc libreader::attribute {group name} {
    only $group attributes $name
}

proc libreader::number {group name} {
    set value [attribute $group $name]
    if {![finite $value]} {
        error "[describe $group] has $name '$value', which is not a number"
    }
    return $value
}

proc libreader::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e30}
}

proc libreader::complex {group name} {
    only $group complex $name
}

# Numbers of a comma-separated string
proc libreader::numbers {text what} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![finite $item]} {
            error "$what holds '$item', which is not a number"
        }
        lappend values $item
    }
    return $values
}

# A 2-D table as a dict of index_1, index_2 and values (one row per index_1)
proc libreader::table {group} {
    set what [describe $group]
    set index_1 [numbers [lindex [complex $group index_1] 0] "index_1 of $what"]
    set index_2 [numbers [lindex [complex $group index_2] 0] "index_2 of $what"]
    set rows [complex $group values]
    if {[llength $rows] != [llength $index_1]} {
        error "$what has [llength $rows] rows for [llength $index_1] values of index_1"
    }
    set values {}
    foreach row $rows {
        set row [numbers $row "a row of $what"]
        if {[llength $row] != [llength $index_2]} {
            error "$what has a row of [llength $row] values for [llength $index_2] values of index_2"
        }
        lappend values $row
    }
    foreach index [list $index_1 $index_2] {
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {$b <= $a} {
                error "$what has an index that does not rise: [join $index {, }]"
            }
        }
    }
    dict create index_1 $index_1 index_2 $index_2 values $values
}

# Position of x between two neighbouring index values: the lower one's place
# and the fraction of the way to the next. A value on the grid is exact.
proc libreader::bracket {index x what} {
    set last [expr {[llength $index] - 1}]
    if {$x < [lindex $index 0] || $x > [lindex $index end]} {
        error "$what $x lies outside the table, [lindex $index 0] to [lindex $index end]"
    }
    for {set place 0} {$place < $last - 1} {incr place} {
        if {$x < [lindex $index $place+1]} {
            break
        }
    }
    set low [lindex $index $place]
    set high [lindex $index $place+1]
    list $place [expr {($x - $low) / ($high - $low)}]
}

# Bilinear interpolation of a table at index_1 = x and index_2 = y
proc libreader::lookup {table x y} {
    lassign [bracket [dict get $table index_1] $x index_1] row s
    lassign [bracket [dict get $table index_2] $y index_2] column t
    set values [dict get $table values]
    set v00 [lindex $values $row $column]
    set v01 [lindex $values $row $column+1]
    set v10 [lindex $values $row+1 $column]
    set v11 [lindex $values $row+1 $column+1]
    expr {(1 - $s) * (1 - $t) * $v00 + (1 - $s) * $t * $v01
          + $s * (1 - $t) * $v10 + $s * $t * $v11}
}

# Cells of the library by name
proc libreader::cell {library name} {
    group $library cell $name
}

# Statetable of a cell as a dict of inputs, nodes and rows, each row a list
# of input values, current values and next values. Only the symbols that our
# writer uses are read: L, H and - in the inputs and the current state, and L
# and H in the next state.
proc libreader::statetable {cell} {
    set table [group $cell statetable]
    set what "the statetable of [describe $cell]"
    set args [dict get $table args]
    if {[llength $args] != 2} {
        error "$what has [llength $args] names lists, not the inputs and the nodes"
    }
    lassign $args inputs nodes
    set inputs [regexp -all -inline {\S+} $inputs]
    set nodes [regexp -all -inline {\S+} $nodes]
    set rows {}
    foreach text [split [attribute $table table] ,] {
        set fields [split $text :]
        if {[llength $fields] != 3} {
            error "$what has the row '[string trim $text]', which is not inputs : current : next"
        }
        set row {}
        foreach field $fields count [list [llength $inputs] [llength $nodes] [llength $nodes]] \
                symbols {{L H -} {L H -} {L H}} {
            set values [regexp -all -inline {\S+} $field]
            if {[llength $values] != $count} {
                error "$what has the row '[string trim $text]' with [llength $values] values where $count belong"
            }
            foreach value $values {
                if {$value ni $symbols} {
                    error "$what has the row '[string trim $text]' with '$value' where [join $symbols {, }] belong"
                }
            }
            lappend row $values
        }
        lappend rows $row
    }
    dict create inputs $inputs nodes $nodes rows $rows
}

# Next values of a statetable's nodes for an input vector and the stored
# values, all of 0 and 1, as a list in the order of the nodes (for one node
# the value alone). Exactly one row must match.
proc libreader::next {statetable vector stored} {
    set matches {}
    foreach row [dict get $statetable rows] {
        lassign $row inputs current next
        set pattern [concat $inputs $current]
        set match 1
        foreach symbol $pattern value [concat $vector $stored] {
            if {$symbol ne "-" && $symbol ne [lindex {L H} $value]} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend matches [lmap symbol $next {expr {$symbol eq "H"}}]
        }
    }
    if {[llength $matches] != 1} {
        set nodes [expr {[llength $stored] == 1 ? "the node at $stored" : "the nodes at $stored"}]
        error "[llength $matches] statetable rows match inputs $vector with $nodes"
    }
    lindex $matches 0
}

# Value, 0 or 1, of a function such as "(A&B)|!(C+D')" with the pins' values
# given as a dict. It reads ! and ' for not, & * and a blank for and, | and +
# for or, ^ for exclusive or, parentheses and the constants 0 and 1.
proc libreader::evaluate {text values} {
    variable source $text
    variable expression [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\S} $text]
    variable place 0
    variable pins $values
    set value [either]
    if {$place < [llength $expression]} {
        error "the function '$text' has '[lindex $expression $place]' where it should end"
    }
    return $value
}

proc libreader::either {} {
    variable expression
    variable place
    set value [exclusive]
    while {[lindex $expression $place] in {| +}} {
        incr place
        set value [expr {[exclusive] | $value}]
    }
    return $value
}

proc libreader::exclusive {} {
    variable expression
    variable place
    set value [both]
    while {[lindex $expression $place] eq "^"} {
        incr place
        set value [expr {[both] ^ $value}]
    }
    return $value
}

# A blank between two operands is an and, so any operand that follows
# directly counts as one
proc libreader::both {} {
    variable expression
    variable place
    set value [operand]
    while {$place < [llength $expression] && [lindex $expression $place] ni {| + ^ )}} {
        if {[lindex $expression $place] in {& *}} {
            incr place
        }
        set value [expr {[operand] & $value}]
    }
    return $value
}

proc libreader::operand {} {
    variable expression
    variable place
    variable pins
    variable source
    set token [lindex $expression $place]
    incr place
    if {$token eq "!"} {
        set value [expr {1 - [operand]}]
    } elseif {$token eq "("} {
        set value [either]
        if {[lindex $expression $place] ne ")"} {
            error "the function '$source' has no ')' where one belongs"
        }
        incr place
    } elseif {$token in {0 1}} {
        set value $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {![dict exists $pins $token]} {
            error "the function '$source' names $token, which has no value"
        }
        set value [dict get $pins $token]
    } elseif {$token eq ""} {
        error "the function '$source' ends where an operand belongs"
    } else {
        error "the function '$source' has '$token' where an operand belongs"
    }
    while {[lindex $expression $place] eq "'"} {
        incr place
        set value [expr {1 - $value}]
    }
    return $value
}
