package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches window_drift.tcl]

proc case {name} {
    file join $::cases $name
}

proc pick {figures names} {
    set result {}
    foreach name $names {
        lappend result [dict get $figures $name]
    }
    return $result
}

set drift_names {drift_cal_mv drift_cold_mv drift_hot_mv drift_worst_mv}
set code_names {}
for {set j 0} {$j < 16} {incr j} {
    lappend code_names code$j
}

# SEARCH
# Readings at trim zero, then with bits 4 to 0 tried, against vdd/2 = 0.9 V.
test code-1 {high at trim zero: sign 0, a bit kept while t stays high} -body {
    drift::code {1.7 0.1 1.75 0.2 1.6 1.65} 0.9
} -result 11

test code-2 {low at trim zero: sign 1, a bit kept while t stays low} -body {
    drift::code {0.2 0.15 1.7 0.3 1.5 0.6} 0.9
} -result -21

test code-3 {readings near the level are taken against it, not against the rails} -body {
    drift::code {0.95 0.85 0.91 0.89 0.88 0.87} 0.9
} -result 8

test code-4 {every trial flips: code zero, every trial holds: full range} -body {
    list [drift::code {0.52 1.6 1.6 1.6 1.6 1.6} 0.9] [drift::code {1.2 1.7 1.7 1.7 1.7 1.7} 0.9] \
            [drift::code {0.3 0.2 0.2 0.2 0.2 0.2} 0.9]
} -result {0 31 -31}

test code-5 {five readings fail} -body {
    drift::code {1.7 0.1 1.75 0.2 1.6} 0.9
} -returnCodes error -result {5 readings of t, not 6}

test code-6 {a garbled reading fails} -body {
    drift::code {1.7 0.1 1.7x 0.2 1.6 1.65} 0.9
} -returnCodes error -result {reading of t is not a number: 1.7x}

# LEVELS
test level-1 {taps at sp = 8: W0 on f16, W1..W8 on f17..f24, W9..W15 on f9..f15} -body {
    set taps {}
    foreach j {0 1 8 9 15} {
        lappend taps [drift::tap $j 8]
    }
    set taps
} -result {16 17 24 9 15}

test level-2 {levels from the pins} -body {
    list [format %.5f [drift::level 8 8 0.9 0.3]] [format %.5f [drift::level 9 8 0.9 0.3]] \
            [format %.5f [drift::level 15 8 0.8984 0.3016]]
} -result {0.75000 0.46875 0.58135}

# WORST
test worst-1 {the largest magnitude, in either order} -body {
    list [drift::worst {0.1 2.5 -3.1 0.2}] [drift::worst {0.1 -3.1 2.5 0.2}] [drift::worst {-1.9 1.7}]
} -result {3.1 3.1 1.9}

test worst-2 {no errors fail} -body {
    drift::worst {}
} -returnCodes error -result {no transition errors}

test worst-3 {a garbled error fails} -body {
    drift::worst {0.1 2.5x 0.2}
} -returnCodes error -result {transition error is not a number: 2.5x}

# KNOWN RUNS
# Crossings at their levels from each stage's own pins plus set errors: at 27 C 0.25 mV and W5 at
# -0.8; at -40 C 0.1 mV with W3 +2.5 and W12 -3.1; at 125 C -0.3 mV with W0 -1.7 and W15 +1.9.
# The second run has W3 +2.2 and W12 -1.4 cold, and W0 -3.3 and W15 +2.9 hot.
test run-1 {codes of the search} -body {
    pick [drift::results [case window_drift_cold.log]] $code_names
} -result {11 -21 8 0 0 0 0 0 0 0 0 0 0 0 0 0}

test run-2 {errors against the levels of each stage's pins, with their signs} -body {
    pick [drift::results [case window_drift_cold.log]] \
            {error5_cal_mv error6_cal_mv error3_cold_mv error12_cold_mv error0_hot_mv error15_hot_mv error8_hot_mv}
} -result {-0.800 0.250 2.500 -3.100 -1.700 1.900 -0.300}

test run-3 {cold worse than hot} -body {
    pick [drift::results [case window_drift_cold.log]] $drift_names
} -result {0.800 3.100 1.900 3.100}

test run-4 {hot worse than cold} -body {
    pick [drift::results [case window_drift_hot.log]] $drift_names
} -result {0.800 2.200 3.300 3.300}

test run-5 {the bias line of each stage} -body {
    pick [drift::results [case window_drift_cold.log]] {bias_cal_v bias_cold_v bias_hot_v}
} -result {0.8201 0.6957 1.0031}

# BAD RUNS
test bad-1 {a missing log fails} -body {
    drift::results [case window_drift_none.log]
} -returnCodes error -match glob -result {no file *}

test bad-2 {a run that stops within the cold stage fails} -body {
    drift::results [case window_drift_short.log]
} -returnCodes error -match glob -result {*has no cross6_cold_v}

test bad-3 {a garbled crossing fails} -body {
    drift::results [case window_drift_garbled.log]
} -returnCodes error -match glob -result {*cross7_cold_v is not a number: 7.30x8750000e-01}

test bad-4 {a stage left at the corner's temperature fails} -body {
    drift::results [case window_drift_warm.log]
} -returnCodes error -result {stage hot ran an analysis at 25.000000 C, not 125 C}

test bad-5 {a bias line that does not move with the temperature fails} -body {
    drift::results [case window_drift_still.log]
} -returnCodes error -match glob -result {bias line at -40, 27 and 125 C is *the models did not follow the temperature}

test bad-6 {a code other than its readings give fails} -body {
    drift::results [case window_drift_code.log]
} -returnCodes error -result {comparator 2 took code 9, and its readings give 8}

test bad-7 {a stage with no analysis, or missing, fails} -body {
    set text "stage calibration\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nstage cal\n"
    list [catch {drift::check_temperatures $text {calibration 27 cal 27}} one] $one \
            [catch {drift::check_temperatures $text {calibration 27 cal 27 cold -40}} two] $two
} -result {1 {stage cal has no analysis} 1 {stages calibration cal, not calibration cal cold}}

# DECK
test deck-1 {six operating points calibrate, and every stage sets its temperature first} -body {
    set text [drift::deck {cells.spice} header.spice]
    set calibration [string range $text [string first "stage calibration" $text] [string first "stage cal\"" $text]]
    list [regexp -all -line {^op$} $calibration] [regexp -all -line {^option temp=(\S+)$} $text] \
            [regexp -inline -all -line {^option temp=\S+$} $text] [string match "*.include header.spice\n.end\n" $text]
} -result {6 4 {{option temp=27} {option temp=27} {option temp=-40} {option temp=125}} 1}

cleanupTests
