# OpenSTA figures for the reference bench's nets, one design per deck

proc fail {message} {
    puts "bench.tcl: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc input_file {name} {
    set path [setting $name]
    if {![file isfile $path] || ![file readable $path]} {
        fail "$name: no readable file $path"
    }
    return $path
}

# capture, number, run_clean and load_design, which call fail
source [file join [file dirname [info script]] common.tcl]

proc one_pin {where name} {
    set pins [get_pins -quiet $name]
    if {[llength $pins] != 1} {
        fail "$where: no pin $name"
    }
    return [lindex $pins 0]
}

proc pin_net {pin} {
    set nets [get_nets -quiet -of_objects $pin]
    if {[llength $nets] != 1} {
        fail "pin [get_full_name $pin] is on no net"
    }
    return [lindex $nets 0]
}

# Case lines
proc read_cases {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set cases {}
    set keys {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 5} {
            fail "$path:$number: not a case of five fields: $line"
        }
        lassign $line index instance related output sides
        if {![string is integer -strict $index] || $index < 0} {
            fail "$path:$number: case index '$index' is not a whole number"
        }
        if {[llength $sides] % 2 != 0} {
            fail "$path:$number: side pins and levels do not pair up: $sides"
        }
        foreach {side level} $sides {
            if {$level ni {0 1}} {
                fail "$path:$number: level '$level' of $side is not 0 or 1"
            }
            if {$side eq $related || $side eq $output} {
                fail "$path:$number: $side is given a level but is the arc's own pin"
            }
        }
        set key [list $index $instance $related]
        if {$key in $keys} {
            fail "$path:$number: case $key is repeated"
        }
        lappend keys $key
        lappend cases [list $index $instance $related $output $sides]
    }
    if {$cases eq {}} {
        fail "$path: no cases"
    }
    return $cases
}

# Side levels on the instance's own input ports
proc side_ports {where instance sides} {
    set ports {}
    foreach {side level} $sides {
        set pin [one_pin $where $instance/$side]
        set port [get_ports -quiet ${instance}_$side]
        if {[llength $port] != 1} {
            fail "$where: no port ${instance}_$side for $instance/$side"
        }
        if {[get_full_name [pin_net $pin]] ne "${instance}_$side"} {
            fail "$where: $instance/$side is not on port ${instance}_$side"
        }
        lappend ports $level $port
    }
    return $ports
}

# The edges' function senses are only brought up to date by a delay update,
# and until then a pin held by the previous case still reads as constant.
proc check_levels {where instance related sides} {
    run_clean sta::find_delays
    foreach {side level} $sides {
        set value [sta::pin_sim_logic_value [one_pin $where $instance/$side]]
        if {$value ne $level} {
            fail "$where: $instance/$side is at $value, not $level"
        }
    }
    set value [sta::pin_sim_logic_value [one_pin $where $instance/$related]]
    if {$value in {0 1}} {
        fail "$where: $instance/$related is held at $value"
    }
}

# Of the arcs from the related pin, case analysis marks the ones whose sense
# disagrees with the function as disabled by constant. One must remain. A
# flip-flop's clock to output arc has no function sense, and is taken as it is.
proc sensitised_edge {where from to} {
    set chosen {}
    set seen {}
    foreach edge [get_timing_edges -from $from -to $to] {
        set sense [get_property $edge sense]
        set function_sense [$edge sim_timing_sense]
        set role [$edge role]
        lappend seen "$sense (function $function_sense, $role, disabled [$edge is_disabled_constant])"
        if {[$edge is_disabled_constant]} {
            continue
        }
        if {$role eq "Reg Clk to Q"
            || ($sense eq $function_sense && $sense in {positive_unate negative_unate})} {
            lappend chosen $edge
        }
    }
    if {[llength $chosen] != 1} {
        fail "$where: [llength $chosen] arcs [get_full_name $from] -> [get_full_name $to]\
              fit the side levels, not one (arcs: [join $seen {; }])"
    }
    return [lindex $chosen 0]
}

# The delay calculator ignores case analysis, so the driver pin's slew and the
# net's figures are the worst over every arc into the pin. Every other arc into
# the output is disabled for the case, which leaves the chosen arc alone.
proc other_edges {instance chosen to} {
    set others {}
    foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
        if {$edge ne $chosen && [get_full_name [get_property $edge to_pin]] eq [get_full_name $to]} {
            lappend others $edge
        }
    }
    return $others
}

