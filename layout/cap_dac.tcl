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
    set via_half [expr {max(min($half - 0.08, 0.5), 0.16)}]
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

# Offset trim above the top-plate gates
# C_couple sits just above the gates, where top_replica climbs on metal5 from the ring's right
# column, then come the channel of horizontal metal4 tracks, the logic rows, and the trim array at
# the top.  top_replica so never passes the logic, and trim_x reaches it only through C_couple.
set trim_slot_pitch 0.8
set trim_slot(vref) 1.2
set trim_slot(vdd) 2.6
set trim_slot(vss) $vss_strip
set trim_port_x0 35.9
set trim_port_pitch 0.43

# Coupling capacitor, 2.4 x 2.4 um
# Its capm plate is top_replica, reached through a metal4 tab and a via4 from the metal5 column
# over the ring's right side; its metal3 plate is trim_x, taken out on the left through a via3
# outside the capm.
set couple_x 28.8
set couple_column_x [unit_x 5]
set couple_y [expr {$top_edge + 2.1}]
rect metal3 [expr {$couple_x - 1.34}] [expr {$couple_y - 1.34}] [expr {$couple_x + 1.34}] [expr {$couple_y + 1.34}]
rect mimcap [expr {$couple_x - 1.2}] [expr {$couple_y - 1.2}] [expr {$couple_x + 1.2}] [expr {$couple_y + 1.2}]
rect mimcc [expr {$couple_x - 0.75}] [expr {$couple_y - 0.75}] [expr {$couple_x + 0.75}] [expr {$couple_y + 0.75}]
rect metal4 [expr {$couple_x - 0.85}] [expr {$couple_y - 0.85}] [expr {$couple_x + 0.85}] [expr {$couple_y + 0.85}]
rect metal4 $couple_x [expr {$couple_y - 0.6}] [expr {$couple_column_x + 0.6}] [expr {$couple_y + 0.6}]
square via4 $couple_column_x $couple_y 1.18
rect metal5 [expr {$couple_column_x - 0.8}] [expr {[unit_y 9] + $capm_centre_y}] [expr {$couple_column_x + 0.8}] [expr {$couple_y + 0.8}]
set couple_via_x [expr {$couple_x - 2.1}]
rect metal3 [expr {$couple_via_x - 0.25}] [expr {$couple_y - 0.25}] [expr {$couple_x - 1.34}] [expr {$couple_y + 0.25}]
via34 $couple_via_x $couple_y

# Channel tracks
# trim_x runs level with the coupling capacitor's via, vcm and vss just above, under the rows of
# the sign, delay, mux and trim_x gates. The other tracks lie between those rows and the bit
# slices, so no slot of one group crosses the other.
set track_y(trim_x) $couple_y
set track_y(vcm) [expr {$couple_y + 0.75}]
set track_y(vss) [expr {$couple_y + 1.9}]
set extras_rows {
    {tap 0.25 x_ptap_low}
    {dev 0.21 x_n}
    {tap 0.25 x_ptap_high}
    {tap 0.25 x_ntap_low}
    {dev 0.21 x_p}
    {tap 0.25 x_ntap_high}
}
array set ty [stack_rows [expr {$track_y(vss) + 1.0}] $extras_rows]
set track_names {top_en_b trim_late_en trim_late trim_sign_b trim_step trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]}
set index 0
foreach name $track_names {
    set track_y($name) [expr {$ty(x_ntap_high) + 1.6 + 0.85 * $index}]
    incr index
}
set channel_top [expr {$ty(x_ntap_high) + 1.6 + 0.85 * ([llength $track_names] - 1)}]
set slice_rows {
    {tap 0.25 s_ptap_low}
    {dev 0.21 n_drive}
    {dev 0.21 n_step}
    {dev 0.21 n_seg}
    {tap 0.25 s_ptap_high}
    {tap 0.25 s_ntap_low}
    {dev 0.21 p_vdd}
    {dev 0.21 p_step}
    {tap 0.25 s_ntap_high}
}
array set ty [stack_rows [expr {$channel_top + 1.2}] $slice_rows]
set trim_rows [concat $extras_rows $slice_rows]

