# cap_array, drawn from the kit's device generators by `make layout`

set here [file dirname [file normalize [info script]]]
set build [file normalize $here/../build/layout]
# start from an empty folder, or load below would pick up the last drawing
file delete -force $build
file mkdir $build
cd $build
source $here/cap_array_plan.tcl

drc off
snap internal

set pitch 19.8
set plate 9.6
set mim 9.0
set stack_y -40.0
# TopMetal1 tracks over each unit's open MIM strip, east of its contact
set track_offsets {0.89 4.49 8.09}
set track_half 0.95
set bus_y0 -6.0
set bus_pitch 4.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# TopMetal1 must end over a MIM or 0.6 um clear of it (MIM.e), so a track
# end that falls in a row gap is carried on into the next unit
proc track_end {y direction} {
    global pitch mim
    set row [expr {round($y / $pitch)}]
    set offset [expr {$y - $row * $pitch}]
    if {abs($offset) <= $mim - 0.6} {
        return $y
    }
    if {$direction > 0} {
        set row [expr {$offset > 0 ? $row + 1 : $row}]
        return [expr {$row * $pitch - $mim + 1.0}]
    }
    set row [expr {$offset < 0 ? $row - 1 : $row}]
    return [expr {$row * $pitch + $mim - 1.0}]
}

# nwell of a PMOS whose diffusion tops out at top, with its n-tap below on
# a Metal2 pad at x
proc well_tap {x top} {
    global b_bottom
    rect nwell [expr {$x - 0.9}] [expr {$b_bottom + 0.55}] [expr {$x + 0.715}] [expr {$top + 0.31}]
    rect nsubdiff [expr {$x - 0.4}] [expr {$b_bottom + 0.9}] [expr {$x + 0.4}] [expr {$b_bottom + 1.4}]
    square nsc $x [expr {$b_bottom + 1.15}] 0.08
    rect metal1 [expr {$x - 0.25}] [expr {$b_bottom + 0.95}] [expr {$x + 0.25}] [expr {$b_bottom + 1.6}]
    square via1 $x [expr {$b_bottom + 1.45}] 0.1
    rect metal2 [expr {$x - 0.6}] [expr {$b_bottom + 1.30}] [expr {$x + 0.6}] [expr {$b_bottom + 1.60}]
}

proc owner {row column} {
    global owner
    return [lindex $owner $row $column]
}

# Devices
set unit [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18 ccov +40]
set lift [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 viagate 0 botc 0]
set precharge [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 viagate 0 botc 0 conn_gates 1]
set driver_pull_up [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.13 nf 1 viagate 0 botc 0]
foreach entry $switches {
    lassign $entry k width fingers finger
    set switch_cell($k) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $finger l 0.13 nf $fingers \
        viagate 0 botc 0 conn_gates 1]
}

load cap_array
box values 0 0 0 0

# Unit grid, and merged plates inside each piece
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        place $unit $x $y
        set k [owner $row $column]
        if {$k && $row + 1 < $rows && [owner [expr {$row + 1}] $column] == $k} {
            rect metal5 [expr {$x - $plate}] [expr {$y + $plate}] [expr {$x + $plate}] [expr {$y + $pitch - $plate}]
        }
    }
}

# Dummy ring: plates of Metal5 and TopMetal1 without MIM, on vss
set last_row $rows
set last_column $columns
for {set row -1} {$row <= $last_row} {incr row} {
    for {set column -1} {$column <= $last_column} {incr column} {
        if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} continue
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        square metal5 $x $y $plate
        rect metal6 [expr {$x - 8.8}] [expr {$y - 8.8}] [expr {$x - 1.76}] [expr {$y + 8.8}]
        square via5 [expr {$x - 5.28}] $y 0.31
        # tie each dummy to its neighbours
        if {$column < $last_column && ($row == -1 || $row == $last_row)} {
            rect metal5 [expr {$x + $plate}] [expr {$y - 2}] [expr {$x + $pitch - $plate}] [expr {$y + 2}]
        }
        if {$row < $last_row && ($column == -1 || $column == $last_column)} {
            rect metal5 [expr {$x - 2}] [expr {$y + $plate}] [expr {$x + 2}] [expr {$y + $pitch - $plate}]
        }
    }
}

