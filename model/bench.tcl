#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts figures.tcl]
source [file join $root model thresholds.tcl]
source [file join $root model enob.tcl]
source [file join $root model linearity.tcl]
source [file join $root model verilate.tcl]
source [file join $root model wake.tcl]

set kit_cells {buf_1 clkbuf_2 dlxtp_1 and2b_1 or4_1 dfxtp_1}
set ramp_step 0.0001                ;# V, model ramp
set sine_cycles 63                  ;# in 128 conversions, 49.2 MHz at 100 MS/s
set sine_record 128
set sine_settle 8                   ;# conversions dropped before the record
set overdrive_points 5              ;# of model/delays.sp
set start_points 3
set wake_code 0                     ;# input of model/wake.sp, at the centre of this code

proc fail {message} {
    puts stderr "bench.tcl: $message"
    exit 1
}

# ENVIRONMENT
# signoff starts this command in the project root with SIGNOFF_DIR, SIGNOFF_HEADER (models,
# corner, temperature, seed and the corner's .param lines) and SIGNOFF_NETLIST (the extracted
# notfa_core alone). A command bench gets neither the kit cells nor spice/notfa.spice, so the
# decks take the standard cells from the kit's own netlist and the top level from the working
# tree, where a fault patch lands. The header goes last in every deck, because the fixtures set
# their own defaults and ngspice keeps the last .param of a name.
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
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

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SIMULATOR SETUP
# The same options as signoff's own runs, one thread a run.
write_file [file join $dir .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {[catch {read_text $path} library]} {
    fail "cannot read $path"
}
set cells {}
foreach cell $kit_cells {
    set start [string first "\n.subckt sky130_fd_sc_hd__$cell " $library]
    set end [string first "\n.ends" $library $start]
    if {$start < 0 || $end < 0} {
        fail "the kit has no sky130_fd_sc_hd__$cell"
    }
    set end [string first "\n" $library [expr {$end + 1}]]
    append cells [string range $library [expr {$start + 1}] $end]
}
write_file [file join $dir kit.spice] $cells

set path [file join $root spice notfa.spice]
if {[catch {read_text $path} top]} {
    fail "cannot read $path"
}
if {![regsub -line {^\.include notfa_core\.spice$} $top {} top]} {
    fail "spice/notfa.spice does not include notfa_core.spice"
}
write_file [file join $dir notfa.spice] $top

# DECKS
# A project deck runs in SIGNOFF_DIR with its includes pointed at the extracted core, the kit
# cells and the working tree.
proc stage {deck} {
    global dir env
    set folder [file dirname [file normalize $deck]]
    if {[catch {read_text $deck} text]} {
        fail "cannot read $deck"
    }
    set lines {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            if {[file tail $path] eq "notfa.spice"} {
                lappend lines ".include $env(SIGNOFF_NETLIST)" ".include [file join $dir kit.spice]" \
                        ".include [file join $dir notfa.spice]"
            } elseif {[file isfile [file join $folder $path]]} {
                lappend lines ".include [file normalize [file join $folder $path]]"
            } elseif {[file isfile [file join $dir $path]]} {
                lappend lines ".include [file join $dir $path]"
            } else {
                fail "$deck includes $path, which is nowhere"
            }
        } elseif {[string trim $line] eq ".end"} {
            lappend lines ".include $env(SIGNOFF_HEADER)" .end
            set ended 1
            break
        } else {
            lappend lines $line
        }
    }
    if {!$ended} {
        fail "$deck has no .end"
    }
    set staged [file join $dir [file rootname [file tail $deck]].sp]
    write_file $staged [join $lines \n]\n
    return $staged
}

