package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches window_codes.tcl]
set cases [file join $root tests cases]
set scratch {}
source [file join $root benches window_schedule.tcl]

set bench_columns {v(clk) v(vinw) v(vrp) v(vrn) v(vdd) v(r3) v(r2) v(r1) v(r0) v(rover) v(cal)
        v(cal_done) v(sp3) v(sp2) v(sp1) v(sp0)}

# CONVERTER
# The ideal window converter reads the taps of the pins: count of f_(sp+1)..f_(sp+16) below vinw.

proc ideal_count {input sp vrp vrn} {
    set count 0
    for {set m [expr {$sp + 1}]} {$m <= $sp + 16} {incr m} {
        if {$vrn + $m * ($vrp - $vrn) / 32.0 < $input} {
            incr count
        }
    }
    return $count
}

# A count one step away, never beyond 0 and 16
proc one_off {count} {
    expr {$count == 16 ? 15 : $count + 1}
}

# w and over as the code 16 over + w
proc code_of {count} {
    expr {$count == 16 ? 31 : min($count, 15)}
}

# BENCH TABLE
# Entries are dicts of level (LSB_w above the source's vrn), sp, cal, rstn and enw, one a 10 ns
# cycle, and one more cycle repeats the last so that the registers show its code. clk crosses vdd/2
# at 1.05 and 6.05 ns into each cycle, vinw moves with the rising edge, the registers and cal_done
# follow 0.4 ns after it, and the pins change from 8 to 8.1 ns to the next entry's values.
#   -count    dict of cycle and count, the converter's count in place of the ideal one
#   -volts    dict of cycle and vinw in volts, in place of the entry's level
#   -done     rising edges from cal rising to cal_done rising, or none
#   -source   vrp and vrn of the sources, from which the levels are taken (the pins by default)
proc bench {entries args} {
    set options [dict merge [list -vdd 1.8 -vrp 0.9 -vrn 0.3 -source {} -count {} -volts {} \
            -done 26 -columns $::bench_columns -drop {}] $args]
    dict with options {}
    lassign [expr {${-source} eq "" ? [list ${-vrp} ${-vrn}] : ${-source}}] high low
    lappend entries [lindex $entries end]

    set start {}
    set stop {}
    set n 0
    foreach entry $entries {
        set cal [dict get $entry cal]
        if {$cal && $start eq ""} {
            set start $n
        }
        if {!$cal && $start ne "" && $stop eq ""} {
            set stop $n
        }
        incr n
    }

    set inputs {}
    set codes {}
    set n 0
    foreach entry $entries {
        set input [expr {[dict exists ${-volts} $n] ? [dict get ${-volts} $n]
                : $low + [dict get $entry level] * ($high - $low) / 32.0}]
        set count [expr {[dict exists ${-count} $n] ? [dict get ${-count} $n]
                : [ideal_count $input [dict get $entry sp] ${-vrp} ${-vrn}]}]
        lappend inputs $input
        lappend codes [code_of $count]
        incr n
    }

    set names [concat time ${-columns}]
    set text {}
    foreach name $names {
        if {$name ni ${-drop}} {
            append text " " [format %-16s $name]
        }
    }
    append text \n
    set done 0
    set code 0
    set previous [lindex $inputs 0]
    set n 0
    foreach entry $entries input $inputs {
        set next [lindex $entries [expr {min($n + 1, [llength $entries] - 1)}]]
        set shown [expr {$n == 0 ? 0 : [lindex $codes $n-1]}]
        set finished $done
        if {${-done} ne "none" && $start ne "" && $n == $start + ${-done} - 1} {
            set finished 1
        }
        if {$stop ne "" && $n == $stop} {
            set finished 0
        }
        foreach {offset clock level register ready pins} [list \
                0.0 0 $previous $code $done $entry   1.0 0 $previous $code $done $entry \
                1.1 1 $input $code $done $entry      1.35 1 $input $code $done $entry \
                1.45 1 $input $shown $finished $entry  6.0 1 $input $shown $finished $entry \
                6.1 0 $input $shown $finished $entry   8.0 0 $input $shown $finished $entry \
                8.1 0 $input $shown $finished $next] {
            set sp [dict get $pins sp]
            set enable [expr {[dict exists $pins enw] ? [dict get $pins enw] : 1}]
            set values [dict create time [expr {(10.0 * $n + $offset) * 1e-9}] \
                    v(clk) [expr {$clock * ${-vdd}}] v(vinw) $level v(vrp) ${-vrp} v(vrn) ${-vrn} \
                    v(vdd) ${-vdd} v(rover) [expr {($register >> 4) * ${-vdd}}] \
                    v(cal) [expr {[dict get $pins cal] * ${-vdd}}] v(cal_done) [expr {$ready * ${-vdd}}] \
                    v(enw) [expr {$enable * ${-vdd}}]]
            foreach bit {3 2 1 0} {
                dict set values v(r$bit) [expr {(($register >> $bit) & 1) * ${-vdd}}]
                dict set values v(sp$bit) [expr {(($sp >> $bit) & 1) * ${-vdd}}]
            }
            foreach name $names {
                if {$name ni ${-drop}} {
                    append text " " [format %.8e [dict get $values $name]]
                }
            }
            append text \n
        }
        set previous $input
        set code $shown
        set done $finished
        incr n
    }
    return $text
}

