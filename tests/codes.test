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

# A table from piecewise-linear columns, each a list of times in ns and values. Every column is
# sampled at the times of all, so each crossing lies between the same two rows as in its own wave.
proc waves {columns} {
    set times {}
    dict for {name points} $columns {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set text " [format %-16s time]"
    foreach name [dict keys $columns] {
        append text " " [format %-16s $name]
    }
    append text \n
    foreach time [lsort -real -unique $times] {
        append text " " [format %.8e [expr {$time * 1e-9}]]
        foreach points [dict values $columns] {
            append text " " [format %.8e [sample $points $time]]
        }
        append text \n
    }
    return $text
}

proc sample {points time} {
    set before {}
    foreach {at value} $points {
        if {$time <= $at} {
            if {$before eq ""} {
                return $value
            }
            lassign $before start level
            return [expr {$level + ($value - $level) * ($time - $start) / ($at - $start)}]
        }
        set before [list $at $value]
    }
    return [lindex $points end]
}

proc thermometer {input k} {
    expr {$input > [tap $k]}
}

# Periods of 10 ns, each a dict of vin and the code latched at its falling edge, with en (from
# 7.05 ns on, default the last), run (0 holds clk low) and settle (when t1..t7 take the
# thermometer of vin, one time or one for each). clk crosses vdd/2 at 0.1 and 5.1 ns and GATE
# 0.2 ns later, vin moves at 0.55 ns, and the registers show at 0.35 ns the code latched at the
# last falling edge. A running period is added to read the last code. -columns picks the columns
# and their order.
proc clocked {periods args} {
    set columns {v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0)}
    set options [dict merge [list -vdd 1.8 -columns $columns] $args]
    set vdd [dict get $options -vdd]
    lappend periods [dict merge [lindex $periods end] {run 1}]
    set first [lindex $periods 0]
    set input [dict get $first vin]
    set enable [expr {[dict exists $first en] ? [dict get $first en] : 1}]
    set shown 0
    set latched 0
    set waves [dict create v(vrp) {0 0.9} v(vrn) {0 0.3} v(vdd) [list 0 $vdd] \
            v(clk) {0 0} v(xdut.gate) {0 0} v(vin) [list 0 $input] \
            v(en) [list 0 [expr {$enable * $vdd}]] v(r2) {0 0} v(r1) {0 0} v(r0) {0 0}]
    for {set k 1} {$k <= 7} {incr k} {
        dict set waves v(xdut.t$k) [list 0 [expr {[thermometer $input $k] * $vdd}]]
    }

    set j 0
    foreach period $periods {
        set period [dict merge [list en $enable run 1 settle 2.0] $period]
        set base [expr {10.0 * $j}]
        if {[dict get $period run]} {
            foreach {name offsets} {v(clk) {0.0 0.2 5.0 5.2} v(xdut.gate) {0.2 0.4 5.2 5.4}} {
                foreach offset $offsets level [list 0 $vdd $vdd 0] {
                    dict lappend waves $name [expr {$base + $offset}] $level
                }
            }
            foreach bit {r2 r1 r0} weight {4 2 1} {
                dict lappend waves v($bit) \
                        [expr {$base + 0.3}] [expr {($shown & $weight) ? $vdd : 0}] \
                        [expr {$base + 0.4}] [expr {($latched & $weight) ? $vdd : 0}]
            }
            set shown $latched
            set latched [dict get $period code]
        }

        set next [dict get $period vin]
        dict lappend waves v(vin) [expr {$base + 0.5}] $input [expr {$base + 0.6}] $next
        set settle [dict get $period settle]
        for {set k 1} {$k <= 7} {incr k} {
            set time [expr {$base + [lindex $settle [expr {min($k, [llength $settle]) - 1}]]}]
            dict lappend waves v(xdut.t$k) \
                    [expr {$time - 0.05}] [expr {[thermometer $input $k] * $vdd}] \
                    [expr {$time + 0.05}] [expr {[thermometer $next $k] * $vdd}]
        }
        set input $next

        dict lappend waves v(en) [expr {$base + 7.0}] [expr {$enable * $vdd}] \
                [expr {$base + 7.1}] [expr {[dict get $period en] * $vdd}]
        set enable [dict get $period en]
        incr j
    }

    set chosen [dict create]
    foreach name [dict get $options -columns] {
        dict set chosen $name [dict get $waves $name]
    }
    return [waves $chosen]
}

