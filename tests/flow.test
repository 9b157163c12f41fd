package require tcltest
namespace import tcltest::*
close [file tempfile scratch]
file delete $scratch
configure -tmpdir [file join [file dirname $scratch] flow_[pid]]
file mkdir [temporaryDirectory]
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow figures.tcl]
set cases [file join $here cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a case with some of its text replaced, written to the test folder.
proc variant {case name replacements} {
    set text [case_text $case]
    foreach {from to} $replacements {
        set edited [string map [list $from $to] $text]
        if {$edited eq $text} {
            error "no \"$from\" in $case"
        }
        set text $edited
    }
    return [makeFile $text $name]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# KNOWN ANSWERS
# flow_timing.rpt holds four paths of the slow corner: a latch that borrows 4.1831 ns of at
# most 4.9605 ns, the latch's path on to b1 (0.8740 ns), the hold of b2 (1.3970 ns) and the
# hold of a latch (4.8397 ns).
test borrowing_latch {a borrowing latch is judged at its closing edge} -body {
    set worst [worst_slacks [list [file join $cases flow_timing.rpt]]]
    list [near [dict get $worst setup] 0.7774] [near [dict get $worst hold] 1.3970]
} -result {1 1}

test later_path_worst {an output path after the latch can be the worst} -body {
    set report [variant flow_timing.rpt later.rpt {{0.8740   slack (MET)} {0.3125   slack (MET)}}]
    dict get [worst_slacks [list $report]] setup
} -result 0.3125

test violated_slack {a violated path gives its negative slack} -body {
    set report [variant flow_timing.rpt violated.rpt {{1.3970   slack (MET)} {-0.2500   slack (VIOLATED)}}]
    dict get [worst_slacks [list $report]] hold
} -result -0.2500

test borrow_exceeded {a latch that needs more than it can borrow is negative} -body {
    set report [variant flow_timing.rpt exceeded.rpt {
        {0.0000   slack (MET)} {-0.1500   slack (VIOLATED)}
        {actual time borrow                      4.1831} {actual time borrow                      4.9605}}]
    near [dict get [worst_slacks [list $report]] setup] -0.15
} -result 1

# WORST OF TWO CORNERS
# Corner a has the worse setup and corner b the worse hold.
proc two_corners {} {
    set a [variant flow_timing.rpt a.rpt {{0.8740   slack (MET)} {0.2000   slack (MET)}}]
    set b [variant flow_timing.rpt b.rpt {{1.3970   slack (MET)} {0.1000   slack (MET)}}]
    list $a $b
}

test corners_in_order {setup from the first report, hold from the second} -body {
    lassign [two_corners] a b
    set worst [worst_slacks [list $a $b]]
    list [dict get $worst setup] [dict get $worst hold]
} -result {0.2000 0.1000}

test corners_reversed {the same worst with the reports swapped} -body {
    lassign [two_corners] a b
    set worst [worst_slacks [list $b $a]]
    list [dict get $worst setup] [dict get $worst hold]
} -result {0.2000 0.1000}

# BROKEN REPORTS
test no_reports {an empty list of reports fails} -body {
    worst_slacks {}
} -returnCodes error -result "no reports"

test missing_report {a missing report fails} -body {
    worst_slacks [list [file join [temporaryDirectory] none.rpt] [file join $cases flow_timing.rpt]]
} -returnCodes error -match glob -result "no report *none.rpt"

test no_paths {a report without paths fails} -body {
    worst_slacks [list [makeFile "No paths found." empty.rpt]]
} -returnCodes error -match glob -result "no paths in *"

test garbled_slack {a slack that is not a number fails} -body {
    worst_slacks [list [variant flow_timing.rpt garbled.rpt {{0.8740   slack (MET)} {0.87x0   slack (MET)}}]]
} -returnCodes error -match glob -result "unreadable slack in *"

test lost_slack {a path cut before its slack fails} -body {
    worst_slacks [list [variant flow_timing.rpt lost.rpt {{1.3970   slack (MET)} {}}]]
} -returnCodes error -match glob -result "a path without its slack in *"

test half_borrowing {a latch with its borrow limit but not its borrow fails} -body {
    worst_slacks [list [variant flow_timing.rpt half.rpt {{actual time borrow} {given borrow}}]]
} -returnCodes error -match glob -result "a path with half its borrowing in *"

test setup_only {a report without hold paths fails} -body {
    worst_slacks [list [variant flow_timing.rpt setup_only.rpt {{Path Type: min} {Path Type: max}}]]
} -returnCodes error -match glob -result "no hold paths in *"

# ROUTING VIOLATIONS
# flow_route.json has 5 DRC errors, and 3 then 2 antenna nets from the route step's two
# antenna checks, of which the later is the final one.
test known_violations {DRC errors plus the final antenna count} -body {
    route_violations [file join $cases flow_route.json]
} -result 7

test missing_metrics {missing metrics fail} -body {
    route_violations [file join [temporaryDirectory] none.json]
} -returnCodes error -match glob -result "no report *none.json"

test garbled_metrics {cut metrics fail} -body {
    route_violations [file join $cases flow_route_garbled.json]
} -returnCodes error -match glob -result "unreadable metrics *"

test missing_key {metrics without the DRC count fail} -body {
    route_violations [variant flow_route.json no_drc.json {{"detailedroute__route__drc_errors": 5,} {}}]
} -returnCodes error -match glob -result "no detailedroute__route__drc_errors in *"

test text_count {a count that is not a whole number fails} -body {
    route_violations [variant flow_route.json text.json {{"detailedroute__route__drc_errors": 5,} {"detailedroute__route__drc_errors": "n/a",}}]
} -returnCodes error -match glob -result "unreadable detailedroute__route__drc_errors in *"

cleanupTests
file delete -force [temporaryDirectory]
