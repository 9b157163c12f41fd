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

# POWER-DOWN CODES
set scratch {}

# Falling clock edges at 5, 15, 25 and 35 ns, and the registers change at each rising edge, so
# that the conversion at 5 ns reads the first code at 15 ns. vin at the centre of code 5 until 10 ns, then of code 2. en falls at 12 ns
# and rises at 28 ns, so the conversions at 15 and 25 ns are in power-down.
proc wake_table {args} {
    set options [dict merge {-codes {5 7 7 2} -en {1 1 0 0 1 1}} $args]
    set codes [concat 0 [dict get $options -codes]]
    set lines {{time v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0) v(en)}}
    foreach time {0 4.9 5.1 9.9 10.1 14.9 15.1 19.9 20.1 24.9 25.1 29.9 30.1 34.9 35.1 39.9} {
        set clock [expr {fmod($time, 10.0) < 5.0 ? 1.8 : 0.0}]
        set input [expr {$time < 10.0 ? 0.7125 : 0.4875}]
        set code [lindex $codes [expr {int($time / 10.0)}]]
        set enable [lindex [dict get $options -en] [expr {$time < 11.9 ? 0 : ($time < 12.1 ? 1 : ($time < 27.9 ? 2 : 4))}]]
        set line [format "%.4e %g %g 0.9 0.3 1.8" [expr {$time * 1e-9}] $clock $input]
        foreach weight {4 2 1} {
            append line " " [expr {$code & $weight ? 1.8 : 0}]
        }
        lappend lines "$line [expr {$enable * 1.8}]"
    }
    save [join $lines \n]
}

proc save {text} {
    set channel [file tempfile path wake_codes.txt]
    puts $channel $text
    close $channel
    lappend ::scratch $path
    return $path
}

test wake_known {time, code, ideal code and en of each conversion} -body {
    wake_codes [wake_table]
} -result {{0.0050 5 5 1} {0.0150 7 2 0} {0.0250 7 2 0}}

test wake_codes_in_order {unequal codes come out in the order of their conversions} -body {
    lmap row [wake_codes [wake_table -codes {2 7 5 4}]] {lindex $row 1}
} -result {2 7 5}

test wake_no_rise {en that never rises fails} -body {
    wake_codes [wake_table -en {1 1 0 0 0 0}]
} -returnCodes error -match glob -result {*en falls 1 times and rises 0 times*}

test wake_no_en {a table without en fails} -body {
    set path [wake_table]
    set text [string map {" v(en)" ""} [read_text $path]]
    wake_codes [save $text]
} -returnCodes error -match glob -result {*has no column v(en)}

test wake_garbled {a value that is not a number fails} -body {
    set text [read_text [wake_table]]
    set text [regsub -line {^(\S+ \S+ )0\.7125} $text {\1O.7125}]
    wake_codes [save $text]
} -returnCodes error -match glob -result {*v(vin) is not a number: O.7125}

file delete {*}$scratch
cleanupTests
