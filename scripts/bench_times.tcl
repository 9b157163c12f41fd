# Wall time of every bench run under a signoff spec folder, from the deck's and the log's file times.
proc bench_times {folder} {
    if {![file isdirectory $folder]} {
        error "no spec folder $folder"
    }
    set times [dict create]
    foreach deck [glob -nocomplain -directory $folder */*/run.sp] {
        set log [file join [file dirname $deck] run.log]
        if {![file isfile $log]} {
            error "run [file dirname $deck] has no run.log"
        }
        set bench [file tail [file dirname [file dirname $deck]]]
        dict lappend times $bench [expr {[file mtime $log] - [file mtime $deck]}]
    }
    if {[dict size $times] == 0} {
        error "no bench runs under $folder"
    }

    set lines {}
    foreach bench [lsort [dict keys $times]] {
        set runs [dict get $times $bench]
        set total [tcl::mathop::+ {*}$runs]
        set longest [tcl::mathfunc::max {*}$runs]
        lappend lines [format "%-12s %4d runs %6d s in all, longest %4d s" $bench [llength $runs] $total $longest]
    }
    return $lines
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/bench_times.tcl SPEC_FOLDER"
        exit 2
    }
    if {[catch {bench_times [lindex $argv 0]} lines]} {
        puts stderr "bench_times: $lines"
        exit 1
    }
    puts [join $lines \n]
}