# The vref well for the bit drivers, 1.27 um clear of the vdd well
set ty(r_ntap_low) [expr {$ty(s_ntap_high) + 0.45 + 1.3 + 0.45}]
set ty(p_vref) [expr {$ty(r_ntap_low) + 0.25 + 1.35 + 0.5}]
set ty(r_ntap_high) [expr {$ty(p_vref) + 0.5 + 1.35 + 0.25}]
set trim_row_half(p_vref) 0.5
foreach entry $trim_rows {
    set trim_row_half([lindex $entry 2]) [lindex $entry 1]
}

# Taps, wells and supply slots
set trim_right [expr {$vss_strip + 0.25}]
foreach name {x_ptap_low x_ptap_high s_ptap_low s_ptap_high} {
    tap_strip p $ty($name) 0.2 $trim_right
}
foreach name {s_ptap_low s_ptap_high} {
    via12 $trim_slot(vss) $ty($name)
    via23 $trim_slot(vss) $ty($name)
}
foreach name {x_ntap_low x_ntap_high s_ntap_low s_ntap_high} {
    tap_strip n $ty($name) 0.2 [expr {$vss_strip - 0.6}]
    via12 $trim_slot(vdd) $ty($name)
    via23 $trim_slot(vdd) $ty($name)
}
foreach name {r_ntap_low r_ntap_high} {
    tap_strip n $ty($name) 0.2 [expr {$vss_strip - 0.6}]
    via12 $trim_slot(vref) $ty($name)
    via23 $trim_slot(vref) $ty($name)
}
rect nwell 0.0 [expr {$ty(x_ntap_low) - 0.45}] [expr {$trim_right + 0.2}] [expr {$ty(x_ntap_high) + 0.45}]
rect nwell 0.0 [expr {$ty(s_ntap_low) - 0.45}] [expr {$trim_right + 0.2}] [expr {$ty(s_ntap_high) + 0.45}]
rect nwell 0.0 [expr {$ty(r_ntap_low) - 0.45}] [expr {$trim_right + 0.2}] [expr {$ty(r_ntap_high) + 0.45}]

# Columns of slots and one device a row
# Each device is given as row, kind, width, length, gate, upper end and lower end. A net named
# bar is the row's supply bar, or the row-wide trim_step gate.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set trim_columns [list \
    [list e1 {vss_extras top_en_b trim_late_en} [list \
        [list x_n $nfet 0.42 1 top_en_b bar trim_late_en] \
        [list x_p $pfet 0.42 1 top_en_b bar trim_late_en]]] \
    [list e2 {trim_late_en trim_late} [list \
        [list x_n $nfet 0.42 1 trim_late_en bar trim_late] \
        [list x_p $pfet 0.42 1 trim_late_en bar trim_late]]] \
    [list e3 {trim\[6\] trim_sign_b} [list \
        [list x_n $nfet 0.42 0.15 trim\[6\] bar trim_sign_b] \
        [list x_p $pfet 0.42 0.15 trim\[6\] bar trim_sign_b]]] \
    [list e4 {trim_sign_b trim\[6\] trim_late trim_step} [list \
        [list x_n $nfet 0.42 0.15 trim_sign_b trim_late trim_step] \
        [list x_p $pfet 0.42 0.15 trim\[6\] trim_late trim_step]]] \
    [list e5 {trim\[6\] trim_sign_b trim_late_en trim_step} [list \
        [list x_n $nfet 0.42 0.15 trim\[6\] trim_late_en trim_step] \
        [list x_p $pfet 0.42 0.15 trim_sign_b trim_late_en trim_step]]] \
    [list e6 {top_en top_en_b vcm trim_x} [list \
        [list x_n $nfet 0.42 0.15 top_en vcm trim_x] \
        [list x_p $pfet 0.42 0.15 top_en_b vcm trim_x]]] \
]
set slice_start [llength $trim_columns]
lappend trim_columns [list step {trim_step} {}]
foreach bit {5 4 3 2 1 0} {
    lappend trim_columns [list s$bit [list trim\[$bit\] drive_b$bit nand$bit trim_bottom$bit] [list \
        [list n_drive $nfet 0.42 0.15 drive_b$bit bar trim_bottom$bit] \
        [list n_step $nfet 0.42 0.15 bar bar nand$bit] \
        [list n_seg $nfet 0.42 0.15 trim\[$bit\] nand$bit drive_b$bit] \
        [list p_vdd $pfet 0.42 0.15 trim\[$bit\] bar drive_b$bit] \
        [list p_step $pfet 0.42 0.15 bar bar drive_b$bit] \
        [list p_vref $pfet_lvt 1 0.35 drive_b$bit bar trim_bottom$bit]]]
}