# Periods from lists of inputs and codes, with one more key for each period if given.
proc periods {inputs codes args} {
    set result {}
    foreach input $inputs code $codes {
        lappend result [dict create vin $input code $code]
    }
    foreach {key values} $args {
        set j 0
        foreach value $values {
            lset result $j [dict replace [lindex $result $j] $key $value]
            incr j
        }
    }
    return $result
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

# EXTRA COLUMNS

set wide {v(clk) v(en) v(vin) v(xdut.t3) v(vrp) v(vrn) v(xdut.gate) v(vdd) v(r2) v(r1) v(r0)
    v(xdut.t1)}

test extra-columns-conversion {conversion reads a table with more columns between its own} -body {
    set result [figures conversion [clocked [periods [counting] {0 1 2 3 4 5 6 7}] -columns $wide]]
    list [codes $result] [dict get $result judged] [dict get $result errors]
} -result {{0 1 2 3 4 5 6 7} 8 0}

test extra-columns-step {step reads a table with more columns} -body {
    figures step [clocked [periods [counting] {0 1 2 3 4 5 6 0}] -columns $wide]
} -result {judged 8 errors 1}

test extra-columns-decision {decision reads a table with more columns} -body {
    pick decision [clocked [periods $moves {1 6 3 5 3 7 0}] -columns $wide] \
            {judged errors errors_down}
} -result {6 0 1}

# MARGIN

set gated {v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0) v(xdut.gate)
    v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)}

# Full-scale steps from code 0. GATE falls 5.3 ns into each period, so a t settling s ns into
# it leaves 5.3 - s ns.
proc steps {settles args} {
    set inputs [centre 0]
    set codes 0
    foreach settle $settles {
        set code [expr {[llength $inputs] % 2 ? 7 : 0}]
        lappend inputs [centre $code]
        lappend codes $code
    }
    clocked [periods $inputs $codes settle [concat 2.0 $settles]] -columns $::gated {*}$args
}

test margin-known {least time from the last t to GATE falling, up and down} -body {
    figures margin [steps {3.0 4.0 2.5 3.5}]
} -result {judged 5 errors 0 margin_up_ns 2.300 margin_down_ns 1.300}

test margin-least-last {the least of two unequal times, the least one last} -body {
    pick margin [steps {2.5 3.5 3.0 4.0}] {margin_up_ns margin_down_ns}
} -result {2.300 1.300}

test margin-slowest-tap {the last t to cross in a cycle sets its time} -body {
    pick margin [steps {{2.0 2.0 2.0 3.2 2.0 2.0 2.0} {1.0 1.0 1.0 1.0 1.0 1.0 4.4}}] \
            {margin_up_ns margin_down_ns}
} -result {2.100 0.900}

test margin-late {a t crossing after GATE has fallen gives a negative time} -body {
    pick margin [steps {6.0 2.0}] {margin_up_ns margin_down_ns}
} -result {-0.700 3.300}

test margin-vdd {GATE and t are read at half of vdd} -body {
    pick margin [steps {3.0 4.0} -vdd 1.71] {margin_up_ns margin_down_ns}
} -result {2.300 1.300}

test fail-margin-no-down {a table with no downward step fails} -body {
    fails margin [save [steps {3.0}]]
} -result {1 {} 1}

test fail-margin-missing-gate {a table without GATE fails} -body {
    fails margin [save [steps {3.0 4.0} -columns [lsearch -all -inline -not $gated v(xdut.gate)]]]
} -result {1 {} 1}

test fail-margin-missing-t {a table without one t fails} -body {
    fails margin [save [steps {3.0 4.0} -columns [lsearch -all -inline -not $gated v(xdut.t5)]]]
} -result {1 {} 1}

test fail-margin-garbled {a garbled t fails} -body {
    set lines [split [steps {3.0 4.0}] \n]
    lset lines 12 [regsub {\S+$} [lindex $lines 12] 1.8e+0x]
    fails margin [save [join $lines \n]]
} -result {1 {} 1}

# OVERRANGE

# Code 3 after an input below the range and after one above it
set beyond [concat [centre 3] 0.0 [lrepeat 3 [centre 3]] 1.2 [lrepeat 3 [centre 3]]]

