package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches window_logic.tcl]
set build [file join $root build tests window_logic]

# Variants of the window logic's RTL with one change, written under build/tests.
proc variant {name from to} {
    set text [read_text [file join $::root rtl notfa_window_logic.sv]]
    if {[string first $from $text] < 0} {
        error "the window logic's RTL holds no \"$from\""
    }
    file mkdir $::build
    set path [file join $::build $name.sv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc bench_with {name source} {
    set folder [file join $::build $name]
    set binary [window_logic::build $::root [list $source] $folder]
    set counts [window_logic::run $binary [file join $folder window_logic_tb.log]]
    list [dict get $counts checks] [dict get $counts failures] [dict get $counts cal_cycles]
}

# COUNTS

test counts-known {the counts and the lines of the failed checks} -body {
    set counts [window_logic::counts "FAIL 10 one\ncal_cycles = 25\nFAIL 20 two\nchecks = 40\nfailures = 2\n"]
    list [dict get $counts checks] [dict get $counts failures] [dict get $counts cal_cycles] \
        [dict get $counts lines]
} -result {40 2 25 {{FAIL 10 one} {FAIL 20 two}}}

test counts-missing {a bench that printed no failures line fails} -body {
    window_logic::counts "cal_cycles = 25\nchecks = 40\n"
} -returnCodes error -result {no line "failures = N"}

test counts-unequal {failures that disagree with the failed checks printed fail} -body {
    window_logic::counts "FAIL 10 one\ncal_cycles = 25\nchecks = 40\nfailures = 0\n"
} -returnCodes error -result {the bench counts 0 failures and prints 1}

test counts-none {a bench that made no check fails} -body {
    window_logic::counts "cal_cycles = 25\nchecks = 0\nfailures = 0\n"
} -returnCodes error -result {the bench made no check}

test counts-simulator {a message of the simulator fails} -body {
    window_logic::counts "%Error: window_logic_tb.sv:12: stopped\nchecks = 40\nfailures = 0\n"
} -returnCodes error -result {bench: %Error: window_logic_tb.sv:12: stopped}

# BENCH

test bench-rtl {the RTL passes every check and calibrates in 25 cycles} -body {
    bench_with rtl [file join $root rtl notfa_window_logic.sv]
} -result {950 0 25}

# Decisions a cycle early read the comparators before the trims have settled. The search then
# takes 19 cycles, which gives 30 fewer checks of the input short.
test bench-early {decisions read three edges after the trims changed fail} -body {
    bench_with early [variant early {localparam int Wait = 4;} {localparam int Wait = 3;}]
} -result {920 125 19}

test bench-selects {selects of the set point below fail} -body {
    bench_with selects [variant selects {!(j <= setpoint)} {!(j <= setpoint - 1)}]
} -result {950 307 25}

test bench-saturation {a count of 16 that reads 0 on w fails only where the count is 16} -body {
    bench_with saturation [variant saturation {count[3:0] | {4{count[4]}}} {count[3:0]}]
} -result {950 67 25}

cleanupTests
