# Extract sky130_fd_sc_hd cells with R and C for the bench.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/extract.tcl
# The cells come from the environment variable EXTRACT_CELLS (short names, space separated).

set pdk_root $::env(PDK_ROOT)
set mag_dir $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/mag
set kit_spice $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set out_dir [file normalize build/extract]
set work_dir $out_dir/work
file mkdir $out_dir $work_dir

# extresist writes .sim and .nodes files into the current folder
cd $work_dir

proc kit_ports {kit_spice cell} {
    set handle [open $kit_spice r]
    set ports {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            set ports [regexp -all -inline {\S+} $rest]
            break
        }
    }
    close $handle
    if {$ports eq {}} {
        error "$cell: no .subckt in $kit_spice"
    }
    return $ports
}

# Magic writes ports in the label order of the .mag view, which need not
# be the kit's, so the header is rewritten by name in the kit's order.
proc reorder_ports {path cell ports} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set found 0
    set result {}
    foreach line $lines {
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

proc count_resistors {path} {
    set handle [open $path r]
    set count 0
    while {[gets $handle line] >= 0} {
        if {[string match -nocase {R*} $line]} {
            incr count
        }
    }
    close $handle
    return $count
}

proc extract_cell {cell mag_dir work_dir out_dir with_resistance} {
    load $mag_dir/$cell.mag
    select top cell
    extract path $work_dir
    extract all
    if {$with_resistance} {
        ext2sim labels on
        ext2sim -p $work_dir
        extresist tolerance 10
        extresist all
    }
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist [expr {$with_resistance ? "on" : "off"}]
    ext2spice -p $work_dir -o $out_dir/$cell.spice
}

set report [open $out_dir/extract.txt w]
puts $report "# cell mode resistors capacitors note"
set failures 0

foreach short $::env(EXTRACT_CELLS) {
    set cell sky130_fd_sc_hd__$short
    set path $out_dir/$cell.spice
    file delete -force $path
    set mode rc
    set note "extresist"

    # RC first, C only when that fails
    if {[catch {extract_cell $cell $mag_dir $work_dir $out_dir 1} message]
            || ![file exists $path] || [count_resistors $path] == 0} {
        set mode c
        set note "RC extraction failed: [string map {"\n" " "} $message]"
        file delete -force $path
        if {[catch {extract_cell $cell $mag_dir $work_dir $out_dir 0} message]
                || ![file exists $path]} {
            puts $report "$short failed - - extraction failed: [string map {"\n" " "} $message]"
            incr failures
            continue
        }
    }

    if {[catch {reorder_ports $path $cell [kit_ports $kit_spice $cell]} message]} {
        puts $report "$short failed - - $message"
        file delete -force $path
        incr failures
        continue
    }

    # counts for the report
    set handle [open $path r]
    set capacitors 0
    while {[gets $handle line] >= 0} {
        if {[string match -nocase {C*} $line]} {
            incr capacitors
        }
    }
    close $handle
    puts $report "$short $mode [count_resistors $path] $capacitors $note"
}

close $report
if {$failures > 0} {
    puts stderr "extract: $failures cell(s) failed, see $out_dir/extract.txt"
    exit 1
}
quit -noprompt