# C0 plates on vss through the side dummies
for {set row 0} {$row < $rows} {incr row} {
    foreach column [list 0 1 [expr {$columns - 2}] [expr {$columns - 1}]] {
        if {[owner $row $column] != 0} continue
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {$column < $columns / 2} {
            rect metal5 [expr {$x - $pitch + $plate}] [expr {$y - 2}] [expr {$x - $plate}] [expr {$y + 2}]
        } else {
            rect metal5 [expr {$x + $plate}] [expr {$y - 2}] [expr {$x + $pitch - $plate}] [expr {$y + 2}]
        }
    }
}

# Top plate: one TopMetal1 rail over each column's contacts, joined in the top row
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    rect metal6 [expr {$x - 8.8}] -8.8 [expr {$x - 1.76}] [expr {($rows - 1) * $pitch + 8.8}]
}
set top_y [expr {($rows - 1) * $pitch}]
rect metal6 -8.8 [expr {$top_y - 5.0}] [expr {($columns - 1) * $pitch - 1.76}] [expr {$top_y + 8.8}]

# Plate tracks and buses. Each piece is picked up in its lowest gap and runs
# on TopMetal1 down to its increment's bus on TopMetal2; one piece of each
# increment carries on down to the switch.
foreach entry $pieces {
    lassign $entry k column first last position drop
    set x [expr {$column * $pitch + [lindex $track_offsets $position]}]
    set pickup [expr {($first + 0.5) * $pitch}]
    set bus [expr {$bus_y0 + $bus_pitch * ($k - 1)}]
    square via5 $x $pickup 0.31
    square via6 $x $bus 0.95
    set high [track_end [expr {max($pickup + 0.63, $bus + $track_half)}] 1]
    set low [track_end [expr {min($pickup - 0.63, $bus - $track_half)}] -1]
    if {$drop} {
        set drop_x($k) $x
        set drop_column($k) $column
        set low -31.5
    }
    rect metal6 [expr {$x - $track_half}] $low [expr {$x + $track_half}] $high
    lappend bus_x($k) $x
}
foreach k [array names bus_x] {
    set bus [expr {$bus_y0 + $bus_pitch * ($k - 1)}]
    set xs [lsort -real $bus_x($k)]
    rect metal7 [expr {[lindex $xs 0] - 1.0}] [expr {$bus - 1.0}] [expr {[lindex $xs end] + 1.0}] [expr {$bus + 1.0}]
}

