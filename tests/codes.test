package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches codes.tcl]
set cases [file join $root tests cases]
set scratch {}

# WAVEFORMS

proc centre {code {low 0.3} {lsb 0.075}} {
    expr {$low + ($code + 0.5) * $lsb}
}

proc tap {k} {
    expr {0.3 + $k * 0.075}
}

# One clock period a conversion and one more after the last. The clock rises at 0.1 ns and falls
# at 5.1 ns into each period, the registers follow 0.3 ns after the rise, and vin moves at 7 ns.
# With -slew, vin runs through its value during the falling edge instead of holding it.
proc table {inputs codes args} {
    set options [dict merge {-vdd 1.8 -vrp 0.9 -vrn 0.3 -bits {r2 r1 r0} -invert 0 -stuck 0 -slew 0 -drop {}} $args]
    set vdd [dict get $options -vdd]
    set slew [dict get $options -slew]
    set names {time v(clk) v(vin) v(vrp) v(vrn) v(vdd)}
    foreach bit [dict get $options -bits] {
        lappend names v($bit)
    }
    set keep {}
    foreach name $names {
        lappend keep [expr {$name ni [dict get $options -drop]}]
    }

    lappend inputs [lindex $inputs end]
    set held 0
    set rows {}
    for {set j 0} {$j < [llength $inputs]} {incr j} {
        set shown [expr {$j == 0 ? 0 : [lindex $codes $j-1]}]
        set input [lindex $inputs $j]
        set next [lindex $inputs [expr {min($j + 1, [llength $inputs] - 1)}]]
        foreach {offset clock vin code} [list \
                0.0 0 $input $held   0.2 1 $input $held   0.3 1 $input $held   0.4 1 $input $shown \
                5.0 1 [expr {$input - $slew}] $shown  5.2 0 [expr {$input + $slew}] $shown \
                7.0 0 $input $shown  7.1 0 $next $shown] {
            if {[dict get $options -invert]} {
                set clock [expr {!$clock}]
            }
            if {[dict get $options -stuck]} {
                set clock 0
            }
            set row [list [expr {($j * 10 + $offset) * 1e-9}] [expr {$clock * $vdd}] $vin \
                    [dict get $options -vrp] [dict get $options -vrn] $vdd]
            foreach weight {4 2 1} {
                lappend row [expr {($code & $weight) ? $vdd : 0.0}]
            }
            lappend rows $row
        }
        set held $shown
    }

    set text [line $names $keep %-16s]
    foreach row $rows {
        append text [line $row $keep %.8e]
    }
    return $text
}

proc line {fields keep pattern} {
    set text {}
    foreach field $fields flag $keep {
        if {$flag} {
            append text " " [format $pattern $field]
        }
    }
    return "$text\n"
}

# Three settling cycles at the start of each tap, then a 1 mV ramp over 33 conversions.
# The code of tap k steps up above ideal_k + offsets(k) mV.
proc ramp {offsets {skip 0} args} {
    set inputs {}
    set codes {}
    for {set k 1} {$k <= 7} {incr k} {
        if {$k == $skip} {
            continue
        }
        set offset [lindex $offsets $k-1]
        foreach step {-16 -16 -16 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4
                -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
            lappend inputs [expr {[tap $k] + $step * 1e-3}]
            lappend codes [expr {$step > $offset ? $k : $k - 1}]
        }
    }
    return [table $inputs $codes {*}$args]
}

proc counting {} {
    set inputs {}
    for {set code 0} {$code < 8} {incr code} {
        lappend inputs [centre $code]
    }
    return $inputs
}

# RUNNING

proc save {text} {
    set channel [file tempfile path codes.txt]
    puts -nonewline $channel $text
    close $channel
    lappend ::scratch $path
    return $path
}

proc run {mode path} {
    set channel [file tempfile errors codes.err]
    close $channel
    lappend ::scratch $errors
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $mode $path 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [read $channel]
    close $channel
    return [list $status $output $message]
}

proc figures {mode text} {
    lassign [run $mode [save $text]] status output message
    if {$status != 0} {
        error "exit $status: $message"
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "stray output: $line"
        }
        dict set result $name $value
    }
    return $result
}

proc pick {mode text names} {
    set result [figures $mode $text]
    set values {}
    foreach name $names {
        lappend values [dict get $result $name]
    }
    return $values
}

