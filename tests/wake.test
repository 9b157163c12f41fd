package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model wake.tcl]

proc case {name} {
    file join $::cases $name
}

# BLOCK WAKE-UP
# en crosses vdd/2 at 20.05 ns. Every t falls through vdd/2 between 200 and 210 ns, the last at
# 210 ns, which is t7 in one table and t1 in the other.
test wake-1 {the last t to settle sets the wake-up} -body {
    format %.3f [wake::block_ns [case wake_table.txt] 0]
} -result 189.950

test wake-2 {the last t in another column} -body {
    format %.3f [wake::block_ns [case wake_table_swapped.txt] 0]
} -result 189.950

# At code 2, t1 and t2 stay high, but t2 dips from 215 to 225 ns and is right only after it.
test wake-3 {a t that must hold and dips counts} -body {
    format %.3f [wake::block_ns [case wake_code2.txt] 2]
} -result 204.950

test wake-4 {the same table read at the wrong code fails} -body {
    wake::block_ns [case wake_table.txt] 2
} -returnCodes error -match glob -result {*t1 ends low at code 2}

test wake-5 {a t that never settles fails} -body {
    wake::block_ns [case wake_stuck.txt] 0
} -returnCodes error -match glob -result {*t3 ends high at code 0}

test wake-6 {en that never rises fails} -body {
    wake::block_ns [case wake_no_rise.txt] 0
} -returnCodes error -match glob -result {*en must rise once and never fall, it crosses vdd/2 0 times}

test wake-7 {a missing column fails} -body {
    wake::block_ns [case wake_no_column.txt] 0
} -returnCodes error -match glob -result {*has no column v(t4)}

test wake-8 {a garbled number fails} -body {
    wake::block_ns [case wake_garbled.txt] 0
} -returnCodes error -match glob -result {*line 6: v(t1) is not a number: 1.8x}

test wake-9 {a missing table fails} -body {
    wake::block_ns [case wake_none.txt] 0
} -returnCodes error -match glob -result {no file *wake_none.txt}

test wake-10 {a code with nothing to change fails} -body {
    wake::block_ns [case wake_table.txt] 7
} -returnCodes error -result {code 7 leaves no t to change}

# MODEL WAKE-UP
# Conversions are {time code right}. en falls at 48 ns and rises at 350 ns.
proc run {codes rights} {
    set conversions {}
    set j 0
    foreach code $codes right $rights {
        lappend conversions [list [expr {6.05 + 10.0 * $j}] $code $right]
        incr j
    }
    return $conversions
}

set before {5 5 5 5 5}
set asleep [lrepeat 30 7]
test powerdown-1 {wake-up at the first right code} -body {
    set codes [concat $before $asleep 7 7 2 2 2]
    set rights [concat [lrepeat 5 1] [lrepeat 30 0] 0 0 1 1 1]
    set result [wake::powerdown [run $codes $rights] 48 350]
    list [dict get $result stale] [format %.2f [dict get $result wake_ns]]
} -result {0 26.05}

test powerdown-2 {a stale code before the first right one counts} -body {
    set codes [concat $before $asleep 7 5 2 2 2]
    set rights [concat [lrepeat 5 1] [lrepeat 30 0] 0 0 1 1 1]
    dict get [wake::powerdown [run $codes $rights] 48 350] stale
} -result 1

test powerdown-3 {a code other than 7 while en is low counts} -body {
    set codes [concat $before [lreplace $asleep 3 3 5] 7 7 2 2 2]
    set rights [concat [lrepeat 5 1] [lrepeat 30 0] 0 0 1 1 1]
    dict get [wake::powerdown [run $codes $rights] 48 350] stale
} -result 1

# A right code, a wrong one, then right to the end: the wake-up runs to the last run of right codes.
test powerdown-4 {wake-up at the start of the last run of right codes} -body {
    set codes [concat $before $asleep 2 3 2 2 2]
    set rights [concat [lrepeat 5 1] [lrepeat 30 0] 1 0 1 1 1]
    format %.2f [dict get [wake::powerdown [run $codes $rights] 48 350] wake_ns]
} -result 26.05

test powerdown-5 {no right code after en rises fails} -body {
    set codes [concat $before $asleep 7 7 7]
    wake::powerdown [run $codes [concat [lrepeat 5 1] [lrepeat 33 0]]] 48 350
} -returnCodes error -result {none of the 3 conversions after en rises is right}

test powerdown-6 {en rising before it falls fails} -body {
    wake::powerdown [run {5 5} {1 1}] 350 48
} -returnCodes error -result {en rises before it falls}

cleanupTests
