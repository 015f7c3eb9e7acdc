# Tests of tools/kit_medians.tcl; run with tclsh
package require tcltest 2
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
source $root/tools/kit_medians.tcl
set cases $root/tests/cases/compare

proc rounded {result} {
    dict map {cell pair} $result {lmap value $pair {format %.2f $value}}
}

# median
test median-odd {middle of an odd count, in either order} -body {
    list [median {3 1 2}] [median {1 2 3}] [median {2 3 1}]
} -result {2 2 2}

test median-even {mean of the two middle values} -body {
    median {4 1 3 2}
} -result 2.5

test median-none {no values fail} -body {
    median {}
} -returnCodes error -result {median of no values}

# medians per cell
test medians-cells {signed and absolute per cell and for the library} -body {
    rounded [medians [read_reference $cases/reference.csv]]
} -result {lib__inv_1 {10.00 10.00} library {10.00 10.00} lib__buf_1 {2.50 22.50}}

test medians-negative-kit {an error is relative to the kit value's size} -body {
    set rows [list [dict create cell c own -1.5 kit -2.0] [dict create cell c own -2.5 kit -2.0]]
    rounded [medians $rows]
} -result {c {0.00 25.00} library {0.00 25.00}}

# reading
test read-garbled {a value that is not a number fails with its line} -body {
    read_reference $cases/garbled.csv
} -returnCodes error -match glob -result {*garbled.csv:3: own_ps 'fast' and kit_ps '200' must be numbers*}

test read-zero-kit {a kit value of zero fails} -body {
    read_reference $cases/zero_kit.csv
} -returnCodes error -match glob -result {*zero_kit.csv:2: *kit_ps not zero}

test read-no-column {a file without kit_ps fails} -body {
    read_reference $cases/no_kit_column.csv
} -returnCodes error -match glob -result {*no_kit_column.csv:1: no column kit_ps}

test read-no-rows {a header alone fails} -body {
    read_reference $cases/header_only.csv
} -returnCodes error -match glob -result {*header_only.csv: no rows}

test read-missing {a missing file fails} -body {
    read_reference $cases/absent.csv
} -returnCodes error -match glob -result {*absent.csv: no such file}

# one point
test point-found {a table point is found by cell, arc, table and index} -body {
    dict get [find_point [read_reference $cases/reference.csv] lib__inv_1 A-Y cell_rise {0 1}] own
} -result 190

test point-missing {a point that is not there fails} -body {
    find_point [read_reference $cases/reference.csv] lib__inv_1 A-Y cell_rise {1 1}
} -returnCodes error -result {no row lib__inv_1 A-Y cell_rise '1 1'}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
