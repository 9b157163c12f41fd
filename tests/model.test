package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model verilate.tcl]
source [file join $root model wake.tcl]

# BUILD
# Once for every test. The parameters give comparator 4 a 2 mV offset and 12 ns at 5 mV up
# from half an LSB, 19 ns up and 29 ns down at 5 mV from the far end, and the bank 100 ns to
# wake up.
close [file tempfile scratch]
file delete $scratch
set folder [file join [file dirname $scratch] model_test_[pid]]
set built [expr {![catch {verilate::build $root $folder} model]}]
testConstraint built $built
if {!$built} {
    puts "model build failed: $model"
}

proc convert {levels {params model_params.txt} args} {
    set path [file join $::folder levels.txt]
    set channel [open $path w]
    puts $channel [join $levels \n]
    close $channel
    set samples [verilate::run $::model [file join $::folder run.log] [llength $levels] \
            +params=[file join $::cases $params] +levels=$path {*}$args]
    lmap sample $samples {lindex $sample 1}
}

# KNOWN ANSWERS
# Comparator 4 switches above 602 mV. A crossing of 0.5 mV takes the 12 ns of the smallest
# overdrive, so the code steps one conversion late, at 603 mV.
test model-1 {offset and the delay of a slow ramp} -constraints built -body {
    set levels {}
    for {set step 0} {$step <= 20} {incr step} {
        lappend levels [format %.4f [expr {0.598 + 0.0005 * $step}]]
    }
    set codes [convert $levels]
    lindex $levels [lsearch -exact $codes 4]
} -result 0.6030

# 8 mV past the threshold takes 8.4 ns, past the falling edge 5 ns after the move, and 30 mV takes
# 3.5 ns. Down by 39.5 mV takes 4.0 ns.
test model-2 {delay against overdrive} -constraints built -body {
    convert {0.5625 0.610 0.610 0.5625 0.632 0.5625}
} -result {3 3 4 3 4 3}

# 2 mV past for one conversion would switch 12 ns after the crossing, within the next
# conversion, had the input not crossed back.
test model-3 {a crossing back cancels the change} -constraints built -body {
    convert {0.5625 0.604 0.5625 0.5625}
} -result {3 3 3 3}

test model-4 {every code of a coarse ramp} -constraints built -body {
    convert {0.3375 0.4125 0.4875 0.5625 0.6375 0.7125 0.7875 0.8625}
} -result {0 1 2 3 4 5 6 7}

# DELAY FROM THE FAR END
# The move lands 5 mV above comparator 4's threshold of 602 mV, or 5 mV below it, about 1.1 ns
# into its conversion, whose falling edge comes 5 ns later. From the centre of code 3, half an
# LSB away, 12 ns up puts code 4 one conversion late. From the centre of code 0, 264.5 mV away,
# 19 ns puts it two conversions late, and from the centre of code 7 29 ns down puts code 3 three
# conversions late.
test model-9 {up from half an LSB} -constraints built -body {
    convert {0.5625 0.607 0.607 0.607 0.607}
} -result {3 3 4 4 4}

test model-10 {up from the far end takes the far delay} -constraints built -body {
    convert {0.3375 0.607 0.607 0.607 0.607}
} -result {0 3 3 4 4}

test model-11 {down from the far end takes the far delay of its own direction} -constraints built -body {
    convert {0.8625 0.597 0.597 0.597 0.597 0.597}
} -result {7 4 4 4 3 3}

# From 35.5 mV above, under half an LSB, 9 ns down.
test model-12 {down from under half an LSB} -constraints built -body {
    convert {0.6375 0.597 0.597 0.597 0.597 0.597}
} -result {4 4 3 3 3 3}

# The depth is the farthest the input went since comparator 4 last switched, not where it rests:
# from code 0 by way of the centre of code 3 the far delay still holds.
test model-13 {the depth outlasts a rest nearer the threshold} -constraints built -body {
    convert {0.3375 0.5625 0.607 0.607 0.607 0.607}
} -result {0 3 3 3 4 4}