# Switch row: per increment a series NMOS pair (A on the plate, B on vss)
# and the PMOS lift, under the column that carries its drop
set left_edge [expr {-$pitch - $plate}]
set right_edge [expr {$columns * $pitch + $plate}]
set strip 0.51
set pre_rail_y [expr {$stack_y - 3.0}]
foreach entry $switches {
    lassign $entry k width fingers finger
    set column $drop_column($k)
    set half [expr {$fingers * 0.255 + 0.15}]
    set centre [expr {$column * $pitch + 9.1 - $half}]
    set active_left [expr {$centre - $half}]
    set b_bottom $stack_y
    set b_top [expr {$b_bottom + $finger}]
    set a_bottom [expr {$b_top + 1.10}]
    set a_top [expr {$a_bottom + $finger}]
    place $switch_cell($k) $centre [expr {$b_top - $finger / 2.0 + 0.095}]
    place $switch_cell($k) $centre [expr {$a_top - $finger / 2.0 + 0.095}]

    # source and drain combs on Metal2
    set first_strip [expr {$centre - $fingers * 0.255}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set sx [expr {$first_strip + $i * $strip}]
        if {$i % 2 == 0} {
            rect metal2 [expr {$sx - 0.1}] [expr {$a_top - 0.03}] [expr {$sx + 0.1}] [expr {$a_top + 0.70}]
            rect metal2 [expr {$sx - 0.1}] [expr {$b_top - 0.03}] [expr {$sx + 0.1}] [expr {$b_top + 0.70}]
        } else {
            rect metal2 [expr {$sx - 0.1}] [expr {$a_bottom - 0.70}] [expr {$sx + 0.1}] [expr {$a_bottom + 0.03}]
            rect metal2 [expr {$sx - 0.1}] [expr {$b_bottom - 0.45}] [expr {$sx + 0.1}] [expr {$b_bottom + 0.03}]
        }
    }
    set last_strip [expr {$first_strip + $fingers * $strip}]

    # precharge NMOS right of A, plate strip up and middle strip down
    set pre_left [expr {$last_strip + 1.2}]
    set pre_right [expr {$pre_left + $strip}]
    set pre_top [expr {$a_bottom + 1.0}]
    place $precharge [expr {$pre_left + $strip / 2.0}] [expr {$pre_top - 0.5 + 0.095}]
    rect metal2 [expr {$pre_left - 0.1}] [expr {$a_bottom - 0.70}] [expr {$pre_left + 0.1}] [expr {$a_bottom + 0.03}]
    rect metal2 [expr {$pre_right - 0.1}] [expr {$pre_top - 0.03}] [expr {$pre_right + 0.1}] [expr {$a_top + 0.70}]

    # plate bar and the stack up to the drop on TopMetal1
    set x $drop_x($k)
    # the pads sit on the plate bar and rise above it, never below, where they
    # would leave a notch against a plate strip
    set bar [expr {$a_top + 0.65}]
    rect metal2 [expr {min($first_strip - 0.1, $x - 0.25)}] [expr {$a_top + 0.40}] \
        [expr {max($pre_right + 0.1, $x + 0.25)}] [expr {$a_top + 0.70}]
    square metal2 $x $bar 0.25
    square via2 $x $bar 0.15
    square metal3 $x $bar 0.25
    square via3 $x $bar 0.15
    square metal4 $x $bar 0.25
    square via4 $x $bar 0.15
    square metal5 $x $bar 0.35
    square via5 $x $bar 0.31
    rect metal6 [expr {$x - $track_half}] [expr {$bar - 0.63}] [expr {$x + $track_half}] -31.5

    # lift PMOS left of the gate line, in its own nwell with a tap on vdd
    set lift_x [expr {$active_left - 1.72}]
    set lift_top [expr {$b_bottom + 3.0}]
    place $lift $lift_x [expr {$lift_top - 0.405}]
    well_tap $lift_x $lift_top
    rect metal2 [expr {$lift_x - 0.355}] [expr {$b_bottom + 1.30}] [expr {$lift_x - 0.155}] [expr {$lift_top - 0.97}]
    square via2 [expr {$lift_x - 0.35}] [expr {$b_bottom + 1.45}] 0.1
    rect metal2 [expr {$lift_x + 0.155}] [expr {$lift_top - 0.03}] [expr {$lift_x + 0.355}] [expr {$b_top + 0.70}]

    # middle bar: A source, B drain, lift drain
    rect metal2 [expr {$lift_x + 0.155}] [expr {$b_top + 0.40}] [expr {$pre_left + 0.1}] [expr {$b_top + 0.70}]

    # precharge gate up to Metal4 and down to the pre rail
    set pre_x [expr {$pre_right + 0.8}]
    set pre_y [expr {$pre_top + 0.22}]
    rect metal1 [expr {$pre_left + 0.1}] [expr {$pre_top + 0.14}] [expr {$pre_x + 0.2}] [expr {$pre_top + 0.30}]
    square metal1 $pre_x $pre_y 0.2
    square via1 $pre_x $pre_y 0.1
    square metal2 $pre_x $pre_y 0.25
    square via2 $pre_x $pre_y 0.15
    square metal3 $pre_x $pre_y 0.25
    square via3 $pre_x $pre_y 0.15
    rect metal4 [expr {$pre_x - 0.25}] $pre_rail_y [expr {$pre_x + 0.25}] [expr {$pre_y + 0.25}]
    square via3 $pre_x [expr {$pre_rail_y + 0.2}] 0.15

    # gate line on Metal1
    set gate_x [expr {$active_left - 0.5}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$lift_top + 0.14}] [expr {$gate_x + 0.15}] [expr {$a_top + 0.30}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$a_top + 0.14}] $first_strip [expr {$a_top + 0.30}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$b_top + 0.14}] $first_strip [expr {$b_top + 0.30}]
    rect metal1 [expr {$lift_x - 0.255}] [expr {$lift_top + 0.14}] [expr {$gate_x + 0.15}] [expr {$lift_top + 0.30}]
    set gate_label($k) [list $gate_x [expr {$lift_top + 0.5}]]
}

