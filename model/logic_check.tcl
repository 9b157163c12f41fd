#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model verilate.tcl]
source [file join $root benches codes.tcl]
source [file join $root model wake.tcl]

set params [file join $root model params_tt.txt]
set vrp 0.9
set vrn 0.3
set seed 20
set random_count 200
set clearance 0.1                   ;# LSB, random levels keep this far from every transition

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

proc transitions {} {
    lmap k {1 2 3 4 5 6 7} {transition $k}
}

proc centre {code} {
    expr {$::vrn + ($code + 0.5) * [lsb]}
}

proc code_of {level} {
    ideal_code [transitions] $level
}

# LSB to the nearest transition
proc least_distance {level} {
    set least Inf
    foreach transition [transitions] {
        set least [expr {min($least, abs($level - $transition) / [lsb])}]
    }
    return $least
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
            if {abs($level - [transition $k]) < $::clearance * [lsb]} {
                set near 1
            }
        }
        if {!$near} {
            lappend levels [centre [code_of $level]] $level
            incr drawn
        }
    }
    return $levels
}

# LOW PHASE
# While clk is low the input moves to the centre of a code four away, wrapping, or three away
# where the next level lies four away. Both moves then cross a transition with half an LSB of
# overdrive or more, and the first has until just before the next rising edge to decide, so a
# latch open on the wrong phase passes the low phase code on. Before a level near a transition
# the input goes to the centre of that level's code instead, as the levels above require.
proc low_levels {levels} {
    set lows {}
    foreach level $levels next [lrange $levels 1 end] {
        set code [code_of $level]
        if {$next ne "" && [least_distance $next] < 0.5 - 1e-6} {
            lappend lows [centre [code_of $next]]
            continue
        }
        set low [expr {($code + 4) % 8}]
        if {$next ne "" && $low == [code_of $next]} {
            set low [expr {($code + 3) % 8}]
        }
        lappend lows [centre $low]
    }
    return $lows
}

# HOLD READS
# With low phase levels the testbench prints a line "hold INDEX VIN CODE" a conversion, read just
# before the next rising edge. Each read is {vin code}.
proc hold_reads {text count} {
    set reads {}
    foreach line [split $text \n] {
        if {![regexp {^hold\M} $line]} {
            continue
        }
        if {![regexp {^hold (\d+) (\S+) (\d+)$} $line -> index vin code]
                || ![string is double -strict $vin] || $code > 7} {
            error "garbled hold read: $line"
        }
        if {$index != [llength $reads]} {
            error "hold read $index out of order"
        }
        lappend reads [list [scan $vin %g] [scan $code %d]]
    }
    if {[llength $reads] != $count} {
        error "[llength $reads] hold reads, not $count"
    }
    return $reads
}

# CHECKS
# The first conversion follows the first high phase of the clock, so every one is judged. A
# conversion {vin code held} also carries the code read before the next rising edge, which must
# still be that of its level.
proc failures {conversions levels} {
    if {[llength $conversions] != [llength $levels]} {
        error "[llength $conversions] conversions for [llength $levels] levels"
    }
    set result {}
    set index 0
    foreach conversion $conversions level $levels {
        lassign $conversion vin code held
        set expected [code_of $level]
        if {$code != $expected} {
            lappend result "failure: conversion $index at [format %.4f $level] V gave code $code, not $expected"
        }
        if {$held ne "" && $held != $expected} {
            lappend result "failure: conversion $index at [format %.4f $level] V held code $held before the next rising edge, not $expected"
        }
        incr index
    }
    return $result
}

# POWER-DOWN
# Conversions are {time code right}. The latches must pass code 7 from en falling to the model's
# first right code after en rises, and every code from there on must be right.
proc powerdown_failures {conversions off on} {
    if {[catch {woken $conversions $off $on} result]} {
        return [list "failure: power-down: $result"]
    }
    set found {}
    set woken 0
    foreach conversion $conversions {
        lassign $conversion time code right
        if {$time <= $off} {
            continue
        }
        set woken [expr {$woken || ($time > $on && $right)}]
        if {!$woken && $code != 7} {
            lappend found "failure: power-down: conversion at $time ns gave code $code, not 7"
        } elseif {$woken && !$right} {
            lappend found "failure: power-down: conversion at $time ns gave code $code after the first right code"
        }
    }
    return $found
}

proc checks {conversions} {
    set count 0
    foreach conversion $conversions {
        incr count [expr {[llength $conversion] - 1}]
    }
    return $count
}

# RUN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set levels [levels $seed $random_count]
    set lows [low_levels $levels]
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
    foreach level $levels low $lows {
        puts $channel [format "%.7f %.7f" $level $low]
    }
    close $channel

    set log [file join $folder logic_check.log]
    if {[catch {
        set model [verilate::build $root $folder]
        set conversions [verilate::run $model $log [llength $levels] \
                +params=$params +vrp=$vrp +vrn=$vrn +levels=$path]
        set reads [hold_reads [read_text $log] [llength $levels]]
    } message]} {
        fail $message
    }
    set conversions [lmap conversion $conversions read $reads {linsert $conversion end [lindex $read 1]}]

    if {[catch {failures $conversions $levels} found]} {
        fail $found
    }
    set path [file join $folder powerdown_levels.txt]
    set channel [open $path w]
    puts $channel [join [wake::run_levels $vrp $vrn] \n]
    close $channel
    if {[catch {
        set samples [verilate::run $model [file join $folder powerdown.log] $wake::count \
                +params=$params +vrp=$vrp +vrn=$vrn +levels=$path [wake::run_argument]]
    } message]} {
        fail $message
    }
    lappend found {*}[powerdown_failures [wake::run_conversions $samples] {*}$wake::span]

    foreach line $found {
        puts $line
    }
    puts "checks = [expr {[checks $conversions] + $wake::count}]"
    puts "failures = [llength $found]"
}
