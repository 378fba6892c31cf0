# ota_quarter, drawn from the kit's device generators by `make layout`

set here [file dirname [file normalize [info script]]]
set build [file normalize $here/../build/ota]
# start from an empty folder, or load below would pick up the last drawing
file delete -force $build
file mkdir $build
cd $build

drc off
snap internal

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# via stacks from Metal1 up to the layer named
proc via12 {x y} {
    square metal1 $x $y 0.2
    square via1 $x $y 0.1
    square metal2 $x $y 0.25
}
proc via23 {x y} {
    square metal2 $x $y 0.25
    square via2 $x $y 0.15
    square metal3 $x $y 0.25
}
proc via34 {x y} {
    square metal3 $x $y 0.25
    square via3 $x $y 0.15
    square metal4 $x $y 0.25
}
proc via45 {x y} {
    square metal4 $x $y 0.25
    square via4 $x $y 0.15
    square metal5 $x $y 0.35
}

# Rows, bottom to top: type, w per finger, l, and each finger as its left
# and right diffusion and its gate. A finger whose nets are all the rail is
# a dummy: its gate goes to the guard ring and its diffusions to the rail.
set rows {
    tail   n 1.0   2.0 {
        {vss vss vss} {vss src1n vbn} {src2n vss vbn} {vss src2n vbn} {src1n vss vbn} {vss vss vss}
    }
    input  n 0.95  1.5 {
        {vss vss vss} {src1n mid1 inp} {src2n mid2 inn} {mid2 src2n inn} {mid1 src1n inp} {vss vss vss}
    }
    stack  n 11.0  1.3 {
        {vss vss vss} {mid1 d1 inp} {mid2 out inn} {out mid2 inn} {d1 mid1 inp} {vss vss vss}
    }
    cascode p 3.63  0.5 {
        {vdd vdd vdd} {mid3 d1 d1} {mid4 out d1} {mid4 out d1} {mid3 d1 d1}
        {d1 mid3 d1} {out mid4 d1} {out mid4 d1} {d1 mid3 d1} {vdd vdd vdd}
    }
    mirror p 1.43  1.0 {
        {vdd vdd vdd} {src1 mid3 d1} {src2 mid4 d1} {mid4 src2 d1} {mid3 src1 d1} {vdd vdd vdd}
    }
}

# vss runs between inn and out to shield the input from the output
set trunk_nets {vdd vbn inp inn vss out d1 src1n src2n mid1 mid2 mid3 mid4 src1 src2}
set bus_pitch 1.0
set trunk_pitch 1.2
set ring 0.6

# Devices
foreach {name type w l fingers} $rows {
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set device($name) [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 viagate 0 botc 0 conn_gates 1]
}
set rp_bar [magic::gencell_makecell sg13g2::rppd w 1 l 33.2 bar 0]
set rd_bar [magic::gencell_makecell sg13g2::rppd w 1 l 39.6 bar 0]
set diode [magic::gencell_makecell sg13g2::dpantenna w 0.78 l 0.78]
set cap [magic::gencell_makecell sg13g2::cap_cmim w 16.12 l 16.12]

load ota_quarter
box values 0 0 0 0

# Every bus and line is a Metal3 run that ends on its net's Metal4 trunk, so
# each is recorded here and drawn once the trunks are placed
set runs {}
proc run {net y x_left} {
    global runs
    lappend runs [list $net $y $x_left]
}