# The main bench's table, with entries changed by cycle: -sp and -level dicts replace them.
proc main_table {args} {
    set options [dict merge {-sp {} -level {}} $args]
    set entries [window_schedule]
    foreach key {sp level} {
        dict for {n value} [dict get $options -$key] {
            lset entries $n [dict replace [lindex $entries $n] $key $value]
        }
    }
    bench $entries {*}[dict remove $options -sp -level]
}

# The schedule holds each level of the judged phases for two cycles from cycle 34 on, so the
# second, odd, cycles are judged.
proc cycles {phase {which judged}} {
    set result {}
    set n 0
    foreach entry [window_schedule] {
        if {[dict get $entry phase] eq $phase && ($which eq "all" || $n % 2 == ($which eq "judged"))} {
            lappend result $n
        }
        incr n
    }
    return $result
}

proc entry {n} {
    lindex [window_schedule] $n
}

# The ideal count of cycle n of the schedule with the pins on the sources
proc count_at {n} {
    set entry [entry $n]
    ideal_count [expr {0.3 + [dict get $entry level] * 0.6 / 32}] [dict get $entry sp] 0.9 0.3
}

# A count dict with a count one off at each of the cycles
proc wrong_at {cycles} {
    set result {}
    foreach n $cycles {
        dict set result $n [one_off [count_at $n]]
    }
    return $result
}