# Row supplies and the ends of their bars
array set row_supply {x_n vss_extras x_p vdd n_drive vss n_step vss n_seg {} p_vdd vdd p_step vdd p_vref vref}

# Place every column and record the vias that each slot net needs
set x 3.2
set slot_points {}
set column_index 0
foreach column $trim_columns {
    lassign $column name nets devices
    # The slices have rows of their own, so they start again at the left, 0.1 um off the grid of
    # the other group so that no two slots share a trunk.
    if {$column_index == $slice_start} {
        puts "trim extras: right edge at $x um"
        set x 3.3
    }
    incr column_index
    set index 0
    foreach net $nets {
        set column_slot($name,$net) [expr {$x + 0.45 + $index * $trim_slot_pitch}]
        incr index
    }
    set pitch 0.48
    foreach device $devices {
        set pitch [expr {max($pitch, [lindex $device 3] + 0.33)}]
    }
    set last_slot [expr {$x + 0.45 + ([llength $nets] - 1) * $trim_slot_pitch}]
    set cx [expr {$last_slot + 0.5 + $pitch / 2.0}]
    if {[llength $devices] == 0} {
        set cx $last_slot
    }
    set column_cx($name) $cx
    foreach device $devices {
        lassign $device row kind w l gate up down
        set half $trim_row_half($row)
        set cy $ty($row)
        set device_pitch [expr {$l + 0.33}]
        set left [expr {$cx - $device_pitch / 2.0}]
        set right [expr {$cx + $device_pitch / 2.0}]
        transistor $kind $cx $cy $w $l 1 {1} $half
        if {$gate ne "bar"} {
            set gate_x $column_slot($name,$gate)
            gate_bar $kind $cy $w [expr {$gate_x - 0.25}] $right
            gate_via $kind $cy $w $gate_x
            lappend slot_points $gate_x [expr {$cy + $w / 2.0 + [contact_offset $kind]}]
        } else {
            lappend row_gates($row) [list $kind $cy $w $right]
        }
        if {$up ne "bar"} {
            set up_x $column_slot($name,$up)
            upper_bar $cy $half [expr {$up_x - 0.2}] [expr {$left + 0.13}]
            upper_via $cy $half $up_x
            lappend slot_points $up_x [expr {$cy + $half + 0.9}]
        } else {
            lappend row_ends($row) $left
        }
        set down_x $column_slot($name,$down)
        lower_bar $cy $half [expr {$down_x - 0.2}] [expr {$right + 0.13}]
        lower_via $cy $half $down_x
        lappend slot_points $down_x [expr {$cy - $half - 0.9}]
    }
    set x [expr {$cx + 0.9}]
}
puts "trim logic: right edge at $x um"
if {$x > $vss_strip - 0.6} {
    error "the trim columns run into the vss slot"
}

# Supply bars of the rows
set column_slot(extras,vss_extras) $column_slot(e1,vss_extras)
foreach row [array names row_ends] {
    set supply $row_supply($row)
    set half $trim_row_half($row)
    if {$supply eq "vss"} {
        set supply_x $trim_slot(vss)
        set x1 [expr {[tcl::mathfunc::min {*}$row_ends($row)] - 0.13}]
        upper_bar $ty($row) $half $x1 [expr {$supply_x + 0.2}]
    } else {
        if {$supply eq "vss_extras"} {
            set supply_x $column_slot(e1,vss_extras)
        } else {
            set supply_x $trim_slot($supply)
        }
        set x2 [expr {[tcl::mathfunc::max {*}$row_ends($row)] + 0.13}]
        upper_bar $ty($row) $half [expr {$supply_x - 0.2}] $x2
    }
    upper_via $ty($row) $half $supply_x
    lappend slot_points $supply_x [expr {$ty($row) + $half + 0.9}]
}