test overrange-clean {every code right, beyond the range and back} -body {
    figures overrange [table $beyond {3 0 3 3 3 7 3 3 3}]
} -result {returns 2 return_errors 0 recovery_cycles 0 beyond_errors 0}

test overrange-longest-first {two wrong after the low input, one after the high} -body {
    pick overrange [table $beyond {3 0 2 2 3 7 4 3 3}] {return_errors recovery_cycles beyond_errors}
} -result {2 2 0}

test overrange-longest-last {one wrong after the low input, two after the high} -body {
    pick overrange [table $beyond {3 0 2 3 3 7 4 4 3}] {return_errors recovery_cycles beyond_errors}
} -result {2 2 0}

test overrange-right-return {a wrong code after a right return is no recovery} -body {
    pick overrange [table $beyond {3 0 3 2 3 7 3 3 3}] {return_errors recovery_cycles}
} -result {0 0}

test overrange-beyond {codes beyond the range other than 0 below and 7 above} -body {
    pick overrange [table $beyond {3 1 3 3 3 6 3 3 3}] {return_errors beyond_errors}
} -result {0 2}

test overrange-beyond-swapped {0 above the range and 7 below are two errors} -body {
    pick overrange [table $beyond {3 7 3 3 3 0 3 3 3}] beyond_errors
} -result 2

test overrange-references {the range follows the reference pins} -body {
    set inputs {0.55 0.15 0.55 0.55 1.05 0.55 0.25 0.95 0.55}
    pick overrange [table $inputs {3 0 3 3 7 3 0 7 3} -vrn 0.2 -vrp 1.0] \
            {returns return_errors beyond_errors}
} -result {2 0 0}

test fail-overrange-above-only {a table with no input below the range fails} -body {
    fails overrange [save [table [lreplace $beyond 1 1 [centre 3]] {3 3 3 3 3 7 3 3 3}]]
} -result {1 {} 1}

test fail-overrange-in-range {a table with no input beyond the range fails} -body {
    fails overrange [save [table [counting] {0 1 2 3 4 5 6 7}]]
} -result {1 {} 1}

test fail-overrange-threshold {a return onto a threshold fails} -body {
    fails overrange [save [table [lreplace $beyond 2 2 [tap 3]] {3 0 3 3 3 7 3 3 3}]]
} -result {1 {} 1}

test fail-overrange-missing-column {a missing register column fails} -body {
    fails overrange [save [table $beyond {3 0 3 3 3 7 3 3 3} -drop v(r2)]]
} -result {1 {} 1}

test fail-overrange-garbled {a garbled vin fails} -body {
    set lines [split [table $beyond {3 0 3 3 3 7 3 3 3}] \n]
    lset lines 9 [regsub {^(\s*\S+\s+\S+\s+)\S+} [lindex $lines 9] {\1O.3375}]
    fails overrange [save [join $lines \n]]
} -result {1 {} 1}

# POWER-DOWN

set enabled {v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0) v(en)}

# Code 5 until en falls 7.05 ns into period 3, code 2 from period 5, clk held low in periods 6
# and 7, en up again 7.05 ns into period 9, at 97.05 ns. Conversions 4, 5, 8 and 9 are in
# power-down, and conversion j is taken at 10 j + 5.1 ns.
proc asleep {codes args} {
    set count [llength $codes]
    set options [dict merge [list -columns $::enabled -en {} -vdd 1.8] $args]
    set enables [dict get $options -en]
    if {$enables eq ""} {
        set enables [concat {1 1 1} [lrepeat 6 0] [lrepeat [expr {$count - 9}] 1]]
    }
    set runs [lrepeat $count 1]
    lset runs 6 0
    lset runs 7 0
    set inputs [concat [lrepeat 5 [centre 5]] [lrepeat [expr {$count - 5}] [centre 2]]]
    clocked [periods $inputs $codes en $enables run $runs] -columns [dict get $options -columns] \
            -vdd [dict get $options -vdd]
}

test powerdown-clean {7 throughout power-down and right from the first conversion after} -body {
    figures powerdown [asleep {5 5 5 5 7 7 0 0 7 7 2 2 2 2}]
} -result {pd_conversions 4 stale_codes 0 wake_ns 8.050}

test powerdown-flicker {a wrong code after the first right one moves the wake-up only} -body {
    figures powerdown [asleep {5 5 5 5 7 7 0 0 7 7 7 3 2 3 2 2 2}]
} -result {pd_conversions 4 stale_codes 1 wake_ns 48.050}

