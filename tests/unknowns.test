package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches unknowns.tcl]

proc case {name} {
    file join $::cases $name
}

proc reset_with {source} {
    set dir [file join $::root build tests unknowns [file rootname [file tail $source]]]
    unknown_outputs [simulate_reset $::root [list $source] $dir]
}

# DUMPS

# X or Z on three outputs during the first high phase, then one, two and two after the fall.
test unknowns-known {unknown bits are counted from the first falling edge on} -body {
    unknown_outputs [case logic_reset_dump.txt]
} -result 5

test unknowns-garbled {a sample that is no 0, 1, x or z fails} -body {
    unknown_outputs [case logic_reset_garbled.txt]
} -returnCodes error -match glob -result {*line 5 is not a sample*}

test unknowns-cut {a dump without its end line fails} -body {
    unknown_outputs [case logic_reset_cut.txt]
} -returnCodes error -match glob -result {*no end line*}

test unknowns-no-fall {a dump in which clk never falls fails} -body {
    unknown_outputs [case logic_reset_no_fall.txt]
} -returnCodes error -match glob -result {*no falling edge*}

test unknowns-missing {a missing dump fails} -body {
    unknown_outputs [case logic_reset_none.txt]
} -returnCodes error -match glob -result {no dump *}

# ICARUS
# 19900 samples follow the first falling edge at 10 ns in the 200 cycles of the reset test.
test unknowns-rtl {the latches and encoder leave no output unknown} -body {
    reset_with [file join $root rtl notfa_logic.sv]
} -result 0

test unknowns-unlatched {latches that never open leave all three outputs unknown} -body {
    reset_with [case logic_unlatched.sv]
} -result 59700

test unknowns-floating {an undriven b0 counts once a sample} -body {
    reset_with [case logic_floating.sv]
} -result 19900

# WINDOW LOGIC
# Variants of the window logic's RTL with one change, written under build/tests.
proc window_variant {name from to} {
    set text [read_text [file join $::root rtl notfa_window_logic.sv]]
    if {[string first $from $text] < 0} {
        error "the window logic's RTL holds no \"$from\""
    }
    set dir [file join $::root build tests unknowns variants]
    file mkdir $dir
    set path [file join $dir $name.sv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc window_reset_with {source} {
    set dir [file join $::root build tests unknowns [file rootname [file tail $source]]]
    unknown_outputs [simulate_reset $::root [list $source] $dir window_logic_reset.sv]
}

# One, then two unknown bits in fields of several bits after the fall at 350 ps.
test unknowns-fields {bits in fields of several bits are counted from the first falling edge} -body {
    unknown_outputs [case window_reset_dump.txt]
} -result 3

test unknowns-width {a sample with another number of bits fails} -body {
    unknown_outputs [case window_reset_width.txt]
} -returnCodes error -match glob -result {*line 3 holds 15 output bits where the first holds 16}

test unknowns-window-rtl {the window logic leaves no output unknown after the first clock} -body {
    window_reset_with [file join $root rtl notfa_window_logic.sv]
} -result 0

# The 96 trim bits of the 1250 samples from the first fall at 10 ns to the edge at 135 ns that
# starts the search.
test unknowns-window-unreset {trims that rstn does not clear stay unknown until cal starts a search} -body {
    window_reset_with [window_variant unreset {assign clear = !rstn || start;} {assign clear = start;}]
} -result 120000

# PRINTED COUNTS

test count-known {the count under its name} -body {
    printed_count "checks = 12\nfailures = 3\nnote: done\n" failures
} -result 3

test count-missing {a missing count fails} -body {
    printed_count "checks = 12\n" failures
} -returnCodes error -result {no line "failures = N"}

test count-twice {a count printed twice fails} -body {
    printed_count "failures = 0\nfailures = 2\n" failures
} -returnCodes error -result {2 lines "failures = N"}

test count-garbled {a count that is no whole number fails} -body {
    printed_count "failures = 0.5\n" failures
} -returnCodes error -result {failures is not a count: 0.5}

cleanupTests