# POWER-DOWN
# en is low from 30 to 80 ns, so conversions 3 to 17 (falling edges at 36.05 to 176.05 ns) are
# taken in power-down or before the wake-up at 180 ns, and conversion 18 at 186.05 ns is right.
test model-14 {code 7 while powered down and until the wake-up} -constraints built -body {
    convert [lrepeat 22 0.5625] model_params.txt +powerdown=30,80
} -result [concat {3 3 3} [lrepeat 15 7] {3 3 3 3}]

test model-15 {the input moved in power-down} -constraints built -body {
    convert [concat [lrepeat 5 0.7125] [lrepeat 17 0.4875]] model_params.txt +powerdown=48,80
} -result [concat [lrepeat 5 5] [lrepeat 13 7] {2 2 2 2}]

# The wake-up runs from en rising to the falling edge of the first right code, so it lies within
# one clock period after wake_ns: 100 ns in one file and 250 ns in the other.
proc wake_up {params} {
    set levels [lrepeat 40 0.4875]
    set conversions {}
    set j 0
    foreach code [convert $levels $params +powerdown=48,80] {
        lappend conversions [list [expr {6.05 + 10.0 * $j}] $code [expr {$code == 2}]]
        incr j
    }
    set result [wake::powerdown $conversions 48 80]
    list [dict get $result stale] [format %.2f [dict get $result wake_ns]]
}

test model-16 {wake-up from the parameters} -constraints built -body {
    wake_up model_params.txt
} -result {0 106.05}

test model-17 {a longer wake-up from the parameters} -constraints built -body {
    wake_up model_params_slow_wake.txt
} -result {0 256.05}

# BAD PARAMETERS
# The run must fail, and for the reason given.
proc refused {params} {
    if {![catch {convert {0.3375 0.4125} $params} message]} {
        return "ran"
    }
    set channel [open [file join $::folder run.log]]
    set text [read $channel]
    close $channel
    if {![regexp {notfa_core_model: ([^\n]*)} $text -> reason]} {
        return $message
    }
    return $reason
}

test model-5 {a delay line short of a delay fails} -constraints built -body {
    refused model_params_garbled.txt
} -match glob -result {*model_params_garbled.txt: bad line: delay 5 fall from_mv 150 ns 9 7 5 3}

test model-6 {a missing comparator fails} -constraints built -body {
    refused model_params_short.txt
} -match glob -result {*model_params_short.txt lacks a comparator, the overdrives or the wake-up}

test model-7 {a missing parameter file fails} -constraints built -body {
    refused model_params_none.txt
} -match glob -result {cannot open *model_params_none.txt}

test model-18 {a missing wake-up fails} -constraints built -body {
    refused model_params_no_wake.txt
} -match glob -result {*model_params_no_wake.txt lacks a comparator, the overdrives or the wake-up}

test model-19 {a garbled wake-up fails} -constraints built -body {
    refused model_params_wake_garbled.txt
} -match glob -result {*model_params_wake_garbled.txt: bad line: wake_ns 1O0}

test model-20 {starts that do not move away fail} -constraints built -body {
    refused model_params_starts.txt
} -match glob -result {*model_params_starts.txt: starts must move away: delay 3 rise from_mv 30 *}

test model-21 {a direction short of a start fails} -constraints built -body {
    refused model_params_lines.txt
} -match glob -result {*model_params_lines.txt: comparator 2 needs 3 delay lines each way}

test model-22 {a garbled power-down interval fails} -constraints built -body {
    catch {convert {0.3375 0.4125} model_params.txt +powerdown=80,30}
    set channel [open [file join $::folder run.log]]
    set text [read $channel]
    close $channel
    regexp -inline {not a power-down interval: [^\n]*} $text
} -result {{not a power-down interval: 80,30}}

test model-8 {the build itself} -body {
    set built
} -result 1

file delete -force $folder
cleanupTests