# Rails: vss on Metal2 over the substrate tap strip, vdd on Metal3
set vss_low [expr {$stack_y - 2.0}]
set vss_high [expr {$stack_y - 0.45}]
rect metal2 $left_edge $vss_low $right_edge $vss_high
rect psubdiff $left_edge [expr {$stack_y - 1.8}] $right_edge [expr {$stack_y - 1.2}]
rect psc [expr {$left_edge + 0.2}] [expr {$stack_y - 1.58}] [expr {$right_edge - 0.2}] [expr {$stack_y - 1.42}]
rect metal1 $left_edge [expr {$stack_y - 1.75}] $right_edge [expr {$stack_y - 1.25}]
rect via1 [expr {$left_edge + 0.2}] [expr {$stack_y - 1.6}] [expr {$right_edge - 0.2}] [expr {$stack_y - 1.4}]
rect metal3 $left_edge [expr {$stack_y + 1.25}] $right_edge [expr {$stack_y + 1.65}]
rect metal3 $left_edge $pre_rail_y $right_edge [expr {$pre_rail_y + 0.4}]

# Precharge driver under the C0 columns, left of the first switch: two
# inverters laid out like a switch's lift PMOS and lower NMOS. The second
# one's PMOS sits in its own nwell, tapped to vref. Its output goes down on
# Metal4 to the pre_gate rail, and the first one's output runs over both on
# Metal2.
# The NMOS sit 2 um up, level with the PMOS, so that the output bars clear
# the n-tap pads.
set b_bottom $stack_y
set n_top [expr {$b_bottom + 3.0}]

proc driver_nmos {x} {
    # drain strip up to the output bar, source strip down to the vss rail
    global precharge b_bottom n_top
    place $precharge $x [expr {$n_top - 0.5 + 0.095}]
    set drain [expr {$x - 0.255}]
    set source [expr {$x + 0.255}]
    rect metal2 [expr {$drain - 0.1}] [expr {$n_top - 0.03}] [expr {$drain + 0.1}] [expr {$n_top + 0.70}]
    rect metal2 [expr {$source - 0.1}] [expr {$b_bottom - 0.45}] [expr {$source + 0.1}] [expr {$n_top - 0.9}]
}

proc driver_pmos {cell x width} {
    # source strip and n-tap on one Metal2 pad, drain strip down to the
    # output bar; returns the top of the diffusion
    global b_bottom n_top
    set top [expr {$b_bottom + 2.0 + $width}]
    place $cell $x [expr {$top - $width / 2.0 + 0.095}]
    well_tap $x $top
    rect metal2 [expr {$x - 0.355}] [expr {$b_bottom + 1.30}] [expr {$x - 0.155}] [expr {$top - $width + 0.1}]
    rect metal2 [expr {$x + 0.155}] [expr {$top - $width + 0.03}] [expr {$x + 0.355}] [expr {$n_top + 0.70}]
    return $top
}

proc driver_stage {pull_up width x} {
    # one inverter: PMOS at x, gate line 1.22 um right of it, NMOS beyond,
    # output bar on Metal2 between the drains; returns the gate line's x
    global n_top
    set top [driver_pmos $pull_up $x $width]
    set gate_x [expr {$x + 1.22}]
    set nmos_x [expr {$x + 2.125}]
    driver_nmos $nmos_x
    rect metal2 [expr {$x + 0.155}] [expr {$n_top + 0.40}] [expr {$nmos_x - 0.155}] [expr {$n_top + 0.70}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$n_top + 0.14}] [expr {$gate_x + 0.15}] [expr {max($top, $n_top) + 0.30}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$n_top + 0.14}] [expr {$nmos_x - 0.255}] [expr {$n_top + 0.30}]
    rect metal1 [expr {$x - 0.255}] [expr {$top + 0.14}] [expr {$gate_x + 0.15}] [expr {$top + 0.30}]
    return $gate_x
}

