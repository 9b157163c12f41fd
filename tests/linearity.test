package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model linearity.tcl]

proc shifted {shifts} {
    set result {}
    set k 0
    foreach shift $shifts {
        lappend result [expr {0.375 + 0.075 * $k + 1e-3 * $shift}]
        incr k
    }
    return $result
}

# KNOWN ANSWERS
# 6 mV is 0.08 LSB of 75 mV.
test known-1 {one transition 6 mV high} -body {
    set transitions [shifted {0 0 0 6 0 0 0}]
    list [format %.4f [linearity::inl_lsb $transitions]] [format %.4f [linearity::dnl_lsb $transitions]]
} -result {0.0800 0.0800}

test known-2 {signed errors of one transition 6 mV low} -body {
    set found [linearity::errors [shifted {0 0 0 -6 0 0 0}]]
    set result {}
    foreach name {inl dnl} {
        set values {}
        foreach value [dict get $found $name] {
            lappend values [format %.3f [expr {abs($value) < 5e-4 ? 0.0 : $value}]]
        }
        lappend result $values
    }
    set result
} -result {{0.000 0.000 0.000 -0.080 0.000 0.000 0.000} {0.000 0.000 -0.080 0.080 0.000 0.000}}

test known-3 {offset and gain errors leave the endpoint line straight} -body {
    set transitions {}
    for {set k 0} {$k < 7} {incr k} {
        lappend transitions [expr {0.380 + 0.080 * $k}]
    }
    list [format %.6f [linearity::inl_lsb $transitions]] [format %.6f [linearity::dnl_lsb $transitions]]
} -result {0.000000 0.000000}

# WORST
# Two inner transitions move apart, one by more than the other; either order must give the larger.
test worst-1 {larger error low, smaller high} -body {
    format %.4f [linearity::inl_lsb [shifted {0 -6 0 0 3 0 0}]]
} -result 0.0800

test worst-2 {smaller error low, larger high} -body {
    format %.4f [linearity::inl_lsb [shifted {0 3 0 0 -6 0 0}]]
} -result 0.0800

test worst-3 {largest DNL, wide step first} -body {
    format %.4f [linearity::dnl_lsb [shifted {0 0 7.5 7.5 3 3 0}]]
} -result 0.1000

test worst-4 {largest DNL, wide step last} -body {
    format %.4f [linearity::dnl_lsb [shifted {0 0 -3 -3 -7.5 -7.5 0}]]
} -result 0.1000

# BAD INPUT
test bad-1 {six transitions fail} -body {
    linearity::inl_lsb [lrange [shifted {0 0 0 0 0 0 0}] 0 5]
} -returnCodes error -result {need seven transitions, got 6}

test bad-2 {a garbled transition fails} -body {
    linearity::dnl_lsb [lreplace [shifted {0 0 0 0 0 0 0}] 3 3 0.6o]
} -returnCodes error -result {not a number: 0.6o}

test bad-3 {transitions in falling order fail} -body {
    linearity::inl_lsb [lreverse [shifted {0 0 0 0 0 0 0}]]
} -returnCodes error -result {the last transition is not above the first}

cleanupTests