# Device rows
set top_y 0.0
set widest 0.0
foreach {name type w l fingers} $rows {
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set pitch [expr {$l + 1.28}]
    set count [llength $fingers]
    set half_cell [expr {$l / 2.0 + 0.34}]
    set strip [expr {$l / 2.0 + 0.19}]

    # buses below (rail first) and above (gates), in order of first use
    set lower [list $rail]
    set upper {}
    foreach finger $fingers {
        lassign $finger left right gate
        foreach net [list $left $right] {
            if {[lsearch $lower $net] < 0} { lappend lower $net }
        }
        if {$gate ne $rail && [lsearch $upper $gate] < 0} { lappend upper $gate }
    }

    # row position: its lowest bus a well's clearance above the last row
    set clearance [expr {$type eq "p" || $name eq "stack" ? 3.0 : 1.5}]
    set diff_bot_rel [expr {-0.095 - $w / 2.0}]
    set low_bus_rel [expr {$diff_bot_rel - 1.0 - $ring - 0.8 - ([llength $lower] - 1) * $bus_pitch}]
    set y [expr {$top_y + $clearance - $low_bus_rel}]
    set diff_bot [expr {$y + $diff_bot_rel}]
    set diff_top [expr {$diff_bot + $w}]
    if {$name eq "tail"} { set tail_low_bus [expr {$y + $low_bus_rel}] }

    set x_first [expr {-($count - 1) * $pitch / 2.0}]
    set x_last [expr {-$x_first}]
    set in_left [expr {$x_first - $half_cell - 0.6}]
    set in_right [expr {$x_last + $half_cell + 0.6}]
    set in_bottom [expr {$diff_bot - 1.0}]
    set in_top [expr {$diff_top + 1.6}]
    set widest [expr {max($widest, $in_right + $ring)}]

    # guard ring: substrate taps on vss round NMOS, well taps on vdd round PMOS
    set diffusion [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$type eq "n" ? "psc" : "nsc"}]
    foreach {x1 y1 x2 y2} [list \
            [expr {$in_left - $ring}] [expr {$in_bottom - $ring}] [expr {$in_right + $ring}] $in_bottom \
            [expr {$in_left - $ring}] $in_top [expr {$in_right + $ring}] [expr {$in_top + $ring}] \
            [expr {$in_left - $ring}] $in_bottom $in_left $in_top \
            $in_right $in_bottom [expr {$in_right + $ring}] $in_top] {
        rect $diffusion $x1 $y1 $x2 $y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$x2 - $x1 > $y2 - $y1} {
            rect $contact [expr {$x1 + 0.22}] [expr {$yc - 0.08}] [expr {$x2 - 0.22}] [expr {$yc + 0.08}]
            rect metal1 [expr {$x1 + 0.05}] [expr {$yc - 0.25}] [expr {$x2 - 0.05}] [expr {$yc + 0.25}]
        } else {
            rect $contact [expr {$xc - 0.08}] [expr {$y1 + 0.22}] [expr {$xc + 0.08}] [expr {$y2 - 0.22}]
            rect metal1 [expr {$xc - 0.25}] [expr {$y1 - $ring + 0.05}] [expr {$xc + 0.25}] [expr {$y2 + $ring - 0.05}]
        }
    }
    if {$type eq "p"} {
        rect nwell [expr {$in_left - $ring - 0.5}] [expr {$in_bottom - $ring - 0.5}] \
            [expr {$in_right + $ring + 0.5}] [expr {$in_top + $ring + 0.5}]
    }

    set bus_left [expr {$in_left - $ring}]
    set lower_y [expr {$in_bottom - $ring - 0.8}]
    set upper_y [expr {$in_top + $ring + 0.8}]
    foreach net $lower {
        set bus_y($net) $lower_y
        run $net $lower_y $bus_left
        set lower_y [expr {$lower_y - $bus_pitch}]
    }
    set rail_y($name) $bus_y($rail)
    foreach net $upper {
        set bus_y($net,up) $upper_y
        set bus_y($name,$net,up) $upper_y
        run $net $upper_y $bus_left
        set upper_y [expr {$upper_y + $bus_pitch}]
    }
    set row_upper($name) $upper_y

    # ring to its rail, at the bottom left corner
    set tie_x [expr {$in_left - $ring / 2.0}]
    set tie_y [expr {$in_bottom - $ring / 2.0}]
    via12 $tie_x $tie_y
    rect metal2 [expr {$tie_x - 0.1}] $bus_y($rail) [expr {$tie_x + 0.1}] $tie_y
    via23 $tie_x $bus_y($rail)

    # fingers
    set x $x_first
    foreach finger $fingers {
        lassign $finger left right gate
        place $device($name) $x $y
        foreach net [list $left $right] side {-1 1} {
            set sx [expr {$x + $side * $strip}]
            rect metal2 [expr {$sx - 0.1}] $bus_y($net) [expr {$sx + 0.1}] [expr {$diff_bot + 0.1}]
            via23 $sx $bus_y($net)
        }
        set gate_pad [expr {$diff_top + 0.14}]
        if {$gate eq $rail} {
            rect metal1 [expr {$x - 0.15}] $gate_pad [expr {$x + 0.15}] [expr {$in_top + 0.1}]
        } else {
            set via_y [expr {$diff_top + 1.0}]
            rect metal1 [expr {$x - 0.15}] $gate_pad [expr {$x + 0.15}] $via_y
            via12 $x $via_y
            rect metal2 [expr {$x - 0.1}] $via_y [expr {$x + 0.1}] $bus_y($gate,up)
            via23 $x $bus_y($gate,up)
        }
        set x [expr {$x + $pitch}]
    }
    set row_left($name) $bus_left
    set top_y [expr {$upper_y - $bus_pitch}]
    if {[llength $upper] == 0} { set top_y [expr {$in_top + $ring}] }
}

