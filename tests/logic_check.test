package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model logic_check.tcl]

# BUILD
# Once for the testbench runs below.
close [file tempfile scratch]
file delete $scratch
set folder [file join [file dirname $scratch] logic_check_test_[pid]]
set built [expr {![catch {verilate::build $root $folder} model]}]
testConstraint built $built
if {!$built} {
    puts "model build failed: $model"
}

# Codes and hold reads of a run on a levels file of tests/cases.
proc run_levels {name count} {
    set log [file join $::folder $name.log]
    set conversions [verilate::run $::model $log $count +params=$::params +vrp=$::vrp +vrn=$::vrn \
            +levels=[file join $::cases $name.txt]]
    list [lmap conversion $conversions {lindex $conversion 1}] [hold_reads [read_text $log] $count]
}

# The message of a run that the testbench refused.
proc refusal {name} {
    set log [file join $::folder $name.log]
    if {![catch {run_levels $name 4} message]} {
        return "ran: $message"
    }
    if {![regexp -line {notfa_model_tb: (.*)$} [read_text $log] -> reason]} {
        return "failed for another reason: $message"
    }
    return $reason
}

# IDEAL CODES
test ideal-1 {codes either side of transitions 1, 4 and 7} -body {
    lmap level {0.301 0.374 0.376 0.599 0.601 0.824 0.826 0.899} {ideal_code [transitions] $level}
} -result {0 0 1 3 4 6 7 7}

# LEVELS
test levels-1 {every level sits at least 0.1 LSB from a transition} -body {
    set closest 1.0
    foreach level [levels 20 200] {
        for {set k 1} {$k <= 7} {incr k} {
            set closest [expr {min($closest, abs($level - [transition $k]) / [lsb])}]
        }
    }
    expr {$closest >= 0.1 - 1e-9}
} -result 1

test levels-2 {a level near a transition follows the centre of its own code} -body {
    set bad 0
    set previous {}
    foreach level [levels 20 200] {
        set distance 1.0
        for {set k 1} {$k <= 7} {incr k} {
            set distance [expr {min($distance, abs($level - [transition $k]) / [lsb])}]
        }
        if {$distance < 0.45 && $previous ne "" && abs($previous - [centre [code_of $level]]) > 1e-9} {
            incr bad
        }
        set previous $level
    }
    set bad
} -result 0

test levels-3 {the same seed gives the same levels} -body {
    expr {[levels 20 50] eq [levels 20 50]}
} -result 1

# CHECKS
test failures-1 {a wrong code is listed with its level} -body {
    failures {{0.3375 0} {0.4125 2} {0.6 5}} {0.3375 0.4125 0.62}
} -result {{failure: conversion 1 at 0.4125 V gave code 2, not 1} {failure: conversion 2 at 0.6200 V gave code 5, not 4}}

test failures-2 {codes that match give no failure} -body {
    failures {{0.3375 0} {0.4125 1}} {0.3375 0.4125}
} -result {}

test failures-3 {a missing conversion fails} -body {
    failures {{0.3375 0}} {0.3375 0.4125}
} -returnCodes error -result {1 conversions for 2 levels}

# LOW PHASE
test lows-1 {four codes away, three where the next level lies, and the centre of a near level's code} -body {
    lmap low [low_levels {0.3375 0.6375 0.4125 0.39 0.8625}] {format %.4f $low}
} -result {0.5625 0.3375 0.4125 0.7125 0.5625}

test lows-2 {every low phase level is a code centre} -body {
    set bad 0
    foreach low [low_levels [levels 20 200]] {
        if {abs($low - [centre [code_of $low]]) > 1e-9} {
            incr bad
        }
    }
    set bad
} -result 0

test lows-3 {before a level near a transition the input waits at the centre of its code} -body {
    set levels [levels 20 200]
    set bad 0
    foreach low [low_levels $levels] next [lrange $levels 1 end] {
        if {$next ne "" && [least_distance $next] < 0.5 - 1e-6 && abs($low - [centre [code_of $next]]) > 1e-9} {
            incr bad
        }
    }
    set bad
} -result 0

test lows-4 {elsewhere the low phase code differs from both held levels' codes} -body {
    set levels [levels 20 200]
    set moved 0
    set bad 0
    foreach level $levels low [low_levels $levels] next [lrange $levels 1 end] {
        if {$next ne "" && [least_distance $next] < 0.5 - 1e-6} {
            continue
        }
        incr moved
        if {[code_of $low] == [code_of $level] || ($next ne "" && [code_of $low] == [code_of $next])} {
            incr bad
        }
    }
    list $moved $bad
} -result {269 0}

# HOLD READS
test hold-1 {hold reads of a run} -body {
    hold_reads [read_text [file join $cases logic_hold_run.txt]] 4
} -result {{0.6375 0} {0.7875 2} {0.3375 7} {0.5625 3}}

