#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts figures.tcl]

namespace eval drift {
    variable set_point 8
    variable stages {cal 27 cold -40 hot 125}   ;# C, the codes are found at the first
    variable reach 0.00225                      ;# V, each side of the expected transition
    variable step 0.00075                       ;# V, at most 0.05 mV of interpolation error at -40 C
    variable attempts 8                         ;# windows a transition is looked for in
    variable weights {16 8 4 2 1}               ;# magnitude bits 4 to 0, in the order decided
}

# CALIBRATION
# The six readings of t_j are taken at trim zero and then with each magnitude bit tried, from bit 4
# down. The sign is 0 (raise) when t reads high at trim zero, and a bit is kept while t reads as it
# did there. The code is the magnitude, negative for sign 1.
proc drift::code {readings level} {
    variable weights
    if {[llength $readings] != [llength $weights] + 1} {
        error "[llength $readings] readings of t, not [expr {[llength $weights] + 1}]"
    }
    set states {}
    foreach reading $readings {
        if {![string is double -strict $reading]} {
            error "reading of t is not a number: $reading"
        }
        lappend states [expr {$reading > $level}]
    }
    set zero [lindex $states 0]
    set magnitude 0
    foreach state [lrange $states 1 end] weight $weights {
        if {$state == $zero} {
            incr magnitude $weight
        }
    }
    expr {$zero ? $magnitude : -$magnitude}
}

proc drift::reading_names {j} {
    set names [list t${j}_zero]
    foreach bit {4 3 2 1 0} {
        lappend names t${j}_bit$bit
    }
    return $names
}

# TRANSITIONS
# W_j sits on f_(j+16) for j <= sp and on f_j above it, W0 on f16. Its level comes from the
# reference pins, so that the string's error counts against the transition.
proc drift::tap {j sp} {
    expr {$j == 0 || $j <= $sp ? $j + 16 : $j}
}

proc drift::level {j sp vrp vrn} {
    expr {$vrn + [tap $j $sp] * ($vrp - $vrn) / 32.0}
}

# Errors in mV of the sixteen transitions of one stage, from the figures cross{j}_STAGE_v,
# vrp_STAGE_v and vrn_STAGE_v.
proc drift::errors {figures stage sp} {
    set vrp [dict get $figures vrp_${stage}_v]
    set vrn [dict get $figures vrn_${stage}_v]
    set result {}
    for {set j 0} {$j < 16} {incr j} {
        lappend result [expr {1e3 * ([dict get $figures cross${j}_${stage}_v] - [level $j $sp $vrp $vrn])}]
    }
    return $result
}

