# Least overdrive latched right per corner and direction, from the runs of make overdrive.
# Each run folder is FOLDER/CORNER/OVERDRIVE/run, as signoff sim leaves it.
source [file join [file dirname [info script]] figures.tcl]

# A run has judged the seven upward and seven downward moves, or its clock or input is wrong.
set least_judged 14

proc read_run {folder overdrive} {
    set runs [glob -nocomplain -directory [file join $folder run spec decision] *]
    if {[llength $runs] != 1} {
        error "[llength $runs] decision runs in $folder, not 1"
    }
    set run [lindex $runs 0]
    set log [read_figures [file join $run run.log] overdrive_mv]
    set post [read_figures [file join $run post.log] {judged errors errors_down}]
    dict for {name value} $post {
        if {$value != round($value) || $value < 0} {
            error "$run: $name is not a count: $value"
        }
        dict set post $name [expr {int($value)}]
    }

    # Deck default winning over --at shows here.
    set printed [dict get $log overdrive_mv]
    if {abs($printed - 1e3 * $overdrive) > 1e-6} {
        error "$run ran at $printed mV, not [expr {1e3 * $overdrive}] mV"
    }
    if {[dict get $post judged] < $::least_judged} {
        error "$run judged [dict get $post judged] moves, fewer than $::least_judged"
    }
    return [list [dict get $post errors] [dict get $post errors_down]]
}

# The least overdrive at which this one and every larger one read no error in that direction,
# so a single lucky value below a failing one is not taken.
proc least {errors direction} {
    set index [dict get {up 0 down 1} $direction]
    set found {}
    foreach overdrive [lsort -real -decreasing [dict keys $errors]] {
        if {[lindex [dict get $errors $overdrive] $index] != 0} {
            break
        }
        set found $overdrive
    }
    return $found
}

proc millivolts {overdrive} {
    format %g [expr {1e3 * $overdrive}]
}

proc sweep_table {folder corners overdrives} {
    if {[llength $corners] == 0 || [llength $overdrives] == 0} {
        error "no corners or no overdrives"
    }
    set sorted [lsort -real $overdrives]
    set header "| Corner | Least overdrive upward | Least overdrive downward |"
    set rule "|---|---|---|"
    foreach overdrive $sorted {
        append header " Errors at [millivolts $overdrive] mV |"
        append rule "---|"
    }
    set lines [list $header $rule]

    foreach corner $corners {
        set errors [dict create]
        foreach overdrive $sorted {
            dict set errors $overdrive [read_run [file join $folder $corner $overdrive] $overdrive]
        }
        set row "| $corner |"
        foreach direction {up down} {
            set found [least $errors $direction]
            if {$found eq ""} {
                append row " above [millivolts [lindex $sorted end]] mV |"
            } else {
                append row " [millivolts $found] mV |"
            }
        }
        foreach overdrive $sorted {
            lassign [dict get $errors $overdrive] up down
            append row " $up up, $down down |"
        }
        lappend lines $row
    }
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/overdrive.tcl FOLDER CORNERS OVERDRIVES"
        exit 2
    }
    lassign $argv folder corners overdrives
    if {[catch {sweep_table $folder $corners $overdrives} table]} {
        puts stderr "overdrive: $table"
        exit 1
    }
    set channel [open [file join $folder table.md] w]
    puts $channel $table
    close $channel
    puts $table
}
