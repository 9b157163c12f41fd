package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_times_[pid]]
file mkdir [temporaryDirectory]
source [file join [file dirname [file normalize [info script]]] .. scripts bench_times.tcl]

proc make_run {root bench corner seconds} {
    set folder [file join $root $bench $corner]
    file mkdir $folder
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    close [open $deck w]
    close [open $log w]
    file mtime $deck 1000000
    file mtime $log [expr {1000000 + $seconds}]
}

test known_times {totals and longest run per bench, benches in order} -setup {
    set root [makeDirectory spec_known]
    make_run $root step tt 120
    make_run $root step ss_cold 30
    make_run $root conversion tt 15
} -body {
    bench_times $root
} -cleanup {
    removeDirectory spec_known
} -result [list \
    [format "%-12s %4d runs %6d s in all, longest %4d s" conversion 1 15 15] \
    [format "%-12s %4d runs %6d s in all, longest %4d s" step 2 150 120]]

test longest_either_order {the longest run is found whether it comes first or last} -setup {
    set root [makeDirectory spec_order]
    make_run $root offset a 7
    make_run $root offset b 90
    make_run $root offset c 3
} -body {
    lindex [bench_times $root] 0
} -cleanup {
    removeDirectory spec_order
} -match glob -result {*3 runs    100 s in all, longest   90 s}

test missing_folder {a missing folder is an error} -body {
    bench_times [file join [temporaryDirectory] no_such_spec]
} -returnCodes error -match glob -result {no spec folder *}

test missing_log {a run without its log is an error} -setup {
    set root [makeDirectory spec_broken]
    file mkdir [file join $root step tt]
    close [open [file join $root step tt run.sp] w]
} -body {
    bench_times $root
} -cleanup {
    removeDirectory spec_broken
} -returnCodes error -match glob -result {*has no run.log}

test empty_folder {a folder with no runs is an error} -setup {
    set root [makeDirectory spec_empty]
} -body {
    bench_times $root
} -cleanup {
    removeDirectory spec_empty
} -returnCodes error -match glob -result {no bench runs under *spec_empty}

cleanupTests
file delete -force [temporaryDirectory]
