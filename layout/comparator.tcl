# Comparator layout

set output build/layout/comparator.gds
set left -11.0
set right 11.0
set gap 0.35

# Note where the generator puts gate contacts beyond the diffusion
set nmos_contact 0.275
set pmos_contact 0.32

load comparator
box values 0 0 0 0

# Snap a length to the 5 nm grid
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place contacts centred on a point
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Draw metal2 tracks across and wires along the block
proc track {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.14}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.14}]
}

proc wire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc trunk {x y1 y2} {
    rect m3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

# Draw a tap rail across the block, strapped on metal1
proc rail {net y} {
    global left right
    if {$net eq "vss"} {
        set tap psd
        set cut psc
    } else {
        set tap nsd
        set cut nsc
    }
    rect $tap [expr {$left + 0.2}] [expr {$y - 0.265}] [expr {$right - 0.2}] [expr {$y + 0.265}]
    rect li [expr {$left + 0.2}] [expr {$y - 0.085}] [expr {$right - 0.2}] [expr {$y + 0.085}]
    rect $cut [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$left + 0.3}] [expr {$y - 0.2}] [expr {$right - 0.3}] [expr {$y + 0.2}]
    rect mcon [expr {$left + 0.5}] [expr {$y - 0.085}] [expr {$right - 0.5}] [expr {$y + 0.085}]
}

# Place a kit device by the centre of its diffusion
# The generator centres the bounding box, and a device with gate contacts on
# one side only is drawn off its origin.
proc device {gen x y orient args} {
    set cell [magic::gencell_makecell sky130::$gen {*}$args guard 0]
    load $cell
    box values -100000 -100000 100000 100000
    select area ndiff,ndc,nfet,pdiff,pdc,pfet,pfetlvt
    set found [select bbox]
    select clear
    load comparator
    set shift [expr {([lindex $found 1] + [lindex $found 3]) * 0.0025}]
    box values [um $x] [um [expr {$y - $shift}]] [um $x] [um [expr {$y - $shift}]]
    return [getcell $cell $orient child 0 0]
}

# Measure a device's bounding box from the centre of its diffusion
proc reach {gen orient args} {
    set inst [device $gen 0 0 $orient {*}$args]
    select cell $inst
    set values [box values]
    delete
    select clear
    return [list [expr {[lindex $values 1] * 0.005}] [expr {[lindex $values 3] * 0.005}]]
}

# Stack a device on y, returning its centre and top
proc above {y gen x orient args} {
    lassign [reach $gen $orient {*}$args] bottom top
    set centre [expr {$y - $bottom}]
    device $gen $x $centre $orient {*}$args
    return [list $centre [expr {$centre + $top}]]
}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

# Draw the bottom rail
set rail0 0.0
rail vss $rail0

# Draw the tail source M3
# The 32 um device is drawn as four fingers of 8 um, which stay in the model's
# widest bin. Strips 0, 2 and 4 are vss and drop to the rail below.
lassign [above [expr {$rail0 + 0.265 + $gap}] $nfet 0 0 w 8 l 2 nf 4 botc 0] tail_y tail_top
foreach x {-4.58 0 4.58} {
    wire m1 $x $rail0 [expr {$tail_y - 3.8}]
}
set tail_track [expr {$tail_y + 2.0}]
track $tail_track -2.29 2.29
foreach x {-2.29 2.29} {
    via1 $x $tail_track
}
set vbn_y [expr {$tail_y + 4.0 + $nmos_contact}]
track $vbn_y -3.435 3.435
foreach x {-3.435 -1.145 1.145 3.435} {
    via1 $x $vbn_y
}

# Draw the input pair M1 and M2 in one row of ten fingers
# The fingers run D A A B B B B A A D, so both devices share one centroid and
# each pair of fingers shares its drain. The end dummies are tied to tail on
# every terminal.
set rail1 [expr {$tail_top + $gap + 0.265}]
rail vss $rail1
lassign [above [expr {$rail1 + 0.265 + $gap}] $nfet 0 0 w 6 l 1.5 nf 10] pair_y pair_top
proc strip {j} { return [expr {($j - 5) * 1.79}] }
proc finger {i} { return [expr {($i - 4.5) * 1.79}] }

