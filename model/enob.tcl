#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts figures.tcl]

namespace eval enob {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable least 64               ;# samples in a record
}

# RECORD

proc enob::check {samples cycles} {
    variable number
    variable least
    set count [llength $samples]
    if {$count < $least} {
        error "$count samples, fewer than $least"
    }
    foreach sample $samples {
        if {![regexp $number $sample]} {
            error "not a number: $sample"
        }
    }
    if {![string is integer -strict $cycles] || $cycles <= 0 || 2 * $cycles >= $count} {
        error "$cycles cycles in $count samples is not a coherent tone below Nyquist"
    }
    set a $cycles
    set b $count
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    if {$a != 1} {
        error "$cycles cycles and $count samples share the factor $a, so phases repeat"
    }
}

# FIT
# Three-parameter least-squares fit at the known frequency of a coherent record:
# x(n) = a cos(w n) + b sin(w n) + c. The normal equations are solved in full, not taken as
# orthogonal.

proc enob::fit {samples cycles} {
    check $samples $cycles
    set count [llength $samples]
    set omega [expr {2.0 * acos(-1) * $cycles / $count}]
    set rows {}
    set n 0
    foreach sample $samples {
        lappend rows [list [expr {cos($omega * $n)}] [expr {sin($omega * $n)}] 1.0]
        incr n
    }

    set matrix {}
    for {set i 0} {$i < 3} {incr i} {
        set line {}
        for {set j 0} {$j < 3} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows sample $samples {
            set sum [expr {$sum + [lindex $row $i] * $sample}]
        }
        lappend line $sum
        lappend matrix $line
    }
    lassign [solve $matrix] a b c

    set power 0.0
    foreach row $rows sample $samples {
        set residual [expr {$sample - $a * [lindex $row 0] - $b * [lindex $row 1] - $c}]
        set power [expr {$power + $residual * $residual}]
    }
    dict create amplitude [expr {hypot($a, $b)}] offset $c \
            phase [expr {atan2($a, $b)}] residual_rms [expr {sqrt($power / $count)}]
}

# Gaussian elimination with partial pivoting on an augmented 3 x 4 matrix.
proc enob::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "singular fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# SINAD AND ENOB

proc enob::sinad_db {samples cycles} {
    set fitted [fit $samples $cycles]
    set amplitude [dict get $fitted amplitude]
    set rms [dict get $fitted residual_rms]
    if {$amplitude <= 0.0} {
        error "no tone in the record"
    }
    if {$rms <= 1e-9 * $amplitude} {
        error "the record fits a sine exactly, so SINAD is unbounded"
    }
    expr {20.0 * log10($amplitude / sqrt(2.0) / $rms)}
}

proc enob::bits {samples cycles} {
    expr {([sinad_db $samples $cycles] - 1.76) / 6.02}
}

# MAIN
# A file of one sample a line.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh enob.tcl CYCLES FILE"
        exit 1
    }
    lassign $argv cycles path
    if {[catch {
        set samples [regexp -all -inline {\S+} [read_text $path]]
        set sinad [enob::sinad_db $samples $cycles]
    } message]} {
        puts stderr "enob.tcl: $message"
        exit 1
    }
    puts "sinad_db = [format %.3f $sinad]"
    puts "enob_bits = [format %.4f [expr {($sinad - 1.76) / 6.02}]]"
}
