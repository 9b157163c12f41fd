package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model enob.tcl]

# RECORDS
# A coherent sine near Nyquist, 63 cycles in 128 samples, in LSB. The phase of 0.1 rad keeps every
# sample off a code edge.
proc sine {amplitude offset {count 128} {cycles 63}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * sin(2.0 * acos(-1) * $cycles * $n / $count + 0.1)}]
    }
    return $samples
}

proc quantized {samples} {
    set codes {}
    foreach sample $samples {
        lappend codes [expr {min(7, max(0, int(floor($sample))))}]
    }
    return $codes
}

proc case_samples {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    regexp -all -inline {\S+} $text
}

# KNOWN ANSWERS
# An ideal 3-bit quantizer of a full-scale sine falls a little short of 3 bits, because the
# error of so few codes is not uniform.
test ideal-1 {ideal 3-bit quantizer of a full-scale sine} -body {
    set bits [enob::bits [quantized [sine 4.0 4.0]] 63]
    expr {abs($bits - 2.96223) < 1e-4 ? "ok" : $bits}
} -result ok

# Alternating noise of 0.1 LSB is orthogonal to the tone and the offset, so the residual is that
# noise alone: SINAD = 10 log10((2^2 / 2) / 0.1^2) = 23.0103 dB.
test noise-1 {sine with alternating noise of known power} -body {
    set samples {}
    set n 0
    foreach sample [sine 2.0 3.5] {
        lappend samples [expr {$sample + (($n % 2) ? -0.1 : 0.1)}]
        incr n
    }
    list [format %.4f [enob::sinad_db $samples 63]] [format %.4f [enob::bits $samples 63]]
} -result {23.0103 3.5300}

# Uniform noise of width 0.5 LSB from a fixed seed has a variance of 0.5^2/12, so a tone of
# amplitude 2 gives SINAD = 10 log10(2 / (0.25/12)) = 19.823 dB and 3.0005 bits.
test noise-2 {sine with seeded uniform noise} -body {
    expr {srand(7)}
    set samples {}
    foreach sample [sine 2.0 3.5 1024 511] {
        lappend samples [expr {$sample + 0.5 * (rand() - 0.5)}]
    }
    expr {abs([enob::bits $samples 511] - 3.0005) < 0.03}
} -result 1

test fit-1 {amplitude and offset of a sampled sine} -body {
    set fitted [enob::fit [sine 1.5 3.25] 63]
    list [format %.6f [dict get $fitted amplitude]] [format %.6f [dict get $fitted offset]] \
            [format %.6f [dict get $fitted phase]]
} -result {1.500000 3.250000 0.100000}

# BAD RECORDS
test bad-1 {a record of 63 samples is too short} -body {
    enob::bits [lrange [quantized [sine 4.0 4.0]] 0 62] 31
} -returnCodes error -result {63 samples, fewer than 64}

test bad-swapped {the cycles given where the record belongs fail} -body {
    enob::bits 63 [quantized [sine 4.0 4.0]]
} -returnCodes error -result {1 samples, fewer than 64}

test bad-2 {a garbled sample fails} -body {
    enob::bits [case_samples enob_garbled.txt] 31
} -returnCodes error -result {not a number: 3,5}

test bad-3 {cycles sharing a factor with the record fail} -body {
    enob::bits [quantized [sine 4.0 4.0 128 62]] 62
} -returnCodes error -result {62 cycles and 128 samples share the factor 2, so phases repeat}

test bad-4 {a tone at or above Nyquist fails} -body {
    enob::bits [quantized [sine 4.0 4.0]] 64
} -returnCodes error -result {64 cycles in 128 samples is not a coherent tone below Nyquist}

test bad-5 {a record without a residual fails} -body {
    enob::bits [sine 2.0 3.5] 63
} -returnCodes error -result {the record fits a sine exactly, so SINAD is unbounded}

test bad-6 {the command fails on a missing file} -body {
    exec [info nameofexecutable] [file join $::root model enob.tcl] 31 [file join $::cases enob_none.txt]
} -returnCodes error -match glob -result {*enob_none.txt*}

cleanupTests