# Resistor bars, each in its own guard ring, at a pitch that lays the rings
# of neighbours of one length on top of each other. Rings of the two lengths
# are kept apart, because their contact rows do not line up. RP1 and RP2 take
# two bars each side of RD, so all three share the centre.
set bar_pitch 2.12
set group_gap 0.9
set bars {RP1 RP1 RP2 RP2 RD RD RD RD RP2 RP2 RP1 RP1}
set line_nets {vss vdd src1 src2 src1n src2n rp1_link rp2_link}
set line_top [expr {$tail_low_bus - 1.5}]
set line_y_of {}
set k 0
foreach net $line_nets {
    dict set line_y_of $net [expr {$line_top - $k * $bus_pitch}]
    incr k
}
set bar_y [expr {$line_top - ([llength $line_nets] - 1) * $bus_pitch - 1.0 - 20.94}]
set bar_x0 [expr {-(([llength $bars] - 1) * $bar_pitch + 2 * $group_gap) / 2.0}]
proc bar_x {j} {
    global bar_x0 bar_pitch group_gap
    return [expr {$bar_x0 + $j * $bar_pitch + ($j >= 4) * $group_gap + ($j >= 8) * $group_gap}]
}

# top ends: the net each bar's top pad goes to, or a join to its neighbour
set top_nets {vdd rp1_link vdd rp2_link src1n join join src2n rp2_link src2 rp1_link src1}
for {set j 0} {$j < [llength $bars]} {incr j} {
    set x [bar_x $j]
    set length [expr {[lindex $bars $j] eq "RD" ? 39.6 : 33.2}]
    place [expr {[lindex $bars $j] eq "RD" ? $rd_bar : $rp_bar}] $x $bar_y
    set pad_top [expr {$bar_y + $length / 2.0 + 0.24}]
    set pad_bottom [expr {$bar_y - $length / 2.0 - 0.24}]
    set bar_top($j) $pad_top
    set bar_bottom($j) $pad_bottom
    set net [lindex $top_nets $j]
    if {$net ne "join"} {
        set line_y [dict get $line_y_of $net]
        rect metal2 [expr {$x - 0.15}] $pad_top [expr {$x + 0.15}] $line_y
        via23 $x $line_y
        lappend line_x($net) $x
    }
}

# bottom joins of each pair, and RD's top join in the middle
for {set j 0} {$j < [llength $bars]} {incr j 2} {
    set x1 [expr {[bar_x $j] - 0.43}]
    set x2 [expr {[bar_x [expr {$j + 1}]] + 0.43}]
    rect metal2 $x1 [expr {$bar_bottom($j) - 0.185}] $x2 [expr {$bar_bottom($j) + 0.185}]
}
rect metal2 [expr {[bar_x 5] - 0.43}] [expr {$bar_top(5) - 0.185}] \
    [expr {[bar_x 6] + 0.43}] [expr {$bar_top(5) + 0.185}]

# rings to vss, up the left side of the first bar
set tie_x [expr {$bar_x0 - 1.06}]
via12 $tie_x $bar_y
rect metal2 [expr {$tie_x - 0.1}] $bar_y [expr {$tie_x + 0.1}] [dict get $line_y_of vss]
via23 $tie_x [dict get $line_y_of vss]
lappend line_x(vss) $tie_x

# links between the two halves of RP1 and RP2, local to the block
foreach net {rp1_link rp2_link} {
    set xs [lsort -real $line_x($net)]
    set line_y [dict get $line_y_of $net]
    rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$line_y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$line_y + 0.25}]
}
foreach net {vss vdd src1 src2 src1n src2n} {
    set xs [lsort -real $line_x($net)]
    run $net [dict get $line_y_of $net] [expr {[lindex $xs 0] - 0.25}]
}

