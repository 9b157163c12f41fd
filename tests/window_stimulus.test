package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root scripts window_stimulus.tcl]
set committed [file join $root benches window_stimulus.spice]
set scratch {}
source $generator

set schedule [window_schedule]

proc column {key {phase {}}} {
    set values {}
    foreach entry $::schedule {
        if {$phase eq "" || [dict get $entry phase] eq $phase} {
            lappend values [dict get $entry $key]
        }
    }
    return $values
}

# Codes of the levels of a phase at one set point, one for each level held
proc codes {phase sp} {
    set result {}
    set previous {}
    foreach entry $::schedule {
        if {[dict get $entry phase] ne $phase || [dict get $entry sp] != $sp} {
            continue
        }
        set level [dict get $entry level]
        if {$level ne $previous} {
            lappend result [expr {$level - $sp - 0.5}]
        }
        set previous $level
    }
    lmap code $result {format %g $code}
}

# Lengths of the runs of equal level and sp over the judged phases
proc runs {} {
    set lengths {}
    set previous {}
    foreach entry $::schedule {
        if {[dict get $entry phase] in {reset calibration}} {
            continue
        }
        set key [list [dict get $entry level] [dict get $entry sp]]
        if {$key eq $previous} {
            lset lengths end [expr {[lindex $lengths end] + 1}]
        } else {
            lappend lengths 1
        }
        set previous $key
    }
    lsort -unique $lengths
}

# STIMULUS TEXT
# The PWL sources of a deck, each a list of times in ns and values, with the deck's params set

proc sources {text params} {
    set result [dict create]
    set text [regsub -all {\n\+} $text { }]
    foreach line [split $text \n] {
        if {![regexp {^(\S+)\s+\S+\s+0\s+pwl\((.*)\)\s*$} $line -> name body]} {
            continue
        }
        set points {}
        foreach {time value} [regexp -all -inline {\{[^\}]*\}|\S+} $body] {
            if {![regexp {^([0-9.]+)n?$} $time -> number]} {
                error "$name: time $time"
            }
            lappend points $number [expr [string map $params [string trim $value \{\}]]]
        }
        dict set result $name $points
    }
    return $result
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

