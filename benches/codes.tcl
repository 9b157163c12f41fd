#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts figures.tcl]

set columns {time v(clk) v(vin) v(vrp) v(vrn) v(vdd) v(r2) v(r1) v(r0)}
set guard 0.005                 ;# judged only this far from every threshold
set window 0.0165               ;# transfer window half width
set ramp 0.016                  ;# transfer ramp half width
set input_error 0.05            ;# sine input, largest residual and amplitude error over its swing

source [file join [file dirname [file dirname [file normalize [info script]]]] model enob.tcl]
set sine_deck [file join [file dirname [file normalize [info script]]] sine.sp]

# TABLE

proc read_table {path columns} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] eq ""} {
        error "$path is empty"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach column $columns {
        set index [lsearch -exact $names $column]
        if {$index < 0} {
            error "$path has no column $column"
        }
        lappend indices $index
    }

    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach column $columns index $indices {
            set field [lindex $fields $index]
            # Convert with scan, since expr would read a leading zero as octal.
            if {![regexp $::number_pattern $field] || [scan $field %g value] != 1} {
                error "$path line $number: $column is not a number: $field"
            }
            dict lappend table $column $value
        }
    }
    if {[dict size $table] == 0} {
        error "$path has no data"
    }
    return $table
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

# Edges are {index fraction}: the crossing of vdd/2 lies that fraction of the way from sample
# index-1 to index. sense is rise, fall or any.
proc edges {table column sense} {
    set edges {}
    set previous {}
    set index 0
    foreach value [dict get $table $column] supply [dict get $table v(vdd)] {
        set level [expr {$value - $supply / 2.0}]
        if {$previous ne ""} {
            set rise [expr {$previous < 0 && $level >= 0}]
            set fall [expr {$previous >= 0 && $level < 0}]
            if {($rise && $sense ne "fall") || ($fall && $sense ne "rise")} {
                lappend edges [list $index [expr {$previous / ($previous - $level)}]]
            }
        }
        set previous $level
        incr index
    }
    return $edges
}

proc falling_edges {table} {
    edges $table v(clk) fall
}

proc at {table column edge} {
    lassign $edge index fraction
    set values [dict get $table $column]
    set before [lindex $values [expr {$index - 1}]]
    set after [lindex $values $index]
    expr {$before + $fraction * ($after - $before)}
}

# The binary number that columns, most significant first, read against vdd/2 at an edge
proc bits_at {table columns edge} {
    set half [expr {[at $table v(vdd) $edge] / 2.0}]
    set number 0
    foreach column $columns {
        set number [expr {2 * $number + ([at $table $column $edge] > $half)}]
    }
    return $number
}

# CONVERSIONS
# Each conversion is {input code time}: the input and the time at its falling clock edge, and the
# code that the registers hold at the next one.

proc conversions {table {input v(vin)} {bits {v(r2) v(r1) v(r0)}}} {
    set edges [falling_edges $table]
    if {[llength $edges] < 2} {
        error "[llength $edges] falling clock edges, no conversion"
    }
    set result {}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lappend result [list [at $table $input $edge] [bits_at $table $bits $next] [at $table time $edge]]
    }
    return $result
}

# The step of a string of steps equal units between the reference pins, and its taps 1 to steps - 1
proc thresholds {table {steps 8}} {
    set low [mean [dict get $table v(vrn)]]
    set lsb [expr {([mean [dict get $table v(vrp)]] - $low) / double($steps)}]
    if {$lsb <= 0} {
        error "v(vrp) is not above v(vrn)"
    }
    set result {}
    for {set k 1} {$k < $steps} {incr k} {
        lappend result [expr {$low + $k * $lsb}]
    }
    return [list $lsb $result]
}

proc ideal_code {thresholds input} {
    set code 0
    foreach threshold $thresholds {
        if {$threshold < $input} {
            incr code
        }
    }
    return $code
}

proc judged {thresholds input {guard {}}} {
    if {$guard eq ""} {
        set guard $::guard
    }
    foreach threshold $thresholds {
        if {abs($input - $threshold) < $guard} {
            return 0
        }
    }
    return 1
}