test powerdown-stale {codes other than 7 in power-down are stale} -body {
    pick powerdown [asleep {5 5 5 5 7 2 0 0 5 7 2 2 2 2}] {stale_codes wake_ns}
} -result {2 8.050}

test powerdown-before {wrong codes before en falls are not counted} -body {
    pick powerdown [asleep {5 4 5 4 7 7 0 0 7 7 2 2 2 2}] {stale_codes wake_ns}
} -result {0 8.050}

test powerdown-vdd {en is read at half of vdd} -body {
    pick powerdown [asleep {5 5 5 5 7 7 0 0 7 7 7 7 2 2} -vdd 1.71] {stale_codes wake_ns}
} -result {0 28.050}

test fail-powerdown-never-right {no right code after en rises fails} -body {
    fails powerdown [save [asleep {5 5 5 5 7 7 0 0 7 7 7 7 7 7}]]
} -result {1 {} 1}

test fail-powerdown-last-wrong {a wrong last code fails} -body {
    fails powerdown [save [asleep {5 5 5 5 7 7 0 0 7 7 2 2 2 3}]]
} -result {1 {} 1}

test fail-powerdown-no-fall {en that never falls fails} -body {
    fails powerdown [save [asleep {5 5 5 5 5 2 0 0 2 2 2 2 2 2} -en [lrepeat 14 1]]]
} -result {1 {} 1}

test fail-powerdown-no-rise {en that never rises fails} -body {
    fails powerdown [save [asleep {5 5 5 5 7 7 0 0 7 7 7 7 7 7} -en {1 1 1 0 0 0 0 0 0 0 0 0 0 0}]]
} -result {1 {} 1}

test fail-powerdown-twice {en that falls twice fails} -body {
    fails powerdown [save [asleep {5 5 5 5 7 7 0 0 7 7 2 7 2 2} -en {1 1 1 0 0 0 0 0 0 1 0 1 1 1}]]
} -result {1 {} 1}

test fail-powerdown-no-conversion {en low only while clk is held fails} -body {
    fails powerdown [save [asleep {5 5 5 5 5 2 0 0 2 2 2 2 2 2} -en {1 1 1 1 1 0 0 1 1 1 1 1 1 1}]]
} -result {1 {} 1}

test fail-powerdown-missing-en {a table without en fails} -body {
    fails powerdown [save [asleep {5 5 5 5 7 7 0 0 7 7 2 2 2 2} -columns [lrange $enabled 0 end-1]]]
} -result {1 {} 1}

test fail-powerdown-garbled {a garbled en fails} -body {
    set lines [split [asleep {5 5 5 5 7 7 0 0 7 7 2 2 2 2}] \n]
    lset lines 30 [regsub {\S+$} [lindex $lines 30] 1,8]
    fails powerdown [save [join $lines \n]]
} -result {1 {} 1}

# SINE
# The sine deck's record: 8 settling conversions, then 63 cycles in 128. Conversion j holds a
# full-scale sine at record index j - 8 with a phase of 0.1 rad, which keeps every input off a
# threshold, as in tests/enob.test.

source [file join $root model enob.tcl]

proc sine_inputs {{count 136} {cycles 63} {swing 0.3}} {
    set inputs {}
    for {set j 0} {$j < $count} {incr j} {
        lappend inputs [expr {0.6 + $swing * sin(2.0 * acos(-1) * $cycles * ($j - 8) / 128.0 + 0.1)}]
    }
    return $inputs
}

proc quantised {inputs} {
    set codes {}
    foreach input $inputs {
        lappend codes [expr {min(7, max(0, int(floor(($input - 0.3) / 0.075))))}]
    }
    return $codes
}

proc record {codes} {
    lrange $codes 8 135
}

proc shape {path pattern} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach name {sine_cycles sine_record sine_settle} {
        if {![regexp -line [format $pattern $name] $text -> value]} {
            error "$path gives no $name"
        }
        lappend values $value
    }
    return $values
}

# enob.test finds 2.96223 bits for this record, and SINAD = 6.02 * 2.96223 + 1.76 = 19.593 dB.
test sine-ideal {an ideal 3-bit quantiser gives the ideal ENOB} -body {
    set inputs [sine_inputs]
    set result [figures sine [table $inputs [quantised $inputs]]]
    list [dict get $result conversions] [near [dict get $result enob_bits] 2.96223 6e-4] \
            [near [dict get $result sinad_db] 19.593 6e-4]
} -result {128 ok ok}

