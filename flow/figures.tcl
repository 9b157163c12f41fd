package require Tcl 8.6
package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts figures.tcl]

# PATH SLACKS
# OpenSTA ends a latch that borrows at zero slack, so its setup slack is taken at the
# closing edge instead, as the borrow it has left (max time borrow less actual borrow).
proc path_slacks {path} {
    set paths {}
    set open 0
    foreach line [split [read_text $path report] \n] {
        if {[regexp {^Startpoint: } $line]} {
            if {$open} {
                lappend paths [close_path $path $record]
            }
            set record {}
            set open 1
            continue
        }
        if {!$open} {
            continue
        }
        if {[regexp {^Path Type: (\S+)\s*$} $line -> type]} {
            dict set record type $type
        } elseif {[regexp {slack \((MET|VIOLATED)\)} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $line -> value]
                || ![string is double -strict $value] || [dict exists $record slack]} {
                error "unreadable slack in $path: $line"
            }
            dict set record slack $value
        } elseif {[regexp {^(max|actual) time borrow\s+(\S+)\s*$} $line -> which value]} {
            if {![string is double -strict $value]} {
                error "unreadable borrow in $path: $line"
            }
            dict set record $which $value
        }
    }
    if {$open} {
        lappend paths [close_path $path $record]
    }
    if {[llength $paths] == 0} {
        error "no paths in $path"
    }
    return $paths
}

proc close_path {path record} {
    if {![dict exists $record type] || [dict get $record type] ni {max min}} {
        error "a path without its type in $path"
    }
    if {![dict exists $record slack]} {
        error "a path without its slack in $path"
    }
    set type [dict get $record type]
    set slack [dict get $record slack]
    set borrows [expr {[dict exists $record max] + [dict exists $record actual]}]
    if {$borrows == 1 || ($borrows == 2 && $type ne "max")} {
        error "a path with half its borrowing in $path"
    }
    if {$borrows == 2} {
        set slack [expr {$slack + [dict get $record max] - [dict get $record actual]}]
    }
    return [list $type $slack]
}

# WORST SLACKS
proc worst_slacks {reports} {
    if {[llength $reports] == 0} {
        error "no reports"
    }
    set worst [dict create]
    foreach report $reports {
        set found [dict create]
        foreach pair [path_slacks $report] {
            lassign $pair type slack
            set name [dict get {max setup min hold} $type]
            dict set found $name 1
            if {![dict exists $worst $name] || $slack < [dict get $worst $name]} {
                dict set worst $name $slack
            }
        }
        foreach name {setup hold} {
            if {![dict exists $found $name]} {
                error "no $name paths in $report"
            }
        }
    }
    return $worst
}

# ROUTING VIOLATIONS
# The route step checks antennas more than once and writes every count under one key. The
# JSON reader keeps the last, which is the final check.
proc route_violations {metrics} {
    set text [read_text $metrics report]
    if {[catch {json::json2dict $text} values]} {
        error "unreadable metrics $metrics: $values"
    }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {[catch {dict exists $values $key} present] || !$present} {
            error "no $key in $metrics"
        }
        set count [dict get $values $key]
        if {![string is entier -strict $count] || $count < 0} {
            error "unreadable $key in $metrics: $count"
        }
        incr total $count
    }
    return $total
}
