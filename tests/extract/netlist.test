# Tests of magic/netlist.tcl; run from the project root with tclsh
package require tcltest 2
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
source $root/magic/netlist.tcl
set cases $root/tests/cases/extract
set nand2_ports {A B VGND VNB VPB VPWR Y}
set inv_ports {A VGND VNB VPB VPWR Y}
set power {VGND VNB VPB VPWR}

proc port_capacitance {path ports power_ports} {
    signal_capacitance $path [netlist_summary $path] $ports $power_ports
}

proc rounded {pairs} {
    set result {}
    foreach {name farads} $pairs {
        lappend result $name [format %.3f [expr {$farads * 1e15}]]
    }
    return $result
}

# values
test value-suffixes {femto, pico and bare values} -body {
    lmap text {0.139f 2p 158.046 0} {format %.6g [spice_value $text]}
} -result {1.39e-16 2e-12 158.046 0}

test value-garbled {a value that is not a number fails} -body {
    spice_value 1.2x
} -returnCodes error -result {value '1.2x' is not a number}

# signal ports
test ports-every-port {capacitance summed per signal port, power ports left out} -body {
    rounded [port_capacitance $cases/capacitors_on_every_port.spice $nand2_ports $power]
} -result {A 0.200 B 0.050 Y 0.160}

test ports-split-nets {extresist's split nodes count for their net} -body {
    rounded [port_capacitance $cases/split_nets.spice $inv_ports $power]
} -result {A 11.500 Y 2.250}

test ports-none {a netlist without capacitors fails} -body {
    port_capacitance $cases/no_capacitors.spice $nand2_ports $power
} -returnCodes error -match glob -result {*no_capacitors.spice: no capacitor on signal port A, B, Y}

test ports-one-zero {one port with only a zero capacitor fails, naming that port alone} -body {
    port_capacitance $cases/one_port_zero.spice $nand2_ports $power
} -returnCodes error -match glob -result {*one_port_zero.spice: no capacitor on signal port B}

test ports-garbled {a capacitor value that is not a number fails with its line} -body {
    port_capacitance $cases/garbled_capacitor.spice $inv_ports $power
} -returnCodes error -match glob -result {*garbled_capacitor.spice:6: value 'fast' is not a number}

test ports-missing-file {a missing netlist fails} -body {
    port_capacitance $cases/absent.spice $inv_ports $power
} -returnCodes error -match glob -result {*absent.spice: no such netlist}

# counts
test summary-counts {resistors and capacitors are counted} -body {
    set summary [netlist_summary $cases/split_nets.spice]
    list [dict get $summary resistors] [dict get $summary capacitors]
} -result {5 4}

# kit ports
test kit-ports-unknown {a cell the kit netlist lacks fails} -body {
    kit_ports $cases/capacitors_on_every_port.spice sky130_fd_sc_hd__nocell_1
} -returnCodes error -match glob -result {sky130_fd_sc_hd__nocell_1: no .subckt in *}

test reorder-ports {the header is rewritten in the given order} -setup {
    set copy [file join [::tcltest::temporaryDirectory] reorder.spice]
    file copy -force $cases/capacitors_on_every_port.spice $copy
} -body {
    reorder_ports $copy sky130_fd_sc_hd__nand2_1 {Y A B VPWR VGND VNB VPB}
    lindex [split [read_text $copy] "\n"] 1
} -cleanup {
    file delete $copy
} -result {.subckt sky130_fd_sc_hd__nand2_1 Y A B VPWR VGND VNB VPB}

test reorder-ports-differ {ports that differ from the kit's fail} -body {
    reorder_ports $cases/capacitors_on_every_port.spice sky130_fd_sc_hd__nand2_1 {A B C VGND VNB VPB VPWR Y}
} -returnCodes error -match glob -result {sky130_fd_sc_hd__nand2_1: extracted ports * differ from the kit's *}

# capacitor order
proc write_lines {path lines} {
    set handle [open $path w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
}

test capacitors-one-order {the same capacitors in two orders give one file} -setup {
    set first [file join [::tcltest::temporaryDirectory] first.spice]
    set second [file join [::tcltest::temporaryDirectory] second.spice]
    set head {{.subckt cell A Y VGND} {X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}}
    write_lines $first [concat $head {{C0 Y A 0.5f} {C1 VGND Y 0.3f} {C2 A VGND 0.1f} .ends}]
    write_lines $second [concat $head {{C0 A VGND 0.1f} {C1 A Y 0.5f} {C2 Y VGND 0.3f} .ends}]
} -body {
    canonical_capacitors $first
    canonical_capacitors $second
    list [expr {[read_text $first] eq [read_text $second]}] [lrange [split [read_text $first] "\n"] 2 5]
} -cleanup {
    file delete $first $second
} -result {1 {{C0 A VGND 0.1f} {C1 A Y 0.5f} {C2 VGND Y 0.3f} .ends}}

test capacitors-garbled {a capacitor line that cannot be read fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] garbled.spice]
    write_lines $path {{.subckt cell A Y} {C0 Y A} .ends}
} -body {
    canonical_capacitors $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*cannot read the capacitor line 'C0 Y A'}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