# Join the tail strips on two tracks
foreach dy {-2.0 2.0} {
    track [expr {$pair_y + $dy}] [strip 0] [strip 10]
    foreach j {0 1 3 5 7 9 10} {
        via1 [strip $j] [expr {$pair_y + $dy}]
    }
}

# Tie the dummy gates to their outer strips
rect m1 [expr {[strip 0] - 0.115}] [expr {$pair_y + 2.8}] [finger 0] [expr {$pair_y + 3.39}]
rect m1 [finger 9] [expr {$pair_y + 2.8}] [expr {[strip 10] + 0.115}] [expr {$pair_y + 3.39}]

# Join the drains on mirrored tracks
set pre_n_y [expr {$pair_y + 0.7}]
set pre_p_y [expr {$pair_y - 0.7}]
set pre_x 6.265
track $pre_n_y [expr {-$pre_x}] [strip 8]
track $pre_p_y [strip 2] $pre_x
foreach j {2 8} {
    via1 [strip $j] $pre_n_y
}
foreach j {4 6} {
    via1 [strip $j] $pre_p_y
}
via2 [expr {-$pre_x}] $pre_n_y
via2 $pre_x $pre_p_y

# Route inp along the top and inn along the bottom
set inp_y [expr {$pair_y + 3.0 + $nmos_contact}]
set inn_y [expr {$pair_y - 3.0 - $nmos_contact}]
track $inp_y [finger 1] [finger 8]
track $inn_y [finger 1] [finger 8]
foreach i {1 2 7 8} {
    via1 [finger $i] $inp_y
}
foreach i {3 4 5 6} {
    via1 [finger $i] $inn_y
}

# Run the tail trunks
foreach x {-2.29 2.29} {
    via2 $x $tail_track
    via2 $x [expr {$pair_y - 2.0}]
    trunk $x $tail_track [expr {$pair_y - 2.0}]
}

# Draw the diode loads M4 and M5 with a dummy at each end
# Each load is one finger of 1.2 um by 4 um, as in the schematic, and a split
# into two 0.6 um fingers would move it to another model bin. The two are
# therefore mirrored about the axis around their shared vdd drain, not
# interleaved.
set rail2 [expr {$pair_top + $gap + 0.265}]
rail vss $rail2
lassign [above [expr {$rail2 + 0.265 + $gap}] $nfet 0 0 w 1.2 l 4 nf 4] load_y load_top

# Tie diode gates to the drain, dummy gates to the sources
rect m1 -0.3 [expr {$load_y + 0.4}] 0.3 [expr {$load_y + 0.99}]
rect m1 -8.695 [expr {$load_y - 0.99}] -8.2 [expr {$load_y - 0.5}]
rect m1 8.2 [expr {$load_y - 0.99}] 8.695 [expr {$load_y - 0.5}]

# Join the sources to pre_n and pre_p
track $load_y -8.58 -4.29
track $load_y 4.29 8.58
foreach x {-8.58 -4.29 4.29 8.58} {
    via1 $x $load_y
}
via2 [expr {-$pre_x}] $load_y
via2 $pre_x $load_y
set load_vdd_y [expr {$load_y + 0.6 + $nmos_contact}]
via1 0 $load_vdd_y
set rail3 [expr {$load_top + $gap + 0.265}]
rail vss $rail3

# Draw the latch input M7 and M8 with the strobe M6 above
# Their gate contacts face the preamp only, which leaves the middle strip free
# to run straight up to M6.
set well_bottom [expr {$rail3 + 0.665}]
set rail4 [expr {$well_bottom + 0.45}]
rail vdd $rail4
lassign [reach $pfet_lvt 0 w 16 l 1 nf 2 topc 0] latch_in_bottom latch_in_top
set latch_in_y [expr {$rail4 + 0.265 + $gap - $latch_in_bottom}]
device $pfet_lvt 0 $latch_in_y 0 w 16 l 1 nf 2 topc 0

