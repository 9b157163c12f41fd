package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build logic_cells]
set generator [file join $root tests cells_netlist.tcl]
source [file join $root benches unknowns.tcl]
file mkdir $build

set logic_inputs {clk t1 t2 t3 t4 t5 t6 t7}
set logic_outputs {b2 b1 b0}

# KIT

proc kit {view} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set names [dict get {
        spice {spice/sky130_fd_sc_hd.spice}
        verilog {verilog/primitives.v verilog/sky130_fd_sc_hd.v}
    } $view]
    set paths {}
    foreach name $names {
        set path [file join $library $name]
        if {![file isfile $path]} {
            error "no kit file $path"
        }
        lappend paths $path
    }
    return $paths
}

proc tool {name} {
    if {[auto_execok $name] eq ""} {
        error "no $name on PATH"
    }
    return $name
}

# NETLIST

proc generate {deck netlist inputs outputs} {
    exec [info nameofexecutable] $::generator $deck [kit spice] $netlist notfa_cells $inputs $outputs 2>@1
}

proc instances {netlist} {
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    lsearch -all -inline -regexp $lines {^\s+sky130_fd_sc_hd__}
}

test cells-netlist {kit instances get the kit's pin order, other blocks are left out} -body {
    set netlist [file join $build case.v]
    generate [file join $cases cells_deck.spice] $netlist {n1 clk} {y}
    instances $netlist
} -result [list \
    {    sky130_fd_sc_hd__buf_1 xbuf (.A(n1), .VGND(vss), .VNB(vss), .VPB(vdd), .VPWR(vdd), .X(n2));} \
    {    sky130_fd_sc_hd__dlxtp_1 xlat (.D(n2), .GATE(clk), .VGND(vss), .VNB(vss), .VPB(vdd), .VPWR(vdd), .Q(y));}]

test cells-pins {an instance with a node too few fails} -body {
    generate [file join $cases cells_pins.spice] [file join $build pins.v] {a} {y}
} -returnCodes error -match glob -result {*xbuf gives 5 nodes to sky130_fd_sc_hd__buf_1, which has 6 pins*}

test cells-unknown {a cell the kit does not hold fails} -body {
    generate [file join $cases cells_unknown.spice] [file join $build unknown.v] {a} {y}
} -returnCodes error -match glob -result {*uses sky130_fd_sc_hd__nocell_1, which*does not hold*}

test cells-port {a port on no kit cell fails} -body {
    generate [file join $cases cells_deck.spice] [file join $build port.v] {a clk} {y}
} -returnCodes error -match glob -result {*port a is on no kit cell*}

test cells-missing {a missing deck fails} -body {
    generate [file join $cases cells_none.spice] [file join $build none.v] {a} {y}
} -returnCodes error -match glob -result {*no file *cells_none.spice*}

# AGREEMENT
# Every input is latched in a high phase and read after the falling edge.
test cells-agree {the kit cells of the converter and the RTL agree on all 128 inputs} -body {
    set netlist [file join $build notfa_cells.v]
    set image [file join $build logic_cells.vvp]
    file delete $netlist $image
    generate [file join $root spice notfa.spice] $netlist $logic_inputs $logic_outputs
    exec [tool iverilog] -g2012 -DFUNCTIONAL -DUSE_POWER_PINS -DUNIT_DELAY=#1 -o $image \
        [file join $root tests logic_cells.sv] [file join $root rtl notfa_logic.sv] $netlist \
        {*}[kit verilog] 2>@1
    set output [exec [tool vvp] -n $image 2>@1]
    set mismatches [printed_count $output mismatches]
    if {$mismatches > 0} {
        puts $output
    }
    list [printed_count $output vectors] $mismatches
} -result {128 0}

cleanupTests
