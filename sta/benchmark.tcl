# OpenSTA's dmp_ceff_elmore over a whole design, for tools/benchmark-sta

proc fail {message} {
    puts "benchmark.tcl: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

set liberty [setting LIBERTY]
set netlist [setting NETLIST]
set top [setting TOP]
set spef [setting SPEF]
set constraints [setting SDC]
foreach path [concat [list $liberty $netlist $spef] $constraints] {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no readable file $path"
    }
}

read_liberty $liberty
read_verilog $netlist
link_design $top

# nets at every level of the hierarchy, counted in a run of its own that is
# not timed
if {[info exists ::env(COUNT_NETS)] && $::env(COUNT_NETS) ne ""} {
    puts "benchmark.tcl: nets [llength [get_nets -hierarchical *]]"
    exit 0
}

set_delay_calculator dmp_ceff_elmore
read_spef $spef
foreach file $constraints {
    read_sdc $file
}

# find_delays runs the delay calculator over every arc of the graph and
# stops there. report_checks would compute the same delays first and then
# search and report paths, which arrivalcalc does not do, and the bench
# designs have no clock to report against.
sta::find_delays
puts "benchmark.tcl: delays found for $top"
