package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts window_cells.tcl]

proc case {name} {
    file join $::cases $name
}

set kit [window_cells::kit_pins [case window_kit.spice]]
set sample [read_text [case window_cells.json]]
set order {clk {a 1 0} {sel_n 1 2} y}

proc netlist {text {order {}}} {
    if {$order eq ""} {
        set order $::order
    }
    window_cells::subcircuit $text sample $order $::kit sample_cells
}

# KIT PINS

test kit-pins {the kit's pin order, over a continuation line too} -body {
    list [dict get $kit sky130_fd_sc_hd__inv_1] [dict get $kit sky130_fd_sc_hd__dfxtp_1]
} -result {{A VGND VNB VPB VPWR Y} {CLK D VGND VNB VPB VPWR Q}}

test kit-missing {a missing kit file fails} -body {
    window_cells::kit_pins [case window_kit_none.spice]
} -returnCodes error -match glob -result {no kit SPICE file *}

test kit-empty {a kit file without a subcircuit fails} -body {
    window_cells::kit_pins [case window_cells.json]
} -returnCodes error -match glob -result {*holds no subcircuit}

# PORTS

test ports-order {vectors both ways round} -body {
    window_cells::port_names {clk {sp 3 0} {sel_n 1 3}}
} -result {clk sp3 sp2 sp1 sp0 sel_n1 sel_n2 sel_n3}

# NETLIST

test netlist-known {kit pin order, ports by name from their offset, supplies and a constant} -body {
    netlist $sample
} -result {* sample in kit cells, written by scripts/window_synth.tcl

.subckt sample_cells clk a1 a0 sel_n1 sel_n2 y vdd vss

x1 a0 vss vss vdd vdd sel_n1 sky130_fd_sc_hd__inv_1
x2 n9 vss vss vdd vdd sel_n2 sky130_fd_sc_hd__inv_1
x3 clk a1 vss vss vdd vdd n9 sky130_fd_sc_hd__dfxtp_1
x4 vdd vss vss vdd vdd y sky130_fd_sc_hd__inv_1

.ends sample_cells
}

test netlist-unknown-cell {a cell the kit does not hold fails} -body {
    netlist [string map {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__nocell_1} $sample]
} -returnCodes error -result {cell _14_ is a sky130_fd_sc_hd__nocell_1, which the kit's SPICE does not hold}

test netlist-open-pin {a kit pin left open fails} -body {
    netlist [string map {{"D": [4], } {}} $sample]
} -returnCodes error -result {cell _14_ (sky130_fd_sc_hd__dfxtp_1) leaves its pin D open}

test netlist-extra-pin {a pin the kit cell lacks fails} -body {
    netlist [string map {{"D": [4],} {"D": [4], "DE": [4],}} $sample]
} -returnCodes error -result {cell _14_ (sky130_fd_sc_hd__dfxtp_1) connects DE, which the kit's sky130_fd_sc_hd__dfxtp_1 does not have}

test netlist-tied-port {a port held at a constant fails} -body {
    netlist [string map {{"bits": [7]} {"bits": ["0"]}} $sample]
} -returnCodes error -result {port bit y is held at 0, which needs a tie cell}

test netlist-shared-net {two ports on one net fail} -body {
    netlist [string map {{"bits": [5, 6]} {"bits": [5, 5]}} $sample]
} -returnCodes error -result {port bits sel_n1 and sel_n2 share one net}

test netlist-order-short {an order that leaves out a port bit fails} -body {
    netlist $sample {clk {a 1 0} {sel_n 1 2}}
} -returnCodes error -result {the order leaves out port bits y}

test netlist-order-long {an order that names no port bit fails} -body {
    netlist $sample {clk {a 2 0} {sel_n 1 2} y}
} -returnCodes error -result {the order names a2, which is no port bit of sample}

test netlist-garbled {a cut JSON netlist fails} -body {
    netlist [string range $sample 0 200]
} -returnCodes error -match glob -result {the netlist is no JSON*}

test netlist-module {a netlist without the module fails} -body {
    window_cells::subcircuit $sample other $order $kit other_cells
} -returnCodes error -result {the netlist holds no module other}

cleanupTests
