#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] codes.tcl]
source [file join [file dirname [file normalize [info script]]] window_schedule.tcl]

set window_columns {time v(clk) v(vinw) v(vrp) v(vrn) v(vdd) v(r3) v(r2) v(r1) v(r0) v(rover)
        v(cal) v(cal_done) v(sp3) v(sp2) v(sp1) v(sp0)}
set ramp_columns {time v(vinw) v(vrp) v(vrn) v(vdd)}
for {set j 0} {$j < 16} {incr j} {
    lappend ramp_columns v(xdut.t$j)
}
set window_guard 0.003          ;# V, a judged level keeps this far from every tap
set hold_match 0.015            ;# V, vinw of the two conversions of a hold, the first still settling
set scored {convert track recovery setpoint}

# CONVERSIONS
# Each conversion is {vinw w over sp time}: vinw, the sp pins and the time at its falling clock
# edge, and w and over from the registers at the next one.

proc window_conversions {table} {
    set result {}
    set edges [lrange [falling_edges $table] 0 end-1]
    foreach conversion [conversions $table v(vinw) {v(rover) v(r3) v(r2) v(r1) v(r0)}] edge $edges {
        lassign $conversion input code time
        set sp [bits_at $table {v(sp3) v(sp2) v(sp1) v(sp0)} $edge]
        lappend result [list $input [expr {$code & 15}] [expr {$code >> 4}] $sp $time]
    }
    return $result
}

# The count of the window's comparators at sp that read vinw above their tap. taps holds f_1..f_31.
proc window_count {taps input sp} {
    ideal_code [lrange $taps $sp [expr {$sp + 15}]] $input
}

proc window_right {taps conversion} {
    lassign $conversion input w over sp
    set count [window_count $taps $input $sp]
    expr {$w == min($count, 15) && $over == ($count == 16)}
}

# A level nearer a tap than the guard is no code centre, so the table is not the bench's sequence.
proc check_level {taps conversion} {
    lassign $conversion input w over sp time
    if {![judged $taps $input $::window_guard]} {
        error "the conversion at [format %.3f [expr {$time * 1e9}]] ns has vinw\
                [format %.4f $input] V, too near a tap to judge"
    }
}

# 1 for each item that is the second at its level: the same as the one before, which itself
# differs from the one before it. same is a command that compares two items.
proc seconds {items same} {
    set result {}
    set n 0
    foreach item $items {
        set second 0
        if {$n > 0 && [{*}$same [lindex $items $n-1] $item]} {
            set second [expr {$n == 1 || ![{*}$same [lindex $items $n-2] [lindex $items $n-1]]}]
        }
        lappend result $second
        incr n
    }
    return $result
}

proc same_conversion {first second} {
    expr {abs([lindex $first 0] - [lindex $second 0]) <= $::hold_match
            && [lindex $first 3] == [lindex $second 3]}
}

proc same_entry {first second} {
    expr {[dict get $first level] == [dict get $second level]
            && [dict get $first sp] == [dict get $second sp]}
}

# CALIBRATION
# Rising clk edges after cal rises, up to the last one before cal_done rises

proc calibration_cycles {table} {
    set rises [edges $table v(cal) rise]
    if {[llength $rises] != 1} {
        error "cal rises [llength $rises] times, not once"
    }
    set start [at $table time [lindex $rises 0]]
    set end {}
    foreach edge [edges $table v(cal) fall] {
        set time [at $table time $edge]
        if {$time > $start} {
            set end $time
            break
        }
    }
    set done {}
    foreach edge [edges $table v(cal_done) rise] {
        set time [at $table time $edge]
        if {$time > $start} {
            set done $time
            break
        }
    }
    if {$done eq "" || ($end ne "" && $done > $end)} {
        error "cal_done does not rise while cal is high"
    }
    set cycles 0
    foreach edge [edges $table v(clk) rise] {
        set time [at $table time $edge]
        if {$time > $start && $time < $done} {
            incr cycles
        }
    }
    return $cycles
}