# Row-wide trim_step gates of the slices
set step_x $column_slot(step,trim_step)
foreach row {n_step p_step} {
    set right -1e9
    foreach gate $row_gates($row) {
        lassign $gate kind cy w end
        set right [expr {max($right, $end)}]
    }
    gate_bar $kind $cy $w [expr {$step_x - 0.25}] $right
    gate_via $kind $cy $w $step_x
    lappend slot_points $step_x [expr {$cy + $w / 2.0 + [contact_offset $kind]}]
}

# The extras' vss comes in on its own track; p taps of the extras rows take it there.
foreach name {x_ptap_low x_ptap_high} {
    via12 $column_slot(e1,vss_extras) $ty($name)
    via23 $column_slot(e1,vss_extras) $ty($name)
}

# Slot trunks, from the lowest to the highest via of each slot
# Slot nets on a channel track reach down to it. Slots of a net without a track are single.
proc slot_reach {x y} {
    global slot_low slot_high
    set key [format %.3f $x]
    if {![info exists slot_low($key)]} {
        set slot_low($key) $y
        set slot_high($key) $y
    }
    set slot_low($key) [expr {min($slot_low($key), $y)}]
    set slot_high($key) [expr {max($slot_high($key), $y)}]
}
foreach {px py} $slot_points {
    slot_reach $px $py
}
foreach {name x_supply} [list vss $trim_slot(vss) vdd $trim_slot(vdd) vref $trim_slot(vref)] {
    foreach row {x_ptap_low x_ntap_low s_ptap_low s_ntap_low r_ntap_low r_ntap_high s_ntap_high s_ptap_high x_ntap_high x_ptap_high} {
        # tap vias were placed at the supplies above
    }
}
foreach name {s_ptap_low s_ptap_high} {
    slot_reach $trim_slot(vss) $ty($name)
}
foreach name {x_ntap_low x_ntap_high s_ntap_low s_ntap_high} {
    slot_reach $trim_slot(vdd) $ty($name)
}
foreach name {r_ntap_low r_ntap_high} {
    slot_reach $trim_slot(vref) $ty($name)
}
foreach name {x_ptap_low x_ptap_high} {
    slot_reach $column_slot(e1,vss_extras) $ty($name)
}

# Channel tracks and their vias
# Every slot of a track's net takes a via on it.
proc net_slots {net} {
    global column_slot
    set found {}
    foreach key [array names column_slot] {
        if {[lindex [split $key ,] 1] eq $net} {
            lappend found $column_slot($key)
        }
    }
    return $found
}
set track_slots(vss) [list $column_slot(e1,vss_extras) $trim_slot(vss)]
foreach name {top_en_b trim_late_en trim_late trim_sign_b trim_step trim_x} {
    set track_slots($name) [net_slots $name]
}
foreach bit {6 5 4 3 2 1 0} {
    set track_slots(trim\[$bit\]) [net_slots trim\[$bit\]]
}
set track_slots(vcm) [concat [net_slots vcm] $vcm_x]
foreach name [concat trim_x vcm vss $track_names] {
    set xs $track_slots($name)
    set y $track_y($name)
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$name eq "trim_x"} {
        set x2 $couple_via_x
    }
    if {[string match trim\\\[* $name]} {
        set bit [string index $name 5]
        set x2 [expr {$trim_port_x0 + (6 - $bit) * $trim_port_pitch}]
    }
    rect metal4 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    foreach slot_x $xs {
        via34 $slot_x $y
        slot_reach $slot_x $y
    }
}

# vss from its strip, vdd from its strip and vref from the bank, up to the trim's supply slots
rect metal2 [expr {$vss_strip - 0.25}] [expr {$gy(ptap_high)}] [expr {$vss_strip + 0.25}] [expr {$track_y(vss) + 0.25}]
via23 $vss_strip $track_y(vss)
slot_reach $vss_strip $track_y(vss)
rect metal2 [expr {$global_slot(vdd) - 0.17}] [expr {$gy(ntap_high)}] [expr {$global_slot(vdd) + 0.17}] [expr {$channel_top + 0.6}]
via23 $global_slot(vdd) [expr {$channel_top + 0.6}]
slot_reach $global_slot(vdd) [expr {$channel_top + 0.6}]
rect metal2 [expr {$global_slot(vref) - 0.15}] [expr {$high_bank_top - 0.3}] [expr {$global_slot(vref) + 0.15}] [expr {$channel_top + 0.6}]
via23 $global_slot(vref) [expr {$high_bank_top - 0.1}]
via23 $global_slot(vref) [expr {$channel_top + 0.6}]
slot_reach $global_slot(vref) [expr {$channel_top + 0.6}]

