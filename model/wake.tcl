#!/usr/bin/env tclsh

namespace eval wake {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable columns {time v(en) v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)}
}

# BLOCK TABLE
# An ngspice wrdata table of model/wake.sp, one column a vector, named in its first line.

proc wake::read_table {path} {
    variable number
    variable columns
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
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
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach column $columns index $indices {
            set field [lindex $fields $index]
            # scan, since expr would read a leading zero as octal
            if {![regexp $number $field] || [scan $field %g value] != 1} {
                error "$path line $row: $column is not a number: $field"
            }
            dict lappend table $column $value
        }
    }
    if {[llength [dict get $table time]] < 2} {
        error "$path has fewer than two rows"
    }
    return $table
}

# Times at which a column crosses vdd/2, each as {time rising}.
proc wake::crossings {table column} {
    set result {}
    set previous {}
    foreach time [dict get $table time] value [dict get $table $column] supply [dict get $table v(vdd)] {
        set level [expr {$value - $supply / 2.0}]
        if {$previous ne ""} {
            lassign $previous before_time before_level
            if {($before_level < 0) != ($level < 0)} {
                set share [expr {$before_level / ($before_level - $level)}]
                lappend result [list [expr {$before_time + $share * ($time - $before_time)}] [expr {$level >= 0}]]
            }
        }
        set previous [list $time $level]
    }
    return $result
}

# WAKE-UP OF THE BANK
# en rises once. Every t is high at that moment, since the bank is powered down, and ends right
# for an input at the centre of code: t1 to t(code) high, the others low. The wake-up runs from
# en crossing vdd/2 to the last crossing of any t after it, in ns.

proc wake::block_ns {path code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 6} {
        error "code $code leaves no t to change"
    }
    set table [read_table $path]
    set edges [crossings $table v(en)]
    if {[llength $edges] != 1 || ![lindex $edges 0 1]} {
        error "$path: en must rise once and never fall, it crosses vdd/2 [llength $edges] times"
    }
    set on [lindex $edges 0 0]

    set last $on
    for {set k 1} {$k <= 7} {incr k} {
        set column v(t$k)
        set high [expr {[lindex [dict get $table $column] 0] > [lindex [dict get $table v(vdd)] 0] / 2.0}]
        foreach crossing [crossings $table $column] {
            lassign $crossing time rising
            if {$time <= $on} {
                set high $rising
                continue
            }
            set last [expr {max($last, $time)}]
        }
        if {!$high} {
            error "$path: t$k is not high when en rises"
        }
        set final [expr {[lindex [dict get $table $column] end] > [lindex [dict get $table v(vdd)] end] / 2.0}]
        if {$final != ($k <= $code)} {
            error "$path: t$k ends [expr {$final ? "high" : "low"}] at code $code"
        }
    }
    return [expr {1e9 * ($last - $on)}]
}

# WAKE-UP OF THE MODEL
# Each conversion is {time code right}, the time being that of its falling clock edge. Every
# code from the first conversion after en falls to the first right one after en rises is stale
# unless it is 7. The wake-up runs from en rising to the edge that starts the last run of right
# conversions, as benches/codes.tcl measures it on the transistors.

proc wake::powerdown {conversions off on} {
    if {$on <= $off} {
        error "en rises at $on ns, not after it falls at $off ns"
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
            incr stale [expr {$code != 7}]
            continue
        }
        if {!$woken} {
            if {$right} {
                set woken 1
            } else {
                incr stale [expr {$code != 7}]
            }
        }
        lappend awake [list $time $right]
    }
    if {$asleep == 0} {
        error "no conversion while en is low"
    }
    if {!$woken} {
        error "none of the [llength $awake] conversions after en rises is right"
    }
    if {![lindex $awake end 1]} {
        error "the last conversion after en rises is wrong"
    }
    set start {}
    foreach item [lreverse $awake] {
        lassign $item time right
        if {!$right} {
            break
        }
        set start $time
    }
    dict create stale $stale wake_ns [expr {$start - $on}]
}