# Trunks on Metal4, right of the rows
set trunk_x0 [expr {$widest + 1.5}]
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_x0 + $k * $trunk_pitch}]
    incr k
}
foreach entry $runs {
    lassign $entry net y x_left
    set x $trunk_x($net)
    rect metal3 $x_left [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via34 $x $y
    lappend trunk_ys($net) $y
}
foreach net $trunk_nets {
    set ys [lsort -real $trunk_ys($net)]
    rect metal4 [expr {$trunk_x($net) - 0.25}] [expr {[lindex $ys 0] - 0.25}] \
        [expr {$trunk_x($net) + 0.25}] [expr {[lindex $ys end] + 0.25}]
}

# CL below the lines, right of the resistor bars. Metal2 drops from the two
# lines reach src2n on its Metal5 plate and src1n on its top plate, through
# TopVia1 and a TopMetal1 strap.
set src1n_y [dict get $line_y_of src1n]
set src2n_y [dict get $line_y_of src2n]
set cap_left [expr {[bar_x [expr {[llength $bars] - 1}]] + 1.21 + 2.0}]
set cap_x [expr {$cap_left + 8.66}]
set cap_top [expr {$line_top - ([llength $line_nets] - 1) * $bus_pitch - 3.5}]
set cap_y [expr {$cap_top - 8.66}]
place $cap $cap_x $cap_y

set drop_x [expr {$cap_x - 4.0}]
set drop_y [expr {$cap_top - 1.0}]
rect metal3 $drop_x [expr {$src2n_y - 0.25}] $trunk_x(src2n) [expr {$src2n_y + 0.25}]
via23 $drop_x $src2n_y
rect metal2 [expr {$drop_x - 0.15}] $drop_y [expr {$drop_x + 0.15}] $src2n_y
via23 $drop_x $drop_y
via34 $drop_x $drop_y
via45 $drop_x $drop_y

set drop_x [expr {$cap_x + 4.0}]
set drop_y [expr {$cap_top + 2.0}]
rect metal3 $trunk_x(src1n) [expr {$src1n_y - 0.25}] [expr {$drop_x + 0.25}] [expr {$src1n_y + 0.25}]
via23 $drop_x $src1n_y
rect metal2 [expr {$drop_x - 0.15}] $drop_y [expr {$drop_x + 0.15}] $src1n_y
via23 $drop_x $drop_y
via34 $drop_x $drop_y
via45 $drop_x $drop_y
square via5 $drop_x $drop_y 0.31
rect metal6 [expr {$drop_x - 1.0}] $cap_y [expr {$drop_x + 1.0}] [expr {$drop_y + 1.0}]

# Antenna diodes left of the input row, on the ends of its gate buses. They
# are p+ diodes in one nwell on vdd, because ngspice stops in the n+ diode's
# model once a filter node comes within about 0.08 V of vss.
set diode_x [expr {$row_left(input) - 2.5}]
set tie_y [expr {$bus_y(input,inp,up) - 1.2}]
foreach net {inp inn} {
    set y $bus_y(input,$net,up)
    place $diode $diode_x $y
    square metal1 $diode_x $y 0.42
    square via1 $diode_x $y 0.1
    via23 $diode_x $y
    rect metal3 [expr {$diode_x - 0.25}] [expr {$y - 0.25}] $row_left(input) [expr {$y + 0.25}]

    # well ring down to the vdd tie line
    rect metal1 [expr {$diode_x - 0.2}] [expr {$y - 1.0}] [expr {$diode_x + 0.2}] [expr {$y - 0.7}]
    via12 $diode_x [expr {$y - 1.2}]
    rect metal2 [expr {$diode_x - 0.1}] $tie_y [expr {$diode_x + 0.1}] [expr {$y - 1.2}]
    lappend diode_xs $diode_x
    set diode_x [expr {$diode_x - 3.0}]
}
rect nwell [expr {[lindex $diode_xs end] - 1.21}] [expr {$bus_y(input,inp,up) - 1.21}] \
    [expr {[lindex $diode_xs 0] + 1.21}] [expr {$bus_y(input,inn,up) + 1.21}]

# tie line up the left side to the cascode row's vdd bus
set tie_x [expr {[lindex $diode_xs end] - 1.5}]
rect metal2 [expr {$tie_x - 0.1}] [expr {$tie_y - 0.1}] [expr {[lindex $diode_xs 0] + 0.1}] [expr {$tie_y + 0.1}]
rect metal2 [expr {$tie_x - 0.1}] $tie_y [expr {$tie_x + 0.1}] $rail_y(cascode)
via23 $tie_x $rail_y(cascode)
rect metal3 [expr {$tie_x - 0.25}] [expr {$rail_y(cascode) - 0.25}] $row_left(cascode) [expr {$rail_y(cascode) + 0.25}]

# Ports, labelled on the trunks of this cell
proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}
foreach net {inp inn out vbn vdd vss} {
    set ys [lsort -real $trunk_ys($net)]
    pin $net metal4 $trunk_x($net) [lindex $ys 0]
}

# Write the cell, its generated subcells and the GDS
select top cell
puts "ota_quarter: [box values]"
writeall force
gds write ota_quarter.gds
quit -noprompt
