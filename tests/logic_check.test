package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model logic_check.tcl]

# IDEAL CODES
test ideal-1 {codes either side of transitions 1, 4 and 7} -body {
    lmap level {0.301 0.374 0.376 0.599 0.601 0.824 0.826 0.899} {ideal_code $level}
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
        if {$distance < 0.45 && $previous ne "" && abs($previous - [centre [ideal_code $level]]) > 1e-9} {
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

cleanupTests
