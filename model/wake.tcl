#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] benches codes.tcl]

namespace eval wake {
    variable columns {time v(en) v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)}

    # The model's power-down run of the model bench and the logic bench
    variable span {48 350}          ;# ns, en low
    variable codes {5 2}            ;# code centres before and after the move in power-down
    variable move 10                ;# conversion at which the input moves
    variable count 80               ;# conversions
    variable fall 6.05              ;# ns, first falling edge of the testbench's clock
    variable period 10.0            ;# ns
}

# WAKE-UP OF THE BANK
# en rises once. Every t is high at that moment, since the bank is powered down, and ends right
# for an input at the centre of code: t1 to t(code) high, the others low. The wake-up runs from
# en crossing vdd/2 to the last crossing of any t after it, in ns.

proc wake::block_ns {path code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 6} {
        error "code $code leaves no t to change"
    }
    variable columns
    set table [read_table $path $columns]
    set rises [edges $table v(en) rise]
    set falls [edges $table v(en) fall]
    if {[llength $rises] != 1 || [llength $falls] != 0} {
        error "$path: en must rise once and never fall, it crosses vdd/2 [expr {[llength $rises] + [llength $falls]}] times"
    }
    set on [at $table time [lindex $rises 0]]

    set supply [dict get $table v(vdd)]
    set last $on
    for {set k 1} {$k <= 7} {incr k} {
        set column v(t$k)
        set values [dict get $table $column]
        set high [expr {[lindex $values 0] > [lindex $supply 0] / 2.0}]
        foreach edge [edges $table $column any] {
            set time [at $table time $edge]
            set rising [expr {[lindex $values [lindex $edge 0]] > [lindex $supply [lindex $edge 0]] / 2.0}]
            if {$time <= $on} {
                set high $rising
                continue
            }
            set last [expr {max($last, $time)}]
        }
        if {!$high} {
            error "$path: t$k is not high when en rises"
        }
        set final [expr {[lindex $values end] > [lindex $supply end] / 2.0}]
        if {$final != ($k <= $code)} {
            error "$path: t$k ends [expr {$final ? "high" : "low"}] at code $code"
        }
    }
    return [expr {1e9 * ($last - $on)}]
}

# WAKE-UP OF THE MODEL
# Conversions are {time code right} in ns, counted as benches/codes.tcl counts the transistors'.

proc wake::powerdown {conversions off on} {
    lassign [woken $conversions $off $on] asleep stale start
    dict create stale $stale wake_ns [expr {$start - $on}]
}

# Levels at the centre of code before, then of code after from conversion move on.
proc wake::levels {vrp vrn before after move count} {
    set levels {}
    for {set j 0} {$j < $count} {incr j} {
        set code [expr {$j < $move ? $before : $after}]
        lappend levels [format %.7f [expr {$vrn + ($code + 0.5) * ($vrp - $vrn) / 8.0}]]
    }
    return $levels
}

# The model's samples {vin code} of those levels as {time code right}, conversion j taken at the
# falling clock edge fall + j period.
proc wake::conversions {samples before after move fall period} {
    set result {}
    set j 0
    foreach sample $samples {
        set right [expr {[lindex $sample 1] == ($j < $move ? $before : $after)}]
        lappend result [list [expr {$fall + $j * $period}] [lindex $sample 1] $right]
        incr j
    }
    return $result
}

# The power-down run: its levels, the testbench's argument, and its conversions.
proc wake::run_levels {vrp vrn} {
    variable codes
    variable move
    variable count
    levels $vrp $vrn {*}$codes $move $count
}

proc wake::run_argument {} {
    variable span
    return +powerdown=[join $span ,]
}

proc wake::run_conversions {samples} {
    variable codes
    variable move
    variable fall
    variable period
    conversions $samples {*}$codes $move $fall $period
}
