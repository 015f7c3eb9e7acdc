# Extract sky130_fd_sc_hd cells from the kit's layout for the bench.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/extract.tcl
# Environment: EXTRACT_CELLS (short names, space separated), EXTRACT_MODE (c, the
# default, or rc for comparison runs), EXTRACT_DIR (default build/extract).

source [file join [file dirname [info script]] netlist.tcl]

# Capacitance only by default. The device models already hold the source and
# drain access resistance (rsh times the default nrd and nrs), so extresist
# would count it a second time. rc keeps Magic's resistors for comparisons.
proc extract_cell {cell mag_dir work_dir out_dir mode} {
    load $mag_dir/$cell.mag
    select top cell
    extract path $work_dir
    extract all
    if {$mode eq "rc"} {
        ext2sim labels on
        ext2sim -p $work_dir
        extresist tolerance 10
        extresist all
    }
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist [expr {$mode eq "rc" ? "on" : "off"}]
    ext2spice -p $work_dir -o $out_dir/$cell.spice
}

proc femtofarads {farads} {
    return [format %.3f [expr {$farads * 1e15}]]
}

proc one_line {text} {
    return [string map {"\n" " "} $text]
}

set pdk_root $::env(PDK_ROOT)
set mag_dir $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/mag
set kit_spice $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set power_ports {VGND VNB VPB VPWR}

set mode c
if {[info exists ::env(EXTRACT_MODE)] && $::env(EXTRACT_MODE) ne ""} {
    set mode $::env(EXTRACT_MODE)
}
set out_dir build/extract
if {[info exists ::env(EXTRACT_DIR)] && $::env(EXTRACT_DIR) ne ""} {
    set out_dir $::env(EXTRACT_DIR)
}
set out_dir [file normalize $out_dir]
set work_dir $out_dir/work
file mkdir $out_dir $work_dir

set report [open $out_dir/extract.txt w]
puts $report "# cell mode resistors capacitors signal-port capacitance (fF)"
set failures 0

if {$mode ni {c rc}} {
    puts $report "# extraction mode '$mode' is neither c nor rc"
    incr failures
    set cells {}
} elseif {![info exists ::env(EXTRACT_CELLS)] || [llength $::env(EXTRACT_CELLS)] == 0} {
    puts $report "# no cell named in EXTRACT_CELLS"
    incr failures
    set cells {}
} else {
    set cells $::env(EXTRACT_CELLS)
}

# extresist writes .sim and .nodes files into the current folder
cd $work_dir

foreach short $cells {
    set cell sky130_fd_sc_hd__$short
    set path $out_dir/$cell.spice
    file delete -force $path

    # Magic's load makes a new empty cell for a missing view, so check first
    set status [catch {
        if {![file isfile $mag_dir/$cell.mag]} {
            error "the kit has no layout $mag_dir/$cell.mag"
        }
        extract_cell $cell $mag_dir $work_dir $out_dir $mode
        if {![file isfile $path]} {
            error "ext2spice wrote no netlist"
        }
        set ports [kit_ports $kit_spice $cell]
        reorder_ports $path $cell $ports
        canonical_capacitors $path
        set summary [netlist_summary $path]
        if {$mode eq "rc" && [dict get $summary resistors] == 0} {
            error "RC extraction gave no resistor"
        }
        set capacitance [signal_capacitance $path $summary $ports $power_ports]
    } message]

    if {$status != 0} {
        puts $report "$short failed: [one_line $message]"
        puts stderr "extract: $short failed: [one_line $message]"
        file delete -force $path
        incr failures
        continue
    }

    set columns {}
    foreach {port farads} $capacitance {
        lappend columns $port=[femtofarads $farads]
    }
    puts $report "$short $mode [dict get $summary resistors] [dict get $summary capacitors] [join $columns { }]"
}

close $report
if {$failures > 0} {
    puts stderr "extract: $failures failure(s), see $out_dir/extract.txt"
    exit 1
}
quit -noprompt
