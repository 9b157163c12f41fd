# Runs every tests/*.test in its own tclsh and sums the tcltest counts.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        lappend broken $name
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    incr passed $pass
    incr failed $fail
}

foreach name [lsort -unique $broken] {
    puts "broken test file: $name"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
