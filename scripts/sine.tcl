source [file join [file dirname [info script]] figures.tcl]

# RUNS
# Each corner's folder holds the sine deck's run in transistors and the model bench's in model,
# as signoff sim leaves them.
proc run_logs {folder corner} {
    list transistors [file join $folder $corner transistors spec sine $corner post.log] \
            model [file join $folder $corner model spec model $corner command.log]
}

# TABLE
# A run that left no figure gets "no figure" in its cell and a line in the returned misses, so
# that one failed run does not hide the others.
proc sine_table {folder corners} {
    if {[llength $corners] == 0} {
        error "no corners"
    }
    set lines [list \
            "| Corner | Transistor ENOB (bits) | Model ENOB (bits) | Model minus transistors (bits) |" \
            "|---|---|---|---|"]
    set misses {}
    foreach corner $corners {
        set cells [list $corner]
        set bits [dict create]
        foreach {run log} [run_logs $folder $corner] {
            if {[catch {dict get [read_figures $log enob_bits] enob_bits} value]} {
                lappend misses "$corner $run: $value"
                lappend cells "no figure"
            } else {
                dict set bits $run $value
                lappend cells [format %.3f $value]
            }
        }
        if {[dict size $bits] == 2} {
            lappend cells [format %+.3f [expr {[dict get $bits model] - [dict get $bits transistors]}]]
        } else {
            lappend cells ""
        }
        lappend lines "| [join $cells { | }] |"
    }
    list [join $lines \n] $misses
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/sine.tcl FOLDER CORNERS"
        exit 2
    }
    lassign $argv folder corners
    if {[catch {sine_table $folder $corners} result]} {
        puts stderr "sine: $result"
        exit 1
    }
    lassign $result table misses
    set channel [open [file join $folder table.md] w]
    puts $channel $table
    close $channel
    puts $table
    foreach miss $misses {
        puts stderr "sine: $miss"
    }
    exit [expr {[llength $misses] > 0}]
}
