#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] benches codes.tcl]

namespace eval thresholds {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable flicker 0.002          ;# V, a code may drop back one step this close above its rise
    variable table_columns {time v(clk) v(vin) v(vdd) v(r2) v(r1) v(r0)}
}

# NUMBERS

# Read with scan, since expr would take a leading zero for octal.
proc thresholds::value {field where} {
    variable number
    if {![regexp $number $field] || [scan $field %g value] != 1} {
        error "$where: not a number: $field"
    }
    return $value
}

proc thresholds::read_lines {path} {
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    split [string trimright $text \n] \n
}

# SAMPLES
# A samples file holds one conversion a line: vin in volts, then the code.

proc thresholds::read_samples {path} {
    set samples {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected vin and code: $line"
        }
        lassign $fields vin code
        if {![string is digit -strict $code] || $code > 7} {
            error "$path line $number: not a code from 0 to 7: $code"
        }
        lappend samples [list [value $vin "$path line $number"] [scan $code %d]]
    }
    return $samples
}

# TRANSISTOR TABLE
# An ngspice wrdata table of the converter deck. Each conversion takes vin at a falling edge of
# clk and its code from the registers at the next falling edge, since they take b2 b1 b0 at the
# rising edge between.

proc thresholds::table_samples {path} {
    variable table_columns
    lmap conversion [conversions [read_table $path $table_columns]] {
        lrange $conversion 0 1
    }
}

# TRANSITIONS
# Transition k lies midway between the last conversion below code k and the first at or above
# it, on a ramp that rises. A code may fall back by one step within the flicker band above the
# input where it was first reached, since a comparator held within a fraction of a millivolt of
# its threshold can decide either way. Anything else is not a slow ramp.

proc thresholds::transitions {samples} {
    variable flicker
    if {[llength $samples] < 2} {
        error "[llength $samples] conversions, too few for a ramp"
    }
    set peak -1
    set previous {}
    foreach sample $samples {
        lassign $sample vin code
        if {$previous ne "" && $vin < $previous} {
            error "vin falls from $previous to $vin V: not a rising ramp"
        }
        if {$code > $peak} {
            set peak $code
            set reached $vin
        } elseif {$code < $peak && ($peak - $code > 1 || $vin - $reached > $flicker)} {
            error "code falls from $peak to $code at $vin V"
        }
        set previous $vin
    }

    set result {}
    for {set k 1} {$k <= 7} {incr k} {
        set index 0
        foreach sample $samples {
            if {[lindex $sample 1] >= $k} {
                break
            }
            incr index
        }
        if {$index == [llength $samples]} {
            error "no transition $k: the code never reaches $k"
        }
        if {$index == 0} {
            error "no transition $k: the ramp starts at code [lindex $samples 0 1]"
        }
        set below [lindex $samples $index-1 0]
        set above [lindex $samples $index 0]
        lappend result [expr {($below + $above) / 2.0}]
    }
    return $result
}

# COMPARISON

proc thresholds::worst_gap {model transistors} {
    if {[llength $model] != 7 || [llength $transistors] != 7} {
        error "need seven transitions each, got [llength $model] and [llength $transistors]"
    }
    set worst 0.0
    foreach first $model second $transistors {
        set worst [expr {max($worst, abs($first - $second))}]
    }
    return $worst
}

# MAIN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {samples table}} {
        puts stderr "usage: tclsh thresholds.tcl samples|table FILE"
        exit 1
    }
    lassign $argv kind path
    if {[catch {
        set samples [expr {$kind eq "samples" ? [thresholds::read_samples $path] : [thresholds::table_samples $path]}]
        set found [thresholds::transitions $samples]
    } message]} {
        puts stderr "thresholds.tcl: $message"
        exit 1
    }
    set k 0
    foreach transition $found {
        puts "t[incr k]_mv = [format %.3f [expr {1e3 * $transition}]]"
    }
}
