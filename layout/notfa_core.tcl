# FLOORPLAN
# Every slice shares these y positions, so rails and lines join by abutment.
array set plan {
    slice_width 18.0
    bias_width  6.0
    height      25.2
    vss_top     0.6
    vdd_bottom  24.6
    vin_bottom  12.4
    vin_top     12.8
    vb_bottom   15.31
    vb_top      15.61
    band_bottom 14.68
    band_top    24.52
    pair_x      6.685
    pair_pad    12.6
    tap_bar     13.6
    tail_y      19.6
    tail_strap  17.0
    load_ring   1.0
    drain_reach 3.12
    o_run       6.3
    o_jog       12.865
    pull_x      15.15
    stack_a     16.0
    stack_b     13.9
    stack_finger 3.3
    t_x         16.0
    vdd_x       16.75
}

# DRAWING HELPERS
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc paint_square {layer x y half} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts are painted after all metal of a cell, so that no later wire paints over them.
set pending_cuts {}

proc paint_contact {kind x y} {
    global pending_cuts
    switch $kind {
        mcon {
            paint_rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
            lappend pending_cuts [list viali $x $y 0.085]
        }
        via1 {
            paint_square metal1 $x $y 0.16
            paint_square metal2 $x $y 0.16
            lappend pending_cuts [list via1 $x $y 0.13]
        }
        via2 {
            paint_square metal2 $x $y 0.185
            paint_square metal3 $x $y 0.185
            lappend pending_cuts [list via2 $x $y 0.14]
        }
        via3 {
            paint_square metal3 $x $y 0.19
            paint_square metal4 $x $y 0.19
            lappend pending_cuts [list via3 $x $y 0.16]
        }
    }
}

proc paint_cuts {} {
    global pending_cuts
    foreach cut $pending_cuts {
        lassign $cut layer x y half
        paint_square $layer $x $y $half
    }
    set pending_cuts {}
}

proc internal_per_um {} {
    box values 0 0 1um 1um
    return [lindex [box values] 2]
}

