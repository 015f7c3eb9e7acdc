# Procedures shared by the OpenSTA scripts; each script defines fail first

# Run a command and return what it reports instead of printing it
proc capture {command} {
    sta::redirect_string_begin
    set status [catch {uplevel #0 $command} message]
    set text [sta::redirect_string_end]
    if {$status} {
        puts -nonewline $text
        fail "$command: $message"
    }
    return $text
}

# OpenSTA's infinity is 1e+30, so values that large are refused too
proc number {value what} {
    if {![string is double -strict $value]
        || [string tolower [string trimleft $value +-]] in {nan inf infinity}
        || abs($value) >= 1e20} {
        fail "no number for $what (got '$value')"
    }
    return $value
}

# Every read and constraint must be silent, because a command that only warns
# leaves a half-annotated design that still times without complaint.
proc run_clean {command} {
    set text [capture $command]
    puts -nonewline $text
    if {[regexp -line {^\s*(Warning|Error)\M.*$} $text line]} {
        fail "$command: $line"
    }
}

# Design, parasitics with dmp_ceff_elmore, then the SDC. The SDC and
# report_dcalc use the Liberty's units, so anything but ns, pF and kohm is
# refused.
proc load_design {liberty netlist top spef sdc} {
    run_clean [list read_liberty $liberty]
    run_clean [list read_verilog $netlist]
    run_clean [list link_design $top]
    run_clean [list set_delay_calculator dmp_ceff_elmore]
    run_clean [list read_spef $spef]

    foreach {quantity expected} {time ns capacitance pF resistance kohm} {
        set unit [sta::unit_scale_abbrev_suffix $quantity]
        if {$unit ne $expected} {
            fail "$liberty gives $quantity in $unit, not $expected"
        }
    }
    run_clean [list read_sdc $sdc]
}