proc wrong {thresholds conversion} {
    lassign $conversion input code
    expr {$code != [ideal_code $thresholds $input]}
}

# The overrange and power-down benches hold every input in range at a code centre, so an input
# within the guard of a threshold means that the table is not their sequence.
proc right {thresholds conversion} {
    lassign $conversion input code time
    if {![judged $thresholds $input]} {
        error "the conversion at [format %.3f [expr {$time * 1e9}]] ns has vin [format %.4f $input] V,\
                too near a threshold to judge"
    }
    expr {![wrong $thresholds $conversion]}
}

# MODES

proc step {table} {
    lassign [thresholds $table] lsb thresholds
    set judged 0
    set errors 0
    foreach conversion [conversions $table] {
        if {[judged $thresholds [lindex $conversion 0]]} {
            incr judged
            incr errors [wrong $thresholds $conversion]
        }
    }
    if {$judged == 0} {
        error "no conversion far enough from a threshold to judge"
    }
    return [list judged $judged errors $errors]
}

proc conversion {table} {
    set figures {}
    set number 0
    foreach conversion [conversions $table] {
        lappend figures code[incr number] [lindex $conversion 1]
    }
    concat $figures [step $table]
}

proc decision {table} {
    lassign [thresholds $table] lsb thresholds
    set judged 0
    set errors(up) 0
    set errors(down) 0
    set previous {}
    foreach conversion [conversions $table] {
        set input [lindex $conversion 0]
        if {$previous ne "" && $input != $previous && [judged $thresholds $input]} {
            set direction [expr {$input > $previous ? "up" : "down"}]
            incr judged
            incr errors($direction) [wrong $thresholds $conversion]
        }
        set previous $input
    }
    if {$judged == 0} {
        error "no move far enough from a threshold to judge"
    }
    return [list judged $judged errors $errors(up) errors_down $errors(down)]
}

proc transfer {table} {
    lassign [thresholds $table] lsb thresholds
    set conversions [conversions $table]
    set figures {}
    set worst 0.0
    set k 0
    foreach ideal $thresholds {
        incr k
        set inputs {}
        set last -1
        foreach conversion $conversions {
            lassign $conversion input code
            if {abs($input - $ideal) <= $::window} {
                if {$code < $k} {
                    set last [llength $inputs]
                }
                lappend inputs $input
            }
        }
        if {[llength $inputs] == 0} {
            error "no conversion within [expr {$::window * 1e3}] mV of tap $k"
        }

        # A transition outside the window is reported at the window edge.
        if {$last < 0} {
            set transition [expr {$ideal - $::ramp}]
        } elseif {$last == [llength $inputs] - 1} {
            set transition [expr {$ideal + $::ramp}]
        } else {
            set transition [expr {([lindex $inputs $last] + [lindex $inputs $last+1]) / 2.0}]
        }
        lappend figures t${k}_mv [format %.3f [expr {$transition * 1e3}]]
        set worst [expr {max($worst, abs($transition - $ideal) / $lsb)}]
    }
    lappend figures worst_error_lsb [format %.4f $worst]
}

# The time from the last crossing of any t within a cycle to GATE falling in it, least over the
# upward and over the downward steps. A t that crosses after GATE has fallen gives a negative time.
set gate_columns {v(xdut.gate) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)}