# Run the load drain up the axis to vdd
wire m2 0 $load_vdd_y $rail4 0.28
via1 0 $rail4

# Run pre_n and pre_p to the latch gates
set latch_gate_y [expr {$latch_in_y - 8.0 - $pmos_contact}]
foreach side {-1 1} {
    set x [expr {$side * $pre_x}]
    via2 $x $latch_gate_y
    track $latch_gate_y $x [expr {$side * 0.645}]
    via1 [expr {$side * 0.645}] $latch_gate_y
    trunk $x $pre_p_y $latch_gate_y
}

# Draw the cross-coupled PMOS M9 and M10 beside the inputs
# M9 gets out_n from a track below and M10 gets out_p from a track above,
# and the two crossings never meet.
set cross_x 3.2
set out_x 4.2
set mid_x 2.2
device $pfet [expr {-$cross_x}] $latch_in_y 0 w 5 l 0.15 nf 1
device $pfet $cross_x $latch_in_y 0 w 5 l 0.15 nf 1
foreach side {-1 1} {
    set inner [expr {$side * ($cross_x - 0.22)}]
    set outer [expr {$side * ($cross_x + 0.22)}]
    rect m1 [expr {min($inner, $side * 1.29) - 0.115}] [expr {$latch_in_y - 0.16}] [expr {max($inner, $side * 1.29) + 0.115}] [expr {$latch_in_y + 0.16}]
    stack [expr {$side * $mid_x}] $latch_in_y
    via1 $outer $latch_in_y
    track $latch_in_y $outer [expr {$side * $out_x}]
    via2 [expr {$side * $out_x}] $latch_in_y
    set link_y [expr {$latch_in_y + $side * (2.5 + $pmos_contact + 0.1)}]
    via1 [expr {$side * $cross_x}] $link_y
    track $link_y [expr {$side * $cross_x}] [expr {-$side * $out_x}]
    via2 [expr {-$side * $out_x}] $link_y

    # Widen the unused gate contact to the least metal1 area
    set spare_y [expr {$latch_in_y - $side * (2.5 + $pmos_contact)}]
    rect m1 [expr {$side * $cross_x - 0.145}] [expr {$spare_y - 0.165}] [expr {$side * $cross_x + 0.145}] [expr {$spare_y + 0.165}]
}
set link_low [expr {$latch_in_y - 2.92}]

# Draw the strobe M6, turned to face latch_tail with its drain
set strobe_y [expr {$latch_in_y + $latch_in_top + $gap + 0.545}]
device $pfet 0 $strobe_y 90 w 0.84 l 0.15 nf 1
wire m1 0 [expr {$latch_in_y + 7.8}] [expr {$strobe_y - 0.2}]
via1 -0.74 $strobe_y
track $strobe_y -0.74 0
via2 0 $strobe_y
rect m1 0.625 [expr {$strobe_y - 0.2}] 0.855 [expr {$strobe_y + 0.2}]
set rail5 [expr {$strobe_y + 0.545 + $gap + 0.265}]
rail vdd $rail5
wire m1 0 [expr {$strobe_y + 0.2}] $rail5

# Draw the inverters and NAND latch, PMOS below and NMOS above
# Each column is one gate net: out_p, set_b and comp_b on the left, mirrored
# by out_n, reset_b and comp on the right.
set column {3.4 2.2 1.0}
set pmos_y [expr {$rail5 + 0.265 + 0.4 - [lindex [reach $pfet 0 w 0.84 l 0.15 nf 1 botc 0] 0]}]
foreach side {-1 1} {
    foreach x $column {
        device $pfet [expr {$side * $x}] $pmos_y 0 w 0.84 l 0.15 nf 1 botc 0
    }
}
set well_top [expr {$pmos_y + 0.92}]
set nmos_bottom [expr {$pmos_y + 2.575}]
foreach side {-1 1} {
    foreach x $column width {0.42 0.84 0.84} {
        device $nfet [expr {$side * $x}] [expr {$nmos_bottom + $width / 2.0}] 0 w $width l 0.15 nf 1 topc 0
    }
}

