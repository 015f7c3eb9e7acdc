# Reading and checking the SPICE netlists that ext2spice writes

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such netlist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc kit_ports {kit_spice cell} {
    foreach line [split [read_text $kit_spice] "\n"] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            return [regexp -all -inline {\S+} $rest]
        }
    }
    error "$cell: no .subckt in $kit_spice"
}

# Magic writes ports in the label order of the .mag view, which need not
# be the kit's, so the header is rewritten by name in the kit's order.
proc reorder_ports {path cell ports} {
    set found 0
    set result {}
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            set extracted [regexp -all -inline {\S+} $rest]
            if {[lsort $extracted] ne [lsort $ports]} {
                error "$cell: extracted ports {$extracted} differ from the kit's {$ports}"
            }
            set line ".subckt $cell $ports"
            set found 1
        }
        lappend result $line
    }
    if {!$found} {
        error "$cell: no .subckt line in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle [join $result "\n"]
    close $handle
}

# ext2spice writes the same capacitors in another order on each run, and
# ngspice's roundoff follows the element order, so the capacitor lines are
# put in one order (by their node pair, each pair's nodes sorted, then by
# value) and numbered again. A run then gives the same file and the same
# tables every time.
proc canonical_capacitors {path} {
    set capacitors {}
    set others {}
    set at -1
    set lines [split [read_text $path] "\n"]
    foreach line $lines {
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            if {$at < 0} {
                set at [llength $others]
            }
            lappend capacitors [list {*}[lsort [list $first $second]] $value]
            continue
        }
        if {[regexp {^[Cc]} $line]} {
            error "$path: cannot read the capacitor line '$line'"
        }
        lappend others $line
    }
    if {$at < 0} {
        return
    }

    set numbered {}
    set index 0
    foreach capacitor [lsort -dictionary $capacitors] {
        lappend numbered "C$index [join $capacitor { }]"
        incr index
    }
    set result [concat [lrange $others 0 [expr {$at - 1}]] $numbered [lrange $others $at end]]
    set handle [open $path w]
    puts -nonewline $handle [join $result "\n"]
    close $handle
}

# A value as ext2spice prints it (0.139f, 0, 158.046), in farads or ohms
proc spice_value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "value '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * $scale([string tolower $suffix])}]
}

# The net a node belongs to: extresist splits net Y into Y, Y.t0, Y.n1 and so on
proc node_net {node} {
    return [lindex [split $node .] 0]
}

# Counts of R and C elements and the capacitance on each net of a subcircuit
proc netlist_summary {path} {
    set resistors 0
    set capacitors 0
    set nets [dict create]
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^r} {
                incr resistors
            }
            {^c} {
                if {[llength $words] != 4} {
                    error "$path:$number: capacitor line is not 'name node node value'"
                }
                if {[catch {spice_value [lindex $words 3]} value]} {
                    error "$path:$number: $value"
                }
                incr capacitors
                foreach net [lsort -unique [list [node_net [lindex $words 1]] [node_net [lindex $words 2]]]] {
                    if {![dict exists $nets $net]} {
                        dict set nets $net 0.0
                    }
                    dict set nets $net [expr {[dict get $nets $net] + $value}]
                }
            }
        }
    }
    return [dict create resistors $resistors capacitors $capacitors nets $nets]
}

# Every signal port must carry capacitance: signoff judges a netlist with
# none as a plain one, against a looser bound than an extracted one.
proc signal_capacitance {path summary ports power_ports} {
    set nets [dict get $summary nets]
    set result {}
    set bare {}
    foreach port $ports {
        if {$port in $power_ports} {
            continue
        }
        set farads 0.0
        if {[dict exists $nets $port]} {
            set farads [dict get $nets $port]
        }
        if {!($farads > 0.0)} {
            lappend bare $port
        }
        lappend result $port $farads
    }
    if {[llength $bare] > 0} {
        error "$path: no capacitor on signal port [join $bare {, }]"
    }
    return $result
}
