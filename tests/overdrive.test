package require tcltest
namespace import tcltest::*
close [file tempfile scratch]
file delete $scratch
configure -tmpdir [file join [file dirname $scratch] overdrive_[pid]]
file mkdir [temporaryDirectory]
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts overdrive.tcl]
set cases [file join $here cases]

# FAKE RUNS

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The run log and post log come from tests/cases, with the printed overdrive and the error
# counts put in. -printed sets the overdrive that the run itself printed.
proc make_run {root corner overdrive up down args} {
    set options [dict merge [list -printed $overdrive -log overdrive_run.log -post overdrive_post.log] $args]
    set folder [file join $root $corner $overdrive run spec decision ${corner}_overdrive_$overdrive]
    file mkdir $folder
    set printed [format %.10e [expr {1e3 * [dict get $options -printed]}]]
    set log [regsub -line {^overdrive_mv = \S+$} [case_text [dict get $options -log]] "overdrive_mv = $printed"]
    set post [case_text [dict get $options -post]]
    set post [regsub -line {^errors = [0-9]+$} $post "errors = $up"]
    set post [regsub -line {^errors_down = [0-9]+$} $post "errors_down = $down"]
    foreach {name text} [list run.log $log post.log $post] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

set values {0.01 0.015 0.02 0.03 0.04}

# Corner a meets upward from 20 mV and downward from 40 mV, corner b downward at every value and
# never upward.
proc known_sweep {root} {
    foreach overdrive $::values up {7 5 0 0 0} down {7 7 7 3 0} {
        make_run $root a $overdrive $up $down
    }
    foreach overdrive $::values {
        make_run $root b $overdrive 7 0
    }
}

proc row {table corner} {
    foreach line [split $table \n] {
        if {[string match "| $corner |*" $line]} {
            return [lrange [split [string trim $line |] |] 1 2]
        }
    }
    error "no row for $corner"
}

# KNOWN ANSWERS

test known_sweep {least overdrive per corner and direction} -setup {
    set root [makeDirectory known]
    known_sweep $root
} -body {
    set table [sweep_table $root {a b} $values]
    list [row $table a] [row $table b]
} -cleanup {
    removeDirectory known
} -result {{{ 20 mV } { 40 mV }} {{ above 40 mV } { 10 mV }}}

test known_errors {error counts per overdrive, upward before downward} -setup {
    set root [makeDirectory errors]
    known_sweep $root
} -body {
    lindex [split [sweep_table $root a $values] \n] 2
} -cleanup {
    removeDirectory errors
} -result {| a | 20 mV | 40 mV | 7 up, 7 down | 5 up, 7 down | 0 up, 7 down | 0 up, 3 down | 0 up, 0 down |}

test descending_order {overdrives given largest first give the same answer} -setup {
    set root [makeDirectory descending]
    known_sweep $root
} -body {
    set table [sweep_table $root {b a} [lsort -real -decreasing $values]]
    list [row $table a] [row $table b] [lindex [split $table \n] 0]
} -cleanup {
    removeDirectory descending
} -result {{{ 20 mV } { 40 mV }} {{ above 40 mV } { 10 mV }} {| Corner | Least overdrive upward | Least overdrive downward | Errors at 10 mV | Errors at 15 mV | Errors at 20 mV | Errors at 30 mV | Errors at 40 mV |}}

test lone_pass {a pass below a failing overdrive is not the least} -setup {
    set root [makeDirectory lone]
    foreach overdrive $values up {7 0 2 0 0} down {0 1 0 0 0} {
        make_run $root c $overdrive $up $down
    }
} -body {
    row [sweep_table $root c $values] c
} -cleanup {
    removeDirectory lone
} -result {{ 30 mV } { 20 mV }}

test least_either_order {least reads the same from a dict built in either order} -body {
    list [least [dict create 0.04 {0 0} 0.02 {0 3} 0.01 {4 0}] up] \
        [least [dict create 0.01 {4 0} 0.02 {0 3} 0.04 {0 0}] up] \
        [least [dict create 0.04 {0 0} 0.02 {0 3} 0.01 {4 0}] down] \
        [least [dict create 0.01 {4 0} 0.02 {0 3} 0.04 {0 0}] down]
} -result {0.02 0.02 0.04 0.04}

# BAD RUNS

test missing_run {a run that left no folder fails} -setup {
    set root [makeDirectory missing]
    known_sweep $root
    file delete -force [file join $root a 0.02]
} -body {
    sweep_table $root {a b} $values
} -cleanup {
    removeDirectory missing
} -returnCodes error -match glob -result {0 decision runs in *}

test missing_post {a run without its post log fails} -setup {
    set root [makeDirectory nopost]
    known_sweep $root
    file delete [file join $root b 0.03 run spec decision b_overdrive_0.03 post.log]
} -body {
    sweep_table $root {a b} $values
} -cleanup {
    removeDirectory nopost
} -returnCodes error -match glob -result {no file *post.log}

test garbled_post {a garbled error count fails} -setup {
    set root [makeDirectory garbled]
    known_sweep $root
    make_run $root b 0.015 7 0 -post overdrive_garbled_post.log
} -body {
    sweep_table $root {a b} $values
} -cleanup {
    removeDirectory garbled
} -returnCodes error -match glob -result {*errors_down is not a number: -}

test cut_log {a run log that ends before the operating point fails} -setup {
    set root [makeDirectory cut]
    known_sweep $root
    make_run $root a 0.04 0 0 -log overdrive_cut_run.log
} -body {
    sweep_table $root {a b} $values
} -cleanup {
    removeDirectory cut
} -returnCodes error -match glob -result {*run.log has no overdrive_mv}

test default_won {a run at the deck's default in place of its own overdrive fails} -setup {
    set root [makeDirectory default]
    known_sweep $root
    make_run $root a 0.03 0 0 -printed 0.01
} -body {
    sweep_table $root {a b} $values
} -cleanup {
    removeDirectory default
} -returnCodes error -match glob -result {*ran at 10.0 mV, not 30.0 mV}

test few_judged {a run that judged too few moves fails} -setup {
    set root [makeDirectory judged]
    known_sweep $root
    set post [file join $root b 0.01 run spec decision b_overdrive_0.01 post.log]
    set channel [open $post w]
    puts $channel "judged = 3\nerrors = 0\nerrors_down = 0"
    close $channel
} -body {
    sweep_table $root {a b} $values
} -cleanup {
    removeDirectory judged
} -returnCodes error -match glob -result {*judged 3 moves, fewer than 14}

test fractional_count {an error count that is not a whole number fails} -setup {
    set root [makeDirectory fraction]
    known_sweep $root
    make_run $root a 0.015 2.5 7
} -body {
    sweep_table $root {a b} $values
} -cleanup {
    removeDirectory fraction
} -returnCodes error -match glob -result {*errors is not a count: 2.5}

test no_corners {an empty corner list fails} -body {
    sweep_table [temporaryDirectory] {} $values
} -returnCodes error -result {no corners or no overdrives}

# CLEANUP

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force [temporaryDirectory]
exit [expr {$failed > 0}]
