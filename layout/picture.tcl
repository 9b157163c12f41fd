proc fail {message} {
    puts stderr "picture: $message"
    exit 1
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    fail "usage: tclsh layout/picture.tcl LAYOUT CELL OUTPUT.png ?WIDTH?"
}
lassign $argv layout cell output width
if {$width eq ""} {set width 800}
if {![file exists $layout]} {fail "no layout $layout"}
if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
foreach program {xvfb-run xauth magic pnmtopng} {
    if {[auto_execok $program] eq ""} {
        fail "$program is not installed (Debian packages xvfb, xauth and netpbm)"
    }
}

set work build/picture
file mkdir $work
set pnm $work/$cell.pnm
file delete -force $pnm

# MAGIC SCRIPT
set script [open $work/plot.tcl w]
if {[file extension $layout] eq ".gds"} {
    puts $script [list gds read $layout]
} else {
    puts $script [list addpath [file dirname $layout]]
}
puts $script [list load $cell]
puts $script "select top cell"
puts $script "expand"
puts $script [list plot pnm $pnm $width]
puts $script "quit -noprompt"
close $script

# PLOT
# Magic takes its layer colours from the display styles, which the null display
# never loads, so the plot runs on a real display inside a virtual X server.
set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
if {[catch {exec xvfb-run -a magic -d XR -noconsole -rcfile $rcfile $work/plot.tcl \
        > $work/plot.log 2>@1} problem]} {
    fail "magic stopped: $problem (see $work/plot.log)"
}
if {![file exists $pnm] || [file size $pnm] == 0} {
    fail "magic wrote no plot (see $work/plot.log)"
}

# PNG
file mkdir [file dirname $output]
if {[catch {exec pnmtopng -compression 9 $pnm > $output 2> $work/png.log} problem]} {
    fail "pnmtopng: $problem"
}
puts "picture: $output, [file size $output] bytes"
