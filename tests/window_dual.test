package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches window_codes.tcl]
source $script

# DUAL TABLE
# Both converters on 0.3 to 0.9 V pins. clk crosses vdd/2 at 1.05 and 6.05 ns into each 10 ns
# cycle, vin alternates between the centres of coarse codes 0 and 7 from cycle 1 on, and the
# registers follow 0.4 ns after each rising edge.
#   -coarse  dict of cycle and coarse code, in place of the right one
#   -window  dict of cycle and window code (16 over + w), in place of the right one
proc dual_table {cycles args} {
    set options [dict merge {-coarse {} -window {} -drop {}} $args]
    dict with options {}
    set columns {time v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0) v(rw3) v(rw2) v(rw1) v(rw0) v(rwover)}
    set levels {}
    set coarse {}
    set window {}
    for {set n 0} {$n <= $cycles} {incr n} {
        set high [expr {$n >= 1 && $n % 2 == 0}]
        lappend levels [expr {$high ? 0.8625 : 0.3375}]
        lappend coarse [expr {[dict exists ${-coarse} $n] ? [dict get ${-coarse} $n] : ($high ? 7 : 0)}]
        lappend window [expr {[dict exists ${-window} $n] ? [dict get ${-window} $n] : ($high ? 31 : 0)}]
    }
    set keep [lmap column $columns {expr {$column in ${-drop} ? [continue] : $column}}]
    set lines [list [join $keep " "]]
    for {set step 0} {$step <= $cycles * 40} {incr step} {
        set time [expr {$step * 0.25e-9}]
        set cycle [expr {int($time / 10e-9)}]
        set phase [expr {$time - $cycle * 10e-9}]
        set clock [expr {$phase >= 1.05e-9 && $phase < 6.05e-9 ? 1.8 : 0.0}]
        set input [lindex $levels [expr {$phase >= 1.05e-9 ? $cycle : max($cycle - 1, 0)}]]
        # Registers hold the code of the level taken at the previous falling edge.
        set held [expr {$phase >= 1.45e-9 ? $cycle - 1 : $cycle - 2}]
        set code [expr {$held < 0 ? 0 : [lindex $coarse $held]}]
        set wcode [expr {$held < 0 ? 0 : [lindex $window $held]}]
        set values [dict create time $time v(clk) $clock v(vin) $input v(vrp) 0.9 v(vrn) 0.3 v(vdd) 1.8]
        foreach bit {2 1 0} {
            dict set values v(r$bit) [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        foreach bit {3 2 1 0} {
            dict set values v(rw$bit) [expr {($wcode >> $bit) & 1 ? 1.8 : 0.0}]
        }
        dict set values v(rwover) [expr {$wcode >> 4 ? 1.8 : 0.0}]
        lappend lines [join [lmap column $keep {dict get $values $column}] " "]
    }
    set path [makeFile [join $lines \n] dual_[incr ::tables].txt]
    return $path
}

proc dual_figures {path} {
    window_dual [read_table $path $::dual_columns] 8
}

test dual-right {right codes give no error} -body {
    dual_figures [dual_table 20]
} -result {coarse_errors 0 window_errors 0 step_errors 0}

test dual-window-high {a high level read as w = 15 without over is one window error} -body {
    dual_figures [dual_table 20 -window {6 15}]
} -result {coarse_errors 0 window_errors 1 step_errors 1}

test dual-window-low {a low level read as over is one window error} -body {
    dual_figures [dual_table 20 -window {5 31}]
} -result {coarse_errors 0 window_errors 1 step_errors 1}

test dual-coarse {a coarse code 6 for 7 is one coarse error, and both add up} -body {
    dual_figures [dual_table 20 -coarse {8 6} -window {3 1}]
} -result {coarse_errors 1 window_errors 1 step_errors 2}

test dual-missing {a table without rwover fails} -body {
    dual_figures [dual_table 20 -drop v(rwover)]
} -returnCodes error -match glob -result {*no column v(rwover)*}

test dual-script {the script prints the figures} -body {
    exec [info nameofexecutable] $script dual [dual_table 20 -window {6 15}] 8
} -result "coarse_errors = 0\nwindow_errors = 1\nstep_errors = 1"

test dual-garbled {a non-number fails the script} -body {
    set path [dual_table 6]
    set text [read [set channel [open $path]]][close $channel]
    set path [makeFile [regsub {\n(\S+) } $text "\nx "] dual_garbled.txt]
    exec [info nameofexecutable] $script dual $path 8
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
