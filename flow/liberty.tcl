# Reads the cells of a Liberty file into nested groups: {type name attributes groups}, where
# attributes is a dict of simple and complex attributes and groups a list of groups.

# LIBRARY TEXT
proc liberty_read {path} {
    set text [slurp $path]
    regsub -all {\\\n} $text " " text
    regsub -all {/\*.*?\*/} $text "" text
    return $text
}

# Text of one cell's group, by brace count from its opening line
proc liberty_cell_text {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "no cell $cell in the Liberty"
    }
    set open [string first "\{" $text $start]
    set depth 0
    foreach pair [regexp -all -inline -indices -start $open {[{}]} $text] {
        set at [lindex $pair 0]
        if {[string index $text $at] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            return [string range $text $start $at]
        }
    }
    error "the group of $cell is not closed"
}

proc liberty_parse {text {at 0}} {
    lassign [liberty_group $text $at] group
    return $group
}

# One group from its header at position at; returns the group and the position after it
proc liberty_group {text at} {
    if {![regexp {\A\s*(\w+)\s*\(([^)]*)\)\s*\{} [string range $text $at end] header type name]} {
        error "no group at [string range $text $at [expr {$at + 40}]]"
    }
    set name [string trim $name "\" "]
    set at [expr {$at + [string length $header]}]
    set attributes [dict create]
    set groups {}
    while 1 {
        set rest [string range $text $at [expr {$at + 4000}]]
        if {[regexp {\A\s*\}} $rest match]} {
            return [list [list $type $name $attributes $groups] [expr {$at + [string length $match]}]]
        } elseif {[regexp {\A\s*\w+\s*\([^)]*\)\s*\{} $rest]} {
            lassign [liberty_group $text $at] group at
            lappend groups $group
        } elseif {[regexp {\A\s*(\w+)\s*\(([^)]*)\)\s*;} $rest match key value]} {
            dict set attributes $key $value
            incr at [string length $match]
        } elseif {[regexp {\A\s*(\w+)\s*:\s*("[^"]*"|[^;]*?)\s*;} $rest match key value]} {
            dict set attributes $key [string trim $value "\""]
            incr at [string length $match]
        } else {
            error "cannot read the Liberty at [string range $rest 0 60]"
        }
    }
}

proc liberty_children {group type} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc liberty_attribute {group key {default ""}} {
    set attributes [lindex $group 2]
    if {[dict exists $attributes $key]} {
        return [dict get $attributes $key]
    }
    return $default
}

# TABLES
proc liberty_numbers {value} {
    return [regexp -all -inline {[-+0-9.eE]+} [string map {\" " "} $value]]
}

proc interpolate {axis values x} {
    if {[llength $axis] == 1} {
        return [lindex $values 0]
    }
    set last [expr {[llength $axis] - 2}]
    for {set i 0} {$i < $last && $x > [lindex $axis [expr {$i + 1}]]} {incr i} {}
    set x0 [lindex $axis $i]
    set x1 [lindex $axis [expr {$i + 1}]]
    set y0 [lindex $values $i]
    set y1 [lindex $values [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# A delay table at an input slew and an output load (ns and pF, the kit's units); a table of one
# index is read along it by the load.
proc liberty_lookup {table slew load} {
    set index_1 [liberty_numbers [liberty_attribute $table index_1]]
    set index_2 [liberty_numbers [liberty_attribute $table index_2]]
    set values [liberty_numbers [liberty_attribute $table values]]
    if {[llength $index_2] == 0} {
        return [interpolate $index_1 $values $load]
    }
    set columns [llength $index_2]
    set rows {}
    for {set row 0} {$row < [llength $index_1]} {incr row} {
        lappend rows [interpolate $index_2 [lrange $values [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]] $load]
    }
    return [interpolate $index_1 $rows $slew]
}

# BOOLEAN FUNCTIONS
# Liberty operators into a Tcl expression over the array named by the second argument
proc liberty_expression {function array} {
    if {[regexp {[^A-Za-z0-9_!&|^*+() ]} $function]} {
        error "cannot read the function $function"
    }
    set spaced [regsub -all {\s+} [string trim $function] " "]
    if {[regexp {[A-Za-z0-9_)] [A-Za-z0-9_(!]} $spaced]} {
        error "the function $function joins terms by a space"
    }
    set expression [regsub -all {\m([A-Za-z_]\w*)\M} $spaced "\$${array}(\\1)"]
    return [string map {& && | || * && + ||} $expression]
}

proc liberty_inputs {function} {
    set names {}
    foreach name [regexp -all -inline {\m[A-Za-z_]\w*\M} $function] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}