# The generator centres each device on its origin, so the bounding box centre is placed.
proc place_device {type name x y turn args} {
    set parameters [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$parameters
    select cell $name
    if {$turn} {
        clockwise 270
        select cell $name
    }
    set scale [internal_per_um]
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set half_width [expr {($x1 - $x0) / 2.0 / $scale}]
    set half_height [expr {($y1 - $y0) / 2.0 / $scale}]
    move to [on_grid [expr {$x - $half_width}]]um [on_grid [expr {$y - $half_height}]]um
    select clear
}

proc start_cell {name} {
    load $name
    box 0 0 0 0
}

# SHARED LINES
proc shared_lines {width} {
    global plan
    paint_rect metal1 0 0 $width $plan(vss_top)
    paint_rect metal1 0 $plan(vdd_bottom) $width $plan(height)
    paint_rect metal1 0 $plan(vb_bottom) $width $plan(vb_top)
    paint_rect metal3 0 $plan(vin_bottom) $width $plan(vin_top)
    paint_rect nwell 0 $plan(band_bottom) $width $plan(band_top)
}

# PFET UNITS
# Sources go up to the vdd rail and tie the top of the guard ring; drains meet an m2 strap.
proc pfet_units {name x fingers} {
    global plan
    set y $plan(tail_y)
    place_device sky130_fd_pr__pfet_01v8 $name $x $y 0 w 8 l 0.5 nf $fingers topc 0 botc 1
    set drains {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set stripe [expr {$x + ($i - $fingers / 2.0) * 0.79}]
        if {$i % 2 == 0} {
            paint_rect metal1 [expr {$stripe - 0.115}] [expr {$y + 4.18}] [expr {$stripe + 0.115}] $plan(vdd_bottom)
            paint_contact mcon $stripe [expr {$y + 4.655}]
        } else {
            paint_contact via1 $stripe $plan(tail_strap)
            lappend drains $stripe
        }
    }
    return $drains
}

# COMPARATOR SLICE
proc slice {name units wpair lpair wload load_fingers well} {
    global plan
    start_cell $name
    # A tail of more than five units widens the slice. Pair, load and squarer move right with the
    # extra width, so that the squarer's vdd riser stays clear of the tail's drain strap.
    set width [expr {max($plan(slice_width), ceil(2 * (2 * $units * 0.79 + 1.1) * 2) / 2.0)}]
    set shift [expr {$width - $plan(slice_width)}]
    set xc [expr {$plan(pair_x) + $shift}]
    foreach key {pull_x stack_a stack_b t_x vdd_x o_jog} {
        set at($key) [expr {$plan($key) + $shift}]
    }
    shared_lines $width

    # TAIL DEVICE
    set drains [pfet_units tail [expr {$width / 2.0}] [expr {4 * $units}]]

    # INPUT PAIR
    # Finger order dummy MR MR MV MV MV MV MR MR dummy: o sits on the two inner drains.
    set finger [expr {$wpair / 4.0}]
    set pitch [expr {$lpair + 0.29}]
    set half [expr {($lpair - 0.04) / 2.0}]
    set pad $plan(pair_pad)
    set yc [expr {$pad - $finger / 2.0 - 0.14}]
    place_device sky130_fd_pr__pfet_01v8_lvt pair $xc $yc 0 w $finger l $lpair nf 10 topc 1 botc 0
    set bottom [expr {$yc - $finger / 2.0 - 0.18}]
    set top [expr {$yc + $finger / 2.0 - 0.18}]
    set ring [expr {$finger / 2.0 + 0.655}]
    set side [expr {5 * $pitch + 0.57}]
    set strap(o) [expr {$bottom + 0.5}]
    set strap(d) [expr {$bottom + 1.3}]
    set strap(tail) [expr {$top - 0.6}]
    set roles {tail tail d tail o tail o tail d tail tail}
    for {set i 0} {$i <= 10} {incr i} {
        set stripe($i) [expr {$xc + ($i - 5) * $pitch}]
        paint_contact via1 $stripe($i) $strap([lindex $roles $i])
    }
    for {set j 1} {$j <= 10} {incr j} {
        set gate($j) [expr {$xc + ($j - 5.5) * $pitch}]
    }
    # The d straps reach past the load's outer stripes, which are wider apart on a six-finger load.
    set reach [expr {$load_fingers == 6 ? 4.3 : $plan(drain_reach)}]
    paint_rect metal2 [expr {$stripe(4) - 0.16}] [expr {$strap(o) - 0.16}] [expr {$stripe(6) + 0.16}] [expr {$strap(o) + 0.16}]
    paint_rect metal2 [expr {$xc - $reach - 0.15}] [expr {$strap(d) - 0.16}] [expr {$xc + $reach + 0.15}] [expr {$strap(d) + 0.16}]
    paint_rect metal2 [expr {$stripe(0) - 0.16}] [expr {$strap(tail) - 0.16}] [expr {$stripe(10) + 0.16}] [expr {$strap(tail) + 0.16}]
    foreach i {0 10} {
        paint_rect metal2 [expr {$stripe($i) - 0.15}] $strap(tail) [expr {$stripe($i) + 0.15}] $plan(tail_strap)
    }
    set first [lindex $drains 0]
    set last [lindex $drains end]
    if {$stripe(0) < $first} {set first $stripe(0)}
    if {$stripe(10) > $last} {set last $stripe(10)}
    paint_rect metal2 [expr {$first - 0.16}] [expr {$plan(tail_strap) - 0.16}] [expr {$last + 0.16}] [expr {$plan(tail_strap) + 0.16}]

    # PAIR GATES
    # MV is strapped at pad height; MR fingers on both sides meet in a bar above the guard ring.
    paint_rect metal1 [expr {$gate(4) - $half}] [expr {$pad - 0.115}] [expr {$gate(7) + $half}] [expr {$pad + 0.115}]
    foreach {left right} {2 3 8 9} {
        paint_rect metal1 [expr {$gate($left) - $half}] [expr {$pad - 0.115}] [expr {$gate($right) + $half}] [expr {$plan(tap_bar) + 0.15}]
    }
    paint_rect metal1 [expr {$gate(2) - $half}] [expr {$plan(tap_bar) - 0.15}] [expr {$gate(9) + $half}] [expr {$plan(tap_bar) + 0.15}]
    foreach {j i} {1 0 10 10} {
        paint_rect metal1 [expr {$stripe($i) - 0.115}] $top [expr {$stripe($i) + 0.115}] [expr {$pad + 0.115}]
        set x0 [expr {min($stripe($i) - 0.115, $gate($j) - $half)}]
        set x1 [expr {max($stripe($i) + 0.115, $gate($j) + $half)}]
        paint_rect metal1 $x0 [expr {$pad - 0.115}] $x1 [expr {$pad + 0.115}]
    }
    paint_contact via1 $xc $pad
    paint_contact via2 $xc $pad
    paint_contact via1 $xc $plan(tap_bar)
    paint_contact via2 $xc $plan(tap_bar)
    paint_contact via3 $xc $plan(tap_bar)
    paint_rect metal3 [expr {$xc - 0.35}] [expr {$plan(tap_bar) - 0.19}] [expr {$xc + 0.35}] [expr {$plan(tap_bar) + 0.19}]
    paint_rect metal4 [expr {$xc - 0.2}] [expr {$plan(tap_bar) - 0.19}] [expr {$xc + 0.2}] $plan(height)

    # PAIR WELL
    if {$well eq "vdd"} {
        foreach x [list [expr {$xc - $side}] [expr {$xc + $side}]] {
            paint_rect locali [expr {$x - 0.085}] [expr {$yc + $ring - 0.085}] [expr {$x + 0.085}] [expr {$plan(tail_y) - 4.655 + 0.085}]
        }
        paint_rect nwell [expr {$xc - $side - 0.265}] [expr {$yc + $ring}] [expr {$xc + $side + 0.265}] [expr {$plan(band_bottom) + 0.1}]
    } else {
        foreach i {0 10} {
            paint_rect metal1 [expr {$stripe($i) - 0.115}] [expr {$yc - $ring - 0.145}] [expr {$stripe($i) + 0.115}] $bottom
            paint_contact mcon $stripe($i) [expr {$yc - $ring}]
        }
    }

    # MIRROR LOAD
    # Four fingers a device in the order ML ML MO MO MO MO ML ML, or six with MO on three inner
    # drains, and vss on every shared source stripe.
    if {$load_fingers == 6} {
        set roles {vss d vss o vss o vss o vss d vss d vss}
    } else {
        set roles {vss d vss o vss o vss d vss}
    }
    set load_finger [expr {$wload / double($load_fingers)}]
    set load_y [expr {$plan(load_ring) + $load_finger / 2.0 + 0.63}]
    place_device sky130_fd_pr__nfet_01v8 load $xc $load_y 0 w $load_finger l 0.35 nf [expr {2 * $load_fingers}] topc 1 botc 0
    set load_bottom [expr {$load_y - $load_finger / 2.0 - 0.155}]
    set load_top [expr {$load_y + $load_finger / 2.0 - 0.155}]
    set load_pad [expr {$load_y + $load_finger / 2.0 + 0.12}]
    set load_strap(o) [expr {$load_top - 0.5}]
    set load_strap(d) [expr {$load_bottom + 0.5}]
    set o_stripes {}
    for {set i 0} {$i <= 2 * $load_fingers} {incr i} {
        set x [expr {$xc + ($i - $load_fingers) * 0.64}]
        set role [lindex $roles $i]
        if {$role eq "vss"} {
            paint_rect metal1 [expr {$x - 0.115}] $plan(vss_top) [expr {$x + 0.115}] $load_bottom
            paint_contact mcon $x $plan(load_ring)
        } else {
            paint_contact via1 $x $load_strap($role)
            if {$role eq "o"} {lappend o_stripes $x}
        }
    }
    set o_left [expr {min($xc - 0.8, [tcl::mathfunc::min {*}$o_stripes] - 0.16)}]
    set o_right [expr {max($xc + 0.8, [tcl::mathfunc::max {*}$o_stripes] + 0.16)}]
    paint_rect metal2 $o_left [expr {$load_strap(o) - 0.16}] $o_right [expr {$load_strap(o) + 0.16}]
    paint_rect metal2 [expr {$xc - $reach - 0.15}] [expr {$load_strap(d) - 0.16}] [expr {$xc + $reach + 0.15}] [expr {$load_strap(d) + 0.16}]
    paint_rect metal1 [expr {$xc - $reach - 0.16}] [expr {$load_pad - 0.115}] [expr {$xc + $reach + 0.16}] [expr {$load_pad + 0.115}]
    foreach x [list [expr {$xc - $reach}] [expr {$xc + $reach}]] {
        paint_rect metal2 [expr {$x - 0.15}] $load_strap(d) [expr {$x + 0.15}] $strap(d)
        paint_contact via1 $x $load_pad
    }
    paint_rect metal2 [expr {$xc - 0.15}] $load_strap(o) [expr {$xc + 0.15}] $strap(o)

    # SQUARER
    # The pull-up is turned so that its gate faces o, its source the vdd riser and its drain the t column.
    set finger $plan(stack_finger)
    set stack_y [expr {$plan(load_ring) + $finger / 2.0 + 0.785}]
    set pull_x $at(pull_x)
    set pull_y [expr {$stack_y + $finger / 2.0 + 2.915}]
    set source_y [expr {$pull_y - 0.645}]
    set drain_y [expr {$pull_y + 0.645}]
    place_device sky130_fd_pr__pfet_01v8_lvt pull $pull_x $pull_y 1 w 0.42 l 1 nf 1 topc 1 botc 0
    paint_rect metal1 [expr {$pull_x - 0.03}] [expr {$source_y - 0.115}] [expr {$at(vdd_x) + 0.2}] [expr {$source_y + 0.115}]
    paint_contact mcon [expr {$pull_x + 0.865}] $source_y
    paint_contact via1 $at(vdd_x) $source_y
    paint_rect metal2 [expr {$at(vdd_x) - 0.2}] $source_y [expr {$at(vdd_x) + 0.2}] $plan(height)
    paint_contact via1 $at(vdd_x) [expr {($plan(vdd_bottom) + $plan(height)) / 2.0}]
    paint_rect metal1 [expr {$pull_x - 0.03}] [expr {$drain_y - 0.115}] [expr {$at(t_x) + 0.16}] [expr {$drain_y + 0.115}]
    paint_contact via1 $at(t_x) $drain_y
    paint_rect metal2 [expr {$at(t_x) - 0.1}] 0 [expr {$at(t_x) + 0.1}] $drain_y

    # Two fingers a device, stripes 0.48 apart: nand_b is vss n vss, nand_a is n t n, so t is one
    # inner stripe. The generator puts the first finger's gate pad below and the second's above.
    # The lower pads stay unused, widened to metal1's least area.
    # The two rings share their middle side and sit on the load's ring line.
    foreach {device x} [list nand_a $at(stack_a) nand_b $at(stack_b)] {
        place_device sky130_fd_pr__nfet_01v8 $device $x $stack_y 0 w $finger l 0.15 nf 2 topc 0 botc 1
    }
    # A poly bridge above the diffusion joins the first finger's gate to the second's pad, so that
    # o reaches all four gates from above and needs no bar below the stack.
    set pad_high [expr {$stack_y + $finger / 2.0 + 0.275}]
    foreach x [list $at(stack_a) $at(stack_b)] {
        paint_rect poly [expr {$x - 0.315}] [expr {$stack_y + $finger / 2.0 + 0.11}] [expr {$x + 0.155}] [expr {$stack_y + $finger / 2.0 + 0.27}]
        paint_rect metal1 [expr {$x - 0.68}] [expr {$stack_y - $finger / 2.0 - 0.39}] [expr {$x - 0.095}] [expr {$stack_y - $finger / 2.0 - 0.16}]
    }
    # The outer vss stripes of nand_b meet the ring on li; the ring meets the rail in two places.
    foreach {outer ring} [list [expr {$at(stack_b) - 0.48}] [expr {$at(stack_b) - 1.05}] \
                                [expr {$at(stack_b) + 0.48}] [expr {$at(stack_b) + 1.05}]] {
        paint_rect locali [expr {min($outer, $ring)}] [expr {$stack_y - 0.085}] [expr {max($outer, $ring)}] [expr {$stack_y + 0.085}]
    }
    foreach x [list [expr {$at(stack_b) - 0.6}] [expr {$at(stack_a) + 0.55}]] {
        paint_rect metal1 [expr {$x - 0.115}] $plan(vss_top) [expr {$x + 0.115}] [expr {$plan(load_ring) + 0.145}]
        paint_contact mcon $x $plan(load_ring)
    }
    # n: the middle stripe of nand_b and the outer stripes of nand_a, joined on met3 under the stack's centre.
    set n_y [expr {$stack_y - 0.9}]
    set n_stripes [list $at(stack_b) [expr {$at(stack_a) - 0.48}] [expr {$at(stack_a) + 0.48}]]
    foreach x $n_stripes {
        paint_contact via1 $x $n_y
        paint_contact via2 $x $n_y
    }
    paint_rect metal3 [expr {$at(stack_b) - 0.185}] [expr {$n_y - 0.185}] [expr {$at(stack_a) + 0.665}] [expr {$n_y + 0.185}]
    paint_contact via1 $at(t_x) $stack_y

    # OUTPUT NODE
    # o comes down the jog to one bar over the gate pads, which also feeds the pull-up's gate riser.
    set jog $at(o_jog)
    paint_contact via1 $xc $plan(o_run)
    paint_rect metal1 [expr {$xc - 0.16}] [expr {$plan(o_run) - 0.115}] [expr {$jog + 0.115}] [expr {$plan(o_run) + 0.115}]
    paint_rect metal1 [expr {$jog - 0.115}] [expr {$pad_high - 0.115}] [expr {$jog + 0.115}] [expr {$plan(o_run) + 0.115}]
    paint_rect metal1 [expr {$jog - 0.115}] [expr {$pad_high - 0.115}] [expr {$at(stack_a) + 0.385}] [expr {$pad_high + 0.115}]
    paint_rect metal1 [expr {$pull_x - 0.465}] [expr {$pad_high - 0.115}] [expr {$pull_x - 0.235}] [expr {$pull_y + 0.3}]
    paint_cuts
    return [list $width $shift]
}

# BIAS UNIT
proc bias {} {
    global plan
    start_cell notfa_bias
    set width $plan(bias_width)
    set x [expr {$width / 2.0}]
    shared_lines $width
    set drains [pfet_units bias $x 4]
    paint_rect metal2 [expr {[lindex $drains 0] - 0.16}] [expr {$plan(tail_strap) - 0.16}] [expr {[lindex $drains end] + 0.16}] [expr {$plan(tail_strap) + 0.16}]
    set vb [expr {($plan(vb_bottom) + $plan(vb_top)) / 2.0}]
    paint_rect metal2 [expr {$x - 0.15}] $vb [expr {$x + 0.15}] $plan(tail_strap)
    paint_contact via1 $x $vb
    paint_cuts
    return notfa_bias
}

# BANK
# The sizes are read from the comparator instances of spice/notfa_core.spice, with the
# subcircuit's defaults, so the drawing and the netlist that LVS holds it to share one table.
proc read_comparators {folder} {
    set sizes {}
    foreach name {notfa_comparator notfa_core} {
        set file [open [file join $folder $name.spice]]
        set lines [split [read $file] \n]
        close $file
        foreach line $lines {
            if {[regexp {^\.subckt notfa_comparator (.*)$} $line -> fields]} {
                set defaults [lsearch -all -inline $fields *=*]
            } elseif {[regexp {^xc([1-7]) (.*) notfa_comparator(.*)$} $line -> k nodes fields]} {
                set values [dict create]
                foreach pair [concat $defaults $fields] {
                    lassign [split $pair =] key value
                    dict set values $key $value
                }
                set well [expr {[lindex $nodes 3] eq "vdd" ? "vdd" : "tail"}]
                dict set sizes $k [list {*}[dict values [dict filter $values key units wpair lpair wload lfingers]] $well]
            }
        }
    }
    if {[dict size $sizes] != 7} {
        error "found [dict size $sizes] of the seven comparators in $folder"
    }
    return [lsort -stride 2 -integer $sizes]
}
set comparators [read_comparators [file join [file dirname [info script]] .. spice]]

# Slice k is drawn at slice_x(k), with its tap and t stubs at tap_x(k) and t_x(k).
proc bank {} {
    global plan comparators slice_x tap_x t_x
    bias
    set x $plan(bias_width)
    foreach {k sizes} $comparators {
        lassign [slice notfa_slice$k {*}$sizes] width shift
        set slice_x($k) $x
        set tap_x($k) [expr {$x + $plan(pair_x) + $shift}]
        set t_x($k) [expr {$x + $plan(t_x) + $shift}]
        set x [expr {$x + $width}]
    }
    set plan(bank_width) $x

    start_cell notfa_bank
    box values 0 0 0 0
    getcell notfa_bias
    identify bias
    move to 0um 0um
    select clear
    foreach {k sizes} $comparators {
        box values 0 0 0 0
        getcell notfa_slice$k
        identify comparator$k
        move to [on_grid $slice_x($k)]um 0um
        select clear
        paint_label t$k metal2 [expr {$t_x($k) - 0.1}] 0 [expr {$t_x($k) + 0.1}] 0.2
        paint_label tap$k metal4 [expr {$tap_x($k) - 0.1}] [expr {$plan(height) - 0.2}] [expr {$tap_x($k) + 0.1}] $plan(height)
    }
    paint_label vin metal3 0.2 $plan(vin_bottom) 0.6 $plan(vin_top)
    paint_label vb metal1 0.2 $plan(vb_bottom) 0.6 $plan(vb_top)
    paint_label vdd metal1 0.2 $plan(vdd_bottom) 0.6 $plan(height)
    paint_label vss metal1 0.2 0 0.6 $plan(vss_top)
    return notfa_bank
}

proc paint_label {name layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make
}

# LADDER
# Ten res_high_po strips in one substrate ring, dummy, R8 .. R1, dummy from left to right,
# joined into a serpentine by met1 straps. vrp, tap7 .. tap1 and vrn leave on met2 at the bottom.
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
            paint_rect metal1 $xa $top_low $xb $top_high
        } else {
            paint_rect metal1 $xa $bottom_low $xb $bottom_high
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
        set stub($net) $x
        set xa [expr {$x - $line}]
        set xb [expr {$x + $line}]

        if {$j % 2 == 0} {
            paint_rect metal2 $xa 0 $xb [expr {$top_high - 0.2}]
            paint_rect via1 $xa [expr {$top_low + 0.3}] $xb [expr {$top_high - 0.3}]
        } else {
            paint_rect metal2 $xa 0 $xb [expr {$bottom_high + 0.1}]
        }
        if {$j % 2 == 1 || $j == 0 || $j == 8} {
            paint_rect via1 $xa [expr {$bottom_low + 0.3}] $xb [expr {$bottom_high - 0.3}]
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
    return [array get stub]
}

# CORE
# The ladder sits above the bank, mirrored so that tap1 is on the left like comparator 1, with
# tap4 straight above its slice. The other taps fan out on met3 tracks in the channel between,
# the outer taps on the higher tracks, so that no track crosses another tap's riser.
proc core {} {
    global plan tap_x t_x
    bank
    set stubs [ladder]
    start_cell notfa_core

    box values 0 0 0 0
    getcell notfa_bank
    identify bank
    move to 0um 0um
    select clear

    set track_pitch 1.0
    set channel [expr {$plan(height) + 1.0}]
    set ladder_y [expr {$channel + 4 * $track_pitch + 0.2}]
    set tap4 $tap_x(4)
    box values 0 0 0 0
    getcell notfa_ladder
    identify ladder
    sideways
    set scale [internal_per_um]
    select cell ladder
    lassign [box values] x0 y0 x1 y1
    set ladder_width [expr {($x1 - $x0) / double($scale)}]
    set ladder_x [expr {$tap4 - ($ladder_width - [dict get $stubs tap4])}]
    move to [on_grid $ladder_x]um [on_grid $ladder_y]um
    select clear
    foreach {net x} $stubs {
        set riser($net) [expr {$ladder_x + $ladder_width - $x}]
    }

    # TAP ROUTES
    set left_edge -2.0
    set right_edge [expr {$plan(bank_width) + 2.0}]
    set routes {tap4 0 tap3 0 tap5 0 tap2 1 tap6 1 tap1 2 tap7 2 vrn 3 vrp 3}
    foreach {net level} $routes {
        set y [expr {$channel + $level * $track_pitch}]
        set x $riser($net)
        paint_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.185}] [expr {$x + 0.2}] [expr {$ladder_y + 0.3}]
        paint_contact via2 $x $y
        if {[regexp {tap(\d)} $net -> k]} {
            set end $tap_x($k)
            paint_rect metal4 [expr {$end - 0.2}] [expr {$plan(height) - 0.2}] [expr {$end + 0.2}] [expr {$y + 0.19}]
            paint_contact via3 $end $y
            box values [on_grid [expr {$end - 0.2}]]um [on_grid [expr {$y - 0.15}]]um [on_grid [expr {$end + 0.2}]]um [on_grid [expr {$y + 0.15}]]um
            label $net c metal4
        } else {
            set end [expr {$net eq "vrn" ? $left_edge + 1.0 : $right_edge - 1.0}]
        }
        paint_rect metal3 [expr {min($x, $end) - 0.35}] [expr {$y - 0.2}] [expr {max($x, $end) + 0.35}] [expr {$y + 0.2}]
    }

    # LADDER GROUND
    # The ladder's ring is tied to the bank's vss rail by metal, not only through the substrate:
    # met2 from the ring's top side, over the ladder on met3, down the left edge on met4.
    set top [expr {$ladder_y + 13.5}]
    set over [expr {$top + 0.8}]
    set ring_x [expr {$ladder_x + 1.0}]
    paint_contact via1 $ring_x $top
    paint_rect metal2 [expr {$ring_x - 0.185}] $top [expr {$ring_x + 0.185}] [expr {$over + 0.185}]
    paint_contact via2 $ring_x $over
    paint_rect metal3 [expr {$left_edge - 0.2}] [expr {$over - 0.2}] [expr {$ring_x + 0.2}] [expr {$over + 0.2}]
    paint_contact via3 $left_edge $over
    paint_rect metal4 [expr {$left_edge - 0.2}] 0.3 [expr {$left_edge + 0.2}] $over
    paint_contact via3 $left_edge 0.3
    paint_contact via2 $left_edge 0.3
    paint_rect metal3 [expr {$left_edge - 0.35}] 0.1 [expr {$left_edge + 0.35}] 0.5
    paint_contact via1 $left_edge 0.3
    paint_rect metal1 [expr {$left_edge - 0.2}] 0 0.2 $plan(vss_top)
    paint_cuts

    # PORTS
    # Order as in the schematic: vin vrp vrn bn t1 .. t7 vdd vss
    paint_label vin metal3 0 $plan(vin_bottom) 0.4 $plan(vin_top)
    set y [expr {$channel + 3 * $track_pitch}]
    paint_label vrp metal3 [expr {$right_edge - 1.4}] [expr {$y - 0.2}] [expr {$right_edge - 0.8}] [expr {$y + 0.2}]
    paint_label vrn metal3 [expr {$left_edge + 0.8}] [expr {$y - 0.2}] [expr {$left_edge + 1.4}] [expr {$y + 0.2}]
    paint_label bn metal1 0 $plan(vb_bottom) 0.4 $plan(vb_top)
    for {set k 1} {$k <= 7} {incr k} {
        set x $t_x($k)
        paint_label t$k metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3
    }
    paint_label vdd metal1 0 $plan(vdd_bottom) 0.4 $plan(height)
    paint_label vss metal1 [expr {$left_edge - 0.2}] 0 [expr {$left_edge + 0.2}] $plan(vss_top)
    select clear
    box values 0 0 0 0
}

# BUILD
core
cd build/gds
gds write notfa_core.gds
quit -noprompt
