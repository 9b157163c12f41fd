set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches unknowns.tcl]

namespace eval window_logic {
    variable bench benches/window_logic_tb.sv
    variable reset window_logic_reset.sv
}

# RTL BENCH
# Verilator, as d_cosim runs the same RTL, with one job and no optimisation since the compile
# takes longer than the run.
proc window_logic::build {root sources folder} {
    variable bench
    if {[auto_execok verilator] eq ""} {
        error "no verilator on PATH"
    }
    set files [list [file join $root $bench]]
    foreach file $sources {
        lappend files [file normalize $file]
    }
    file mkdir $folder
    set binary [file join $folder verilator window_logic_tb]
    file delete $binary
    set log [file join $folder verilator.log]
    if {[catch {exec verilator --binary --timing -j 1 --top-module window_logic_tb \
            -Mdir [file join $folder verilator] -o window_logic_tb \
            -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" {*}$files > $log 2>@1}]} {
        error "the bench did not build, see $log"
    }
    return $binary
}

# Runs the bench and returns its counts.
proc window_logic::run {binary log} {
    if {[catch {exec $binary > $log 2>@1}]} {
        error "the bench failed, see $log"
    }
    counts [read_text $log]
}

# The counts that the bench printed, as a dict of checks, failures and cal_cycles, with the lines
# of its failed checks under lines.
proc window_logic::counts {text} {
    if {[regexp -line {^%(Error|Fatal|Warning).*$} $text message]} {
        error "bench: $message"
    }
    set counts [dict create lines [regexp -all -inline -line {^FAIL .*$} $text]]
    foreach name {checks failures cal_cycles} {
        dict set counts $name [printed_count $text $name]
    }
    set printed [llength [dict get $counts lines]]
    if {[dict get $counts failures] != $printed} {
        error "the bench counts [dict get $counts failures] failures and prints $printed"
    }
    if {[dict get $counts checks] == 0} {
        error "the bench made no check"
    }
    return $counts
}

# RUN

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc fail {message} {
        puts stderr "window_logic.tcl: $message"
        exit 1
    }

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set out $env(SIGNOFF_DIR)
    } else {
        set out [file join $root build window_logic_bench]
    }
    set sources [list [file join $root rtl notfa_window_logic.sv]]

    if {[catch {
        set binary [window_logic::build $root $sources [file join $out bench]]
        set counts [window_logic::run $binary [file join $out bench window_logic_tb.log]]
    } message]} {
        fail $message
    }
    foreach line [dict get $counts lines] {
        puts $line
    }
    foreach name {checks failures cal_cycles} {
        puts "$name = [dict get $counts $name]"
    }

    # RESET TEST
    if {[catch {simulate_reset $root $sources [file join $out reset] $window_logic::reset} dump]} {
        fail "reset test: $dump"
    }
    if {[catch {unknown_outputs $dump} unknown]} {
        fail "reset test: $unknown"
    }
    puts "unknown_outputs = $unknown"
}