test hold-2 {a missing hold read fails} -body {
    hold_reads [string map {"hold 3 0.5625000 3\n" ""} [read_text [file join $cases logic_hold_run.txt]]] 4
} -returnCodes error -result {3 hold reads, not 4}

test hold-3 {a garbled hold read fails} -body {
    hold_reads [string map {{hold 1 0.7875000 2} {hold 1 0.78y5000 2}} [read_text [file join $cases logic_hold_run.txt]]] 4
} -returnCodes error -result {garbled hold read: hold 1 0.78y5000 2}

test hold-4 {a hold read out of order fails} -body {
    hold_reads [string map {{hold 2 } {hold 3 }} [read_text [file join $cases logic_hold_run.txt]]] 4
} -returnCodes error -result {hold read 3 out of order}

# TESTBENCH
# The input reaches the low phase level while the latches hold the code of the first column.
test bench-1 {two columns: codes held while the input moves with clk low} -constraints built -body {
    run_levels logic_levels 4
} -result {{0 2 7 3} {{0.6375 0} {0.7875 2} {0.3375 7} {0.5625 3}}}

test bench-2 {a garbled second column fails} -constraints built -body {
    refusal logic_levels_garbled
} -match glob -result {*logic_levels_garbled.txt: not a level: 0.4875000 0.78x5000*}

test bench-3 {a line without its second column fails} -constraints built -body {
    refusal logic_levels_missing
} -match glob -result {*logic_levels_missing.txt: not 2 columns: 0.4875000*}

# WRONG PHASE
# A latch open while clk is low gives the right code after the falling edge and the low phase
# code before the next rising edge, as on the levels of bench-1.
test failures-4 {a latch open on the wrong phase is caught} -body {
    failures {{0.3375 0 4} {0.4875 2 6} {0.8625 7 0} {0.5625 3 3}} {0.3375 0.4875 0.8625 0.5625}
} -result {{failure: conversion 0 at 0.3375 V held code 4 before the next rising edge, not 0} {failure: conversion 1 at 0.4875 V held code 6 before the next rising edge, not 2} {failure: conversion 2 at 0.8625 V held code 0 before the next rising edge, not 7}}

test failures-5 {codes held through the low phase give no failure} -body {
    failures {{0.3375 0 0} {0.4875 2 2} {0.8625 7 7} {0.5625 3 3}} {0.3375 0.4875 0.8625 0.5625}
} -result {}

test checks-1 {two reads a conversion with hold reads, one without} -body {
    list [checks {{0.3375 0 0} {0.4875 2 2}}] [checks {{0.3375 0} {0.4875 2}}]
} -result {4 2}

# POWER-DOWN
# Conversions {time code right} 10 ns apart from 6 ns, en low from 48 to 350 ns, so conversions 5
# to 34 are in power-down. The input moves from code 5 to code 2 at conversion 10.
proc asleep {codes} {
    set conversions {}
    set j 0
    foreach code $codes {
        set expected [expr {$j < 10 ? 5 : 2}]
        lappend conversions [list [expr {6 + 10 * $j}] $code [expr {$code == $expected}]]
        incr j
    }
    return $conversions
}

set awake_codes [concat {5 5 5 5 5} [lrepeat 30 7] {7 7 2 2 2}]

test powerdown-1 {code 7 from en falling to the first right code gives no failure} -body {
    powerdown_failures [asleep $awake_codes] 48 350
} -result {}

test powerdown-2 {a stale code in power-down is caught even where it matches the input} -body {
    powerdown_failures [asleep [lreplace $awake_codes 12 12 2]] 48 350
} -result {{failure: power-down: conversion at 126 ns gave code 2, not 7}}

test powerdown-3 {a code other than 7 before the first right one after en rises is caught} -body {
    powerdown_failures [asleep [lreplace $awake_codes 35 35 4]] 48 350
} -result {{failure: power-down: conversion at 356 ns gave code 4, not 7}}

test powerdown-4 {a wrong code after the first right one is caught} -body {
    powerdown_failures [asleep [concat [lrange $awake_codes 0 end-1] 3 2]] 48 350
} -result {{failure: power-down: conversion at 396 ns gave code 3 after the first right code}}

test powerdown-5 {no right code after en rises is one failure} -body {
    powerdown_failures [asleep [concat {5 5 5 5 5} [lrepeat 35 7]]] 48 350
} -result {{failure: power-down: none of the 5 conversions after en rises is right}}

test powerdown-6 {levels at code centres with the move, and their conversions} -body {
    set levels [wake::levels 0.9 0.3 5 2 2 4]
    list $levels [wake::conversions {{0.7125 5} {0.7125 7} {0.4875 7} {0.4875 2}} 5 2 2 6.05 10.0]
} -result {{0.7125000 0.7125000 0.4875000 0.4875000} {{6.05 5 1} {16.05 7 0} {26.05 7 0} {36.05 2 1}}}

file delete -force $folder
cleanupTests