set driver_x 0.0
set first_gate [driver_stage $lift 1.0 $driver_x]
set second_x [expr {$driver_x + 8.0}]
set second_gate [driver_stage $driver_pull_up 2.0 $second_x]

# first stage: source and tap on the vdd rail
square via2 [expr {$driver_x - 0.35}] [expr {$b_bottom + 1.45}] 0.1

# pre_b: first drain up over the first PMOS, across on Metal2, down to the
# second gate line
set link_y [expr {$b_bottom + 5.0}]
rect metal2 [expr {$driver_x + 0.155}] [expr {$b_bottom + 2.97}] [expr {$driver_x + 0.355}] [expr {$link_y + 0.15}]
rect metal2 [expr {$driver_x + 0.155}] [expr {$link_y - 0.15}] [expr {$second_gate + 0.25}] [expr {$link_y + 0.15}]
square metal1 $second_gate $link_y 0.2
square via1 $second_gate $link_y 0.1
square metal2 $second_gate $link_y 0.25
rect metal1 [expr {$second_gate - 0.15}] [expr {$b_bottom + 4.0}] [expr {$second_gate + 0.15}] $link_y

# second stage: source and tap on vref, which leaves on Metal2 to a Metal3
# pad above the vdd rail
set vref_x [expr {$second_x - 3.0}]
set vref_y [expr {$b_bottom + 3.5}]
rect metal2 [expr {$vref_x - 0.15}] [expr {$b_bottom + 1.30}] [expr {$second_x - 0.6}] [expr {$b_bottom + 1.60}]
rect metal2 [expr {$vref_x - 0.15}] [expr {$b_bottom + 1.30}] [expr {$vref_x + 0.15}] $vref_y
square via2 $vref_x $vref_y 0.1
square metal2 $vref_x $vref_y 0.25
square metal3 $vref_x $vref_y 0.5

# pre_gate: second output bar out to the right, then down on Metal4
set out_x [expr {$second_x + 3.4}]
set out_y [expr {$b_bottom + 2.6}]
rect metal2 [expr {$second_x + 1.8}] [expr {$n_top + 0.40}] [expr {$out_x + 0.25}] [expr {$n_top + 0.70}]
rect metal2 [expr {$out_x - 0.15}] [expr {$n_top + 0.40}] [expr {$out_x + 0.15}] $out_y
square metal2 $out_x $out_y 0.25
square via2 $out_x $out_y 0.15
square metal3 $out_x $out_y 0.25
square via3 $out_x $out_y 0.15
rect metal4 [expr {$out_x - 0.25}] $pre_rail_y [expr {$out_x + 0.25}] [expr {$out_y + 0.25}]
square via3 $out_x [expr {$pre_rail_y + 0.2}] 0.15

# dummy ring to the vss rail at both bottom corners
foreach x [list [expr {-$pitch}] [expr {$columns * $pitch}]] {
    set y [expr {$stack_y - 1.0}]
    rect metal5 [expr {$x - 1.0}] [expr {$y - 0.35}] [expr {$x + 1.0}] [expr {-$pitch - $plate}]
    square via4 $x $y 0.15
    square metal4 $x $y 0.25
    square via3 $x $y 0.15
    square metal3 $x $y 0.25
    square via2 $x $y 0.15
}

# Ports, labelled on metal of this cell
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
pin top metal6 [expr {($columns - 1) * $pitch / 2.0}] [expr {$top_y + 1.0}]
for {set k 1} {$k < 20} {incr k} {
    lassign $gate_label($k) x y
    pin sw$k metal1 $x $y
}
pin pre metal1 $first_gate [expr {$n_top + 0.22}]
pin vref metal3 $vref_x $vref_y
# the line on the precharge gates is named for probes, not a port
box values [expr {$left_edge + 1.0}]um [expr {$pre_rail_y + 0.2}]um [expr {$left_edge + 1.0}]um [expr {$pre_rail_y + 0.2}]um
label pre_gate c metal3
pin vdd metal3 [expr {$left_edge + 1.0}] [expr {$stack_y + 1.45}]
pin vss metal2 [expr {$left_edge + 1.0}] [expr {$stack_y - 1.0}]

# Write the cell, its generated subcells and the GDS
select top cell
writeall force
gds write cap_array.gds
quit -noprompt
