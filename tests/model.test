package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model verilate.tcl]

# BUILD
# Once for every test. The parameters give comparator 4 a 2 mV offset and 12 ns at 5 mV up.
close [file tempfile scratch]
file delete $scratch
set folder [file join [file dirname $scratch] model_test_[pid]]
set built [expr {![catch {verilate::build $root $folder} model]}]
testConstraint built $built
if {!$built} {
    puts "model build failed: $model"
}

proc convert {levels {params model_params.txt}} {
    set path [file join $::folder levels.txt]
    set channel [open $path w]
    puts $channel [join $levels \n]
    close $channel
    set samples [verilate::run $::model [file join $::folder run.log] [llength $levels] \
            +params=[file join $::cases $params] +levels=$path]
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

test model-5 {a comparator line short of a delay fails} -constraints built -body {
    refused model_params_garbled.txt
} -match glob -result {*model_params_garbled.txt: bad line: comparator 5 *}

test model-6 {a missing comparator fails} -constraints built -body {
    refused model_params_short.txt
} -match glob -result {*model_params_short.txt lacks a comparator or the overdrives}

test model-7 {a missing parameter file fails} -constraints built -body {
    refused model_params_none.txt
} -match glob -result {cannot open *model_params_none.txt}

test model-8 {the build itself} -body {
    set built
} -result 1

file delete -force $folder
cleanupTests