# RAMP TABLE
# vinw rises at 1 mV/ns from 0.3 V at 100 ns to 0.9 V and falls back. t_j crosses vdd/2 where vinw
# is its tap plus offsets(j) plus delays(j) mV on the way up and minus the delay on the way down,
# with 0.1 ns edges.
#   -sp       the set point that places the taps
#   -before   t that pulse high from 20 to 30 ns, before the ramp
#   -extra    dict of j and extra {time level} points in ns and V
#   -invert   t that are low where they should be high
#   -high     t that stay high once risen
proc ramp_table {offsets args} {
    set options [dict merge {-sp 8 -vdd 1.8 -vrp 0.9 -vrn 0.3 -delays {} -before {} -extra {}
            -invert {} -high {} -drop {}} $args]
    dict with options {}
    set lsb [expr {(${-vrp} - ${-vrn}) / 32.0}]
    set waves [dict create v(vinw) [list 0 ${-vrn} 100 ${-vrn} [expr {100 + 1e3 * 32 * $lsb}] ${-vrp} \
            [expr {100 + 2e3 * 32 * $lsb}] ${-vrn} 1400 ${-vrn}] \
            v(vrp) [list 0 ${-vrp}] v(vrn) [list 0 ${-vrn}] v(vdd) [list 0 ${-vdd}]]
    for {set j 0} {$j < 16} {incr j} {
        set m [expr {$j <= ${-sp} ? $j + 16 : $j}]
        set level [expr {1e3 * $m * $lsb + [lindex $offsets $j]}]
        set delay [expr {[llength ${-delays}] ? [lindex ${-delays} $j] : 2.0 + 0.5 * $j}]
        set rise [expr {100 + $level + $delay}]
        set fall [expr {100 + 2e3 * 32 * $lsb - $level + $delay}]
        set points {0 0}
        if {$j in ${-before}} {
            lappend points 19.95 0 20.05 ${-vdd} 29.95 ${-vdd} 30.05 0
        }
        lappend points [expr {$rise - 0.05}] 0 [expr {$rise + 0.05}] ${-vdd}
        if {$j ni ${-high}} {
            lappend points [expr {$fall - 0.05}] ${-vdd} [expr {$fall + 0.05}] 0
        }
        if {[dict exists ${-extra} $j]} {
            set points [lsort -real -stride 2 -index 0 [concat $points [dict get ${-extra} $j]]]
        }
        if {$j in ${-invert}} {
            set points [lmap {time value} $points {list $time [expr {${-vdd} - $value}]}]
            set points [concat {*}$points]
        }
        dict set waves v(xdut.t$j) $points
    }
    foreach name ${-drop} {
        dict unset waves $name
    }
    waves $waves
}