# Runs a deck and returns its printed figures. ngspice exits 0 after most errors, so the log is
# read as well.
proc simulate {deck names} {
    global dir
    set staged [stage $deck]
    set log [file rootname $staged].log
    if {[catch {exec ngspice -b [file tail $staged] > $log 2>@1} message]} {
        fail "ngspice failed on $deck, see $log"
    }
    if {[catch {read_text $log} text]} {
        fail "cannot read $log"
    }
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        fail "$deck: $line (see $log)"
    }
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\S+)\s*=\s*(\S+)\s*$} $text] {
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$deck printed no $name (see $log)"
        }
        if {[catch {thresholds::value [dict get $figures $name] $name} value]} {
            fail "$deck: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

cd $dir

# BLOCK SIMULATIONS
# Taps from the operating point, offsets from the DC sweep of each comparator with its squarer,
# delays from moves of the input to five overdrives from three starts, and the wake-up from
# power-down.
set names {vrp_v vrn_v}
for {set k 1} {$k <= 7} {incr k} {
    lappend names tap${k}_v
}
set op [simulate [file join $root model taps.sp] $names]
set vrp [dict get $op vrp_v]
set vrn [dict get $op vrn_v]

set names {}
for {set k 1} {$k <= 7} {incr k} {
    lappend names offset${k}_mv
}
set offsets [simulate [file join $root benches offset.sp] $names]

set parameters {}
for {set k 1} {$k <= 7} {incr k} {
    lappend parameters threshold$k=[expr {[dict get $op tap${k}_v] + 1e-3 * [dict get $offsets offset${k}_mv]}]
}
write_file [file join $dir thresholds.spice] ".param [join $parameters]\n"

set names {}
for {set i 0} {$i < $overdrive_points} {incr i} {
    lappend names overdrive${i}_mv hold${i}_ns
}
for {set k 1} {$k <= 7} {incr k} {
    for {set s 0} {$s < $start_points} {incr s} {
        lappend names from${k}_${s}_up_mv from${k}_${s}_down_mv
        for {set i 0} {$i < $overdrive_points} {incr i} {
            lappend names rise${k}_${s}_${i}_ns fall${k}_${s}_${i}_ns
        }
    }
}
set delays [simulate [file join $root model delays.sp] $names]
for {set k 1} {$k <= 7} {incr k} {
    for {set s 0} {$s < $start_points} {incr s} {
        for {set i 0} {$i < $overdrive_points} {incr i} {
            foreach direction {rise fall} {
                set value [dict get $delays ${direction}${k}_${s}_${i}_ns]
                if {$value <= 0 || $value >= [dict get $delays hold${i}_ns]} {
                    fail "comparator $k: $direction delay of $value ns at [dict get $delays overdrive${i}_mv] mV\
                            from start $s is outside its hold"
                }
            }
        }
    }
}

simulate [file join $root model wake.sp] {}
if {[catch {wake::block_ns [file join $dir wake.txt] $wake_code} wake_ns]} {
    fail "model/wake.sp: $wake_ns"
}

# PARAMETERS
set text "# Generated by tclsh model/bench.tcl at corner $env(SIGNOFF_CORNER) from the block simulations of the extracted core\n"
set overdrives {}
for {set i 0} {$i < $overdrive_points} {incr i} {
    lappend overdrives [format %g [dict get $delays overdrive${i}_mv]]
}
append text "overdrive_mv [join $overdrives]\n"
append text [format "wake_ns %.3f\n" $wake_ns]
for {set k 1} {$k <= 7} {incr k} {
    append text [format "comparator %d tap %.7f offset_mv %.4f\n" $k \
            [expr {([dict get $op tap${k}_v] - $vrn) / ($vrp - $vrn)}] [dict get $offsets offset${k}_mv]]
}
for {set k 1} {$k <= 7} {incr k} {
    foreach direction {rise fall} side {up down} {
        for {set s 0} {$s < $start_points} {incr s} {
            set line [format "delay %d %s from_mv %.2f ns" $k $direction [dict get $delays from${k}_${s}_${side}_mv]]
            for {set i 0} {$i < $overdrive_points} {incr i} {
                append line [format " %.4f" [dict get $delays ${direction}${k}_${s}_${i}_ns]]
            }
            append text $line\n
        }
    }
}
set params [file join $dir params.txt]
write_file $params $text

# MODEL
if {[catch {verilate::build $root $dir} model]} {
    fail $model
}

proc convert {name count args} {
    global model params vrp vrn
    if {[catch {verilate::run $model $name.log $count +params=$params +vrp=$vrp +vrn=$vrn {*}$args} samples]} {
        fail "$name: $samples"
    }
    return $samples
}

set levels {}
for {set step 0} {$vrn + $step * $ramp_step <= $vrp} {incr step} {
    lappend levels [format %.7f [expr {$vrn + $step * $ramp_step}]]
}
write_file ramp_levels.txt [join $levels \n]\n
set ramp [convert ramp [llength $levels] +levels=ramp_levels.txt]

set count [expr {$sine_settle + $sine_record}]
set sine [convert sine $count +sine_cycles=$sine_cycles +sine_record=$sine_record +conversions=$count]
set codes {}
foreach sample [lrange $sine $sine_settle end] {
    lappend codes [lindex $sample 1]
}

# POWER-DOWN
# The input moves from one code centre to another while en is low, so that comparators must
# change state across the power-down.
write_file powerdown_levels.txt [join [wake::run_levels $vrp $vrn] \n]\n
set samples [convert powerdown $wake::count +levels=powerdown_levels.txt [wake::run_argument]]
if {[catch {wake::powerdown [wake::run_conversions $samples] {*}$wake::span} woken]} {
    fail "model power-down: $woken"
}
if {[dict get $woken stale] > 0} {
    fail "model power-down: [dict get $woken stale] codes other than 7 before the first right code"
}

# TRANSISTORS
simulate [file join $root benches transfer.sp] {}

# FIGURES
if {[catch {
    set model_transitions [thresholds::transitions $ramp]
    set transistor_transitions [thresholds::transitions [thresholds::table_samples [file join $dir codes.txt]]]
    set gap [thresholds::worst_gap $model_transitions $transistor_transitions]
    set bits [enob::bits $codes $sine_cycles]
    set inl [linearity::inl_lsb $model_transitions]
    set dnl [linearity::dnl_lsb $model_transitions]
} message]} {
    fail $message
}
for {set k 1} {$k <= 7} {incr k} {
    puts "model_t${k}_mv = [format %.3f [expr {1e3 * [lindex $model_transitions $k-1]}]]"
    puts "transistor_t${k}_mv = [format %.3f [expr {1e3 * [lindex $transistor_transitions $k-1]}]]"
}
puts "threshold_error_mv = [format %.3f [expr {1e3 * $gap}]]"
puts "enob_bits = [format %.3f $bits]"
puts "inl_lsb = [format %.4f $inl]"
puts "dnl_lsb = [format %.4f $dnl]"
puts "wake_ns = [format %.3f $wake_ns]"
puts "model_wake_ns = [format %.3f [dict get $woken wake_ns]]"
