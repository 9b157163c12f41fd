package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts datasheet.tcl]
set cases [file join $here cases datasheet]

test figures_known {each named figure is read from its own line} -body {
    read_figures [file join $cases post.log] {t2_mv t1_mv}
} -result {t2_mv 452.998 t1_mv 377.997}

test figures_whole_name {t1_mv is not read from the line of t12_mv} -body {
    dict get [read_figures [file join $cases post.log] {t1_mv}] t1_mv
} -result 377.997

test figures_missing_name {a figure the log lacks fails} -body {
    read_figures [file join $cases post.log] {t3_mv}
} -returnCodes error -match glob -result {*has no t3_mv}

test figures_garbled {a value that is not a number fails} -body {
    read_figures [file join $cases garbled.log] {t1_mv}
} -returnCodes error -match glob -result {*t1_mv is not a number: 3x7.9}

test figures_missing_file {a missing log fails} -body {
    read_figures [file join $cases nothing.log] {t1_mv}
} -returnCodes error -match glob -result {no file *}

test sigmas_known {each comparator's sigma at each corner} -body {
    set sigmas [read_sigmas [file join $cases values.csv] {tt ff_hot}]
    list [dict get $sigmas tt 1] [dict get $sigmas ff_hot 1] [dict get $sigmas ff_hot 6]
} -result {4.8 5.1 8.5}

test sigmas_missing_corner {a corner without sigma rows fails} -body {
    read_sigmas [file join $cases values.csv] {tt ss_cold}
} -returnCodes error -result "[file join $cases values.csv] has no sigma of comparator 1 at ss_cold"

test sigmas_garbled {a sigma that is not a number fails} -body {
    read_sigmas [file join $cases values_garbled.csv] {tt ff_hot}
} -returnCodes error -result "[file join $cases values_garbled.csv] gives the sigma of comparator 6 at tt as 8.3x"

cleanupTests