# The times of a source's moves, each as {start end} in ns
proc moves {points} {
    set result {}
    foreach {time value} [lrange $points 2 end] {
        lappend result $time
    }
    set pairs {}
    foreach {start end} $result {
        lappend pairs [list $start $end]
    }
    return $pairs
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set nominal {vrn 0.3 vrp 0.9 vdd 1.8}
set text [read_text $committed]

# SCHEDULE

test schedule-phases {the phases in order and their cycles} -body {
    set counts {}
    foreach phase [column phase] {
        dict incr counts $phase
    }
    list $counts [llength $schedule]
} -result {{reset 2 calibration 32 convert 62 track 66 recovery 24 setpoint 34} 220}

test schedule-reset {rstn low for the first two cycles alone, cal high for the next 32 alone} -body {
    list [lsearch -all [column rstn] 0] [lsearch -all [column cal] 1] \
            [lsort -unique [column sp reset]] [lsort -unique [column sp calibration]] \
            [lsort -unique [concat [column level reset] [column level calibration]]]
} -result [list {0 1} [lmap n [lrepeat 32 0] {expr {[incr count] + 1}}] 8 8 16.5]

test schedule-convert {every code and over at sp 8, the six codes and over at 0 and 15} -body {
    list [lsort -real [codes convert 8]] [lsort -real [codes convert 0]] [lsort -real [codes convert 15]] \
            [column sp convert]
} -result [list {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {0 1 7 8 14 15 16} {0 1 7 8 14 15 16} \
        [concat [lrepeat 34 8] [lrepeat 14 0] [lrepeat 14 15]]]

test schedule-jumps {each move at sp 8 jumps four codes or more} -body {
    set codes [codes convert 8]
    set least 16
    foreach previous [lrange $codes 0 end-1] code [lrange $codes 1 end] {
        set least [expr {min($least, abs($code - $previous))}]
    }
    list $least [lindex $codes 0]
} -result {4 0}

test schedule-track {a staircase from code 0 up to over and back to code 0} -body {
    list [codes track 8] [lsort -unique [column sp track]]
} -result [list {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} 8]

test schedule-recovery {0.3 V and 0.9 V before codes 0, 8 and 15} -body {
    set levels {}
    set previous {}
    foreach level [column level recovery] {
        if {$level ne $previous} {
            lappend levels $level
        }
        set previous $level
    }
    list $levels [lsort -unique [column sp recovery]]
} -result {{0 8.5 0 16.5 0 23.5 32 8.5 32 16.5 32 23.5} 8}

test schedule-setpoint {sp up from 0 to 15 by one every two cycles, then 0 at once, vinw held} -body {
    set sps {}
    foreach {first second} [column sp setpoint] {
        lappend sps $first
    }
    list $sps [lsort -unique [column level setpoint]]
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0} 16.5}

test schedule-holds {every level of the judged phases lasts two cycles} -body {
    runs
} -result 2

test schedule-taps {every level lies half a step from the taps, or at vrn or vrp} -body {
    set near {}
    foreach entry $schedule {
        set level [dict get $entry level]
        if {$level != 0 && $level != 32 && abs($level - floor($level) - 0.5) > 1e-9} {
            lappend near $level
        }
    }
    return $near
} -result {}

# STIMULUS

test stimulus-committed {the committed stimulus is the generator's output} -body {
    expr {$text eq [window_stimulus]}
} -result 1

test stimulus-script {the script writes the same text} -body {
    set channel [file tempfile path window_stimulus.spice]
    close $channel
    lappend scratch $path
    exec [info nameofexecutable] $generator $path
    expr {[read_text $path] eq $text}
} -result 1

test stimulus-first-line {the first comment line names the generator and the schedule} -body {
    lindex [split $text \n] 0
} -result {* Generated by tclsh scripts/window_stimulus.tcl from benches/window_schedule.tcl. Do not edit.}

test stimulus-stop {the run ends one period after the last cycle} -body {
    list [lindex [regexp -line -inline {^\.param window_stop=.*$} $text] 0] \
            [lindex [regexp -line -inline {^venw .*$} $text] 0]
} -result {{.param window_stop=2210n} {venw enw 0 {vdd}}}

test stimulus-sources {a PWL source for vinw, each sp pin, cal and rstn} -body {
    lsort [dict keys [sources $text $nominal]]
} -result {vcal vinsrc vrstn vsp0 vsp1 vsp2 vsp3}

# Every cycle of the schedule at both clock edges: vinw at the falling edge, the pins at both.
test stimulus-edges {the sources at each cycle's clock edges give the schedule} -body {
    set sources [sources $text $nominal]
    set bad {}
    set n 0
    foreach entry $schedule {
        set fall [expr {10.0 * $n + 6.05}]
        set level [expr {0.3 + [dict get $entry level] * 0.6 / 32}]
        if {abs([sample [dict get $sources vinsrc] $fall] - $level) > 1e-9} {
            lappend bad $n vinw
        }
        foreach edge [list [expr {10.0 * $n + 1.05}] $fall] {
            set sp 0
            foreach bit {3 2 1 0} {
                set sp [expr {2 * $sp + ([sample [dict get $sources vsp$bit] $edge] > 0.9)}]
            }
            if {$sp != [dict get $entry sp]} {
                lappend bad $n sp
            }
            foreach pin {cal rstn} {
                if {[sample [dict get $sources v$pin] $edge] != 1.8 * [dict get $entry $pin]} {
                    lappend bad $n $pin
                }
            }
        }
        incr n
    }
    return $bad
} -result {}

test stimulus-timing {vinw moves from 1 ns into its cycle and the pins from 8 ns, in 100 ps} -body {
    set sources [sources $text $nominal]
    set offsets {}
    dict for {name points} $sources {
        foreach move [moves $points] {
            lassign $move start end
            set offset [expr {fmod($start, 10.0)}]
            dict set offsets [expr {$name eq "vinsrc" ? "vinw" : "pins"}] [format %.3f $offset] \
                    [format %.3f [expr {$end - $start}]]
        }
    }
    return $offsets
} -result {vinw {1.000 0.100} pins {8.000 0.100}}

test stimulus-references {the levels follow the params vrn and vrp} -body {
    set sources [sources $text {vrn 0.2 vrp 1.0 vdd 1.71}]
    set values {}
    foreach n {0 35 37 200} {
        lappend values [format %.6f [sample [dict get $sources vinsrc] [expr {10.0 * $n + 6.05}]]] \
                [dict get [lindex $schedule $n] level]
    }
    lappend values [sample [dict get $sources vrstn] 30] [sample [dict get $sources vcal] 30]
} -result {0.612500 16.5 0.412500 8.5 0.812500 24.5 0.612500 16.5 1.71 1.71}

test stimulus-excursions {the excursions reach vrn and vrp} -body {
    set sources [sources $text {vrn 0.2 vrp 1.0 vdd 1.71}]
    set levels {}
    foreach n [lsearch -all -index 1 [lmap entry $schedule {list [dict get $entry phase] [dict get $entry level]}] 0] {
        lappend levels [sample [dict get $sources vinsrc] [expr {10.0 * $n + 6.05}]]
    }
    set high [lsearch -all -index 1 [lmap entry $schedule {list [dict get $entry phase] [dict get $entry level]}] 32]
    list [lsort -unique $levels] [llength $levels] \
            [sample [dict get $sources vinsrc] [expr {10.0 * [lindex $high 0] + 6.05}]] [llength $high]
} -result {0.2 6 1.0 6}

test fail-stimulus-arguments {two arguments fail} -body {
    list [catch {exec [info nameofexecutable] $generator a b} message] [string match *usage* $message]
} -result {1 1}

test fail-stimulus-path {a path that cannot be written fails} -body {
    list [catch {exec [info nameofexecutable] $generator [file join $root no_folder x.spice]} message] \
            [string match *window_stimulus.tcl:* $message]
} -result {1 1}

# CLEANUP

file delete {*}$scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
