#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model verilate.tcl]

set params [file join $root model params_tt.txt]
set vrp 0.9
set vrn 0.3
set seed 20
set random_count 200
set guard 0.1                       ;# LSB, random levels keep this far from every transition

proc fail {message} {
    puts stderr "logic_check.tcl: $message"
    exit 1
}

# IDEAL CODES
proc lsb {} {
    expr {($::vrp - $::vrn) / 8.0}
}

proc transition {k} {
    expr {$::vrn + $k * [lsb]}
}

proc centre {code} {
    expr {$::vrn + ($code + 0.5) * [lsb]}
}

proc ideal_code {level} {
    set code 0
    for {set k 1} {$k <= 7} {incr k} {
        if {$level > [transition $k]} {
            incr code
        }
    }
    return $code
}

# LEVELS
# Every level near a transition is reached from the centre of its own code, and every centre
# from half an LSB or more away. A comparator then crosses only with half an LSB or more of
# overdrive, and decides within the 5 ns from the move to the falling edge at tt. Levels reached
# across a transition with less overdrive test the comparators, not the latches and encoder.
proc levels {seed count} {
    set levels {}
    foreach code {0 1 2 3 4 5 6 7 6 5 4 3 2 1 0} {
        lappend levels [centre $code]
    }
    for {set k 1} {$k <= 7} {incr k} {
        lappend levels [centre [expr {$k - 1}]] [expr {[transition $k] - 0.2 * [lsb]}]
        lappend levels [centre $k] [expr {[transition $k] + 0.2 * [lsb]}]
    }
    expr {srand($seed)}
    set drawn 0
    while {$drawn < $count} {
        set level [expr {$::vrn + rand() * ($::vrp - $::vrn)}]
        set near 0
        for {set k 1} {$k <= 7} {incr k} {
            if {abs($level - [transition $k]) < $::guard * [lsb]} {
                set near 1
            }
        }
        if {!$near} {
            lappend levels [centre [ideal_code $level]] $level
            incr drawn
        }
    }
    return $levels
}

# CHECKS
# The first conversion follows the first high phase of the clock, so every one is judged.
proc failures {conversions levels} {
    if {[llength $conversions] != [llength $levels]} {
        error "[llength $conversions] conversions for [llength $levels] levels"
    }
    set result {}
    set index 0
    foreach conversion $conversions level $levels {
        set code [lindex $conversion 1]
        set expected [ideal_code $level]
        if {$code != $expected} {
            lappend result "failure: conversion $index at [format %.4f $level] V gave code $code, not $expected"
        }
        incr index
    }
    return $result
}

# RUN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set levels [levels $seed $random_count]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file join $env(SIGNOFF_DIR) logic_check]
    } else {
        set folder [file join $root build model logic_check]
    }
    if {![file isfile $params]} {
        fail "no $params"
    }
    file mkdir $folder
    set path [file join $folder logic_levels.txt]
    set channel [open $path w]
    foreach level $levels {
        puts $channel [format %.7f $level]
    }
    close $channel

    if {[catch {
        set model [verilate::build $root $folder]
        set conversions [verilate::run $model [file join $folder logic_check.log] [llength $levels] \
                +params=$params +vrp=$vrp +vrn=$vrn +levels=$path]
    } message]} {
        fail $message
    }

    if {[catch {failures $conversions $levels} found]} {
        fail $found
    }
    foreach line $found {
        puts $line
    }
    puts "checks = [llength $levels]"
    puts "failures = [llength $found]"
}
