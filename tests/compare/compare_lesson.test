# Tests of tools/compare_lesson.tcl; run with tclsh
package require tcltest 2
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
source $root/tools/compare_lesson.tcl
set cases $root/tests/cases/compare
set scratch [::tcltest::makeDirectory compare_lesson]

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
    return [string map [list $from $to] $text]
}

# the table
test compare-rows {ten figures per edge after the header} -body {
    llength [compare [read_ours $cases/lesson_ours.csv] [read_sta $cases/lesson_sta.txt]]
} -result 21

test compare-difference {ours less theirs, with its share of theirs} -body {
    set lines [compare [read_ours $cases/lesson_ours.csv] [read_sta $cases/lesson_sta.txt]]
    list [lindex $lines 5] [lindex $lines 18]
} -result [list [format "%-21s %-5s %12.3f %12.3f %+11.3f %+7.1f%%" "Ceff (fF)" rise 155 158 -3 -1.9] \
              [format "%-21s %-5s %12.3f %12.3f %+11.3f %+7.1f%%" "wire delay (ps)" fall 120 100 20 20.0]]

# failures
test sta-missing-figure {a figure OpenSTA did not print fails} -body {
    set path [write no_ceff.txt [edited $cases/lesson_sta.txt "sta_fall_ceff_fF = 137.0000\n" ""]]
    compare [read_ours $cases/lesson_ours.csv] [read_sta $path]
} -returnCodes error -result {OpenSTA output: no sta_fall_ceff_fF}

test sta-garbled {a word for a number fails} -body {
    set path [write garbled.txt [edited $cases/lesson_sta.txt "= 600.0000" "= six"]]
    read_sta $path
} -returnCodes error -match glob -result {*garbled.txt:3: 'six' is not a number}

test sta-nan {nan is not a number} -body {
    set path [write nan.txt [edited $cases/lesson_sta.txt "= 600.0000" "= nan"]]
    read_sta $path
} -returnCodes error -match glob -result {*'nan' is not a number}

test ours-short-row {a row with a field missing fails} -body {
    set path [write short.csv [edited $cases/lesson_ours.csv ",920,141" ",920"]]
    read_ours $path
} -returnCodes error -match glob -result {*short.csv:3: 14 fields, the header has 15}

test ours-failed-arc {a failed arc is not compared} -body {
    set path [write failed.csv [edited $cases/lesson_ours.csv "w,A,fall,ok" "w,A,fall,failed"]]
    read_ours $path
} -returnCodes error -match glob -result {*failed.csv:4: the fall arc failed}

test ours-no-fall {both edges must be there} -body {
    set path [write rise_only.csv [edited $cases/lesson_ours.csv "w,A,fall" "v,A,fall"]]
    read_ours $path
} -returnCodes error -match glob -result {*no row for net w, A -> X fall, load rcv/A}

test ours-garbled-value {a garbled figure of ours fails} -body {
    set path [write garbled.csv [edited $cases/lesson_ours.csv ",155," ",1x5,"]]
    compare [read_ours $path] [read_sta $cases/lesson_sta.txt]
} -returnCodes error -result {ArrivalCalc rise ceff_fF: '1x5' is not a number}

test missing-files {either missing file fails} -body {
    list [catch {read_ours $scratch/none.csv} one] [catch {read_sta $scratch/none.txt} two]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
