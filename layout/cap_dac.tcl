# Capacitor DAC layout

# Coordinates are in um, snapped to the 5 nm internal grid
snap internal

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Via stacks with the enclosures that the deck asks for
proc via12 {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.21}] [expr {$y - 0.13}] [expr {$x + 0.21}] [expr {$y + 0.13}]
    square metal2 $x $y 0.42
}

proc via23 {x y} {
    square metal2 $x $y 0.42
    square via2 $x $y 0.3
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.25}] [expr {$x + 0.17}] [expr {$y + 0.25}]
}

proc via34 {x y} {
    square metal3 $x $y 0.5
    square via3 $x $y 0.32
    square metal4 $x $y 0.4
}

proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}

# Device cells from the kit generators
proc device_cell {name kind params} {
    if {[cellname list exists $name] != 0} {
        return
    }
    set params [dict merge [sky130::${kind}_defaults] $params]
    cellname create $name
    magic::pushstack $name
    sky130::${kind}_draw [dict merge $sky130::ruleset $params]
    property gencell $kind
    property library sky130
    property parameters $params
    magic::popstack
    snap internal
}

proc place {name x y {orientation 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name $orientation child 0 0 parent [u $x] [u $y]
}

# Poly contact distance from the diffusion edge
# The PMOS contacts sit 0.37 um out, since the generator's 0.32 um breaks
# licon.9 against the p+ implant in Magic's full rules.
proc contact_offset {kind} {
    if {[string match *pfet* $kind]} {
        return 0.37
    }
    return 0.275
}

# Transistor with its source and drain stubs
# Strips listed in "down" go to the lower bar and the others to the upper bar.
# Both bars lie 0.75 um to 1.05 um beyond the row's half height.
proc transistor {kind cx cy w l nf down row_half} {
    set offset [contact_offset $kind]
    set name [string map {sky130_fd_pr__ {} . p} "cap_dac_${kind}_${w}_${l}_${nf}"]
    device_cell $name $kind [list w $w l $l nf $nf guard 0 topc 1 botc 1 gate_to_polycont $offset]
    place $name $cx $cy

    set pitch [expr {$l + 0.33}]
    set half [expr {$w / 2.0}]
    set via_half [expr {min($half - 0.08, 0.5)}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set x [expr {$cx + ($strip - $nf / 2.0) * $pitch}]
        rect via1 [expr {$x - 0.13}] [expr {$cy - $via_half}] [expr {$x + 0.13}] [expr {$cy + $via_half}]
        if {[lsearch -exact $down $strip] >= 0} {
            rect metal2 [expr {$x - 0.13}] $cy [expr {$x + 0.13}] [expr {$cy - $row_half - 1.05}]
        } else {
            rect metal2 [expr {$x - 0.13}] $cy [expr {$x + 0.13}] [expr {$cy + $row_half + 1.05}]
        }
    }

    # Join the lower poly contacts, which are too small on their own
    set first [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
    set last [expr {$cx + ($nf - 1) / 2.0 * $pitch}]
    set y [expr {$cy - $half - $offset}]
    rect metal1 [expr {$first - 0.2}] [expr {$y - 0.115}] [expr {$last + 0.2}] [expr {$y + 0.115}]
}

# Gate bar over the upper poly contacts, from x1 to x2
proc gate_bar {kind cy w x1 x2} {
    set top [expr {$cy + $w / 2.0}]
    set y [expr {$top + [contact_offset $kind]}]
    rect poly $x1 [expr {$top + 0.1}] $x2 [expr {$y + 0.165}]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc gate_via {kind cy w x} {
    set y [expr {$cy + $w / 2.0 + [contact_offset $kind]}]
    via12 $x $y
    via23 $x $y
}

# Horizontal metal2 bars above and below a row
proc upper_bar {cy row_half x1 x2} {
    rect metal2 $x1 [expr {$cy + $row_half + 0.75}] $x2 [expr {$cy + $row_half + 1.05}]
}

proc lower_bar {cy row_half x1 x2} {
    rect metal2 $x1 [expr {$cy - $row_half - 1.05}] $x2 [expr {$cy - $row_half - 0.75}]
}

proc upper_via {cy row_half x} {
    via23 $x [expr {$cy + $row_half + 0.9}]
}

proc lower_via {cy row_half x} {
    via23 $x [expr {$cy - $row_half - 0.9}]
}

# Substrate or well tap strip with metal1 on top
proc tap_strip {kind cy x1 x2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 [expr {$cy - 0.25}] $x2 [expr {$cy + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    rect locali [expr {$x1 + 0.06}] [expr {$cy - 0.17}] [expr {$x2 - 0.06}] [expr {$cy + 0.17}]
    rect mcon [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$cy - 0.2}] [expr {$x2 - 0.1}] [expr {$cy + 0.2}]
}

# Row stacks, each row given as kind, half height and name
proc stack_rows {base rows} {
    set centres {}
    set previous ""
    set y $base
    foreach row $rows {
        lassign $row kind half name
        if {$previous eq ""} {
            set y [expr {$base + $half}]
        } else {
            lassign $previous previous_kind previous_half
            if {$previous_kind eq "tap" && $kind eq "tap"} {
                set y [expr {$y + 1.4}]
            } elseif {$previous_kind eq "tap" || $kind eq "tap"} {
                set y [expr {$y + $previous_half + $half + 1.35}]
            } else {
                set y [expr {$y + $previous_half + $half + 2.45}]
            }
        }
        lappend centres $name $y
        set previous $row
    }
    return $centres
}

load cap_dac
snap internal

# Array plan, rows from the bottom
# The inner 4 x 8 units are point-symmetric about the array's centre, so every
# group shares one centroid.  C0 and the sub-DAC unit take two of the centre
# places, and the outer ring (D) is the replica.  A unit beside the ring loses
# some coupling to the top plate (about 0.05 fF at the sides, 0.19 fF above or
# below and 0.31 fF in a corner), so the corners, the sides and the ends are
# shared out in proportion to each group's weight.
set plan {
    {D D D D D D}
    {D 4 4 2 3 D}
    {D 4 4 4 4 D}
    {D 3 4 3 3 D}
    {D 1 0 2 4 D}
    {D 4 2 S 1 D}
    {D 3 3 4 3 D}
    {D 4 4 4 4 D}
    {D 3 2 4 4 D}
    {D D D D D D}
}

# Unit capacitor, turned so that its bottom-plate contact faces down
# Turned, the unit's metal3 plate spans x -2.2 to 2.2 and y -2.89 to 2.895,
# its capm spans y -1.305 to 2.695, and its plate contact strip lies at
# y -2.87 to -2.54.  Bottom plates must be 1.2 um apart (capm.2b).
device_cell cap_dac_unit sky130_fd_pr__cap_mim_m3_1 {w 4 l 4}
set pitch_x 5.6
set pitch_y 7.0
set x_first 2.4
set plate_via_y -1.75
set capm_centre_y 0.695

# Metal2 track of each group under a unit column, offset from its centre
# C0 and the sub-DAC unit use the outer tracks, clear of the top-plate strap.
array set track_offset {4 -0.6 3 0.3 2 1.2 1 1.2 0 -1.5 S -1.5}

# Switch bank columns, trunk slots on the left and devices on the right
set slot_pitch 0.7
set global_slot(vin) 0.5
set global_slot(vref) 1.2
set global_slot(vss) 1.9
set global_slot(vdd) 2.6
set vss_strip 35.15

proc column {name start slots nf} {
    global column_start column_nf column_device slot_pitch
    set column_start($name) $start
    set column_nf($name) $nf
    set column_device($name) [expr {$start + $slots * $slot_pitch + 0.5}]
    return [expr {$column_device($name) + $nf * 0.48 + 0.29 + 0.4}]
}

proc slot {name index} {
    global column_start slot_pitch
    return [expr {$column_start($name) + 0.45 + $index * $slot_pitch}]
}

proc device_centre {name nf} {
    global column_device
    return [expr {$column_device($name) + $nf * 0.24 + 0.145}]
}

set next [column 3 3.0 5 8]
set next [column 2 $next 5 4]
set next [column 1 $next 5 2]
set next [column 0 $next 5 1]
set next [column S $next 6 1]
# Group 4 has a bank of its own, with its slots over group 3's devices.
column 4 6.8 5 16

set bank_rows {
    {tap 0.25 ptap_low}
    {dev 0.5  n_inv_gnd}
    {dev 0.5  n_inv_ref}
    {dev 0.42 n_gnd}
    {dev 0.42 n_ref}
    {dev 0.42 n_vin}
    {tap 0.25 ptap_high}
    {tap 0.25 ntap_low}
    {dev 0.42 p_vin}
    {dev 0.42 p_ref}
    {dev 0.42 p_gnd}
    {dev 1.0  p_inv_ref}
    {dev 1.0  p_inv_gnd}
    {tap 0.25 ntap_high}
}

proc row_half {row} {
    global bank_rows
    foreach entry $bank_rows {
        if {[lindex $entry 2] eq $row} {
            return [lindex $entry 1]
        }
    }
}

# One bank of switches and their inverters
proc bank {base groups} {
    global bank_rows global_slot vss_strip column_nf column_device column_start

    array set y [stack_rows $base $bank_rows]
    set right [expr {$vss_strip + 0.25}]
    set last [lindex $groups end]
    set last_device_end [expr {$column_device($last) + $column_nf($last) * 0.48 + 0.29}]
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # Taps and the well
    foreach name {ptap_low ptap_high} {
        tap_strip p $y($name) 0.2 $right
        via12 $global_slot(vss) $y($name)
        via23 $global_slot(vss) $y($name)
        via12 $vss_strip $y($name)
    }
    foreach name {ntap_low ntap_high} {
        tap_strip n $y($name) 0.2 $right
        via12 $global_slot(vdd) $y($name)
        via23 $global_slot(vdd) $y($name)
    }
    rect nwell 0.0 [expr {$y(ntap_low) - 0.45}] [expr {$right + 0.2}] [expr {$y(ntap_high) + 0.45}]

    # Row-wide source bars
    if {$last eq "S"} {
        set reach_without_sub [expr {$column_start(S) - 0.2}]
    } else {
        set reach_without_sub $last_device_end
    }
    foreach {row net x2} [list n_vin vin $last_device_end p_vin vin $last_device_end \
            n_ref vref $reach_without_sub p_ref vref $reach_without_sub \
            n_gnd vss $reach_without_sub p_gnd vss $reach_without_sub \
            n_inv_ref vss $vss_strip n_inv_gnd vss $vss_strip \
            p_inv_ref vdd $last_device_end p_inv_gnd vdd $last_device_end] {
        upper_bar $y($row) [row_half $row] [expr {$global_slot($net) - 0.2}] [expr {$x2 + 0.1}]
        upper_via $y($row) [row_half $row] $global_slot($net)
    }

    # Row-wide gates of the input switches
    set sample_x [slot S 3]
    set sample_b_x [slot S 4]
    set first [lindex $groups 0]
    set gate_left [expr {$column_device($first) + 0.1}]
    set gate_right [expr {max($sample_b_x + 0.25, $last_device_end)}]
    gate_bar $nfet $y(n_vin) 0.84 $gate_left $gate_right
    gate_via $nfet $y(n_vin) 0.84 $sample_x
    gate_bar $pfet $y(p_vin) 0.84 $gate_left $gate_right
    gate_via $pfet $y(p_vin) 0.84 $sample_b_x

    foreach group $groups {
        set nf $column_nf($group)
        set cx [device_centre $group $nf]
        set inv_cx [device_centre $group 1]
        set bottom_x [slot $group 0]
        set drain_end [expr {$cx + $nf * 0.24 + 0.13}]
        set odd {}
        for {set strip 1} {$strip <= $nf} {incr strip 2} {
            lappend odd $strip
        }

        # Input switches
        foreach {row kind} [list n_vin $nfet p_vin $pfet] {
            transistor $kind $cx $y($row) 0.84 0.15 $nf $odd 0.42
            lower_bar $y($row) 0.42 [expr {$bottom_x - 0.2}] $drain_end
            lower_via $y($row) 0.42 $bottom_x
        }

        # Reference and ground switches, or the sub-DAC switch
        if {$group eq "S"} {
            set rows [list n_ref $nfet 1 p_ref $pfet 2]
        } else {
            set rows [list n_ref $nfet 1 p_ref $pfet 2 n_gnd $nfet 3 p_gnd $pfet 4]
        }
        foreach {row kind gate_slot} $rows {
            transistor $kind $cx $y($row) 0.84 0.15 $nf $odd 0.42
            set gate_x [slot $group $gate_slot]
            gate_bar $kind $y($row) 0.84 [expr {$gate_x - 0.25}] [expr {$cx + $nf * 0.24}]
            gate_via $kind $y($row) 0.84 $gate_x
            lower_bar $y($row) 0.42 [expr {$bottom_x - 0.2}] $drain_end
            lower_via $y($row) 0.42 $bottom_x
            if {$group eq "S"} {
                set sub_x [slot S 5]
                upper_bar $y($row) 0.42 [expr {$sub_x - 0.2}] [expr {$cx + 0.37}]
                upper_via $y($row) 0.42 $sub_x
            }
        }

        # Local inverters
        foreach {row kind w in out} [list n_inv_ref $nfet 1 1 2 p_inv_ref $pfet 2 1 2 \
                n_inv_gnd $nfet 1 3 4 p_inv_gnd $pfet 2 3 4] {
            set half [row_half $row]
            transistor $kind $inv_cx $y($row) $w 0.15 1 {1} $half
            set in_x [slot $group $in]
            set out_x [slot $group $out]
            gate_bar $kind $y($row) $w [expr {$in_x - 0.25}] [expr {$inv_cx + 0.24}]
            gate_via $kind $y($row) $w $in_x
            lower_bar $y($row) $half [expr {$out_x - 0.2}] [expr {$inv_cx + 0.37}]
            lower_via $y($row) $half $out_x
        }
    }
    return [list $y(ptap_low) $y(ntap_high)]
}

# Draw both banks
lassign [bank 1.0 {3 2 1 0 S}] low_bank_bottom low_bank_top
lassign [bank [expr {$low_bank_top + 1.0}] {4}] high_bank_bottom high_bank_top
set switch_top [expr {$high_bank_top + 0.7}]

# Channel bars that join each group's tracks
# The bars run in this order from the bottom, so that no trunk from the
# switches passes a via stack on a lower bar.
set bar_order {2 0 1 S 3 4}
set bar_first [expr {$switch_top + 0.8}]
set index 0
foreach group $bar_order {
    set bar_y($group) [expr {$bar_first + 0.9 * $index}]
    incr index
}
set bar_last [expr {$bar_first + 0.9 * ([llength $bar_order] - 1)}]

proc unit_x {column} {
    global x_first pitch_x
    return [expr {$x_first + $column * $pitch_x}]
}

set unit_y0 [expr {$bar_last + 1.7 + 2.89}]
proc unit_y {row} {
    global unit_y0 pitch_y
    return [expr {$unit_y0 + $row * $pitch_y}]
}

# Place the units
# Each unit's plate contact is a via3 narrower than the rule, which writes no
# cut, so a full-width via3 is added to tie the contact strip to the plate.
for {set row 0} {$row < 10} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        place cap_dac_unit $x $y 90
        rect metal4 [expr {$x - 2.14}] [expr {$y - 2.89}] [expr {$x + 2.14}] [expr {$y - 2.52}]
        rect via3 [expr {$x - 2.0}] [expr {$y - 2.855}] [expr {$x + 2.0}] [expr {$y - 2.535}]
    }
}

# Bottom plates of the groups
foreach group {4 3 2 1 0 S} {
    set bar_left 1e9
    set bar_right -1e9
    for {set column 1} {$column <= 4} {incr column} {
        set top_row -1
        for {set row 1} {$row <= 8} {incr row} {
            if {[lindex $plan $row $column] eq $group} {
                set top_row $row
            }
        }
        if {$top_row < 0} {
            continue
        }
        set x [expr {[unit_x $column] + $track_offset($group)}]
        rect metal2 [expr {$x - 0.15}] [expr {$bar_y($group) - 0.2}] [expr {$x + 0.15}] [expr {[unit_y $top_row] + $plate_via_y + 0.2}]
        for {set row 1} {$row <= 8} {incr row} {
            if {[lindex $plan $row $column] eq $group} {
                via23 $x [expr {[unit_y $row] + $plate_via_y}]
            }
        }
        via23 $x $bar_y($group)
        via34 $x $bar_y($group)
        set bar_left [expr {min($bar_left, $x)}]
        set bar_right [expr {max($bar_right, $x)}]
    }
    set switch_x [slot $group 0]
    if {$group eq "4"} {
        set trunk_bottom $high_bank_bottom
    } else {
        set trunk_bottom $low_bank_bottom
    }
    trunk $switch_x $trunk_bottom [expr {$bar_y($group) + 0.25}]
    via34 $switch_x $bar_y($group)
    set bar_left [expr {min($bar_left, $switch_x)}]
    set bar_right [expr {max($bar_right, $switch_x)}]
    rect metal4 [expr {$bar_left - 0.25}] [expr {$bar_y($group) - 0.2}] [expr {$bar_right + 0.25}] [expr {$bar_y($group) + 0.2}]
}

# Dummy ring bottom plates, joined as replica_bottom
for {set column 0} {$column < 5} {incr column} {
    foreach row {0 9} {
        set y [unit_y $row]
        rect metal3 [expr {[unit_x $column] + 2.1}] [expr {$y - 2.89}] [expr {[unit_x [expr {$column + 1}]] - 2.1}] [expr {$y + 2.895}]
    }
}
for {set row 0} {$row < 9} {incr row} {
    foreach column {0 5} {
        set x [unit_x $column]
        rect metal3 [expr {$x - 2.2}] [expr {[unit_y $row] + 2.8}] [expr {$x + 2.2}] [expr {[unit_y [expr {$row + 1}]] - 2.8}]
    }
}

# Replica bottom-plate network at the ring's upper right corner
# The resistor stands between the ring and the vss strip, and the capacitor
# lies over the free right end of the gate rows.  replica_bottom then runs a
# few um, far from top, the bit tracks and the replica's own wires.
set replica_join_y [expr {[unit_y 9] + 1.93}]
set resistor_x 33.75
set resistor_y [expr {$replica_join_y - 2.6}]

# Replica resistor with its guard ring
# device_cell merges the generic ruleset over the generator's own values, so
# the kit's resistor to guard ring spacing (poly.9) is given back here.
device_cell cap_dac_replica_resistor sky130_fd_pr__res_high_po_0p69 \
    {w 0.69 l 2 viagb 100 res_diff_spacing 0.48}
place cap_dac_replica_resistor $resistor_x $resistor_y

# Tie the lower end and the guard ring to the vss strip
rect metal1 [expr {$resistor_x - 0.2}] [expr {$resistor_y - 3.6}] [expr {$resistor_x + 0.2}] [expr {$resistor_y - 3.0}]
rect metal1 [expr {$resistor_x + 0.5}] [expr {$resistor_y - 3.76}] [expr {$vss_strip + 0.21}] [expr {$resistor_y - 3.53}]
via12 $vss_strip [expr {$resistor_y - 3.645}]

# Join the upper end to the ring
via12 $resistor_x $replica_join_y
via23 $resistor_x $replica_join_y
rect metal3 [expr {[unit_x 5] + 2.1}] [expr {$replica_join_y - 0.25}] [expr {$resistor_x + 0.85}] [expr {$replica_join_y + 0.25}]

# Replica capacitor, turned so that its bottom-plate contact faces up
# Turned, its metal3 plate spans x -5.2 to 5.2 and y -12.145 to 12.14, and its
# plate contact strip lies at y 11.79 to 12.12. It sits 3.2 um above the ring
# rather than the 1.2 um of capm.2b, which keeps the network's own coupling
# under 0.01 fF to top and 0.2 fF to top_replica.
device_cell cap_dac_replica_cap sky130_fd_pr__cap_mim_m3_1 {w 22.5 l 10}
set replica_cap_x 33.5
set replica_cap_y [expr {[unit_y 9] + 2.895 + 3.2 + 12.145}]
place cap_dac_replica_cap $replica_cap_x $replica_cap_y 270

# Plate contact on a full-width via3, as on the units, and the plate to vss
rect metal4 [expr {$replica_cap_x - 5.14}] [expr {$replica_cap_y + 11.77}] [expr {$replica_cap_x + 5.14}] [expr {$replica_cap_y + 12.14}]
rect via3 [expr {$replica_cap_x - 5.0}] [expr {$replica_cap_y + 11.785}] [expr {$replica_cap_x + 5.0}] [expr {$replica_cap_y + 12.105}]
via23 $vss_strip [expr {$replica_cap_y + 11.25}]

# Capm plate down to the resistor's joint
set replica_drop_x [expr {$resistor_x + 0.6}]
via34 $replica_drop_x $replica_join_y
rect metal4 [expr {$replica_drop_x - 0.2}] $replica_join_y [expr {$replica_drop_x + 0.2}] [expr {$replica_cap_y - 11.55}]

# Replica top plates
# Rows 0 and 9 join on metal4 and the side columns on metal5, because each
# unit's plate contact strip blocks a vertical metal4 strap.
foreach row {0 9} {
    set y [expr {[unit_y $row] + $capm_centre_y}]
    rect metal4 [unit_x 0] [expr {$y - 0.5}] [unit_x 5] [expr {$y + 0.5}]
}
foreach column {0 5} {
    set x [unit_x $column]
    for {set row 0} {$row < 10} {incr row} {
        square via4 $x [expr {[unit_y $row] + $capm_centre_y}] 1.18
    }
    rect metal5 [expr {$x - 0.8}] [expr {[unit_y 0] + $capm_centre_y - 0.8}] [expr {$x + 0.8}] [expr {[unit_y 9] + $capm_centre_y + 0.8}]
}

# Top plates on metal5 straps over the unit columns
set top_bar [expr {[unit_y 9] + 5.3}]
for {set column 1} {$column <= 4} {incr column} {
    set x [unit_x $column]
    for {set row 1} {$row <= 8} {incr row} {
        square via4 $x [expr {[unit_y $row] + $capm_centre_y}] 1.18
    }
    rect metal5 [expr {$x - 0.8}] [expr {[unit_y 1] + $capm_centre_y - 0.8}] [expr {$x + 0.8}] [expr {$top_bar + 0.8}]
}
rect metal5 3.1 [expr {$top_bar - 0.8}] [expr {[unit_x 4] + 0.8}] [expr {$top_bar + 0.8}]

# Top-plate gates, the main one on the left and the replica on the right
# The gates sit above the array and the switches below it, so the top plate
# leaves upward and never crosses a bottom-plate wire outside the array.
set gate_base [expr {$top_bar + 2.6}]
set gate_rows {
    {tap 0.25 ptap_low}
    {dev 1.35 n_gate}
    {dev 0.5  n_inv}
    {tap 0.25 ptap_high}
    {tap 0.25 ntap_low}
    {dev 1.0  p_inv}
    {dev 1.25 p_gate}
    {tap 0.25 ntap_high}
}
array set gy [stack_rows $gate_base $gate_rows]
set right [expr {$vss_strip + 0.25}]
foreach name {ptap_low ptap_high} {
    tap_strip p $gy($name) 3.1 $right
    via12 $vss_strip $gy($name)
}
foreach name {ntap_low ntap_high} {
    tap_strip n $gy($name) 0.2 [expr {$vss_strip - 0.6}]
    via12 $global_slot(vdd) $gy($name)
}
rect nwell 0.0 [expr {$gy(ntap_low) - 0.45}] [expr {$right + 0.2}] [expr {$gy(ntap_high) + 0.45}]

# Supply strips past the array
rect metal2 [expr {$vss_strip - 0.25}] 0 [expr {$vss_strip + 0.25}] [expr {max($gy(ptap_high) + 0.3, $replica_cap_y + 11.6)}]
rect metal2 [expr {$global_slot(vdd) - 0.17}] [expr {$high_bank_top - 0.3}] [expr {$global_slot(vdd) + 0.17}] [expr {$gy(ntap_high) + 0.3}]
via23 $global_slot(vdd) [expr {$high_bank_top - 0.1}]

set lvt_n sky130_fd_pr__nfet_01v8_lvt
set lvt_p sky130_fd_pr__pfet_01v8_lvt
set gate_pitch 0.68
set top_edge [expr {$gy(ntap_high) + 2.6}]
set enable_bar [expr {$gy(ntap_high) + 1.0}]
set enable_b_bar [expr {$gy(ntap_high) + 1.9}]
set replica_landing [expr {$top_bar + 1.6}]

foreach net {top top_replica} origin {3.2 19.5} {
    set enable_x $origin
    set plate_x($net) [expr {$origin + 0.7}]
    set main_cx [expr {$origin + 1.4 + 2 * $gate_pitch + 0.145}]
    set dummy_cx [expr {$main_cx + 3 * $gate_pitch + 0.79}]
    set enable_b_x($net) [expr {$dummy_cx + $gate_pitch + 0.845}]
    set p_dummy_cx [expr {$origin + 1.4 + $gate_pitch + 0.145}]
    set p_main_cx [expr {$p_dummy_cx + 3 * $gate_pitch + 0.79}]
    set vcm_end($net) [expr {max($main_cx, $p_main_cx) + 2 * $gate_pitch + 0.13}]

    # NMOS pair, the gate to vcm and its dummy with both ends on the plate
    transistor $lvt_n $main_cx $gy(n_gate) 2.5 0.35 4 {1 3} 1.35
    transistor $lvt_n $dummy_cx $gy(n_gate) 2.7 0.35 2 {0 1 2} 1.35
    gate_bar $lvt_n $gy(n_gate) 2.5 [expr {$enable_x - 0.25}] [expr {$main_cx + 2 * $gate_pitch}]
    gate_via $lvt_n $gy(n_gate) 2.5 $enable_x
    gate_bar $lvt_n $gy(n_gate) 2.7 [expr {$dummy_cx - $gate_pitch}] [expr {$enable_b_x($net) + 0.25}]
    gate_via $lvt_n $gy(n_gate) 2.7 $enable_b_x($net)

    # PMOS pair, mirrored so that each gate reaches its own trunk
    transistor $lvt_p $p_dummy_cx $gy(p_gate) 2.5 0.35 2 {0 1 2} 1.25
    transistor $lvt_p $p_main_cx $gy(p_gate) 2.5 0.35 4 {1 3} 1.25
    gate_bar $lvt_p $gy(p_gate) 2.5 [expr {$enable_x - 0.25}] [expr {$p_dummy_cx + $gate_pitch}]
    gate_via $lvt_p $gy(p_gate) 2.5 $enable_x
    gate_bar $lvt_p $gy(p_gate) 2.5 [expr {$p_main_cx - 2 * $gate_pitch}] [expr {$enable_b_x($net) + 0.25}]
    gate_via $lvt_p $gy(p_gate) 2.5 $enable_b_x($net)

    # Plate bars and their trunk
    lower_bar $gy(n_gate) 1.35 [expr {$plate_x($net) - 0.2}] [expr {$dummy_cx + $gate_pitch + 0.13}]
    lower_via $gy(n_gate) 1.35 $plate_x($net)
    lower_bar $gy(p_gate) 1.25 [expr {$plate_x($net) - 0.2}] [expr {$p_main_cx + 2 * $gate_pitch + 0.13}]
    lower_via $gy(p_gate) 1.25 $plate_x($net)
    if {$net eq "top"} {
        set plate_bottom [expr {$top_bar - 0.3}]
    } else {
        set plate_bottom [expr {$replica_landing - 0.3}]
    }
    trunk $plate_x($net) $plate_bottom [expr {$gy(p_gate) - 1.25 - 0.75}]

    # Enable trunks up to their joining bars
    set trunk_start [expr {$gy(n_gate) + 1.35 + 0.1}]
    trunk $enable_x $trunk_start [expr {$enable_bar + 0.25}]
    via34 $enable_x $enable_bar
    trunk $enable_b_x($net) $trunk_start [expr {$enable_b_bar + 0.25}]
    via34 $enable_b_x($net) $enable_b_bar
}

# Plate trunks onto the array
via34 $plate_x(top) $top_bar
square via4 $plate_x(top) $top_bar 1.18
set replica_x $plate_x(top_replica)
rect metal4 [expr {$replica_x - 0.5}] [expr {[unit_y 9] + $capm_centre_y}] [expr {$replica_x + 0.5}] [expr {$replica_landing + 0.3}]
via34 $replica_x $replica_landing

# vcm source bars
set vcm_x 15.0
upper_bar $gy(n_gate) 1.35 [expr {$plate_x(top) + 0.9}] $vcm_end(top_replica)
upper_bar $gy(p_gate) 1.25 [expr {$plate_x(top) + 0.9}] $vcm_end(top_replica)
upper_via $gy(n_gate) 1.35 $vcm_x
upper_via $gy(p_gate) 1.25 $vcm_x
trunk $vcm_x [expr {$gy(n_gate) + 1.35 + 0.5}] $top_edge

# Enable inverter under the left gate
set inv_cx 6.0
foreach {row kind w half} [list n_inv sky130_fd_pr__nfet_01v8 1 0.5 p_inv sky130_fd_pr__pfet_01v8 2 1.0] {
    transistor $kind $inv_cx $gy($row) $w 0.15 1 {1} $half
    gate_bar $kind $gy($row) $w [expr {3.2 - 0.25}] [expr {$inv_cx + 0.24}]
    gate_via $kind $gy($row) $w 3.2
    lower_bar $gy($row) $half [expr {$inv_cx - 0.37}] [expr {$enable_b_x(top) + 0.2}]
    lower_via $gy($row) $half $enable_b_x(top)
}
upper_bar $gy(n_inv) 0.5 [expr {$inv_cx - 0.4}] [expr {$vss_strip + 0.25}]
upper_bar $gy(p_inv) 1.0 [expr {$global_slot(vdd) - 0.17}] [expr {$inv_cx + 0.4}]

# Enable bars joining both gates
rect metal4 2.9 [expr {$enable_bar - 0.2}] [expr {$enable_b_x(top_replica) + 0.3}] [expr {$enable_bar + 0.2}]
rect metal4 2.9 [expr {$enable_b_bar - 0.2}] [expr {$enable_b_x(top_replica) + 0.3}] [expr {$enable_b_bar + 0.2}]

# Switch trunks
# Port trunks start at the bottom edge and the others at their bank.
foreach net {vin vref vss vdd} {
    trunk $global_slot($net) 0 $high_bank_top
}
foreach group {3 2 1 0} {
    foreach index {1 3} {
        trunk [slot $group $index] 0 $low_bank_top
    }
    foreach index {2 4} {
        trunk [slot $group $index] $low_bank_bottom $low_bank_top
    }
}
trunk [slot S 1] 0 $low_bank_top
trunk [slot S 2] $low_bank_bottom $low_bank_top
trunk [slot S 3] 0 $high_bank_top
trunk [slot S 4] $low_bank_bottom $high_bank_top
trunk [slot S 5] 0 $low_bank_top
foreach index {1 3} {
    trunk [slot 4 $index] 0 $high_bank_top
}
foreach index {2 4} {
    trunk [slot 4 $index] $high_bank_bottom $high_bank_top
}

# Ports
set label_height 1.0
foreach {name x} [list vin $global_slot(vin) vref $global_slot(vref) vss $global_slot(vss) vdd $global_slot(vdd) \
        sample [slot S 3] sub [slot S 5] sub_en [slot S 1] \
        ref_en\[4\] [slot 4 1] ref_en\[3\] [slot 3 1] ref_en\[2\] [slot 2 1] ref_en\[1\] [slot 1 1] ref_en\[0\] [slot 0 1] \
        gnd_en\[4\] [slot 4 3] gnd_en\[3\] [slot 3 3] gnd_en\[2\] [slot 2 3] gnd_en\[1\] [slot 1 3] gnd_en\[0\] [slot 0 3]] {
    port_label $name metal3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] $label_height
}
port_label top metal5 [expr {[unit_x 2] - 0.8}] [expr {$top_bar - 0.8}] [expr {[unit_x 2] + 0.8}] [expr {$top_bar + 0.8}]
port_label top_replica metal4 [expr {$replica_x - 0.5}] [expr {$replica_landing - 0.3}] [expr {$replica_x + 0.5}] [expr {$replica_landing + 0.3}]
port_label vcm metal3 [expr {$vcm_x - 0.17}] [expr {$top_edge - $label_height}] [expr {$vcm_x + 0.17}] $top_edge
port_label top_en metal4 2.9 [expr {$enable_bar - 0.2}] 3.9 [expr {$enable_bar + 0.2}]

# Report the size and write the GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
puts "cap_dac: width $width um, height $height um"
file mkdir build/layout
gds write build/layout/cap_dac.gds
quit -noprompt
