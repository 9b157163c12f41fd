package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model verilate.tcl]

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# MODEL OUTPUT
test conversions-1 {conversions of a model run} -body {
    verilate::conversions [case_text verilate_run.txt] 4
} -result {{0.3375 0} {0.4125 1} {0.4875 2} {0.5625 3}}

test conversions-2 {a run with a conversion short fails} -body {
    verilate::conversions [case_text verilate_run.txt] 5
} -returnCodes error -result {4 conversions, not 5}

test conversions-3 {a conversion out of order fails} -body {
    verilate::conversions [string map {{conversion 2 } {conversion 3 }} [case_text verilate_run.txt]] 4
} -returnCodes error -result {conversion 3 out of order}

test conversions-4 {a garbled conversion fails} -body {
    verilate::conversions [string map {0.4875000 0.48y5000} [case_text verilate_run.txt]] 4
} -returnCodes error -result {garbled conversion: conversion 2 0.48y5000 2}

test conversions-5 {a code above 7 fails} -body {
    verilate::conversions [string map {{0.5625000 3} {0.5625000 9}} [case_text verilate_run.txt]] 4
} -returnCodes error -result {garbled conversion: conversion 3 0.5625000 9}

test conversions-6 {a fatal message of the model fails} -body {
    verilate::conversions "[case_text verilate_run.txt]%Fatal: notfa_core_model: no +params=PATH\n" 4
} -returnCodes error -result {model: %Fatal: notfa_core_model: no +params=PATH}

test conversions-7 {a refused wake-up line fails the run} -body {
    verilate::conversions "%Fatal: notfa_core_model: params.txt: bad line: wake_ns 1O0\n[case_text verilate_run.txt]" 4
} -returnCodes error -result {model: %Fatal: notfa_core_model: params.txt: bad line: wake_ns 1O0}

test conversions-8 {a refused power-down interval fails the run} -body {
    verilate::conversions "[case_text verilate_run.txt]%Fatal: notfa_model_tb: not a power-down interval: 80,30\n" 4
} -returnCodes error -result {model: %Fatal: notfa_model_tb: not a power-down interval: 80,30}

cleanupTests
