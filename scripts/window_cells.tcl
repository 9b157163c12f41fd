package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts figures.tcl]

namespace eval window_cells {
    variable power {VGND vss VNB vss VPB vdd VPWR vdd}
}

# KIT PINS
# Pin order of every kit subcircuit in the kit's SPICE file, by cell name.
proc window_cells::kit_pins {path} {
    set text [read_text $path "kit SPICE file"]
    regsub -all {\n\+} $text " " text
    set pins [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        set names {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                break
            }
            lappend names $word
        }
        dict set pins [lindex $words 1] $names
    }
    if {[dict size $pins] == 0} {
        error "$path holds no subcircuit"
    }
    return $pins
}

# PORTS
# Expands an order such as {clk {sp 3 0} {q 0 15}} into port bit names clk sp3 sp2 sp1 sp0 q0 .. q15.
proc window_cells::port_names {order} {
    set names {}
    foreach item $order {
        if {[llength $item] == 1} {
            lappend names $item
            continue
        }
        lassign $item base from to
        set step [expr {$from <= $to ? 1 : -1}]
        for {set k $from} {$k != $to + $step} {incr k $step} {
            lappend names $base$k
        }
    }
    return $names
}

# NETLIST
# The SPICE subcircuit of one module of a Yosys JSON netlist whose cells are all kit cells. Ports
# take the names of the order, nets inside are n<bit>, and the kit cells' supply pins go to vdd
# and vss, which follow the ports.
proc window_cells::subcircuit {json_text module order kit name} {
    variable power
    if {[catch {json::json2dict $json_text} netlist]} {
        error "the netlist is no JSON: $netlist"
    }
    if {![dict exists $netlist modules $module]} {
        error "the netlist holds no module $module"
    }
    set body [dict get $netlist modules $module]

    # Port bits by name, each on a net of its own. Yosys numbers nets from 2, and 0, 1, x and z
    # are constants.
    set nets [dict create]
    set names [dict create]
    dict for {port entry} [dict get $body ports] {
        set bits [dict get $entry bits]
        set offset [expr {[dict exists $entry offset] ? [dict get $entry offset] : 0}]
        set single [expr {[llength $bits] == 1 && $offset == 0}]
        set index $offset
        foreach bit $bits {
            set label [expr {$single ? $port : "$port$index"}]
            incr index
            if {![string is integer -strict $bit] || $bit < 2} {
                error "port bit $label is held at $bit, which needs a tie cell"
            }
            if {[dict exists $nets $bit]} {
                error "port bits [dict get $nets $bit] and $label share one net"
            }
            dict set nets $bit $label
            dict set names $label 1
        }
    }
    set ports [port_names $order]
    foreach label $ports {
        if {![dict exists $names $label]} {
            error "the order names $label, which is no port bit of $module"
        }
        dict unset names $label
    }
    if {[dict size $names] > 0} {
        error "the order leaves out port bits [dict keys $names]"
    }

    set lines [list "* $module in kit cells, written by scripts/window_synth.tcl" ""]
    set header ".subckt $name"
    foreach label [concat $ports vdd vss] {
        if {[string length "$header $label"] > 100} {
            lappend lines $header
            set header "+"
        }
        append header " $label"
    }
    lappend lines $header ""

    set count 0
    dict for {cell entry} [dict get $body cells] {
        set type [dict get $entry type]
        if {![dict exists $kit $type]} {
            error "cell $cell is a $type, which the kit's SPICE does not hold"
        }
        set connections [dict get $entry connections]
        set nodes {}
        foreach pin [dict get $kit $type] {
            if {[dict exists $power $pin]} {
                lappend nodes [dict get $power $pin]
                continue
            }
            if {![dict exists $connections $pin]} {
                error "cell $cell ($type) leaves its pin $pin open"
            }
            set bits [dict get $connections $pin]
            if {[llength $bits] != 1} {
                error "cell $cell ($type) has [llength $bits] bits on its pin $pin"
            }
            set bit [lindex $bits 0]
            if {$bit eq "0"} {
                lappend nodes vss
            } elseif {$bit eq "1"} {
                lappend nodes vdd
            } elseif {[string is integer -strict $bit]} {
                lappend nodes [expr {[dict exists $nets $bit] ? [dict get $nets $bit] : "n$bit"}]
            } else {
                error "cell $cell ($type) has $bit on its pin $pin"
            }
            dict unset connections $pin
        }
        if {[dict size $connections] > 0} {
            error "cell $cell ($type) connects [dict keys $connections], which the kit's $type does not have"
        }
        incr count
        lappend lines "x$count [join $nodes] $type"
    }
    if {$count == 0} {
        error "$module holds no cell"
    }
    lappend lines "" ".ends $name"
    return [join $lines \n]\n
}
