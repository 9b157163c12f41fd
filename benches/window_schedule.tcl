set window_period 10.0          ;# ns, one schedule entry a clock cycle

# A level u is vinw = vrn + u (vrp - vrn)/32, so that tap f_m sits at level m. Code 16 stands for
# over, whose level lies half a step above the window's top tap.
proc window_centre {sp code} {
    expr {$sp + $code + 0.5}
}

# Entries of count cycles at each level
proc window_hold {phase sp levels {count 2} {cal 0} {rstn 1}} {
    set entries {}
    foreach level $levels {
        for {set j 0} {$j < $count} {incr j} {
            lappend entries [dict create phase $phase level $level sp $sp cal $cal rstn $rstn]
        }
    }
    return $entries
}

# Each entry gives the cycle's phase, level, sp, cal and rstn. The pins hold their values through
# the cycle's rising and falling edges, and vinw takes its level at the rising edge.
proc window_schedule {} {
    set middle [window_centre 8 8]

    # RESET AND CALIBRATION
    set entries [window_hold reset 8 [list $middle] 2 0 0]
    lappend entries {*}[window_hold calibration 8 [list $middle] 32 1]

    # CONVERT
    # Every move jumps four codes or more, so that no level is reached from its neighbour.
    set levels {}
    foreach code {0 16 7 15 1 8 14 2 12 4 10 6 13 3 11 5 9} {
        lappend levels [window_centre 8 $code]
    }
    lappend entries {*}[window_hold convert 8 $levels]
    foreach sp {0 15} {
        set levels {}
        foreach code {0 15 1 16 7 14 8} {
            lappend levels [window_centre $sp $code]
        }
        lappend entries {*}[window_hold convert $sp $levels]
    }

    # TRACK
    set levels {}
    for {set code 0} {$code <= 16} {incr code} {
        lappend levels [window_centre 8 $code]
    }
    for {set code 15} {$code >= 0} {incr code -1} {
        lappend levels [window_centre 8 $code]
    }
    lappend entries {*}[window_hold track 8 $levels]

    # RECOVERY
    set levels {}
    foreach edge {0 32} {
        foreach code {0 8 15} {
            lappend levels $edge [window_centre 8 $code]
        }
    }
    lappend entries {*}[window_hold recovery 8 $levels]

    # SET POINT
    set held 16.5                   ;# vrn + 16.5 LSB_w
    for {set sp 0} {$sp <= 15} {incr sp} {
        lappend entries {*}[window_hold setpoint $sp [list $held]]
    }
    lappend entries {*}[window_hold setpoint 0 [list $held]]
    return $entries
}