# Delay and driver slew of one arc, from report_dcalc. The input edge is the
# one that the arc's own timing arc into this output edge starts from.
proc dcalc_figures {where instance related output chosen edge} {
    set symbols {rise ^ fall v}
    set output_symbol [dict get $symbols $edge]
    set sense [get_property $chosen sense]
    set input_symbols {}
    foreach arc [$chosen timing_arcs] {
        if {[$arc to_edge] eq $output_symbol} {
            lappend input_symbols [$arc from_edge]
        }
    }
    if {[llength $input_symbols] != 1} {
        fail "$where: [llength $input_symbols] input edges launch the $edge edge, not one"
    }
    set input_symbol [lindex $input_symbols 0]

    set report [capture [list report_dcalc -from $instance/$related -to $instance/$output -max -digits 7]]
    set sections {}
    foreach block [lrange [split [string map [list "\nLibrary: " \x1f] "\n$report"] \x1f] 1 end] {
        if {[regexp -line {^Arc sense: (\S+)$} $block -> block_sense] && $block_sense eq $sense} {
            lappend sections $block
        }
    }
    if {[llength $sections] != 1} {
        fail "$where: report_dcalc has [llength $sections] $sense arc sets, not one"
    }

    set section [lindex $sections 0]
    set start [string first "$related $input_symbol -> $output $output_symbol\n" $section]
    if {$start < 0} {
        fail "$where: report_dcalc has no $related $input_symbol -> $output $output_symbol arc"
    }
    set section [string range $section $start end]
    set finish [string first "\n......" $section]
    if {$finish > 0} {
        set section [string range $section 0 $finish]
    }

    set value {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\nDelay = ($value)" $section -> delay]} {
        fail "$where: report_dcalc gives no $edge delay"
    }
    if {![regexp "\nDriver waveform slew = ($value)" $section -> slew]} {
        fail "$where: report_dcalc gives no $edge driver waveform slew"
    }
    return [list [number $delay "$where report_dcalc $edge delay"] \
                 [number $slew "$where report_dcalc $edge slew"]]
}

# Graph figures of one case, in ns, as a list of figure, load pin and value
proc case_figures {where instance related output} {
    set from [one_pin $where $instance/$related]
    set to [one_pin $where $instance/$output]
    # a three-state output reads as tristate
    if {[get_property $from direction] ne "input" || [get_property $to direction] ni {output tristate}} {
        fail "$where: $instance/$related -> $instance/$output is not an input to an output"
    }

    set loads {}
    foreach pin [get_pins -quiet -of_objects [pin_net $to]] {
        if {[get_property $pin direction] eq "input"} {
            lappend loads [get_full_name $pin]
        }
    }
    if {$loads eq {}} {
        fail "$where: the net of $instance/$output has no load pins"
    }
    set loads [lsort -dictionary $loads]

    set chosen [sensitised_edge $where $from $to]
    set others [other_edges $instance $chosen $to]
    if {$others ne {}} {
        run_clean [list set_disable_timing $others]
    }
    if {[$chosen is_disabled_constraint]} {
        fail "$where: the chosen arc is disabled"
    }

    set figures {}
    foreach edge {rise fall} {
        set delay [number [get_property $chosen delay_max_$edge] "$where $edge driver delay"]
        set slew [number [get_property $to slew_max_$edge] "$where $edge driver slew"]

        # A guard that the graph's values came from this arc alone
        lassign [dcalc_figures $where $instance $related $output $chosen $edge] report_delay report_slew
        if {abs($report_delay - $delay) > 1e-6 || abs($report_slew - $slew) > 1e-6} {
            fail "$where: $edge delay $delay and slew $slew differ from report_dcalc's\
                  $report_delay and $report_slew for the [get_property $chosen sense] arc"
        }
        lappend figures $edge driver_delay - $delay $edge driver_slew - $slew

        foreach load $loads {
            set wires [get_timing_edges -from $to -to [one_pin $where $load]]
            if {[llength $wires] != 1} {
                fail "$where: no single wire arc [get_full_name $to] -> $load"
            }
            set wire [number [get_property [lindex $wires 0] delay_max_$edge] "$where $edge wire delay to $load"]
            set far [number [get_property [one_pin $where $load] slew_max_$edge] "$where $edge slew at $load"]
            lappend figures $edge wire_delay $load $wire $edge far_end_slew $load $far
        }
    }

    if {$others ne {}} {
        run_clean [list unset_disable_timing $others]
    }
    return $figures
}

proc main {} {
    # Inputs
    set liberty [input_file LIBERTY]
    set netlist [input_file NETLIST]
    set top [setting TOP]
    set spef [input_file SPEF]
    set sdc [input_file SDC]
    set cases [read_cases [input_file CASES]]

    load_design $liberty $netlist $top $spef $sdc

    # Cases, printed only once every case has passed
    set lines {}
    foreach case $cases {
        lassign $case index instance related output sides
        set where "case $index ($instance $related -> $output)"
        if {[llength [get_cells -quiet $instance]] != 1} {
            fail "$where: no instance $instance in $top"
        }

        set ports [side_ports $where $instance $sides]
        foreach {level port} $ports {
            run_clean [list set_case_analysis $level $port]
        }
        check_levels $where $instance $related $sides

        foreach {edge figure load value} [case_figures $where $instance $related $output] {
            lappend lines [format "sta %s %s %s %s %s %s %.4f" \
                               $index $instance $related $edge $figure $load [expr {1000.0 * $value}]]
        }

        foreach {level port} $ports {
            run_clean [list unset_case_analysis $port]
        }
    }
    puts [join $lines \n]
}

# An OpenSTA command that throws still fails with this script's prefix
if {[catch main message]} {
    fail $message
}