proc margin {table} {
    set figures [step $table]
    set starts {}
    foreach edge [edges $table v(clk) rise] {
        lappend starts [at $table time $edge]
    }
    set moves {}
    for {set k 1} {$k <= 7} {incr k} {
        foreach edge [edges $table v(xdut.t$k) any] {
            lappend moves [at $table time $edge]
        }
    }

    set least(up) {}
    set least(down) {}
    set previous {}
    foreach edge [edges $table v(xdut.gate) fall] {
        set gate [at $table time $edge]
        set input [at $table v(vin) $edge]
        set start -Inf
        set end Inf
        foreach time $starts {
            if {$time < $gate} {
                set start $time
            } elseif {$end == Inf} {
                set end $time
            }
        }
        set slowest {}
        foreach time $moves {
            if {$time > $start && $time < $end && ($slowest eq "" || $time > $slowest)} {
                set slowest $time
            }
        }
        if {$previous ne "" && $slowest ne "" && $input != $previous} {
            set direction [expr {$input > $previous ? "up" : "down"}]
            set time [expr {($gate - $slowest) * 1e9}]
            if {$least($direction) eq "" || $time < $least($direction)} {
                set least($direction) $time
            }
        }
        set previous $input
    }
    foreach direction {up down} {
        if {$least($direction) eq ""} {
            error "no $direction step moved a t before a falling edge of GATE"
        }
        lappend figures margin_${direction}_ns [format %.3f $least($direction)]
    }
    return $figures
}

# OVERRANGE
# An input below vrn or above vrp is beyond the range, and must read 0 or 7. The first conversion
# back in range and every wrong one straight after it count as the recovery.

proc overrange {table} {
    lassign [thresholds $table] lsb thresholds
    set low [expr {[lindex $thresholds 0] - $lsb}]
    set high [expr {[lindex $thresholds end] + $lsb}]
    set below 0
    set above 0
    set beyond_errors 0
    set returns 0
    set return_errors 0
    set recovery 0
    set run {}
    set outside 0
    foreach conversion [conversions $table] {
        lassign $conversion input code
        if {$input < $low || $input > $high} {
            if {$input < $low} {
                incr below
                incr beyond_errors [expr {$code != 0}]
            } else {
                incr above
                incr beyond_errors [expr {$code != 7}]
            }
            set outside 1
            set run {}
            continue
        }

        set right [right $thresholds $conversion]
        if {$outside} {
            incr returns
            incr return_errors [expr {!$right}]
            set run 0
        }
        if {$run ne ""} {
            if {$right} {
                set run {}
            } else {
                incr run
                set recovery [expr {max($recovery, $run)}]
            }
        }
        set outside 0
    }
    if {$below == 0 || $above == 0} {
        error "$below conversions below vrn and $above above vrp, and the sequence needs both"
    }
    if {$returns == 0} {
        error "no conversion came back in range"
    }
    list returns $returns return_errors $return_errors recovery_cycles $recovery \
            beyond_errors $beyond_errors
}

# POWER-DOWN
# en falls once and rises once. Every code from the first conversion after en falls up to the
# first right one after it rises is stale unless it is 7. The wake-up time runs from en rising to
# the falling clock edge that starts the last run of right conversions, which lasts to the end.

# Conversions are {time code right}. Every code from the first conversion after en falls to the
# first right one after en rises is stale unless it is asleep_code. Returns the conversions in
# power-down, the stale codes and the time of the conversion that starts the last run of right ones.
# enable names the enable pin in messages.
proc woken {conversions off on {asleep_code 7} {enable en}} {
    if {$on <= $off} {
        error "$enable rises before it falls"
    }
    set asleep 0
    set stale 0
    set awake {}
    set woken 0
    foreach conversion $conversions {
        lassign $conversion time code right
        if {$time <= $off} {
            continue
        }
        if {$time <= $on} {
            incr asleep
            incr stale [expr {$code != $asleep_code}]
            continue
        }
        if {!$woken} {
            if {$right} {
                set woken 1
            } else {
                incr stale [expr {$code != $asleep_code}]
            }
        }
        lappend awake [list $time $right]
    }
    if {$asleep == 0} {
        error "no conversion while $enable is low"
    }
    if {[llength $awake] == 0} {
        error "no conversion after $enable rises"
    }
    if {!$woken} {
        error "none of the [llength $awake] conversions after $enable rises is right"
    }
    if {![lindex $awake end 1]} {
        error "the last conversion after $enable rises is wrong"
    }

    set start {}
    foreach item [lreverse $awake] {
        lassign $item time right
        if {!$right} {
            break
        }
        set start $time
    }
    list $asleep $stale $start
}