proc drift::worst {errors} {
    if {[llength $errors] == 0} {
        error "no transition errors"
    }
    set result 0.0
    foreach value $errors {
        if {![string is double -strict $value]} {
            error "transition error is not a number: $value"
        }
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

proc drift::names {} {
    variable stages
    set names [list threshold_v]
    for {set j 0} {$j < 16} {incr j} {
        lappend names code$j {*}[reading_names $j]
    }
    foreach {stage temperature} $stages {
        lappend names bias_${stage}_v vrp_${stage}_v vrn_${stage}_v
        for {set j 0} {$j < 16} {incr j} {
            lappend names cross${j}_${stage}_v
        }
    }
    return $names
}

# TEMPERATURE
# ngspice names the temperature of every analysis. Each "stage NAME" line of the deck opens a
# stage, and all analyses up to the next must run at its temperature. expected holds stage and
# temperature pairs, in order.
proc drift::check_temperatures {text expected} {
    set seen {}
    set stage {}
    foreach line [split $text \n] {
        if {[regexp {^stage (\S+)\s*$} $line -> stage]} {
            if {[dict exists $seen $stage]} {
                error "stage $stage opens twice"
            }
            dict set seen $stage {}
        } elseif {[regexp {^Doing analysis at TEMP = (\S+)} $line -> temperature]} {
            if {$stage eq ""} {
                error "an analysis at $temperature C before the first stage"
            }
            dict lappend seen $stage $temperature
        }
    }
    if {[dict keys $seen] ne [dict keys $expected]} {
        error "stages [dict keys $seen], not [dict keys $expected]"
    }
    dict for {stage temperature} $expected {
        set values [dict get $seen $stage]
        if {[llength $values] == 0} {
            error "stage $stage has no analysis"
        }
        foreach value $values {
            if {![string is double -strict $value] || abs($value - $temperature) > 1e-6} {
                error "stage $stage ran an analysis at $value C, not $temperature C"
            }
        }
    }
}

# The bias line is the gate of a pfet diode at 10 uA, whose V_SG falls as it warms, so it must
# rise from cold through 27 C to hot. It tells that the models, not only the label, moved.
proc drift::check_bias {figures} {
    set cold [dict get $figures bias_cold_v]
    set cal [dict get $figures bias_cal_v]
    set hot [dict get $figures bias_hot_v]
    if {!($cold < $cal && $cal < $hot)} {
        error "bias line at -40, 27 and 125 C is $cold, $cal and $hot V:\
                the models did not follow the temperature"
    }
}

# FIGURES
# From the deck's log: the codes, checked against the readings that chose them, and the errors of
# every transition at each stage, as name and value pairs.
proc drift::results {log} {
    variable stages
    variable set_point
    set text [read_text $log]
    set figures [read_figures $log [names]]
    check_temperatures $text [dict merge [list calibration [lindex $stages 1]] $stages]
    check_bias $figures

    set result {}
    for {set j 0} {$j < 16} {incr j} {
        set readings {}
        foreach name [reading_names $j] {
            lappend readings [dict get $figures $name]
        }
        set code [code $readings [dict get $figures threshold_v]]
        set taken [dict get $figures code$j]
        if {$code != $taken} {
            error "comparator $j took code [format %g $taken], and its readings give $code"
        }
        lappend result code$j $code
    }

    set worst {}
    foreach {stage temperature} $stages {
        lappend result bias_${stage}_v [format %.4f [dict get $figures bias_${stage}_v]]
        set errors [errors $figures $stage $set_point]
        for {set j 0} {$j < 16} {incr j} {
            lappend result error${j}_${stage}_mv [format %.3f [lindex $errors $j]]
        }
        dict set worst $stage [worst $errors]
    }
    foreach {stage temperature} $stages {
        lappend result drift_${stage}_mv [format %.3f [dict get $worst $stage]]
    }
    lappend result drift_worst_mv [format %.3f [expr {max([dict get $worst cold], [dict get $worst hot])}]]
}

# DECK
proc drift::deck {includes header} {
    variable set_point
    variable stages
    variable reach
    variable step
    variable attempts
    set comparators {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set selects {}
    for {set j 1} {$j <= $set_point} {incr j} {
        lappend selects $j
    }

    set text "Notfa window drift: trim at 27 C with sp = $set_point, transitions at 27, -40 and 125 C\n"
    foreach path $includes {
        append text ".include $path\n"
    }
    append text "\nvinsrc vinw 0 0.6\n\n.control\noption klu\n"
    append text "save vinw vdd vrp vrn bnw xcore.f16\n"
    append text "foreach j $comparators\n  save t\$j\nend\n"
    append text "foreach j [lrange $comparators 1 end]\n  save xcore.tap\$j\nend\n"
    append text [string map [list @selects@ $selects @comparators@ $comparators @temperature@ [lindex $stages 1]] {
* STORE
* Vectors made before the first analysis live in the constants plot, where every later plot
* finds them.
let supply = @vdd[dc]
let half = supply/2
let threshold_v = half
print threshold_v
set high = "$&supply"
let zero = unitvec(16)*0
let magnitude = unitvec(16)*0
let taps = unitvec(16)*0
let shifts = unitvec(16)*0

* SET POINT
foreach j @selects@
  alter vsel$j dc = $high
end

* CALIBRATION
* Short high puts each MV gate on its own tap. The sign comes from t at trim zero, and each
* magnitude bit, MSB first, is kept while t reads as it did there, six operating points in all.
echo "stage calibration"
option temp=@temperature@
alter vshort dc = $high
op
foreach j @comparators@
  let t{$j}_zero = v(t$j)
  print t{$j}_zero
  let zero[$j] = v(t$j) gt half
  if zero[$j] = 0
    alter vtrim{$j}_5 dc = $high
  end
end
}]
    foreach bit {4 3 2 1 0} {
        append text [string map [list @bit@ $bit @weight@ [expr {1 << $bit}] @comparators@ $comparators] {
foreach j @comparators@
  alter vtrim{$j}_@bit@ dc = $high
end
op
foreach j @comparators@
  let t{$j}_bit@bit@ = v(t$j)
  print t{$j}_bit@bit@
  if (v(t$j) gt half) eq zero[$j]
    let magnitude[$j] = magnitude[$j] + @weight@
  else
    alter vtrim{$j}_@bit@ dc = 0
  end
end
}]
    }
    append text [string map [list @comparators@ $comparators] {
foreach j @comparators@
  let code{$j} = magnitude[$j]*(2*zero[$j] - 1)
  print code{$j}
end
alter vshort dc = 0
}]

    # Each transition is looked for in a short sweep around where it is expected, moved by its
    # width until t crosses vdd/2 inside it. The 27 C stage expects it at the tap and keeps its
    # shift from the tap, where the other stages then expect it. The crossing is interpolated
    # here, since meas on a DC sweep misplaces one that lies in the sweep's first interval. A
    # sweep in which t crosses more than once gives no figure.
    foreach {stage temperature} $stages {
        set keep {}
        if {$stage eq [lindex $stages 0]} {
            set keep "      let shifts\[\$j\] = cross\{\$j\}_${stage}_v - taps\[\$j\]\n"
        }
        append text [string map [list @stage@ $stage @temperature@ $temperature @comparators@ $comparators \
                @rest@ [lrange $comparators 1 end] @reach@ $reach @span@ [expr {2 * $reach}] @step@ $step \
                @attempts@ $attempts @keep@ $keep] {
* TRANSITIONS AT @temperature@ C
echo "stage @stage@"
option temp=@temperature@
op
let bias_@stage@_v = v(bnw)
let vrp_@stage@_v = v(vrp)
let vrn_@stage@_v = v(vrn)
print bias_@stage@_v vrp_@stage@_v vrn_@stage@_v
let taps[0] = v(xcore.f16)
foreach j @rest@
  let taps[$j] = v(xcore.tap$j)
end
foreach j @comparators@
  let edge = taps[$j] + shifts[$j] - @reach@
  set low = "$&edge"
  set found = 0
  repeat @attempts@
    let edge = $low + @span@
    set top = "$&edge"
    dc vinsrc $low $top @step@
    if vecmin(v(t$j)) gt half
      let edge = $low - @span@
      set low = "$&edge"
    else
      if vecmax(v(t$j)) lt half
        let edge = $low + @span@
        set low = "$&edge"
      else
        set found = 1
        break
      end
    end
  end
  if $found = 1
    let below = v(t$j) lt half
    let count = floor(length(below)*mean(below) + 0.5)
    if mean(below[0,count - 1]) = 1
      let x0 = v(vinw)[count - 1]
      let y0 = v(t$j)[count - 1]
      let cross{$j}_@stage@_v = x0 + (half - y0)*(v(vinw)[count] - x0)/(v(t$j)[count] - y0)
      print cross{$j}_@stage@_v
@keep@    end
  end
end
}]
    }
    append text ".endc\n\n.include $header\n.end\n"
    return $text
}

# MAIN
# Sourced for its procs, the file ends here.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

proc fail {message} {
    puts stderr "window_drift.tcl: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ENVIRONMENT
# signoff starts this command in the project root with SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST (notfa_window_core alone). The kit's buf_1 comes from the kit's own netlist.
set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
foreach path [list $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file exists $path]} {
        fail "no $path"
    }
}

write_file [file join $dir .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {[catch {read_text $path} library]} {
    fail "cannot read $path"
}
set start [string first "\n.subckt sky130_fd_sc_hd__buf_1 " $library]
set end [string first "\n.ends" $library $start]
if {$start < 0 || $end < 0} {
    fail "the kit has no sky130_fd_sc_hd__buf_1"
}
set end [string first "\n" $library [expr {$end + 1}]]
write_file [file join $dir kit.spice] [string range $library [expr {$start + 1}] $end]

# SIMULATION
# The header goes last, after the fixtures' defaults, since ngspice keeps the last .param of a
# name. Its .temp is the corner's, and every analysis of the deck sets its own before it runs.
set includes [list $env(SIGNOFF_NETLIST) [file join $dir kit.spice] \
        [file join $root benches supplies.spice] [file join $root benches window_trim_fixture.spice]]
set deck [file join $dir window_drift.sp]
write_file $deck [drift::deck $includes $env(SIGNOFF_HEADER)]

# ngspice writes its messages to stderr unbuffered, which would split the printed lines of a
# shared log, so they go to a file of their own. It exits 0 after most errors, so both are read.
set log [file join $dir window_drift.log]
set messages [file join $dir window_drift.err]
cd $dir
if {[catch {exec ngspice -b [file tail $deck] > $log 2> $messages}]} {
    fail "ngspice failed, see $messages"
}
foreach path [list $log $messages] {
    if {[catch {read_text $path} text]} {
        fail "cannot read $path"
    }
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        fail "$line (see $path)"
    }
}

# FIGURES
if {[catch {drift::results $log} figures]} {
    fail $figures
}
foreach {name value} $figures {
    puts "$name = $value"
}