# MODES
# The main bench's table follows window_schedule: conversion n lies in cycle n, at that cycle's
# sp, and is judged where the schedule holds a level for its second cycle.

proc window_bench {table} {
    lassign [thresholds $table 32] lsb taps
    set schedule [window_schedule]
    set conversions [window_conversions $table]
    if {[llength $conversions] != [llength $schedule]} {
        error "[llength $conversions] conversions, and the schedule has [llength $schedule] cycles"
    }

    set expected [seconds $schedule same_entry]
    set judged 0
    foreach phase $::scored {
        set errors($phase) 0
    }
    set n 0
    foreach conversion $conversions entry $schedule second [seconds $conversions same_conversion] \
            scheduled $expected {
        lassign $conversion input w over sp time
        set where "the conversion at [format %.3f [expr {$time * 1e9}]] ns"
        set cycle [expr {int(floor($time * 1e9 / $::window_period))}]
        if {$cycle != $n} {
            error "$where lies in cycle $cycle, not in cycle $n of the schedule"
        }
        if {$sp != [dict get $entry sp]} {
            error "$where has sp $sp, and cycle $n of the schedule sp [dict get $entry sp]"
        }
        incr n

        set phase [dict get $entry phase]
        if {$phase ni $::scored} {
            continue
        }
        if {$second != $scheduled} {
            error "$where [expr {$second ? "is" : "is not"}] the second at its level, unlike cycle\
                    [expr {$n - 1}] of the schedule ($phase)"
        }
        if {$second} {
            check_level $taps $conversion
            incr judged
            incr errors($phase) [expr {![window_right $taps $conversion]}]
        }
    }

    set figures {}
    foreach phase $::scored {
        lappend figures ${phase}_errors $errors($phase)
    }
    lappend figures cal_cycles [calibration_cycles $table] judged $judged
}

# RAMP
# clk is stopped from start on, and vinw rises across the window and falls back. Each t rises
# once and falls once. The delay of the comparator moves the two crossings apart in opposite
# directions, so their mean is the transition.

proc window_ramp {table sp start} {
    if {![regexp {^[0-9]+$} $sp] || [scan $sp %d sp] != 1 || $sp > 15} {
        error "set point $sp is not a whole number from 0 to 15"
    }
    if {![regexp $::number_pattern $start] || [scan $start %g start] != 1} {
        error "start $start is not a number of ns"
    }
    set start [expr {$start * 1e-9}]
    lassign [thresholds $table 32] lsb taps

    set figures {}
    set worst 0.0
    for {set j 0} {$j < 16} {incr j} {
        set crossings {}
        foreach sense {rise fall} {
            set found {}
            foreach edge [edges $table v(xdut.t$j) $sense] {
                if {[at $table time $edge] > $start} {
                    lappend found $edge
                }
            }
            if {[llength $found] != 1} {
                error "t$j: [llength $found] ${sense}s after [format %g [expr {$start * 1e9}]] ns, not one"
            }
            lappend crossings [lindex $found 0]
        }
        lassign $crossings rise fall
        if {[at $table time $fall] < [at $table time $rise]} {
            error "t$j falls before it rises"
        }
        set m [expr {$j <= $sp ? $j + 16 : $j}]
        set transition [expr {([at $table v(vinw) $rise] + [at $table v(vinw) $fall]) / 2.0}]
        set offset [expr {($transition - [lindex $taps $m-1]) * 1e3}]
        lappend figures transition${j}_mv [format %.3f $offset]
        set worst [expr {max($worst, abs($offset))}]
    }
    lappend figures worst_transition_mv [format %.3f $worst]
}

# POWER-DOWN
# enw falls once and rises once. In power-down every t is high, so the code is w = 15 with over
# set, and woken counts any other as stale.

