package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model thresholds.tcl]

proc case {name} {
    file join $::cases $name
}

proc millivolts {values} {
    set result {}
    foreach value $values {
        lappend result [format %.2f [expr {1e3 * $value}]]
    }
    return $result
}

# KNOWN ANSWERS
# Each transition lies midway between the last conversion below and the first at or above. Tap 4
# has a 4 mV gap, where the first conversion at code 4 would be 2 mV off.
test ramp-1 {seven transitions of a known ramp} -body {
    millivolts [thresholds::transitions [thresholds::read_samples [case thresholds_ramp.txt]]]
} -result {375.50 449.50 526.50 601.00 673.50 750.50 827.50}

test ramp-2 {a code that drops back one step near its rise counts from its first rise} -body {
    millivolts [thresholds::transitions [thresholds::read_samples [case thresholds_flicker.txt]]]
} -result {374.50 449.50 525.50 600.50 675.50 750.50 825.50}

# Code 4 never appears, as with a latch that reads its neighbour's buffer. Transition 4 lands at
# tap 5 and is a figure, not a missing transition.
test ramp-3 {a skipped code puts two transitions together} -body {
    millivolts [thresholds::transitions [thresholds::read_samples [case thresholds_skip.txt]]]
} -result {374.50 449.50 525.50 674.50 674.50 750.50 825.50}

# BAD RAMPS
test bad-1 {a missing file fails} -body {
    thresholds::read_samples [case thresholds_none.txt]
} -returnCodes error -match glob -result {no file *}

test bad-2 {a garbled line fails} -body {
    thresholds::read_samples [case thresholds_garbled.txt]
} -returnCodes error -match glob -result {*line 6: not a number: 0.52x0}

test bad-3 {a ramp that never reaches code 7 fails} -body {
    thresholds::transitions [thresholds::read_samples [case thresholds_short.txt]]
} -returnCodes error -result {no transition 7: the code never reaches 7}

test bad-4 {a code falling two steps fails} -body {
    thresholds::transitions [thresholds::read_samples [case thresholds_drop.txt]]
} -returnCodes error -result {code falls from 4 to 2 at 0.603 V}

test bad-5 {a code falling back well above its rise fails} -body {
    thresholds::transitions [thresholds::read_samples [case thresholds_late_drop.txt]]
} -returnCodes error -result {code falls from 4 to 3 at 0.608 V}

test bad-6 {an input that falls fails} -body {
    thresholds::transitions [thresholds::read_samples [case thresholds_falling_vin.txt]]
} -returnCodes error -result {vin falls from 0.601 to 0.599 V: not a rising ramp}

test bad-7 {a ramp that starts above a tap fails} -body {
    thresholds::transitions [lrange [thresholds::read_samples [case thresholds_ramp.txt]] 3 end]
} -returnCodes error -result {no transition 1: the ramp starts at code 1}

test bad-8 {a code above 7 fails} -body {
    set channel [file tempfile path thresholds.txt]
    puts $channel "0.3 0\n0.4 8"
    close $channel
    thresholds::read_samples $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2: not a code from 0 to 7: 8}

# TRANSISTOR TABLE
# vin at each falling edge with the code that the registers show at the next one. Taking the
# code at the same edge would shift every code by one conversion.
test table-1 {conversions of a wrdata table} -body {
    thresholds::table_samples [case thresholds_table.txt]
} -result {{0.4 1} {0.5 2} {0.61 4} {0.7 5} {0.8 6}}

test table-2 {a table without a register column fails} -body {
    thresholds::table_samples [case thresholds_table_no_bit.txt]
} -returnCodes error -match glob -result {*has no column v(r0)}

test table-3 {a table cut in a line fails} -body {
    set channel [open [case thresholds_table.txt]]
    set text [read $channel]
    close $channel
    set channel [file tempfile path thresholds_table.txt]
    puts -nonewline $channel [string range $text 0 end-40]
    close $channel
    thresholds::table_samples $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 25 has * fields, not 9}

# WORST GAP
set taps {0.375 0.45 0.525 0.6 0.675 0.75 0.825}

test worst-1 {largest gap, model above} -body {
    format %.4f [thresholds::worst_gap {0.376 0.453 0.525 0.5995 0.675 0.75 0.825} $::taps]
} -result 0.0030

test worst-2 {largest gap, arguments swapped} -body {
    format %.4f [thresholds::worst_gap $::taps {0.376 0.453 0.525 0.5995 0.675 0.75 0.825}]
} -result 0.0030

test worst-3 {a larger gap below wins over a smaller one above} -body {
    format %.4f [thresholds::worst_gap {0.376 0.453 0.525 0.595 0.675 0.75 0.825} $::taps]
} -result 0.0050

test worst-4 {a larger gap above wins over a smaller one below} -body {
    format %.4f [thresholds::worst_gap {0.376 0.455 0.525 0.597 0.675 0.75 0.825} $::taps]
} -result 0.0050

test worst-5 {a missing transition fails} -body {
    thresholds::worst_gap [lrange $::taps 0 5] $::taps
} -returnCodes error -result {need seven transitions each, got 6 and 7}

# COMMAND
test command-1 {the command prints each transition in mV} -body {
    exec [info nameofexecutable] [file join $::root model thresholds.tcl] samples [case thresholds_ramp.txt]
} -result "t1_mv = 375.500\nt2_mv = 449.500\nt3_mv = 526.500\nt4_mv = 601.000\nt5_mv = 673.500\nt6_mv = 750.500\nt7_mv = 827.500"

test command-2 {the command fails on a garbled ramp} -body {
    exec [info nameofexecutable] [file join $::root model thresholds.tcl] samples [case thresholds_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