test sine-settle {codes of the settling conversions are dropped} -body {
    set inputs [sine_inputs]
    set codes [concat [lrepeat 8 7] [record [quantised $inputs]]]
    near [pick sine [table $inputs $codes] enob_bits] 2.96223 6e-4
} -result ok

test sine-references {the swing follows the reference pins} -body {
    set inputs {}
    foreach input [sine_inputs] {
        lappend inputs [expr {0.6 + ($input - 0.6) * 0.2981 / 0.3}]
    }
    set codes [quantised [sine_inputs]]
    near [pick sine [table $inputs $codes -vrp 0.8981 -vrn 0.3019 -vdd 1.71] enob_bits] 2.96223 6e-4
} -result ok

# One LSB flipped in one code costs about 0.06 bits, computed here from the same record.
test sine-flip {one wrong code lowers the ENOB by its computed amount} -body {
    set inputs [sine_inputs]
    set codes [quantised $inputs]
    lset codes 18 [expr {[lindex $codes 18] ^ 1}]
    set expected [enob::bits [record $codes] 63]
    list [near [pick sine [table $inputs $codes] enob_bits] $expected 6e-4] \
            [expr {$expected < 2.96223 - 0.05}]
} -result {ok 1}

test sine-worse {a code flipped in its top bit costs more than one flipped in its lowest} -body {
    set inputs [sine_inputs]
    set codes [quantised $inputs]
    set low $codes
    set high $codes
    lset low 50 [expr {[lindex $codes 50] ^ 1}]
    lset high 50 [expr {[lindex $codes 50] ^ 4}]
    set low_bits [pick sine [table $inputs $low] enob_bits]
    set high_bits [pick sine [table $inputs $high] enob_bits]
    list [near $low_bits [enob::bits [record $low] 63] 6e-4] \
            [near $high_bits [enob::bits [record $high] 63] 6e-4] [expr {$high_bits < $low_bits - 0.3}]
} -result {ok ok 1}

# A record of whole cycles repeats, so codes a conversion late are the same record rotated by
# one, and the fit takes the phase: the ENOB cannot show a delay.
test sine-delay {codes one conversion late give the ENOB of the record rotated by one} -body {
    set inputs [sine_inputs]
    set codes [quantised [concat [lindex $inputs end] [lrange $inputs 0 end-1]]]
    near [pick sine [table $inputs $codes] enob_bits] [enob::bits [record $codes] 63] 6e-4
} -result ok

test sine-deck-bench {the sine deck and the model bench convert the same record} -body {
    list [shape [file join $root benches sine.sp] {^\.param\s.*\m%s=(\S+)}] \
            [shape [file join $root model bench.tcl] {^set\s+%s\s+(\S+)}]
} -result {{63 128 8} {63 128 8}}

test fail-sine-short {a table one conversion short fails} -body {
    set inputs [sine_inputs 135]
    fails sine [save [table $inputs [quantised $inputs]]]
} -result {1 {} 1}

test fail-sine-missing-column {a table without a register column fails} -body {
    set inputs [sine_inputs]
    fails sine [save [table $inputs [quantised $inputs] -drop v(r1)]]
} -result {1 {} 1}

test fail-sine-missing-vin {a table without vin fails} -body {
    set inputs [sine_inputs]
    fails sine [save [table $inputs [quantised $inputs] -drop v(vin)]]
} -result {1 {} 1}

test fail-sine-garbled {a garbled register value in the record fails} -body {
    set inputs [sine_inputs]
    set lines [split [table $inputs [quantised $inputs]] \n]
    lset lines 500 [regsub {\S+$} [lindex $lines 500] 1.8e+0O]
    fails sine [save [join $lines \n]]
} -result {1 {} 1}

test fail-sine-cycles {vin of 61 cycles in place of 63 fails} -body {
    set inputs [sine_inputs 136 61]
    fails sine [save [table $inputs [quantised $inputs]]]
} -result {1 {} 1}

test fail-sine-half-scale {vin of half the full scale fails} -body {
    set inputs [sine_inputs 136 63 0.15]
    fails sine [save [table $inputs [quantised $inputs]]]
} -result {1 {} 1}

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