proc codes {result} {
    set values {}
    dict for {name value} $result {
        if {[string match code* $name]} {
            lappend values $value
        }
    }
    return $values
}

# Failure must mean a non-zero exit, a message on stderr and nothing on stdout.
proc fails {mode path} {
    lassign [run $mode $path] status output message
    list [expr {$status != 0}] $output [expr {[string trim $message] ne ""}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : $value}
}

# CONVERSION AND STEP

test conversion-centres {eight code centres read as 0 to 7} -body {
    set result [figures conversion [table [counting] {0 1 2 3 4 5 6 7}]]
    list [codes $result] [dict get $result judged] [dict get $result errors]
} -result {{0 1 2 3 4 5 6 7} 8 0}

# codes_wrdata.txt is generated: ngspice -b codes_wrdata.cir, run in tests/cases, writes it.
test conversion-ngspice {a table written by ngspice wrdata at vdd 1.71 V} -body {
    set channel [open [file join $cases codes_wrdata.txt]]
    set result [figures conversion [read $channel]]
    close $channel
    list [codes $result] [dict get $result judged] [dict get $result errors]
} -result {{0 1 2 3 4 5 6 7} 8 0}

test conversion-wrong {one wrong code is one error} -body {
    pick conversion [table [counting] {0 1 2 3 5 5 6 7}] {code5 judged errors}
} -result {5 8 1}

test conversion-references {thresholds follow the reference pins} -body {
    set inputs {}
    for {set code 0} {$code < 8} {incr code} {
        lappend inputs [centre $code 0.2 0.1]
    }
    pick conversion [table $inputs {0 1 2 3 4 5 6 7} -vrn 0.2 -vrp 1.0 -vdd 1.71] {judged errors}
} -result {8 0}

test conversion-guard {conversions within 5 mV of a threshold are shown but not judged} -body {
    set inputs [concat [counting] [tap 3] [expr {[tap 5] + 0.003}] [expr {[tap 2] - 0.006}]]
    set result [figures conversion [table $inputs {0 1 2 3 4 5 6 7 7 4 1}]]
    list [lrange [codes $result] 8 end] [dict get $result judged] [dict get $result errors]
} -result {{7 4 1} 9 0}

test conversion-bit-order {r0 as MSB changes the codes} -body {
    set result [figures conversion [table [counting] {0 1 2 3 4 5 6 7} -bits {r0 r1 r2}]]
    list [codes $result] [dict get $result errors]
} -result {{0 4 2 6 1 5 3 7} 4}

test conversion-inverted-clock {an inverted clock reads each code one conversion late} -body {
    set result [figures conversion [table [counting] {0 1 2 3 4 5 6 7} -invert 1]]
    list [codes $result] [dict get $result errors]
} -result {{0 0 1 2 3 4 5 6} 7}

test step-wrong {step counts errors and prints no codes} -body {
    figures step [table [counting] {0 1 2 3 4 5 6 0}]
} -result {judged 8 errors 1}

test step-inverted-clock {an inverted clock fails the step check} -body {
    pick step [table [counting] {0 1 2 3 4 5 6 7} -invert 1] errors
} -result 7

# DECISION

set moves [list [centre 1] [centre 6] [centre 2] [centre 5] [centre 3] [centre 7] [centre 0]]

test decision-clean {moves up and down read right} -body {
    figures decision [table $moves {1 6 2 5 3 7 0}]
} -result {judged 6 errors 0 errors_down 0}

test decision-up-miss {a miss on an upward move counts in errors} -body {
    pick decision [table $moves {1 6 2 4 3 7 0}] {errors errors_down}
} -result {1 0}

test decision-down-miss {a miss on a downward move counts in errors_down} -body {
    pick decision [table $moves {1 6 3 5 3 7 0}] {errors errors_down}
} -result {0 1}

test decision-first {the first conversion has no direction} -body {
    pick decision [table $moves {0 6 2 5 3 7 0}] {judged errors errors_down}
} -result {6 0 0}

test decision-tap {the first cycle of a move, on the tap below, is not judged} -body {
    pick decision [table [list [centre 1] [tap 6] [centre 6] [tap 2] [centre 2]] {1 0 6 7 2}] \
            {judged errors errors_down}
} -result {2 0 0}

# TRANSFER