proc window_powerdown {table} {
    lassign [thresholds $table 32] lsb taps
    lassign [enable_edges $table enw] off on

    set conversions [window_conversions $table]
    set states {}
    set first {}
    foreach conversion $conversions {
        lassign $conversion input w over sp time
        set right 0
        if {$time > $on} {
            check_level $taps $conversion
            set right [window_right $taps $conversion]
            if {$right && $first eq ""} {
                set first $time
            }
        }
        lappend states [list $time [expr {16 * $over + $w}] $right]
    }
    lassign [woken $states $off $on 31 enw] asleep stale start

    set wrong 0
    foreach state $states second [seconds $conversions same_conversion] {
        lassign $state time code right
        if {$second && $time > $first} {
            incr wrong [expr {!$right}]
        }
    }
    set wake [expr {($start - $on) * 1e9}]
    list wake_ns [format %.3f $wake] stale_codes $stale wrong_codes $wrong
}

# DUAL
# Both converters on one source: the coarse codes as the step bench judges them, and the window's
# codes at a fixed sp, which the full-scale levels saturate. The coarse code centres fall on window
# taps, so only the taps of the window at sp count for the guard.

set dual_columns {time v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0) v(rw3) v(rw2) v(rw1)
        v(rw0) v(rwover)}

proc window_dual {table sp} {
    set coarse [step $table]
    lassign [thresholds $table 32] lsb taps
    set used [lrange $taps $sp [expr {$sp + 15}]]
    set judged 0
    set errors 0
    foreach conversion [conversions $table v(vin) {v(rwover) v(rw3) v(rw2) v(rw1) v(rw0)}] {
        lassign $conversion input code time
        if {![judged $used $input $::window_guard]} {
            continue
        }
        incr judged
        incr errors [expr {![window_right $taps [list $input [expr {$code & 15}] [expr {$code >> 4}] $sp]]}]
    }
    if {$judged == 0} {
        error "no conversion far enough from a window tap to judge"
    }
    set coarse_errors [dict get $coarse errors]
    list coarse_errors $coarse_errors window_errors $errors step_errors [expr {$coarse_errors + $errors}]
}

# CENTRES
# The main job: the code read at each level of the first convert phase, 16 for over, after the
# calibration. Its table may end there.

proc window_centres {table} {
    lassign [thresholds $table 32] lsb taps
    set conversions [window_conversions $table]
    set figures {}
    set errors 0
    set n 0
    foreach conversion $conversions entry [window_schedule] second [seconds $conversions same_conversion] {
        if {$conversion eq ""} {
            break
        }
        if {[dict get $entry phase] in {reset calibration}} {
            incr n
            continue
        }
        if {[dict get $entry phase] ne "convert" || [dict get $entry sp] != 8} {
            break
        }
        if {$second} {
            lassign $conversion input w over sp time
            check_level $taps $conversion
            set code [expr {round([dict get $entry level] - $sp - 0.5)}]
            lappend figures code_$code [expr {16 * $over + $w}]
            incr errors [expr {![window_right $taps $conversion]}]
        }
        incr n
    }
    if {[llength $figures] != 34} {
        error "[expr {[llength $figures] / 2}] code centres at sp = 8, not 17"
    }
    lappend figures centre_errors $errors cal_cycles [calibration_cycles $table]
}

# MAIN
# Sourced for its procs, the file ends here.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

proc fail {message} {
    puts stderr "window_codes.tcl: $message"
    exit 1
}

set usage "usage: tclsh window_codes.tcl window FILE | ramp FILE SP START_NS | powerdown FILE | dual FILE SP | centres FILE"
switch -- [lindex $argv 0] {
    window {lassign [list window_bench $window_columns 2] reader columns count}
    ramp {lassign [list window_ramp $ramp_columns 4] reader columns count}
    powerdown {lassign [list window_powerdown [concat $window_columns v(enw)] 2] reader columns count}
    dual {lassign [list window_dual $dual_columns 3] reader columns count}
    centres {lassign [list window_centres $window_columns 2] reader columns count}
    default {fail $usage}
}
if {[llength $argv] != $count} {
    fail $usage
}
if {[catch {$reader [read_table [lindex $argv 1] $columns] {*}[lrange $argv 2 end]} figures]} {
    fail $figures
}
foreach {name value} $figures {
    puts "$name = $value"
}
