# OpenSTA's arc and wire delays over a whole routed design, to set beside ArrivalCalc's CSV

proc fail {message} {
    puts "design.tcl: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc readable {name path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$name: no readable file $path"
    }
    return $path
}

# capture, number, run_clean and load_design, which call fail
source [file join [file dirname [info script]] common.tcl]

# SDC holds one file or several joined by ':', read in that order
proc sdc_files {} {
    set files {}
    foreach path [split [setting SDC] :] {
        if {$path eq ""} {
            fail "SDC has an empty entry: $::env(SDC)"
        }
        lappend files [readable SDC $path]
    }
    return $files
}

# Timing checks carry no delay, so they are left out. Any other role is
# written as it stands and shows up in the comparison if we have no such arc.
set check_roles {setup hold recovery removal width period skew nochange}

# A tie output has the constant 0 or 1 as its Liberty function
proc tie_driver {pin} {
    if {![$pin is_leaf] || ![$pin is_driver]} {
        return 0
    }
    set port [$pin liberty_port]
    return [expr {$port ne "NULL" && $port ne "" && [$port function] in {0 1}}]
}

proc pin_cell {pin} {
    if {[$pin is_top_level_port]} {
        return ""
    }
    return [get_property [$pin instance] ref_name]
}

# Tie outputs driving the net of a load pin, found through its wire arcs
proc tie_drivers {pin} {
    set ties {}
    foreach edge [get_timing_edges -to $pin] {
        if {[$edge role] eq "wire" && [tie_driver [$edge from_pin]]} {
            lappend ties [get_full_name [$edge from_pin]]
        }
    }
    return [join [lsort $ties] " "]
}

# get_property gives six decimals of ns, so a third decimal of ps is all there is
proc picoseconds {value what} {
    return [format %.3f [expr {1000.0 * [number $value $what]}]]
}

proc csv_line {fields} {
    foreach field $fields {
        if {[regexp {[,"\n]} $field]} {
            fail "field '$field' cannot be written to the CSV unquoted"
        }
    }
    return [join $fields ,]
}

# Driver and wire figures of every leaf instance and input port. The tie
# column names the tie outputs on an arc's input net, or on a wire's own net,
# and level is OpenSTA's logic value at an arc's input (0, 1 or X).
proc design_rows {} {
    set rows {}
    set drivers {}
    foreach cell [get_cells -hierarchical *] {
        if {[get_property $cell is_hierarchical]} {
            continue
        }
        set cell_name [get_property $cell ref_name]

        foreach edge [concat {*}[get_timing_edges -of_objects $cell]] {
            set role [$edge role]
            if {$role in $::check_roles} {
                continue
            }
            set from [$edge from_pin]
            set to [$edge to_pin]
            set driver [get_full_name $to]
            set where "[get_full_name $from] -> $driver ($role)"
            foreach output {rise fall} {
                lappend rows [csv_line [list arc $driver $cell_name [$from port_name] \
                    [get_property $edge sense] $role $output "" \
                    [picoseconds [get_property $edge delay_max_$output] "$where $output delay"] \
                    [picoseconds [get_property $to slew_max_$output] "$where $output slew at $driver"] \
                    [tie_drivers $from] [sta::pin_sim_logic_value $from]]]
            }
        }

        foreach pin [get_pins -quiet -of_objects $cell] {
            if {[$pin is_driver]} {
                lappend drivers $pin
            }
        }
    }

    foreach port [get_ports -quiet *] {
        set pin [sta::get_port_pin $port]
        if {[$pin is_driver]} {
            lappend drivers $pin
        }
    }

    foreach pin $drivers {
        set driver [get_full_name $pin]
        set cell_name [pin_cell $pin]
        foreach edge [get_timing_edges -from $pin] {
            if {[$edge role] ne "wire"} {
                continue
            }
            set load [$edge to_pin]
            set load_name [get_full_name $load]
            set tie [expr {[tie_driver $pin] ? $driver : ""}]
            foreach output {rise fall} {
                lappend rows [csv_line [list wire $driver $cell_name "" "" wire $output $load_name \
                    [picoseconds [get_property $edge delay_max_$output] "$driver -> $load_name $output delay"] \
                    [picoseconds [get_property $load slew_max_$output] "$output slew at $load_name"] $tie ""]]
            }
        }
    }
    return $rows
}

proc main {} {
    # Inputs
    set liberty [readable LIBERTY [setting LIBERTY]]
    set netlist [readable NETLIST [setting NETLIST]]
    set top [setting TOP]
    set spef [readable SPEF [setting SPEF]]
    set sdcs [sdc_files]
    set csv [setting CSV]

    load_design $liberty $netlist $top $spef [lindex $sdcs 0]
    foreach sdc [lrange $sdcs 1 end] {
        run_clean [list read_sdc $sdc]
    }
    run_clean sta::find_delays

    set rows [design_rows]
    set header [csv_line {kind driver driver_cell from_pin sense role edge load delay_ps slew_ps tie level}]
    set handle [open $csv w]
    puts $handle [join [linsert $rows 0 $header] \n]
    close $handle
    puts "OpenSTA [sta::version] dmp_ceff_elmore: [llength $rows] rows in $csv"
}

# An OpenSTA command that throws still fails with this script's prefix
if {[catch main message]} {
    fail $message
}
