#!/usr/bin/env tclsh

namespace eval linearity {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ENDPOINT LINE
# INL and DNL of the seven transitions against the line through the first and the last, in LSB
# of that line. Offset and gain errors therefore leave both at zero.

proc linearity::errors {transitions} {
    variable number
    if {[llength $transitions] != 7} {
        error "need seven transitions, got [llength $transitions]"
    }
    foreach transition $transitions {
        if {![regexp $number $transition]} {
            error "not a number: $transition"
        }
    }
    set first [lindex $transitions 0]
    set lsb [expr {([lindex $transitions end] - $first) / 6.0}]
    if {$lsb <= 0} {
        error "the last transition is not above the first"
    }

    set inl {}
    set k 0
    foreach transition $transitions {
        lappend inl [expr {($transition - $first) / $lsb - $k}]
        incr k
    }
    set dnl {}
    foreach low [lrange $transitions 0 end-1] high [lrange $transitions 1 end] {
        lappend dnl [expr {($high - $low) / $lsb - 1.0}]
    }
    dict create inl $inl dnl $dnl lsb $lsb
}

proc linearity::largest {values} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

proc linearity::inl_lsb {transitions} {
    largest [dict get [errors $transitions] inl]
}

proc linearity::dnl_lsb {transitions} {
    largest [dict get [errors $transitions] dnl]
}