test transfer-known {transitions at known inputs} -body {
    set result [figures transfer [ramp {0.5 -1.5 2.5 -3.5 4.5 -5.5 6.5}]]
    set misses {}
    foreach k {1 2 3 4 5 6 7} offset {0.5 -1.5 2.5 -3.5 4.5 -5.5 6.5} {
        set expected [expr {[tap $k] * 1e3 + $offset}]
        if {[near [dict get $result t${k}_mv] $expected 0.01] ne "ok"} {
            lappend misses t${k}_mv [dict get $result t${k}_mv]
        }
    }
    list $misses [near [dict get $result worst_error_lsb] [expr {6.5 / 75}] 2e-4]
} -result {{} ok}

test transfer-slew {vin is read where the clock crosses vdd/2} -body {
    set result [figures transfer [ramp {0.5 -1.5 2.5 -3.5 4.5 -5.5 6.5} 0 -slew 0.01 -vdd 1.71]]
    list [near [dict get $result t1_mv] 375.5 0.01] [near [dict get $result t7_mv] 831.5 0.01]
} -result {ok ok}

test transfer-worst-early-positive {worst error on an early tap, above} -body {
    pick transfer [ramp {0.5 9.5 0.5 0.5 0.5 -3.5 0.5}] worst_error_lsb
} -result 0.1267

test transfer-worst-late-negative {worst error on a late tap, below} -body {
    pick transfer [ramp {0.5 3.5 0.5 0.5 0.5 -9.5 0.5}] worst_error_lsb
} -result 0.1267

test transfer-worst-early-negative {worst error on an early tap, below} -body {
    pick transfer [ramp {0.5 -9.5 0.5 0.5 0.5 3.5 0.5}] worst_error_lsb
} -result 0.1267

test transfer-worst-late-positive {worst error on a late tap, above} -body {
    pick transfer [ramp {0.5 -3.5 0.5 0.5 0.5 9.5 0.5}] worst_error_lsb
} -result 0.1267

test transfer-edges {transitions outside their window read as the window edge} -body {
    pick transfer [ramp {0.5 0.5 30 0.5 -30 0.5 0.5}] {t3_mv t5_mv worst_error_lsb}
} -result {541.000 659.000 0.2133}

# BAD INPUT

test fail-missing-file {a missing file fails} -body {
    set path [save {}]
    file delete $path
    fails conversion $path
} -result {1 {} 1}

test fail-empty-file {an empty file fails} -body {
    fails conversion [save {}]
} -result {1 {} 1}

test fail-empty-table {a header without data fails} -body {
    fails step [save [lindex [split [table [counting] {0 1 2 3 4 5 6 7}] \n] 0]\n]
} -result {1 {} 1}

test fail-missing-column {a missing register column fails} -body {
    fails conversion [save [table [counting] {0 1 2 3 4 5 6 7} -drop v(r1)]]
} -result {1 {} 1}

test fail-garbled {a garbled number fails} -body {
    set lines [split [table [counting] {0 1 2 3 4 5 6 7}] \n]
    lset lines 20 [string map {e-01 e-0l} [lindex $lines 20]]
    fails step [save [join $lines \n]]
} -result {1 {} 1}

test fail-nan {a nan fails} -body {
    set lines [split [table [counting] {0 1 2 3 4 5 6 7}] \n]
    lset lines 20 [regsub {\S+$} [lindex $lines 20] nan]
    fails step [save [join $lines \n]]
} -result {1 {} 1}

test fail-short-line {a line with a missing field fails} -body {
    set lines [split [table [counting] {0 1 2 3 4 5 6 7}] \n]
    lset lines 20 [regsub {\s+\S+$} [lindex $lines 20] {}]
    fails step [save [join $lines \n]]
} -result {1 {} 1}

test fail-empty-window {a tap with no conversion in its window fails} -body {
    fails transfer [save [ramp {0.5 0.5 0.5 0.5 0.5 0.5 0.5} 4]]
} -result {1 {} 1}

test fail-nothing-judged {conversions all on thresholds fail} -body {
    fails step [save [table [list [tap 1] [tap 4] [tap 7]] {0 3 6}]]
} -result {1 {} 1}

test fail-stuck-clock {a clock that never falls fails} -body {
    fails conversion [save [table [counting] {0 1 2 3 4 5 6 7} -stuck 1]]
} -result {1 {} 1}

test fail-mode {an unknown mode fails} -body {
    fails linearity [save [table [counting] {0 1 2 3 4 5 6 7}]]
} -result {1 {} 1}

# CLEANUP

file delete {*}$scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