# Join each column's gates
foreach side {-1 1} {
    foreach x $column {
        set x [expr {$side * $x}]
        rect m1 [expr {$x - 0.145}] [expr {$pmos_y + 0.42 + $pmos_contact - 0.115}] [expr {$x + 0.145}] [expr {$nmos_bottom - 0.16}]
    }
}

# Tie the sources to the rails
set rail6 [expr {$nmos_bottom + 0.84 + 0.4 + 0.265}]
rail vss $rail6
foreach side {-1 1} {
    foreach x {3.18 2.42 0.78} {
        wire m1 [expr {$side * $x}] $rail5 [expr {$pmos_y - 0.3}]
    }
    wire m1 [expr {$side * 3.18}] [expr {$nmos_bottom + 0.2}] $rail6
    wire m1 [expr {$side * 0.78}] [expr {$nmos_bottom + 0.4}] $rail6
}

set near_pmos [expr {$pmos_y + 1.2}]
set near_nmos [expr {$pmos_y + 1.8}]
set inverter_y [expr {$nmos_bottom + 0.21}]
set nand_y [expr {$nmos_bottom + 0.42}]
foreach side {-1 1} {
    # Route set_b and reset_b from the inverters to the NAND gate
    set outer [expr {$side * 3.62}]
    set loop [expr {$side * 4.0}]
    rect m1 [expr {min($outer, $loop) - 0.115}] [expr {$pmos_y - 0.16}] [expr {max($outer, $loop) + 0.115}] [expr {$pmos_y + 0.16}]
    rect m1 [expr {min($outer, $loop) - 0.115}] [expr {$inverter_y - 0.16}] [expr {max($outer, $loop) + 0.115}] [expr {$inverter_y + 0.16}]
    wire m1 $loop $pmos_y $inverter_y
    via1 $outer $inverter_y
    wire m2 $outer $near_nmos $inverter_y 0.28
    track $near_nmos $outer [expr {$side * 2.2}]
    via1 [expr {$side * 2.2}] $near_nmos

    # Feed the inverter from the out trunk
    via1 [expr {$side * 3.4}] $near_pmos
    track $near_pmos [expr {$side * 3.4}] [expr {$side * $out_x}]
    via2 [expr {$side * $out_x}] $near_pmos

    # Join the NAND output drains
    set drain [expr {$side * 1.6}]
    rect m1 [expr {$side * 1.98}] [expr {$pmos_y - 0.16}] [expr {$side * 1.22}] [expr {$pmos_y + 0.16}]
    via1 $drain $pmos_y
    wire m2 $drain $pmos_y $nand_y 0.28
    track $nand_y $drain [expr {$side * 2.42}]
    via1 [expr {$side * 2.42}] $nand_y

    # Join the series node of the NMOS stack
    rect m1 [expr {$side * 1.98}] [expr {$nand_y - 0.16}] [expr {$side * 1.22}] [expr {$nand_y + 0.16}]
}

# Cross comp and comp_b to the opposite NAND
track $near_nmos -1.6 1.0
via1 1.0 $near_nmos
track $near_pmos 1.6 -1.0
via1 -1.0 $near_pmos