# vcm trunk up to its track, and top_en and top_en_b down to their bars
trunk $vcm_x [expr {$top_edge - 0.5}] [expr {$track_y(vcm) + 0.25}]
slot_reach $column_slot(e6,top_en) $enable_bar
via34 $column_slot(e6,top_en) $enable_bar
slot_reach $column_slot(e6,top_en_b) $enable_b_bar
via34 $column_slot(e6,top_en_b) $enable_b_bar

# Trim port lines along the right edge, each up to its track
foreach bit {6 5 4 3 2 1 0} {
    set line_x [expr {$trim_port_x0 + (6 - $bit) * $trim_port_pitch}]
    set y $track_y(trim\[$bit\])
    rect metal2 [expr {$line_x - 0.07}] 0 [expr {$line_x + 0.07}] [expr {$y + 0.2}]
    via23 $line_x $y
    via34 $line_x $y
}

# Trim array
# Seven columns of eight 1 x 1 um units on shared metal3 strips (bits 5 4 5 3 5 4 5, so each of
# bits 5, 4 and 3 is centred on column 3), and a column of separate plates for bits 2, 1 and 0
# in the order 2 2 1 0 1 2 2. Units of one strip are 1.84 um apart, and plates of different nets
# 2.48 um, since a capm must clear unrelated metal3 by 1.34 um (capm.11).
set slices_top [expr {$ty(r_ntap_high) + 0.6}]
# Buses from the bottom. Each bit's slot rises to its bus and each strip's tab comes down to its
# own, so a slot that passes near a tab of another bit must stop below that tab's bus (bit 4
# below bit 5), and the lines of bits 2, 1 and 0 must not cross another bus of that group (bit 1
# below bit 2).
set bus_order {3 4 5 1 2 0}
set index 0
foreach bit $bus_order {
    set bus_y($bit) [expr {$slices_top + 1.0 + 0.9 * $index}]
    incr index
}
set array_x0 $column_slot(s5,trim_bottom5)
set array_y0 [expr {$bus_y([lindex $bus_order end]) + 3.0}]
set strip_bits {5 4 5 3 5 4 5}
proc trim_unit {x y} {
    rect mimcap [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect mimcc [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
foreach bit {0 1 2 3 4 5} {
    set bus_x1($bit) 1e9
    set bus_x2($bit) -1e9
}
proc bus_reach {bit x} {
    global bus_x1 bus_x2
    set bus_x1($bit) [expr {min($bus_x1($bit), $x)}]
    set bus_x2($bit) [expr {max($bus_x2($bit), $x)}]
}

# Strips, each with a tab down to its bit's bus
set column 0
foreach bit $strip_bits {
    set x [expr {$array_x0 + $column * 2.48}]
    set y_last [expr {$array_y0 + 7 * 1.84}]
    rect metal3 [expr {$x - 0.64}] [expr {$array_y0 - 0.64}] [expr {$x + 0.64}] [expr {$y_last + 0.64}]
    for {set row 0} {$row < 8} {incr row} {
        trim_unit $x [expr {$array_y0 + $row * 1.84}]
    }
    rect metal4 [expr {$x - 0.4}] [expr {$array_y0 - 1.5}] [expr {$x + 0.4}] [expr {$y_last + 0.4}]
    rect metal3 [expr {$x - 0.17}] [expr {$bus_y($bit) - 0.25}] [expr {$x + 0.17}] [expr {$array_y0 - 0.64}]
    via23 $x $bus_y($bit)
    bus_reach $bit $x
    incr column
}

# Separate plates of bits 2, 1 and 0, each tabbed right to its metal2 line
set x [expr {$array_x0 + 7 * 2.48}]
set plates {{2 0 1.84} {1 2.48} {0 2.48} {1 2.48} {2 2.48 1.84}}
set y [expr {$array_y0 + (7 * 1.84 - (2 * 1.84 + 4 * 2.48)) / 2.0}]
set first 1
array set plate_line_x [list 2 [expr {$x + 1.4}] 1 [expr {$x + 2.0}] 0 [expr {$x + 2.6}]]
foreach bit {0 1 2} {
    set line_low($bit) 1e9
    set line_high($bit) -1e9
}
set plate_low 1e9
set plate_high -1e9
foreach plate $plates {
    set bit [lindex $plate 0]
    set ys {}
    foreach step [lrange $plate 1 end] {
        if {!$first} {
            set y [expr {$y + $step}]
        }
        set first 0
        lappend ys $y
    }
    set low [lindex $ys 0]
    set high [lindex $ys end]
    rect metal3 [expr {$x - 0.64}] [expr {$low - 0.64}] [expr {$x + 0.64}] [expr {$high + 0.64}]
    foreach unit_y $ys {
        trim_unit $x $unit_y
    }
    set centre [expr {($low + $high) / 2.0}]
    rect metal3 [expr {$x + 0.64}] [expr {$centre - 0.25}] [expr {$plate_line_x($bit) + 0.25}] [expr {$centre + 0.25}]
    via23 $plate_line_x($bit) $centre
    set line_low($bit) [expr {min($line_low($bit), $centre)}]
    set line_high($bit) [expr {max($line_high($bit), $centre)}]
    set plate_low [expr {min($plate_low, $low)}]
    set plate_high [expr {max($plate_high, $high)}]
}
rect metal4 [expr {$x - 0.4}] [expr {$array_y0 - 1.5}] [expr {$x + 0.4}] [expr {$plate_high + 0.4}]
foreach bit {0 1 2} {
    rect metal2 [expr {$plate_line_x($bit) - 0.15}] [expr {$bus_y($bit) - 0.15}] [expr {$plate_line_x($bit) + 0.15}] [expr {$line_high($bit) + 0.21}]
    bus_reach $bit $plate_line_x($bit)
}

# Top plates joined below the array, and trim_x brought up from its slot
set plate_bar_y [expr {$array_y0 - 1.3}]
# trim_x climbs on metal5 between the slices and the vss slot, where only supply bars and taps
# lie below it. Over the slices it would pick up the drive and trim_step lines, which moved
# the bit weights and made the two zero codes differ.
set trim_x_slot $column_slot(e6,trim_x)
set riser_x [expr {$vss_strip - 1.9}]
set riser_y [expr {$ty(x_ntap_high) + 0.5}]
rect metal4 [expr {$array_x0 - 0.4}] [expr {$plate_bar_y - 0.6}] [expr {$riser_x + 0.6}] [expr {$plate_bar_y + 0.6}]
via34 $trim_x_slot $riser_y
square via4 $trim_x_slot $riser_y 1.18
square via4 $riser_x $plate_bar_y 1.18
rect metal5 [expr {$trim_x_slot - 0.8}] [expr {$riser_y - 0.8}] [expr {$riser_x + 0.8}] [expr {$riser_y + 0.8}]
rect metal5 [expr {$riser_x - 0.8}] [expr {$riser_y - 0.8}] [expr {$riser_x + 0.8}] [expr {$plate_bar_y + 0.8}]
slot_reach $trim_x_slot $riser_y

# Bit buses, each joined to its slot
foreach bit {0 1 2 3 4 5} {
    set slot_x $column_slot(s$bit,trim_bottom$bit)
    bus_reach $bit $slot_x
    rect metal2 [expr {$bus_x1($bit) - 0.21}] [expr {$bus_y($bit) - 0.15}] [expr {$bus_x2($bit) + 0.21}] [expr {$bus_y($bit) + 0.15}]
    via23 $slot_x $bus_y($bit)
    slot_reach $slot_x $bus_y($bit)
}

# Draw every slot trunk
foreach key [array names slot_low] {
    trunk $key [expr {$slot_low($key) - 0.25}] [expr {$slot_high($key) + 0.25}]
}

# Trim ports at the bottom edge
foreach bit {6 5 4 3 2 1 0} {
    set line_x [expr {$trim_port_x0 + (6 - $bit) * $trim_port_pitch}]
    port_label trim\[$bit\] metal2 [expr {$line_x - 0.07}] 0 [expr {$line_x + 0.07}] $label_height
}

# Report the size and write the GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
puts "cap_dac: width $width um, height $height um"
file mkdir build/layout
gds write build/layout/cap_dac.gds
quit -noprompt
