# Tests of sta/bench.tcl on the two-net example; run with tclsh, needs sta on PATH
package require tcltest 2
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases $root/tests/cases/sta
set scratch [::tcltest::makeDirectory bench_sta]

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc edited {path from to} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "$path has no '$from'"
    }
    return [string map [list $from $to] $text]
}

# Exit status and output of one run, with the example's files unless replaced
proc bench {args} {
    set inputs [dict create \
        LIBERTY $::root/lib/tt/arrivalcalc_tt.lib \
        NETLIST $::cases/example.v \
        TOP sta_example \
        SPEF $::cases/example.spef \
        SDC $::cases/example.sdc \
        CASES $::cases/example.cases]
    set inputs [dict merge $inputs $args]
    dict for {name value} $inputs {
        set ::env($name) $value
    }
    set status [catch {exec sta -no_init -no_splash -exit $::root/sta/bench.tcl 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    dict for {name value} $inputs {
        unset ::env($name)
    }
    return [list $status $output]
}

# Figures of the example, as a dict of case, edge, figure and pin to ps
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^sta (\d+) (\S+) (\S+) (rise|fall) (driver_delay|driver_slew|wire_delay|far_end_slew) (\S+) (-?\d+\.\d{4})$} \
                  $line -> index instance related edge figure pin value]} {
            error "not a figure line: '$line'"
        }
        dict set result $index $edge $figure $pin $value
    }
    return $result
}

lassign [bench] status output

# the example
test example-runs {every case, both edges, two figures per driver and two per load} -body {
    list $status [llength [split $output \n]]
} -result [list 0 [expr {2 * 3 * (2 + 2 * 3) + 2 * 4 * (2 + 2 * 2)}]]

test example-lines {every line is a figure in ps} -body {
    dict size [figures $output]
} -result 7

test example-sensible {driver delays of tens to hundreds of ps, wire delay growing with distance, slew only growing along the wire} -body {
    set problems {}
    dict for {index edges} [figures $output] {
        dict for {edge values} $edges {
            set delay [dict get $values driver_delay -]
            set slew [dict get $values driver_slew -]
            if {$delay < 10 || $delay > 1000} {
                lappend problems "$index $edge driver delay $delay"
            }
            set previous 0
            dict for {pin wire} [dict get $values wire_delay] {
                if {$wire <= $previous} {
                    lappend problems "$index $edge wire delay to $pin $wire"
                }
                set previous $wire
                if {[dict get $values far_end_slew $pin] < $slew} {
                    lappend problems "$index $edge far-end slew at $pin"
                }
            }
        }
    }
    set problems
} -result {}

test example-mux-select {the two data orders of S time different arcs} -body {
    set all [figures $output]
    expr {[dict get $all 5 rise driver_delay -] != [dict get $all 6 rise driver_delay -]}
} -result 1

test case-alone {a case run alone gives the lines it gives among the others} -body {
    lassign [bench CASES [write select_negative.cases "6 d1 S X {A0 1 A1 0}\n"]] alone_status alone
    set among [lsearch -all -inline [split $output \n] {sta 6 *}]
    list $alone_status [expr {[split $alone \n] eq $among}]
} -result {0 1}

# failures
test missing-cases {a CASES file that is not there fails} -body {
    bench CASES $scratch/none.cases
} -match glob -result "1 {bench.tcl: CASES: no readable file *none.cases*}"

test missing-setting {an unset input fails} -body {
    bench TOP {}
} -result {1 {bench.tcl: TOP is not set}}

test spef-unknown-pin {a SPEF that OpenSTA warns about fails} -body {
    set spef [write unknown_pin.spef [edited $cases/example.spef "*I r1_1:A I\n" "*I r1_1:A I\n*I r1_9:A I\n"]]
    bench SPEF $spef
} -match glob -result {1 {*bench.tcl: read_spef *Warning*r1_9*}}

test unknown-instance {a case naming an instance the design does not have fails} -body {
    bench CASES [write unknown_instance.cases "0 d0 A Y {B 1 C 1}\n1 d7 A Y {B 1 C 1}\n"]
} -result {1 {bench.tcl: case 1 (d7 A -> Y): no instance d7 in sta_example}}

test select-without-levels {S with no data levels cannot pick between its two arcs} -body {
    bench CASES [write select_alone.cases "5 d1 S X {}\n"]
} -match glob -result {1 {bench.tcl: case 5 (d1 S -> X): 0 arcs d1/S -> d1/X fit the side levels, not one*}}

test side-level-blocks {a side level that holds the output constant fails} -body {
    bench CASES [write blocked.cases "0 d0 A Y {B 0 C 1}\n"]
} -match glob -result {1 {bench.tcl: case 0 (d0 A -> Y): 0 arcs*}}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
