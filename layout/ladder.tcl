proc ladder_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc ladder {} {

    # GEOMETRY OF THE KIT STRIPS
    # Offsets from the centre of the generated cell, in um.
    set pitch 1.89
    set first -8.505               ;# centre of the left dummy
    set head 0.655                 ;# half width of a met1 head
    set head_inner 3.695
    set head_outer 5.8
    set guard_outer 6.605          ;# psd edge of the substrate ring
    set stub_length 0.5            ;# met2 below the ring
    set line 0.2                   ;# half width of a met2 line

    set cx 9.985
    set cy [expr {$guard_outer + $stub_length}]

    cellname create notfa_ladder
    load notfa_ladder
    box values 0 0 0 0

    # RESISTOR STRIPS
    # Dummy, R8 .. R1, dummy from left to right in one substrate ring.
    # Pass the parameters as a flat key-value list: this Magic's gencell takes a
    # -parameters option for one more unknown key and draws the default device.
    # Vias on all four sides of the ring meet at its corners and break mcon.2, so only
    # the top and bottom sides get them.
    set parameters [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set parameters l 7.5
    dict set parameters nx 10
    dict set parameters guard 1
    foreach side {viagb viagt} {dict set parameters $side 100}
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 strips {*}$parameters

    select cell strips
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    move to [format %.3fum [expr {$cx - ($x2 - $x1) / 2.0}]] \
            [format %.3fum [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear

    for {set k 0} {$k < 10} {incr k} {
        set strip($k) [expr {$cx + $first + $k * $pitch}]
    }
    set top_low [expr {$cy + $head_inner}]
    set top_high [expr {$cy + $head_outer}]
    set bottom_low [expr {$cy - $head_outer}]
    set bottom_high [expr {$cy - $head_inner}]

    # SERPENTINE STRAPS
    # Junction j joins strip j to strip j+1, on top for even j and at the bottom for odd j.
    for {set j 0} {$j < 9} {incr j} {
        set xa [expr {$strip($j) - $head}]
        set xb [expr {$strip([expr {$j + 1}]) + $head}]
        if {$j % 2 == 0} {
            ladder_rect metal1 $xa $top_low $xb $top_high
        } else {
            ladder_rect metal1 $xa $bottom_low $xb $bottom_high
        }
    }

    # MET2 LINES AND STUBS
    # vrp and vrn run over their dummies and land on both heads, which shorts the dummies.
    set nets {vrp tap7 tap6 tap5 tap4 tap3 tap2 tap1 vrn}
    set ports {vrp vrn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss}
    for {set j 0} {$j < 9} {incr j} {
        set net [lindex $nets $j]
        if {$j == 0} {
            set x $strip(0)
        } elseif {$j == 8} {
            set x $strip(9)
        } else {
            set x [expr {$strip($j) + $pitch / 2.0}]
        }
        set xa [expr {$x - $line}]
        set xb [expr {$x + $line}]

        if {$j % 2 == 0} {
            ladder_rect metal2 $xa 0 $xb [expr {$top_high - 0.2}]
            ladder_rect via1 $xa [expr {$top_low + 0.3}] $xb [expr {$top_high - 0.3}]
        } else {
            ladder_rect metal2 $xa 0 $xb [expr {$bottom_high + 0.1}]
        }
        if {$j % 2 == 1 || $j == 0 || $j == 8} {
            ladder_rect via1 $xa [expr {$bottom_low + 0.3}] $xb [expr {$bottom_high - 0.3}]
        }

        box values ${xa}um 0um ${xb}um [expr {2 * $line}]um
        label $net center metal2
        port make [expr {[lsearch $ports $net] + 1}]
    }

    # SUBSTRATE RING
    # The met1 over the ring's bottom side carries vss; the stubs cross it on met2.
    set ring_low [expr {$cy - $guard_outer + 0.095}]
    set x [expr {$strip(0) + 1.4}]
    box values [expr {$x - 0.2}]um ${ring_low}um [expr {$x + 0.2}]um [expr {$ring_low + 0.23}]um
    label vss center metal1
    port make [expr {[lsearch $ports vss] + 1}]

    select clear
    box values 0 0 0 0
}
