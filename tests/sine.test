package require tcltest
namespace import tcltest::*
close [file tempfile scratch]
file delete $scratch
configure -tmpdir [file join [file dirname $scratch] sine_[pid]]
file mkdir [temporaryDirectory]
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sine.tcl]
set cases [file join $here cases]

# FAKE RUNS

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The transistor post log and the model command log come from tests/cases, with enob_bits put in.
proc make_corner {root corner transistors model args} {
    set options [dict merge {-post sine_post.log -log sine_model_command.log} $args]
    foreach {run value case} [list transistors $transistors [dict get $options -post] \
            model $model [dict get $options -log]] {
        set text [regsub -line {^enob_bits = \S+$} [case_text $case] "enob_bits = $value"]
        write_text [dict get [run_logs $root $corner] $run] $text
    }
}

# The model reads below the transistors at a and above them at b.
proc known_runs {root} {
    make_corner $root a 2.960 2.880
    make_corner $root b 2.705 2.841
}

proc row {table corner} {
    foreach line [split $table \n] {
        if {[string match "| $corner |*" $line]} {
            return $line
        }
    }
    error "no row for $corner"
}

proc script {root corners} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::here .. scripts sine.tcl] $root $corners 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    list $status [file exists [file join $root table.md]]
}

# KNOWN ANSWERS

test known_table {both ENOBs and their difference per corner, in either order} -setup {
    set root [makeDirectory known]
    known_runs $root
} -body {
    lassign [sine_table $root {a b}] table misses
    list [row $table a] [row $table b] $misses
} -cleanup {
    removeDirectory known
} -result {{| a | 2.960 | 2.880 | -0.080 |} {| b | 2.705 | 2.841 | +0.136 |} {}}

test known_header {the transistor column comes before the model column} -setup {
    set root [makeDirectory header]
    known_runs $root
} -body {
    lrange [split [lindex [sine_table $root {b a}] 0] \n] 0 2
} -cleanup {
    removeDirectory header
} -result {{| Corner | Transistor ENOB (bits) | Model ENOB (bits) | Model minus transistors (bits) |} |---|---|---|---| {| b | 2.705 | 2.841 | +0.136 |}}

test known_command {the command writes table.md and exits 0 when every run left a figure} -setup {
    set root [makeDirectory command]
    known_runs $root
} -body {
    script $root {a b}
} -cleanup {
    removeDirectory command
} -result {0 1}

# BAD RUNS

test missing_log {a transistor run that left no log fails and its row shows it} -setup {
    set root [makeDirectory missing]
    known_runs $root
    file delete [dict get [run_logs $root b] transistors]
} -body {
    lassign [sine_table $root {a b}] table misses
    list [row $table a] [row $table b] [llength $misses] \
            [string match {b transistors: no file *post.log} [lindex $misses 0]]
} -cleanup {
    removeDirectory missing
} -result {{| a | 2.960 | 2.880 | -0.080 |} {| b | no figure | 2.841 |  |} 1 1}

test no_enob {a model run that printed no enob_bits fails} -setup {
    set root [makeDirectory noenob]
    known_runs $root
    make_corner $root a 2.960 2.880 -log sine_model_no_enob.log
} -body {
    lassign [sine_table $root {a b}] table misses
    list [row $table a] $misses
} -cleanup {
    removeDirectory noenob
} -match glob -result {{| a | 2.960 | no figure |  |} {{a model: *command.log has no enob_bits}}}

test garbled_post {a garbled transistor ENOB fails} -setup {
    set root [makeDirectory garbled]
    known_runs $root
    write_text [dict get [run_logs $root a] transistors] [case_text sine_garbled_post.log]
} -body {
    lindex [sine_table $root {a b}] 1
} -cleanup {
    removeDirectory garbled
} -match glob -result {{a transistors: *post.log: enob_bits is not a number: 2,960}}

test missing_command {the command still writes its table but exits 1 when a run left no figure} -setup {
    set root [makeDirectory misscommand]
    known_runs $root
    file delete [dict get [run_logs $root a] model]
} -body {
    script $root {a b}
} -cleanup {
    removeDirectory misscommand
} -result {1 1}

test missing_corner {a corner that was never run fails on both runs} -setup {
    set root [makeDirectory nocorner]
    known_runs $root
} -body {
    llength [lindex [sine_table $root {a b c}] 1]
} -cleanup {
    removeDirectory nocorner
} -result 2

test no_corners {an empty corner list fails} -body {
    sine_table [temporaryDirectory] {}
} -returnCodes error -result {no corners}

# CLEANUP

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force [temporaryDirectory]
exit [expr {$failed > 0}]