# Draw the latch NMOS: cross-coupled M11 and M12, resets M13 to M16
# Sources drop to the rail below, gate contacts face up to three tracks. The
# clk track runs between the two crossings and every clk wire crosses both,
# to couple the strobe equally into out_p and out_n.
set latch_bottom [expr {$rail6 + 0.265 + 0.4}]
foreach side {-1 1} {
    foreach x {1.8 3.0} {
        set x [expr {$side * $x}]
        device $nfet $x [expr {$latch_bottom + 0.21}] 0 w 0.42 l 0.15 nf 1 botc 0
        wire m1 [expr {$x - $side * 0.22}] $rail6 [expr {$latch_bottom + 0.2}]
    }
    set x [expr {$side * 5.0}]
    device $nfet $x [expr {$latch_bottom + 0.25}] 0 w 0.5 l 0.15 nf 1 botc 0
    wire m1 [expr {$x + $side * 0.22}] $rail6 [expr {$latch_bottom + 0.2}]
}
set drain_y [expr {$latch_bottom + 0.21}]
set cross_low [expr {$latch_bottom + 1.1}]
set clk_y [expr {$latch_bottom + 1.55}]
set cross_high [expr {$latch_bottom + 2.0}]
foreach side {-1 1} {
    # Route the out drains of M11 and M13
    set x1 [expr {$side * 4.78}]
    set x2 [expr {$side * 3.22}]
    via1 $x1 $drain_y
    via1 $x2 $drain_y
    track $drain_y $x1 $x2
    via2 [expr {$side * $out_x}] $drain_y

    # Route the mid drain of M15
    set x [expr {$side * 2.02}]
    via1 $x $drain_y
    track $drain_y $x [expr {$side * $mid_x}]
    via2 [expr {$side * $mid_x}] $drain_y

    # Tie the reset gates to clk
    foreach x {1.8 3.0} {
        set x [expr {$side * $x}]
        rect m1 [expr {$x - 0.145}] [expr {$latch_bottom + 0.6}] [expr {$x + 0.145}] [expr {$cross_high + 0.16}]
        via1 $x $clk_y
    }
}
track $clk_y -3.0 3.0
via2 0 $clk_y

# Cross the gates of M11 and M12
rect m1 -5.145 [expr {$latch_bottom + 0.7}] -4.855 [expr {$cross_low + 0.16}]
via1 -5.0 $cross_low
track $cross_low -5.0 $out_x
via2 $out_x $cross_low
rect m1 4.855 [expr {$latch_bottom + 0.7}] 5.145 [expr {$cross_high + 0.16}]
via1 5.0 $cross_high
track $cross_high 5.0 [expr {-$out_x}]
via2 [expr {-$out_x}] $cross_high
set rail7 [expr {$cross_high + 0.14 + $gap + 0.265}]
rail vss $rail7

# Run the latch trunks
trunk [expr {-$out_x}] $link_low $cross_high
trunk $out_x $link_low $cross_high
trunk [expr {-$mid_x}] $latch_in_y $drain_y
trunk $mid_x $latch_in_y $drain_y
trunk 0 $strobe_y $cross_high

# Cover the PMOS rows with n-well
rect nwell $left $well_bottom $right $well_top

# Strap the supplies along the edges
set strap [expr {$right - 0.4}]
wire m2 [expr {-$strap}] [expr {$rail0 - 0.2}] [expr {$rail7 + 0.2}] 0.4
foreach y [list $rail0 $rail1 $rail2 $rail3 $rail6 $rail7] {
    via1 [expr {-$strap}] $y
}
wire m2 $strap [expr {$rail4 - 0.2}] [expr {$rail5 + 0.2}] 0.4
foreach y [list $rail4 $rail5] {
    via1 $strap $y
}

# Label the ports
label_port inp metal2 0 $inp_y
label_port inn metal2 0 $inn_y
label_port clk metal3 0 [expr {($strobe_y + $clk_y) / 2.0}]
label_port vbn metal2 0 $vbn_y
label_port comp metal2 -1.6 [expr {$pmos_y + 0.5}]
label_port vdd metal2 $strap [expr {($rail4 + $rail5) / 2.0}]
label_port vss metal2 [expr {-$strap}] [expr {($rail0 + $rail1) / 2.0}]

# Report the size and write the layout
set width [expr {$right - $left}]
set height [expr {$rail7 + 0.265 - ($rail0 - 0.265)}]
puts "comparator layout: [format %.2f $width] um wide, [format %.2f $height] um tall"
gds write $output
quit -noprompt
