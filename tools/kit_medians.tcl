# Signed and absolute median error against the kit's tables, per cell and
# for the library, from the reference CSV files of signoff runs.
#   tclsh tools/kit_medians.tcl LABEL=CSV ... [--point CELL ARC TABLE INDEX]

proc median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Rows of a reference CSV as dicts with cell, arc, table, index, own and kit
proc read_reference {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle

    set header [split [lindex $lines 0] ,]
    set columns {}
    foreach name {cell arc table index own_ps kit_ps} {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "$path:1: no column $name"
        }
        lappend columns $column
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields, the header has [llength $header]"
        }
        lassign [lmap column $columns {lindex $fields $column}] cell arc table index own kit
        if {![string is double -strict $own] || ![string is double -strict $kit] || $kit == 0} {
            error "$path:$number: own_ps '$own' and kit_ps '$kit' must be numbers, kit_ps not zero"
        }
        lappend rows [dict create cell $cell arc $arc table $table index $index own $own kit $kit]
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# cell -> {signed absolute} medians in percent, with the whole library as "library".
# The kit's delay can be negative (buf_1 under a slow ramp), so the error is
# taken relative to its size and keeps the sign of own minus kit.
proc medians {rows} {
    set errors {}
    foreach row $rows {
        set kit [dict get $row kit]
        set error [expr {100.0 * ([dict get $row own] - $kit) / abs($kit)}]
        dict lappend errors [dict get $row cell] $error
        dict lappend errors library $error
    }
    set result {}
    foreach {cell values} $errors {
        dict set result $cell [list [median $values] [median [lmap value $values {expr {abs($value)}}]]]
    }
    return $result
}

proc find_point {rows cell arc table index} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row arc] eq $arc
                && [dict get $row table] eq $table && [dict get $row index] eq $index} {
            return $row
        }
    }
    error "no row $cell $arc $table '$index'"
}

proc short_cell {name} {
    return [lindex [split [string map {__ |} $name] |] end]
}

proc main {arguments} {
    set point {}
    set runs {}
    for {set position 0} {$position < [llength $arguments]} {incr position} {
        set argument [lindex $arguments $position]
        if {$argument eq "--point"} {
            set point [lrange $arguments $position+1 $position+4]
            if {[llength $point] != 4} {
                error "--point needs CELL ARC TABLE INDEX"
            }
            incr position 4
        } elseif {[regexp {^([^=]+)=(.+)$} $argument -> label path]} {
            lappend runs $label [read_reference $path]
        } else {
            error "expected LABEL=CSV or --point, not '$argument'"
        }
    }
    if {[llength $runs] == 0} {
        error "usage: kit_medians.tcl LABEL=CSV ... \[--point CELL ARC TABLE INDEX\]"
    }

    # median table
    set labels [dict keys $runs]
    set results [dict map {label rows} $runs {medians $rows}]
    set cells [lsearch -all -inline -not -exact [dict keys [dict get $results [lindex $labels 0]]] library]
    lappend cells library
    puts [format "%-10s %s" cell [join [lmap label $labels {format "%16s" "$label signed/abs"}] " "]]
    foreach cell $cells {
        set columns {}
        foreach label $labels {
            if {![dict exists $results $label $cell]} {
                error "$label has no rows of $cell"
            }
            lassign [dict get $results $label $cell] signed absolute
            lappend columns [format "%+7.1f%% %6.1f%%" $signed $absolute]
        }
        puts [format "%-10s %s" [short_cell $cell] [join $columns " "]]
    }

    # one table point in every run
    if {[llength $point] == 4} {
        lassign $point cell arc table index
        puts ""
        puts "$cell $arc $table at index $index (ps)"
        set kit {}
        foreach label $labels {
            set row [find_point [dict get $runs $label] $cell $arc $table $index]
            puts [format "  %-10s %8.1f" $label [dict get $row own]]
            set kit [dict get $row kit]
        }
        puts [format "  %-10s %8.1f" kit $kit]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "kit_medians: $message"
        exit 1
    }
}