# The times at which the enable pin falls and rises.
proc enable_edges {table {enable en}} {
    set falls [edges $table v($enable) fall]
    set rises [edges $table v($enable) rise]
    if {[llength $falls] != 1 || [llength $rises] != 1} {
        error "$enable falls [llength $falls] times and rises [llength $rises] times, not once each"
    }
    set off [at $table time [lindex $falls 0]]
    set on [at $table time [lindex $rises 0]]
    if {$on <= $off} {
        error "$enable rises before it falls"
    }
    list $off $on
}

proc powerdown {table} {
    lassign [thresholds $table] lsb thresholds
    lassign [enable_edges $table] off on

    set conversions {}
    foreach conversion [conversions $table] {
        lassign $conversion input code time
        set right [expr {$time > $on ? [right $thresholds $conversion] : 0}]
        lappend conversions [list $time $code $right]
    }
    lassign [woken $conversions $off $on] asleep stale start
    set wake [expr {($start - $on) * 1e9}]
    list pd_conversions $asleep stale_codes $stale wake_ns [format %.3f $wake]
}

# SINE
# The record's cycles, length and settling conversions are read from the sine deck's .param line,
# so that the deck and this reader cannot differ.

proc sine_shape {} {
    set text [read_text $::sine_deck]
    set shape {}
    foreach name {sine_cycles sine_record sine_settle} {
        if {![regexp -line "^\\.param\\s.*\\m$name=(\\S+)" $text -> value]
                || ![string is integer -strict $value] || $value < 0} {
            error "$::sine_deck gives no whole $name"
        }
        lappend shape [scan $value %d]
    }
    return $shape
}

# vin at the falling edges must be a full-scale sine of the record's cycles, or the table is not
# the sine deck's. The comparators kick vin by a few mV through its 500 ohm source (3.7 mV rms at
# tt), so vin may stray from the fitted sine and from the swing by input_error.
proc sine {table} {
    lassign [sine_shape] cycles record settle
    set conversions [conversions $table]
    set needed [expr {$settle + $record}]
    if {[llength $conversions] < $needed} {
        error "[llength $conversions] conversions, fewer than $settle to settle and $record to record"
    }
    set inputs {}
    set codes {}
    foreach conversion [lrange $conversions $settle [expr {$needed - 1}]] {
        lappend inputs [lindex $conversion 0]
        lappend codes [lindex $conversion 1]
    }

    set swing [expr {([mean [dict get $table v(vrp)]] - [mean [dict get $table v(vrn)]]) / 2.0}]
    if {$swing <= 0} {
        error "v(vrp) is not above v(vrn)"
    }
    if {[catch {enob::fit $inputs $cycles} fitted]} {
        error "vin: $fitted"
    }
    set residual [expr {[dict get $fitted residual_rms] / $swing}]
    set amplitude [expr {[dict get $fitted amplitude] / $swing - 1.0}]
    if {$residual > $::input_error || abs($amplitude) > $::input_error} {
        error "vin is not a full-scale sine of $cycles cycles in $record conversions: amplitude\
                [format %+.1f [expr {100 * $amplitude}]] % of the swing, residual\
                [format %.1f [expr {100 * $residual}]] %"
    }

    if {[catch {list [enob::sinad_db $codes $cycles] [enob::bits $codes $cycles]} result]} {
        error "codes: $result"
    }
    lassign $result sinad bits
    list conversions $record sinad_db [format %.3f $sinad] enob_bits [format %.3f $bits]
}

# MAIN
# Sourced for its procs, the file ends here.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

proc fail {message} {
    puts stderr "codes.tcl: $message"
    exit 1
}

set modes {conversion step transfer decision margin overrange powerdown sine}
if {[llength $argv] != 2 || [lindex $argv 0] ni $modes} {
    fail "usage: tclsh codes.tcl [join $modes |] FILE"
}
lassign $argv mode path
switch $mode {
    margin {set extra $gate_columns}
    powerdown {set extra {v(en)}}
    default {set extra {}}
}
if {[catch {$mode [read_table $path [concat $columns $extra]]} figures]} {
    fail $figures
}
foreach {name value} $figures {
    puts "$name = $value"
}
