# OpenSTA figures for the lesson's 1 mm wire (net w), to compare with ArrivalCalc

proc fail {message} {
    puts "lesson.tcl: $message"
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# capture, number, run_clean and load_design, which call fail
source [file join [file dirname [info script]] common.tcl]

proc pin_slew {pin edge} {
    set pins [get_pins -quiet $pin]
    if {[llength $pins] != 1} {
        fail "no pin $pin"
    }
    return [number [get_property $pins slew_max_$edge] "$edge slew at $pin"]
}

# Both buffers and the wire are positive unate, so an edge's delay at the
# arc's output comes from the same edge at its input.
proc arc_delay {from to edge} {
    if {[catch {get_timing_edges -from [get_pins $from] -to [get_pins $to]} edges]
        || [llength $edges] != 1} {
        fail "no single timing arc $from -> $to"
    }
    set sense [get_property $edges sense]
    if {$sense ne "positive_unate"} {
        fail "arc $from -> $to is $sense, not positive unate"
    }
    return [number [get_property $edges delay_max_$edge] "$edge delay $from -> $to"]
}

# Inputs
set pdk_root [setting PDK_ROOT /opt/pdk]
set liberty [setting LIBERTY $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
set netlist [setting NETLIST tests/cases/lesson/lwire.v]
set spef [setting SPEF tests/cases/lesson/lwire-1000.spef]
set sdc [setting SDC tests/cases/lesson/lwire.sdc]

load_design $liberty $netlist lwire $spef $sdc

# Arc and pin figures
set figures {}
foreach edge {rise fall} {
    dict set figures $edge input_slew [pin_slew drv/A $edge]
    dict set figures $edge driver_delay [arc_delay drv/A drv/X $edge]
    dict set figures $edge driver_slew [pin_slew drv/X $edge]
    dict set figures $edge wire_delay [arc_delay drv/X rcv/A $edge]
    dict set figures $edge far_end_slew [pin_slew rcv/A $edge]
    dict set figures $edge receiver_delay [arc_delay rcv/A rcv/X $edge]
}

# Effective capacitance and pi model
set report [capture {report_dcalc -from drv/A -to drv/X -max -digits 7}]
set value {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
foreach {edge symbol} {rise ^ fall v} {
    set start [string first "A $symbol -> X $symbol\n" $report]
    if {$start < 0} {
        fail "report_dcalc has no A $symbol -> X $symbol arc"
    }
    set section [string range $report $start end]
    set finish [string first "\n......" $section]
    if {$finish > 0} {
        set section [string range $section 0 $finish]
    }

    set pattern "Pi model C2=($value) Rpi=($value) C1=($value), Ceff=($value)"
    if {![regexp $pattern $section -> c2 r c1 ceff]} {
        fail "report_dcalc gives no pi model or Ceff for drv $edge"
    }
    if {![regexp "\nDelay = ($value)" $section -> delay]} {
        fail "report_dcalc gives no delay for drv $edge"
    }

    # A guard that the section parsed is the arc timed above
    set expected [dict get $figures $edge driver_delay]
    if {abs([number $delay "report_dcalc $edge delay"] - $expected) > 1e-5} {
        fail "report_dcalc $edge delay $delay differs from the arc's $expected"
    }

    dict set figures $edge ceff [number $ceff "$edge Ceff"]
    dict set figures $edge pi_c2 [number $c2 "$edge pi C2"]
    dict set figures $edge pi_r [number $r "$edge pi R"]
    dict set figures $edge pi_c1 [number $c1 "$edge pi C1"]
}

# Figures in ps, fF and ohm
proc figure {name edge quantity unit} {
    set value [dict get $::figures $edge $quantity]
    puts [format "sta_%s_%s = %.4f" $name $unit [expr {1000.0 * $value}]]
}

puts "OpenSTA [sta::version] dmp_ceff_elmore"
foreach edge {rise fall} {
    foreach {quantity unit} {input_slew ps driver_delay ps driver_slew ps wire_delay ps far_end_slew ps receiver_delay ps ceff fF} {
        figure ${edge}_$quantity $edge $quantity $unit
    }
}

# The pi model differs slightly between edges because rcv/A has different
# rise and fall pin capacitances. The plain names carry the lesson's rising edge.
foreach {prefix edge} {pi rise fall_pi fall} {
    figure ${prefix}_c2 $edge pi_c2 fF
    figure ${prefix}_r $edge pi_r ohm
    figure ${prefix}_c1 $edge pi_c1 fF
}
