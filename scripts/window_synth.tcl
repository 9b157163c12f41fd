set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts window_cells.tcl]

proc fail {message} {
    puts stderr "window_synth.tcl: $message"
    exit 1
}

# SETTINGS
if {$argc != 1} {
    fail "usage: window_synth.tcl FOLDER"
}
set folder [file normalize [lindex $argv 0]]
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)]} {
    fail "PDK_ROOT does not name a folder"
}
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set spice [file join $kit spice sky130_fd_sc_hd.spice]
foreach file [list $liberty $spice] {
    if {![file isfile $file]} {
        fail "no kit file $file"
    }
}
foreach tool {yosys sta} {
    if {[auto_execok $tool] eq ""} {
        fail "no $tool on PATH"
    }
}
set rtl [file join $root rtl notfa_window_logic.sv]
set module notfa_window_logic
set order {clk rstn cal {sp 3 0} {q 0 15} {w 3 0} over cal_done short_n {sel_n 1 15} {trim_n 0 95}}
set netlist [file join $folder ${module}_cells.spice]

file mkdir $folder
foreach name {cells.json cells.v stat.txt timing.rpt} {
    file delete [file join $folder $name]
}
file delete $netlist

# SYNTHESIS
# The behavioural clock gate is read as a black box and becomes the kit's dlclkp_1. The ones
# counter is mapped for delay, since w must settle within 2 ns of the latches closing, and the
# rest for area, which sets the leakage.
set dont_use {-dont_use *lpflow* -dont_use *probe*}
set speed "+strash;dch;map -D 1500;buffer -p;upsize -D 1500;dnsize -D 1500"
set script [join [list \
    "read_liberty -lib $liberty" \
    "read_slang $rtl --top $module --keep-hierarchy --blackboxed-module notfa_window_clock_gate" \
    "chtype -map notfa_window_clock_gate sky130_fd_sc_hd__dlclkp_1" \
    "hierarchy -check -top $module" \
    "synth -top $module" \
    "dfflibmap -liberty $liberty $dont_use" \
    "abc -liberty $liberty $dont_use -script \"$speed\" notfa_window_ones_counter*" \
    "abc -liberty $liberty $dont_use $module" \
    "flatten" \
    "hierarchy -top $module" \
    "opt_clean -purge" \
    "select -assert-none t:\$*" \
    "select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1" \
    "check -assert" \
    "tee -o [file join $folder stat.txt] stat -liberty $liberty" \
    "write_json -selected [file join $folder cells.json]" \
    "write_verilog -noattr -selected [file join $folder cells.v]"] \n]
set channel [open [file join $folder synth.ys] w]
puts $channel $script
close $channel
set log [file join $folder yosys.log]
if {[catch {exec yosys -q -l $log [file join $folder synth.ys] > /dev/null 2>@1}]} {
    fail "Yosys stopped, see $log"
}

# NETLIST
if {[catch {
    set text [window_cells::subcircuit [read_text [file join $folder cells.json] netlist] $module $order \
        [window_cells::kit_pins $spice] ${module}_cells]
} message]} {
    fail $message
}
set channel [open $netlist w]
puts -nonewline $channel $text
close $channel

# TIMING
# OpenSTA at tt on the cells as synthesized, each output into an inv_1 or buf_1 input, for the
# delays that spice/notfa_window_logic.spice gives its bridges. No clock tree is built, so the
# gated clock reaches its flip-flops late.
set timing [join [list \
    "read_liberty $liberty" \
    "read_verilog [file join $folder cells.v]" \
    "link_design $module" \
    "create_clock -name clk -period 10 \[get_ports clk\]" \
    "set_propagated_clock \[all_clocks\]" \
    "set_input_transition 0.1 \[all_inputs\]" \
    "set_load 0.0023 \[all_outputs\]" \
    "set_input_delay 0 -clock clk \[get_ports {q* cal rstn sp*}\]" \
    "set_output_delay 0 -clock clk \[all_outputs\]" \
    "report_checks -from \[get_ports q*\] -to \[get_ports {w* over}\]" \
    "report_checks -to \[get_ports sel_n*\]" \
    "report_checks -to \[get_ports {trim_n* short_n cal_done}\]"] \n]
set channel [open [file join $folder timing.tcl] w]
puts $channel $timing
close $channel
if {[catch {exec sta -no_init -exit [file join $folder timing.tcl] > [file join $folder timing.rpt] 2>@1}]} {
    fail "OpenSTA stopped, see [file join $folder timing.rpt]"
}

set cells [regexp -all -line {^x\d+ } $text]
set flops [regexp -all -line {^x\d+ .* sky130_fd_sc_hd__e?dfxtp_1$} $text]
puts "$module: $cells kit cells, $flops of them flip-flops, in $netlist"
