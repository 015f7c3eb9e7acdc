# The lesson's figures from ArrivalCalc's CSV beside OpenSTA's, net w
#   tclsh tools/compare_lesson.tcl ARRIVALCALC.csv STA.txt

# ArrivalCalc CSV column and OpenSTA name of each compared figure
set figures {
    {input slew}       ps  input_slew_ps      input_slew_ps
    {pi C2}            fF  c2_fF              pi_c2_fF
    {pi R}             ohm r_ohm              pi_r_ohm
    {pi C1}            fF  c1_fF              pi_c1_fF
    {Ceff}             fF ceff_fF            ceff_fF
    {driver delay}     ps driver_delay_ps    driver_delay_ps
    {driver-pin slew}  ps driver_pin_slew_ps driver_slew_ps
    {wire delay}       ps wire_delay_ps      wire_delay_ps
    {far-end slew}     ps far_end_slew_ps    far_end_slew_ps
    {receiver delay}   ps receiver_delay_ps  receiver_delay_ps
}

proc number {text where} {
    if {![string is double -strict $text] || [string tolower $text] in {nan inf -inf +inf}} {
        error "$where: '$text' is not a number"
    }
    return $text
}

# Rows of net w, arc A, load rcv/A per edge, as dicts of column to value
proc read_ours {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle

    set header [split [lindex $lines 0] ,]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields, the header has [llength $header]"
        }
        set row {}
        foreach name $header value $fields {
            dict set row $name $value
        }
        if {[dict get $row net] eq "w" && [dict get $row from_pin] eq "A" && [dict get $row load] eq "rcv/A"} {
            if {[dict get $row status] ne "ok"} {
                error "$path:$number: the [dict get $row edge] arc failed"
            }
            dict set rows [dict get $row edge] $row
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $rows $edge]} {
            error "$path: no row for net w, A -> X $edge, load rcv/A"
        }
    }
    return $rows
}

# OpenSTA's "name = number" lines
proc read_sta {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set values {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[regexp {^(sta_\w+) = (.*)$} $line -> name value]} {
            dict set values $name [number $value "$path:$number"]
        }
    }
    close $handle
    return $values
}

# Lines of the table, each figure with both values and the difference
proc compare {ours theirs} {
    set lines [list [format "%-21s %-5s %12s %12s %11s %8s" figure edge ArrivalCalc OpenSTA difference %]]
    foreach edge {rise fall} {
        foreach {label unit column name} $::figures {
            set row [dict get $ours $edge]
            if {![dict exists $row $column]} {
                error "ArrivalCalc CSV: no column $column"
            }
            set own [number [dict get $row $column] "ArrivalCalc $edge $column"]
            # OpenSTA's pi names carry no edge for rise
            if {[string match pi_* $name]} {
                set key [expr {$edge eq "rise" ? "sta_$name" : "sta_fall_$name"}]
            } else {
                set key sta_${edge}_$name
            }
            if {![dict exists $theirs $key]} {
                error "OpenSTA output: no $key"
            }
            set other [dict get $theirs $key]
            set difference [expr {$own - $other}]
            set share [expr {$other != 0 ? 100.0 * $difference / $other : 0.0}]
            lappend lines [format "%-21s %-5s %12.3f %12.3f %+11.3f %+7.1f%%" "$label ($unit)" $edge \
                $own $other $difference $share]
        }
    }
    return $lines
}

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: compare_lesson.tcl ARRIVALCALC.csv STA.txt"
    }
    lassign $arguments ours theirs
    puts "Net w of the lesson, 1 mm of met1: ArrivalCalc beside OpenSTA dmp_ceff_elmore (compared, not gated)"
    foreach line [compare [read_ours $ours] [read_sta $theirs]] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "compare_lesson.tcl: $message"
        exit 1
    }
}
