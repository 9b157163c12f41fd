package require Tcl 8.6

set flow [file dirname [file normalize [info script]]]
source [file join $flow figures.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow_setting {make name} {
    if {[catch {exec {*}$make print-$name 2>@1} printed]} {
        fail "the flow's $name can't be read: $printed"
    }
    if {![regexp -line "^$name: (.*)\$" $printed -> value] || [llength $value] == 0} {
        fail "the flow sets no $name"
    }
    return $value
}

# SETTINGS
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join [file dirname $flow] build flow orfs]
}
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$work NUM_CORES=2]

# The flow's tools write some files into the current folder, and keep state and scratch
# files in the home folder and /tmp. They run from the work folder with those pointed into
# it, so that the run writes nowhere else.
file delete -force $work
file mkdir $work
cd $work
set scratch [file join $work scratch]
foreach {name folder} {TMPDIR tmp XDG_RUNTIME_DIR runtime XDG_STATE_HOME state
        XDG_CACHE_HOME cache XDG_CONFIG_HOME config XDG_DATA_HOME data KLAYOUT_HOME klayout} {
    set env($name) [file join $scratch $folder]
    file mkdir $env($name)
}
file attributes $env(XDG_RUNTIME_DIR) -permissions 0700

# CORNERS
set libraries [dict create]
foreach corner [flow_setting $make CORNERS] {
    set files [flow_setting $make [string toupper $corner]_LIB_FILES]
    foreach file $files {
        if {![file isfile $file]} {
            fail "corner $corner: no Liberty file $file"
        }
    }
    dict set libraries $corner $files
}

# FLOW
set start [clock seconds]
set log [file join $work flow.log]
if {[catch {exec {*}$make >& $log}]} {
    fail "the flow stopped, see $log"
}
puts "flow: routed in [expr {[clock seconds] - $start}] s, log $log"

# TIMING
# Slack is taken from the final database, timed in one OpenROAD run for each corner with
# that corner's Liberty alone, the flow's extraction and the committed constraints. The
# violations come from the metrics of the flow's own route step.
set results [file join $work results sky130hd notfa_logic base]
set env(TIMING_ODB) [file join $results 6_final.odb]
set env(TIMING_SPEF) [file join $results 6_final.spef]
set env(TIMING_SDC) [file join $flow notfa_logic.sdc]
set reports {}
dict for {corner files} $libraries {
    set env(TIMING_LIBS) $files
    set env(TIMING_REPORT) [file join $work timing_$corner.rpt]
    set log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -exit [file join $flow slack.tcl] >& $log}]} {
        fail "timing at corner $corner stopped, see $log"
    }
    lappend reports $env(TIMING_REPORT)
}

# FIGURES
if {[catch {worst_slacks $reports} slacks]} {
    fail $slacks
}
set metrics [file join $work logs sky130hd notfa_logic base 5_2_route.json]
if {[catch {route_violations $metrics} violations]} {
    fail $violations
}
puts "setup_slack_ns = [format %.4f [dict get $slacks setup]]"
puts "hold_slack_ns = [format %.4f [dict get $slacks hold]]"
puts "violations = $violations"
