source [file join [file dirname [file dirname [file normalize [info script]]]] scripts figures.tcl]

# Violations of Magic's antenna check on the drawn core, from the log of layout/antenna.tcl.
proc antenna_violations {log} {
    set lines [split [read_text $log "antenna log"] \n]

    # MARKERS
    foreach {name pattern} {
        cell     {^ANTENNA_CELL (\S+)$}
        unit     {^ANTENNA_UNIT ([0-9.eE+-]+)$}
        feedback {^ANTENNA_FEEDBACK ([0-9]+)$}
    } {
        set found [lsearch -regexp -inline $lines $pattern]
        if {$found eq ""} {
            if {[set stop [lsearch -inline -glob $lines {ANTENNA_ERROR *}]] ne ""} {
                error "the antenna check stopped: [string range $stop 14 end]"
            }
            error "$log has no ANTENNA_[string toupper $name] line"
        }
        regexp $pattern $found -> value($name)
    }
    foreach line {{Running antenna checks.} {antennacheck finished.} ANTENNA_DONE} {
        if {$line ni $lines} {
            error "$log does not show a finished check: no line '$line'"
        }
    }
    if {![string is double -strict $value(unit)] || $value(unit) <= 0} {
        error "$log gives no usable unit: $value(unit)"
    }

    # VIOLATIONS
    # Debug mode prints each one as a cell line, the plane, the ratio against its limit, and the
    # gate's and the antenna's rectangles in internal units.
    set violations {}
    set number {([0-9.eE+-]+)}
    set rect {\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![string match {Antenna violation detected*} $line]} {
            continue
        }
        set cell [lindex $lines $i-1]
        set ratio [lindex $lines $i+1]
        set gate [lindex $lines $i+2]
        if {![regexp {^Antenna violation detected at plane (\S+( contact)?)$} $line -> plane]
                || ![regexp {^Cell: (\S+)$} $cell -> cell]
                || ![regexp "^Effective antenna ratio $number > limit $number\$" $ratio -> ratio limit]
                || ![regexp "^Gate rect $rect\$" $gate -> x0 y0 x1 y1]
                || ![string is double -strict $ratio] || ![string is double -strict $limit]} {
            error "$log: unreadable violation at line [expr {$i + 1}]"
        }
        set area [lmap coordinate [list $x0 $y0 $x1 $y1] {expr {$coordinate * $value(unit)}}]
        lappend violations [dict create cell $cell plane $plane ratio $ratio limit $limit gate $area]
    }

    # Feedback marks every violation, so a count that disagrees means lines were lost.
    if {([llength $violations] > 0) != ($value(feedback) > 0)} {
        error "$log lists [llength $violations] violations but Magic marked $value(feedback) areas"
    }
    return [list $value(cell) $violations]
}

proc antenna_lines {cell violations} {
    set lines {}
    foreach violation $violations {
        lappend lines [format "antenna: %s, in %s, plane %s, ratio %g over the limit %g, gate at (%.3f %.3f) to (%.3f %.3f) um" \
                $cell [dict get $violation cell] [dict get $violation plane] [dict get $violation ratio] \
                [dict get $violation limit] {*}[dict get $violation gate]]
    }
    lappend lines "antenna: $cell, [llength $violations] violations of the kit's antenna rules (Magic antennacheck)"
    return $lines
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/antenna_report.tcl LOG"
        exit 2
    }
    if {[catch {antenna_violations [lindex $argv 0]} result]} {
        puts stderr "antenna: $result"
        exit 1
    }
    lassign $result cell violations
    puts [join [antenna_lines $cell $violations] \n]
    exit [expr {[llength $violations] > 0}]
}