# A table from piecewise-linear columns of times in ns and values, sampled at the times of all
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
        append text " " [format %.10e [expr {$time * 1e-9}]]
        foreach points [dict values $columns] {
            append text " " [format %.10e [sample $points $time]]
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

set offsets {0.4 -1.1 2.3 -0.7 1.6 -2.9 0.9 -0.2 1.3 -1.8 0.6 -3.4 2.0 -0.5 1.1 -1.4}

proc transitions {result} {
    set values {}
    for {set j 0} {$j < 16} {incr j} {
        lappend values [dict get $result transition${j}_mv]
    }
    return $values
}

proc formatted {values} {
    lmap value $values {format %.3f $value}
}

# POWER-DOWN TABLE
# 32 cycles at sp 8: code 3 until enw falls 8 ns into cycle 5, code 12 from cycle 6, enw up again
# 8 ns into cycle 15, at 158.05 ns, then holds of two cycles at codes 5 and 12 from cycle 24.
# Conversions 6 to 15 are in power-down, and conversion n is taken at 10 n + 6.05 ns.
proc asleep {codes args} {
    set options [dict merge {-enw {}} $args]
    set enables [dict get $options -enw]
    if {$enables eq ""} {
        set enables [concat [lrepeat 6 1] [lrepeat 10 0] [lrepeat 16 1]]
    }
    set entries {}
    set n 0
    foreach enable $enables {
        set code [expr {$n < 6 ? 3 : ($n < 24 || ($n / 2) % 2 == 1) ? 12 : 5}]
        lappend entries [dict create level [window_centre 8 $code] sp 8 cal 0 rstn 1 enw $enable]
        incr n
    }
    set counts {}
    set n 0
    foreach code $codes {
        dict set counts $n [expr {$code == 31 ? 16 : $code}]
        incr n
    }
    bench $entries -count $counts -done none -columns [concat $::bench_columns v(enw)] \
            {*}[dict remove $options -enw]
}

# Codes 3, 31 in power-down, then the codes of the holds from cycle 16
set awake {12 12 12 12 12 12 12 12 5 5 12 12 5 5 12 12}

proc sleeping {{after {}}} {
    concat [lrepeat 6 3] [lrepeat 10 31] [expr {$after eq "" ? $::awake : $after}]
}

# RUNNING

proc save {text} {
    set channel [file tempfile path window_codes.txt]
    puts -nonewline $channel $text
    close $channel
    lappend ::scratch $path
    return $path
}

proc run {arguments} {
    set channel [file tempfile errors window_codes.err]
    close $channel
    lappend ::scratch $errors
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$arguments 2> $errors} output options]} {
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

# Figures of a mode on a table's text, with the mode's further arguments
proc figures {mode text args} {
    lassign [run [concat $mode [list [save $text]] $args]] status output message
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

proc pick {names mode text args} {
    set result [figures $mode $text {*}$args]
    lmap name $names {dict get $result $name}
}

# Failure must mean a non-zero exit, a message on stderr and nothing on stdout.
proc fails {arguments} {
    lassign [run $arguments] status output message
    list [expr {$status != 0}] $output [expr {[string trim $message] ne ""}]
}

proc fails_on {mode text args} {
    fails [concat $mode [list [save $text]] $args]
}

# Replaces field index of data line number (1 the first) of a table's text
proc garble {text number index field} {
    set lines [split $text \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $number]]
    lset fields $index $field
    lset lines $number " [join $fields { }]"
    join $lines \n
}

set clean [main_table]
set main_figures {convert_errors track_errors recovery_errors setpoint_errors cal_cycles judged}

# MAIN JOB

test centres-clean {the main job reads every code centre at sp = 8 in schedule order, over as 16} -body {
    set result [figures centres $clean]
    list [dict get $result code_0] [dict get $result code_16] [dict get $result code_9] \
            [dict get $result centre_errors] [dict get $result cal_cycles] [llength [dict keys $result]]
} -result {0 31 9 0 26 19}

test centres-wrong {a code one off at the second cycle of code 7 is read and counted, the first cycle not} -body {
    set judged [lindex [cycles convert] 2]
    set first [expr {$judged - 1}]
    set counts [dict create $judged 8 [expr {$first - 2}] 3]
    list [dict get [entry $judged] level] [pick {code_7 code_16 centre_errors} centres [main_table -count $counts]]
} -result {15.5 {8 31 1}}

test centres-cut {a table that ends before the last code centre at sp = 8 fails} -body {
    set lines [split $clean \n]
    fails_on centres [join [lrange $lines 0 [expr {[llength $lines] / 4}]] \n]
} -result {1 {} 1}

# MAIN BENCH

test window-clean {the ideal converter on the schedule makes no error} -body {
    figures window $clean
} -result {convert_errors 0 track_errors 0 recovery_errors 0 setpoint_errors 0 cal_cycles 26 judged 93}

test window-phases {one to four wrong codes in the four judged phases, counted in each} -body {
    set wrong [concat [lrange [cycles convert] 5 5] [lrange [cycles track] 3 4] \
            [lrange [cycles recovery] 0 2] [lrange [cycles setpoint] 13 16]]
    pick $main_figures window [main_table -count [wrong_at $wrong]]
} -result {1 2 3 4 26 93}

test window-phases-reversed {four to one wrong codes in the four judged phases} -body {
    set wrong [concat [lrange [cycles convert] 0 3] [lrange [cycles track] 30 32] \
            [lrange [cycles recovery] 11 11] [lrange [cycles setpoint] 0 1]]
    pick $main_figures window [main_table -count [wrong_at $wrong]]
} -result {4 3 1 2 26 93}

test window-not-judged {wrong codes in reset, calibration and every first cycle of a level count nothing} -body {
    set wrong [concat {0 1} [cycles calibration all] [cycles convert first] [cycles track first] \
            [cycles recovery first] [cycles setpoint first]]
    pick $main_figures window [main_table -count [wrong_at $wrong]]
} -result {0 0 0 0 26 93}

test window-set-points {wrong codes at set points 0 and 15 are convert errors} -body {
    set judged [cycles convert]
    pick {convert_errors judged} window [main_table -count [wrong_at [list [lindex $judged 17] [lindex $judged 30]]]]
} -result {2 93}

test window-over {over wrong with w right counts, at full count and one below} -body {
    set first [lindex [cycles convert] 1]
    set second [lindex [cycles convert] 3]
    set counts [dict create $first 15 $second 16]
    list [count_at $first] [count_at $second] [pick convert_errors window [main_table -count $counts]]
} -result {16 15 2}

test window-excursions {the excursions to 0.3 V and 0.9 V are judged} -body {
    set judged [cycles recovery]
    list [dict get [entry [lindex $judged 0]] level] [dict get [entry [lindex $judged 6]] level] \
            [pick recovery_errors window [main_table -count [wrong_at [list [lindex $judged 0] [lindex $judged 6]]]]]
} -result {0 32 2}

test window-calibration {cal_done after a known number of rising edges} -body {
    lmap done {1 30 31 32} {pick cal_cycles window [main_table -done $done]}
} -result {1 30 31 32}

test window-references {the taps follow the reference pins} -body {
    figures window [main_table -vrp 1.0 -vrn 0.2 -vdd 1.71]
} -result {convert_errors 0 track_errors 0 recovery_errors 0 setpoint_errors 0 cal_cycles 26 judged 93}

test window-references-sources {a converter on fixed taps is wrong where the pins moved} -body {
    set counts {}
    set n 0
    foreach entry [window_schedule] {
        set input [expr {0.2 + [dict get $entry level] * 0.8 / 32}]
        dict set counts $n [ideal_count $input [dict get $entry sp] 0.9 0.3]
        incr n
    }
    set result [figures window [main_table -vrp 1.0 -vrn 0.2 -count $counts]]
    expr {[dict get $result convert_errors] > 10 && [dict get $result track_errors] > 10}
} -result 1

test window-pins-drop {the pins 1.9 mV inside the sources} -body {
    pick $main_figures window [main_table -vrp 0.8981 -vrn 0.3019 -source {0.9 0.3}]
} -result {0 0 0 0 26 93}

test window-guard {a judged level 3.5 mV above a tap is judged, 2.5 mV above fails} -body {
    set n [lindex [cycles convert] 0]
    set volts [dict create [expr {$n - 1}] 0.47225 $n 0.47225]
    set near [dict create [expr {$n - 1}] 0.47125 $n 0.47125]
    list [pick {convert_errors judged} window [main_table -volts $volts]] \
            [fails_on window [main_table -volts $near]]
} -result {{0 93} {1 {} 1}}

test window-hold {vinw 12 mV apart in a hold is one level, 16 mV apart fails} -body {
    set n [lindex [cycles track] 4]
    set level [expr {0.3 + [dict get [entry $n] level] * 0.01875}]
    list [pick judged window [main_table -volts [dict create [expr {$n - 1}] [expr {$level + 0.012}]]]] \
            [fails_on window [main_table -volts [dict create [expr {$n - 1}] [expr {$level + 0.016}]]]]
} -result {93 {1 {} 1}}

test fail-window-no-cal-done {cal_done that never rises fails} -body {
    fails_on window [main_table -done none]
} -result {1 {} 1}

test fail-window-late-cal-done {cal_done rising after cal falls fails} -body {
    fails_on window [main_table -done 34]
} -result {1 {} 1}

test fail-window-no-cal {a table in which cal never rises fails} -body {
    fails_on window [bench [lmap entry [window_schedule] {dict replace $entry cal 0}]]
} -result {1 {} 1}

test fail-window-sp {a set point pin off the schedule fails} -body {
    fails_on window [main_table -sp {150 9}]
} -result {1 {} 1}

test fail-window-short {a table one cycle short fails} -body {
    set entries [lrange [window_schedule] 0 end-1]
    fails_on window [bench $entries]
} -result {1 {} 1}

test fail-window-shifted {a table one cycle late fails} -body {
    set entries [concat [lrange [window_schedule] 0 0] [window_schedule]]
    fails_on window [bench $entries]
} -result {1 {} 1}

test fail-window-level {a level off the schedule, held, breaks the schedule's holds and fails} -body {
    fails_on window [main_table -level {40 8.5}]
} -result {1 {} 1}

test fail-window-missing-columns {the table without rover, cal_done, sp0 or vinw fails} -body {
    lmap column {v(rover) v(cal_done) v(sp0) v(vinw)} {fails_on window [main_table -drop $column]}
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

test fail-window-garbled {a garbled register value fails} -body {
    fails_on window [garble $clean 900 9 1.8e+0O]
} -result {1 {} 1}

test fail-window-empty {an empty file and a header alone fail} -body {
    list [fails_on window {}] [fails_on window [lindex [split $clean \n] 0]\n]
} -result {{1 {} 1} {1 {} 1}}

test fail-window-missing-file {a missing file fails} -body {
    set path [save {}]
    file delete $path
    fails [list window $path]
} -result {1 {} 1}

test fail-usage {an unknown mode and a wrong count of arguments fail} -body {
    set path [save $clean]
    list [fails [list linearity $path]] [fails [list window $path 8]] [fails [list ramp $path 8]] \
            [fails [list powerdown]]
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

# RAMP

# window_ramp.txt is generated: ngspice -b window_ramp.cir, run in tests/cases, writes it.
test ramp-ngspice {a table written by ngspice wrdata at set point 5} -body {
    set channel [open [file join $cases window_ramp.txt]]
    set result [figures ramp [read $channel] 5 50]
    close $channel
    list [transitions $result] [dict get $result worst_transition_mv]
} -result [list [formatted $offsets] 3.400]

test ramp-offsets {the transitions at set point 8 with unequal delays} -body {
    set result [figures ramp [ramp_table $offsets] 8 50]
    list [transitions $result] [dict get $result worst_transition_mv]
} -result [list [formatted $offsets] 3.400]

test ramp-set-points {the taps at set points 0 and 15} -body {
    lmap sp {0 15} {transitions [figures ramp [ramp_table $offsets -sp $sp] $sp 50]}
} -result [list [formatted $offsets] [formatted $offsets]]

test ramp-wrong-set-point {a ramp of set point 5 read at set point 4 puts t5 a half window off} -body {
    lindex [transitions [figures ramp [ramp_table $offsets -sp 5] 4 50]] 5
} -result 297.100

test ramp-references {the taps follow the reference pins} -body {
    transitions [figures ramp [ramp_table $offsets -vrp 1.0 -vrn 0.2 -vdd 1.71] 8 50]
} -result [formatted $offsets]

test ramp-worst-first {the larger error first} -body {
    set values [lrepeat 16 0.1]
    lset values 2 -2.5
    lset values 13 1.5
    pick worst_transition_mv ramp [ramp_table $values] 8 50
} -result 2.500

test ramp-worst-last {the larger error last} -body {
    set values [lrepeat 16 0.1]
    lset values 2 1.5
    lset values 13 -2.5
    pick worst_transition_mv ramp [ramp_table $values] 8 50
} -result 2.500

test ramp-worst-positive {errors all below their taps give a positive worst} -body {
    set values [lrepeat 16 -0.3]
    lset values 7 -1.2
    pick {transition7_mv transition8_mv worst_transition_mv} ramp [ramp_table $values] 8 50
} -result {-1.200 -0.300 1.200}

test ramp-before-start {crossings before the start are not read} -body {
    transitions [figures ramp [ramp_table $offsets -before {0 5 15}] 8 50]
} -result [formatted $offsets]

test fail-ramp-start {crossings before a start that lets them in fail} -body {
    fails_on ramp [ramp_table $offsets -before {3}] 8 10
} -result {1 {} 1}

test fail-ramp-no-fall {a t that never falls fails} -body {
    fails_on ramp [ramp_table $offsets -high {6}] 8 50
} -result {1 {} 1}

test fail-ramp-twice {a t that rises twice fails} -body {
    fails_on ramp [ramp_table $offsets -extra [dict create 9 {600 0 600.1 0 600.2 1.8}]] 8 50
} -result {1 {} 1}

test fail-ramp-inverted {a t that falls before it rises fails} -body {
    fails_on ramp [ramp_table $offsets -invert {4}] 8 50
} -result {1 {} 1}

test fail-ramp-missing-t {a table without t15 or vinw fails} -body {
    lmap column {v(xdut.t15) v(vinw)} {fails_on ramp [ramp_table $offsets -drop $column] 8 50}
} -result {{1 {} 1} {1 {} 1}}

test fail-ramp-garbled {a garbled t value fails} -body {
    fails_on ramp [garble [ramp_table $offsets] 20 12 nan] 8 50
} -result {1 {} 1}

test fail-ramp-empty {an empty file fails} -body {
    fails_on ramp {} 8 50
} -result {1 {} 1}

test fail-ramp-arguments {set points 16, -1, 3.5 and x, and a start that is no number, fail} -body {
    set text [ramp_table $offsets]
    concat [lmap sp {16 -1 3.5 x} {fails_on ramp $text $sp 50}] [list [fails_on ramp $text 8 5O]]
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

# POWER-DOWN

test powerdown-clean {w 15 and over throughout power-down, right from the first conversion after} -body {
    figures powerdown [asleep [sleeping]]
} -result {wake_ns 8.000 stale_codes 0 wrong_codes 0}

test powerdown-late {two more conversions at w 15 and over move the wake-up only} -body {
    figures powerdown [asleep [sleeping [lreplace $::awake 0 1 31 31]]]
} -result {wake_ns 28.000 stale_codes 0 wrong_codes 0}

test powerdown-stale {codes other than w 15 with over in power-down and before the first right one} -body {
    set codes [sleeping [lreplace $::awake 0 0 14]]
    lset codes 8 15
    lset codes 11 3
    pick {stale_codes wake_ns} powerdown [asleep $codes]
} -result {3 18.000}

test powerdown-judged {a wrong code at the second of a hold is a wrong code} -body {
    figures powerdown [asleep [sleeping [lreplace $::awake 9 9 6]]]
} -result {wake_ns 108.000 stale_codes 0 wrong_codes 1}

test powerdown-first {a wrong code at the first of a hold moves the wake-up only} -body {
    figures powerdown [asleep [sleeping [lreplace $::awake 8 8 6]]]
} -result {wake_ns 98.000 stale_codes 0 wrong_codes 0}

test powerdown-judged-asleep {a hold's second conversion before the first right one is no wrong code} -body {
    figures powerdown [asleep [sleeping [concat [lrepeat 10 31] [lrange $::awake 10 end]]]]
} -result {wake_ns 108.000 stale_codes 0 wrong_codes 0}

test powerdown-before {wrong codes before enw falls are not counted} -body {
    figures powerdown [asleep [lreplace [sleeping] 1 3 4 2 4]]
} -result {wake_ns 8.000 stale_codes 0 wrong_codes 0}

test fail-powerdown-never-right {no right code after enw rises fails} -body {
    fails_on powerdown [asleep [sleeping [lrepeat 16 31]]]
} -result {1 {} 1}

test fail-powerdown-last-wrong {a wrong last code fails} -body {
    fails_on powerdown [asleep [sleeping [lreplace $::awake end end 13]]]
} -result {1 {} 1}

test fail-powerdown-no-fall {enw that never falls fails} -body {
    fails_on powerdown [asleep [sleeping] -enw [lrepeat 32 1]]
} -result {1 {} 1}

test fail-powerdown-twice {enw that falls twice fails} -body {
    set enables [concat [lrepeat 6 1] [lrepeat 10 0] [lrepeat 4 1] {0 0} [lrepeat 10 1]]
    fails_on powerdown [asleep [sleeping] -enw $enables]
} -result {1 {} 1}

test fail-powerdown-missing-enw {the window table without enw fails} -body {
    fails_on powerdown [asleep [sleeping] -drop v(enw)]
} -result {1 {} 1}

test fail-powerdown-garbled {a garbled enw fails} -body {
    fails_on powerdown [garble [asleep [sleeping]] 100 17 1,8]
} -result {1 {} 1}

test fail-powerdown-near-tap {a level after wake-up within 3 mV of a tap fails} -body {
    fails_on powerdown [asleep [sleeping] -volts {20 0.6165 21 0.6165}]
} -result {1 {} 1}

# CLEANUP

file delete {*}$scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
