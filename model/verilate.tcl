#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts figures.tcl]

namespace eval verilate {
    variable sources {model/notfa_core_model.sv rtl/notfa_logic.sv model/notfa_model.sv model/notfa_model_tb.sv}
}

# BUILD
# One job and no optimisation: the compile takes longer than every run of the model together.
proc verilate::build {root folder} {
    variable sources
    set files {}
    foreach file $sources {
        lappend files [file join $root $file]
    }
    file mkdir $folder
    set log [file join $folder verilator.log]
    if {[catch {exec verilator --binary --timing --no-sched-zero-delay -j 1 --top-module notfa_model_tb \
            -Mdir [file join $folder verilator] -o notfa_model \
            -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" {*}$files > $log 2>@1}]} {
        error "the model did not build, see $log"
    }
    return [file join $folder verilator notfa_model]
}

# CONVERSIONS
# The testbench prints one line a conversion: its index, vin at the falling edge and the code.

proc verilate::conversions {text count} {
    set samples {}
    foreach line [split $text \n] {
        if {[regexp {^conversion (\d+) (\S+) (\d+)$} $line -> index vin code]} {
            if {$index != [llength $samples]} {
                error "conversion $index out of order"
            }
            if {$code > 7 || ![string is double -strict $vin]} {
                error "garbled conversion: $line"
            }
            lappend samples [list [scan $vin %g] [scan $code %d]]
        } elseif {[regexp {^conversion|%(Error|Fatal|Warning)} $line]} {
            error "model: $line"
        }
    }
    if {[llength $samples] != $count} {
        error "[llength $samples] conversions, not $count"
    }
    return $samples
}

proc verilate::run {binary log count args} {
    if {[catch {exec $binary {*}$args > $log 2>@1}]} {
        error "the model failed, see $log"
    }
    if {[catch {conversions [read_text $log] $count} message]} {
        error "$message (see $log)"
    }
    return $message
}
