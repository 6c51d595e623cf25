# tx_arm layout

# Run from the project root by Magic with the kit's magicrc. Stale cells in
# build/layout are deleted first, because Magic reloads a cell that exists.
set out build/layout
file mkdir $out
foreach stale [glob -nocomplain $out/*.mag $out/*.gds $out/*.ext] {
    file delete $stale
}
cd $out
random seed 1
load tx_arm
snap internal

# round to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# stack metals over a rectangle, cuts inset by 0.1 um
proc stack {x1 y1 x2 y2 low high} {
    set metals {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts $level] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
            [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# place a kit device centred on x y
proc place {name device x y angle args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
    }
    set bbox [select bbox]
    set dx [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]
    set dy [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]
    if {$dx < 0} {move w [um [expr {-$dx}]]} elseif {$dx > 0} {move e [um $dx]}
    if {$dy < 0} {move s [um [expr {-$dy}]]} elseif {$dy > 0} {move n [um $dy]}
    select clear
}

proc name_net {name port layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# res_high_po pad centres sit 1 um beyond the ends of the body
proc pad_offset {length} {
    return [expr {$length / 2.0 + 1.0}]
}

proc resistor {name length x y angle} {
    place $name sky130_fd_pr__res_high_po_0p35 $x $y $angle l $length guard 0
}

# size the cap_mim_m3_1 plate as the generator draws it
proc plate_half_width {side} {
    return [expr {($side + 1.86) / 2.0}]
}
proc plate_half_height {side} {
    return [expr {($side + 0.4) / 2.0}]
}

# set the sizes
set fet_length 0.15
set finger_width 10
set gate_res 50.39
set body_res 50.39
set drain_res 19.56
set common_res 19.56
set well_res 101.76

set island_half_width 6.05
set series_pitch 17.5
set shunt_pitch 13.5
set series_x 0.0
set shunt_x [expr {$series_x + 2 * $series_pitch + 21.2}]

# set the bank rows shared by both stacks
set bank_top -32.4
set bank_bottom [expr {$bank_top - 2 * [pad_offset $gate_res]}]
set common_rail [expr {$bank_bottom - 1.8}]
set body_rail [expr {$bank_bottom - 3.2}]
set well_row_s [expr {$body_rail - 3.0}]
set supply_rail [expr {$well_row_s - 2.0}]
set well_row_h [expr {$well_row_s - 4.0}]

# connect a resistor pad to metal 2
proc pad_via {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
}

# tap a deep n-well ring out on metal 1 and down on metal 2
proc well_tie {ring_x line_x half_height row} {
    set low [expr {-$half_height - 0.4}]
    set high [expr {-$half_height + 0.4}]
    rect mcon [expr {$ring_x - 0.085}] $low [expr {$ring_x + 0.085}] $high
    rect m1 [expr {$ring_x - 0.115}] [expr {$low - 0.06}] [expr {$ring_x + 0.115}] [expr {$high + 0.06}]
    rect m1 [expr {min($ring_x, $line_x - 0.2)}] $low [expr {max($ring_x, $line_x + 0.2)}] [expr {$low + 0.4}]
    rect via1 [expr {$line_x - 0.13}] [expr {$low + 0.07}] [expr {$line_x + 0.13}] [expr {$low + 0.33}]
    rect m2 [expr {$line_x - 0.2}] [expr {$low + 0.4}] [expr {$line_x + 0.2}] $row
}

# draw one stack with its caps above and below and its bank under it
proc draw_stack {tag x0 pitch fingers body_cap cc1_side cc2_side nodes gate_pin body_pin} {
    global fet_length finger_width gate_res body_res drain_res common_res
    global island_half_width bank_top bank_bottom common_rail body_rail
    upvar #0 geometry_$tag geometry

    set half_height [expr {0.24 * $fingers + 0.835}]
    set strip_edge [expr {0.24 * $fingers}]
    set bar [expr {$strip_edge + 0.18}]
    set gate_span [expr {$strip_edge - 0.095}]
    set cap_w [plate_half_width $body_cap]
    set cap_h [plate_half_height $body_cap]
    set cap_bottom [expr {$half_height + 3.3}]
    set cap_top [expr {$cap_bottom + 2 * $cap_h}]
    set half_pitch [expr {$pitch / 2.0}]
    set join_low [expr {-($half_height + 0.95)}]
    set join_high [expr {-($half_height + 0.63)}]

    for {set i 1} {$i <= 3} {incr i} {
        set x [expr {$x0 + ($i - 1) * $pitch}]
        set left_gap [expr {$x - $half_pitch}]
        set right_gap [expr {$x + $half_pitch}]

        # place the device with its fingers across the row
        puts "tx_arm: placing M${i}_$tag"
        place M${i}_$tag sky130_fd_pr__nfet_01v8 $x 0 90 \
            w $finger_width l $fet_length nf $fingers viagl 100 viagr 100

        # join the gate contacts on both ends and take them down on metal 2
        foreach side {-1 1} {
            set inner [expr {$x + $side * 5.16}]
            set outer [expr {$x + $side * 5.48}]
            rect m1 $inner [expr {-$gate_span}] $outer $gate_span
            rect via1 [expr {$x + $side * 5.19}] [expr {-$gate_span + 0.045}] \
                [expr {$x + $side * 5.45}] [expr {$gate_span - 0.045}]
            rect m2 $inner $join_low $outer $gate_span
        }
        rect m2 [expr {$x - 5.48}] $join_low [expr {$x + 5.48}] $join_high

        # strap drains (odd strips) on the left half and sources on the right
        for {set k 0} {$k <= $fingers} {incr k} {
            set v [expr {-$strip_edge + 0.48 * $k}]
            if {$k % 2} {
                rect m1 [expr {$x - 4.78}] [expr {$v - 0.13}] [expr {$x - 0.17}] [expr {$v + 0.13}]
                rect via1 [expr {$x - 4.75}] [expr {$v - 0.13}] [expr {$x - 0.2}] [expr {$v + 0.13}]
            } else {
                rect m1 [expr {$x + 0.17}] [expr {$v - 0.13}] [expr {$x + 4.78}] [expr {$v + 0.13}]
                rect via1 [expr {$x + 0.2}] [expr {$v - 0.13}] [expr {$x + 4.75}] [expr {$v + 0.13}]
            }
        }
        foreach side {-1 1} {
            set near [expr {$x + $side * 0.14}]
            set far [expr {$x + $side * 4.85}]
            rect m2 $near [expr {-$bar}] $far $bar
            set near [expr {$x + $side * 0.2}]
            rect m3 $near [expr {-$bar}] $far $bar
            rect m4 $near [expr {-$bar}] $far $bar
            set near [expr {$x + $side * 0.35}]
            set far [expr {$x + $side * 4.7}]
            rect via2 $near [expr {-$strip_edge - 0.03}] $far [expr {$strip_edge + 0.03}]
            rect via3 $near [expr {-$strip_edge - 0.03}] $far [expr {$strip_edge + 0.03}]
        }

        # bring the body up to metal 4 above and below the island
        rect m1 [expr {$x + 1.2}] [expr {$half_height - 0.38}] [expr {$x + 3.8}] [expr {$half_height + 2.1}]
        stack [expr {$x + 1.2}] [expr {$half_height + 1.5}] [expr {$x + 3.8}] [expr {$half_height + 2.1}] 1 4
        rect m4 [expr {$x + 1.2}] [expr {$half_height + 1.5}] [expr {$x + 3.8}] [expr {$cap_bottom + 0.6}]
        rect m1 [expr {$x - 3.8}] [expr {-$half_height + 0.38}] [expr {$x - 1.2}] [expr {-$half_height - 2.1}]
        stack [expr {$x - 3.8}] [expr {-$half_height - 2.1}] [expr {$x - 1.2}] [expr {-$half_height - 1.5}] 1 4
        rect m4 [expr {$x - 3.8}] [expr {-$half_height - 1.5}] [expr {$x - 1.2}] [expr {-$cap_bottom - 0.6}]

        # place the bootstrap caps, drain side above, source side below
        place CBD${i}_$tag sky130_fd_pr__cap_mim_m3_1 $x [expr {$cap_bottom + $cap_h}] 0 \
            w $body_cap l $body_cap
        place CBS${i}_$tag sky130_fd_pr__cap_mim_m3_1 $x [expr {-$cap_bottom - $cap_h}] 0 \
            w $body_cap l $body_cap
        rect m3 [expr {$x - 4.85}] [expr {$bar - 0.1}] [expr {$x - 0.2}] [expr {$cap_bottom + 0.1}]
        rect m3 [expr {$x + 0.2}] [expr {-$bar + 0.1}] [expr {$x + 4.85}] [expr {-$cap_bottom - 0.1}]

        # run the gate to the left gap and the body to the right gap
        rect m2 [expr {$left_gap + 0.25}] $join_low [expr {$x - 5.16}] $join_high
        rect m2 [expr {$left_gap + 0.25}] [expr {$bank_top - 0.2}] [expr {$left_gap + 0.65}] $join_high
        set body_low [expr {-$half_height - 2.1}]
        set body_high [expr {-$half_height - 1.5}]
        rect m2 [expr {$x - 3.8}] $body_low [expr {$right_gap - 0.25}] $body_high
        rect m2 [expr {$right_gap - 0.65}] [expr {$bank_top - 0.2}] [expr {$right_gap - 0.25}] $body_high

        # place the gate and body resistors beside the gaps
        set gate_x [expr {$left_gap + 1.0}]
        set body_x [expr {$right_gap - 1.0}]
        set centre [expr {$bank_top - [pad_offset $gate_res]}]
        resistor RG${i}_$tag $gate_res $gate_x $centre 0
        resistor RB${i}_$tag $body_res $body_x $centre 0
        rect m2 [expr {$left_gap + 0.25}] [expr {$bank_top - 0.2}] $gate_x [expr {$bank_top + 0.2}]
        rect m2 $body_x [expr {$bank_top - 0.2}] [expr {$right_gap - 0.25}] [expr {$bank_top + 0.2}]
        pad_via $gate_x $bank_top
        pad_via $body_x $bank_top
        rect m1 [expr {$gate_x - 0.2}] [expr {$common_rail - 0.2}] [expr {$gate_x + 0.2}] $bank_bottom
        pad_via $body_x $bank_bottom
        rect m2 [expr {$body_x - 0.2}] [expr {$body_rail - 0.2}] [expr {$body_x + 0.2}] $bank_bottom

        # name the probed nodes
        name_net g${i}_$tag 0 m2 [expr {$x - 5.48}] 0 [expr {$x - 5.16}] 1
        name_net b${i}_$tag 0 m1 [expr {$x + 1.2}] [expr {$half_height + 0.2}] [expr {$x + 3.8}] [expr {$half_height + 1.0}]
    }

    set x1 $x0
    set x3 [expr {$x0 + 2 * $pitch}]
    set first_gap [expr {$x1 - $half_pitch}]

    # draw the deep n-well, its ring and the n-well between islands
    puts "tx_arm: deep n-well of stack $tag"
    set ring [expr {$island_half_width + 1.03}]
    box values [um [expr {$x1 - $ring}]] [um [expr {-$half_height - 1.03}]] \
        [um [expr {$x3 + $ring}]] [um [expr {$half_height + 1.03}]]
    sky130::deep_nwell_draw
    for {set i 1} {$i < 3} {incr i} {
        set x [expr {$x0 + ($i - 1) * $pitch}]
        rect nwell [expr {$x + $island_half_width}] [expr {-$half_height - 1.03}] \
            [expr {$x + $pitch - $island_half_width}] [expr {$half_height + 1.03}]
    }

    # join source i to drain i+1 on metals 3 and 4
    for {set i 1} {$i < 3} {incr i} {
        set x [expr {$x0 + ($i - 1) * $pitch}]
        rect m3 [expr {$x + 0.2}] [expr {-$bar}] [expr {$x + $pitch - 0.2}] $bar
        rect m4 [expr {$x + 0.2}] [expr {-$bar}] [expr {$x + $pitch - 0.2}] $bar
        name_net [lindex $nodes $i] 0 m4 [expr {$x + 6.0}] -1 [expr {$x + $pitch - 6.0}] 1
    }

    # place RDS across each device, the middle one a row higher
    set row_a [expr {$cap_top + 2.0}]
    set row_b [expr {$cap_top + 4.0}]
    set offset [pad_offset $drain_res]
    for {set i 1} {$i <= 3} {incr i} {
        set x [expr {$x0 + ($i - 1) * $pitch + $half_pitch}]
        set row [expr {$i == 2 ? $row_b : $row_a}]
        resistor RDS${i}_$tag $drain_res $x $row 90
        foreach pad [list [expr {$x - $offset}] [expr {$x + $offset}]] {
            stack [expr {$pad - 1.0}] [expr {$row - 0.25}] [expr {$pad + 1.0}] [expr {$row + 0.25}] 1 3
        }
        lappend geometry(pads) [expr {$x - $offset}] [expr {$x + $offset}]
    }

    # drop the RDS pads onto the drain plates of the caps below; the pads
    # that start RDS 2 and RDS 3 also carry the plates of CC 1 and CC 2
    set pads $geometry(pads)
    set drop_top [expr {$cap_top + 5.6}]
    foreach index {0 1 2 3 4} top [list $row_a $row_a $drop_top $row_b $drop_top] {
        set pad [lindex $pads $index]
        rect m3 [expr {$pad - 1.05}] [expr {$cap_top - 0.3}] [expr {$pad + 1.05}] [expr {$top + 0.25}]
    }

    # place the compensation caps across the first two devices
    set cc_bottom [expr {$cap_top + 5.0}]
    foreach k {1 2} side [list $cc1_side $cc2_side] {
        set w [plate_half_width $side]
        set h [plate_half_height $side]
        set plate_right [expr {[lindex $pads [expr {2 * $k}]] + 1.55}]
        set cx [expr {$plate_right - $w}]
        set cy [expr {$cc_bottom + $h}]
        place CC${k}_$tag sky130_fd_pr__cap_mim_m3_1 $cx $cy 0 w $side l $side

        # take the top plate down to the plate contact of CBD k
        set strip [expr {$x0 + ($k - 1) * $pitch + $cap_w - 0.5}]
        set top_left [expr {$cx - $w + 0.4}]
        set top_low [expr {$cy - $h + 0.4}]
        rect m4 $strip [expr {$cap_top - 0.6}] [expr {$strip + 0.48}] [expr {$top_low + 0.6}]
        rect m4 [expr {min($strip, $top_left)}] $top_low [expr {max($strip + 0.48, $top_left + 0.3)}] [expr {$top_low + 0.6}]
    }

    # place the common gate resistor and the gate and body rails
    set common_x [expr {$first_gap - 1.5}]
    resistor RGCM_$tag $common_res $common_x [expr {$bank_bottom + [pad_offset $common_res]}] 0
    set common_top [expr {$bank_bottom + 2 * [pad_offset $common_res]}]
    rect m1 [expr {$common_x - 0.2}] [expr {$common_rail - 0.2}] [expr {$common_x + 0.2}] $bank_bottom
    rect m1 [expr {$common_x - 0.2}] [expr {$common_rail - 0.2}] [expr {$x3 - $half_pitch + 1.2}] [expr {$common_rail + 0.2}]
    rect m2 [expr {$x1 + $half_pitch - 1.2}] [expr {$body_rail - 0.2}] [expr {$x3 + $half_pitch - 0.8}] [expr {$body_rail + 0.2}]
    rect m1 [expr {$common_x - 0.2}] [expr {$common_top - 0.5}] [expr {$common_x + 0.2}] [expr {$common_top + 0.5}]
    name_net gn_$tag 0 m1 [expr {$first_gap + 2.0}] [expr {$common_rail - 0.2}] [expr {$first_gap + 3.0}] [expr {$common_rail + 0.2}]
    name_net {*}$gate_pin m1 [expr {$common_x - 0.2}] [expr {$common_top - 0.5}] \
        [expr {$common_x + 0.2}] [expr {$common_top + 0.5}]
    name_net {*}$body_pin m2 [expr {$x1 + $half_pitch}] [expr {$body_rail - 0.2}] \
        [expr {$x1 + $half_pitch + 1.0}] [expr {$body_rail + 0.2}]

    set geometry(half_height) $half_height
    set geometry(bar) $bar
    set geometry(cap_top) $cap_top
    set geometry(row_a) $row_a
}

# draw the series stack, ANT to TX
draw_stack s $series_x $series_pitch 48 13.86 10.39 5.37 {ANT n1_s n2_s TX} {GS 3} {BS 4}

# draw the shunt stack, TX to VSS
draw_stack h $shunt_x $shunt_pitch 24 9.80 8.50 3.79 {TX n1_h n2_h VSS} {GH 5} {BH 6}

set series_x3 [expr {$series_x + 2 * $series_pitch}]
set shunt_x3 [expr {$shunt_x + 2 * $shunt_pitch}]
set series_bar $geometry_s(bar)
set shunt_bar $geometry_h(bar)

# run ANT to the left edge on metals 3 and 4
puts "tx_arm: RF ports"
set left_edge [expr {$series_x - $series_pitch / 2.0 - 6.0}]
rect m3 $left_edge [expr {-$series_bar}] [expr {$series_x - 0.2}] $series_bar
rect m4 $left_edge [expr {-$series_bar}] [expr {$series_x - 0.2}] $series_bar
name_net ANT 1 m4 $left_edge -1 [expr {$left_edge + 2.0}] 1

# join the stacks at TX, wide and short
foreach layer {m3 m4} {
    rect $layer [expr {$series_x3 + 0.2}] [expr {-$series_bar}] [expr {$series_x3 + $series_pitch / 2.0 + 2.0}] $series_bar
    rect $layer [expr {$series_x3 + 0.2}] [expr {-$shunt_bar}] [expr {$shunt_x - 0.2}] $shunt_bar
}
name_net TX 2 m4 [expr {$series_x3 + 7.0}] -1 [expr {$series_x3 + 9.0}] 1

# drop the last series RDS onto the first shunt drain plate
set tx_pads [list [lindex $geometry_s(pads) 5] [lindex $geometry_h(pads) 0]]
rect m3 [expr {min([lindex $tx_pads 0], [lindex $tx_pads 1]) - 1.05}] [expr {$geometry_h(cap_top) - 0.3}] \
    [expr {max([lindex $tx_pads 0], [lindex $tx_pads 1]) + 1.05}] [expr {$geometry_s(row_a) + 0.25}]

# run VSS past the last shunt device over the substrate tap
set vss_pad [lindex $geometry_h(pads) 5]
set right_plate [expr {$vss_pad + 1.3}]
foreach layer {m3 m4} {
    rect $layer [expr {$shunt_x3 + 0.2}] [expr {-$shunt_bar}] $right_plate $shunt_bar
}
rect m3 [expr {$vss_pad - 1.05}] 0 [expr {$vss_pad + 1.05}] [expr {$geometry_h(row_a) + 0.25}]
box values [um [expr {$shunt_x3 + 10.0}]] [um -0.4] [um [expr {$shunt_x3 + 16.0}]] [um 0.4]
sky130::subconn_draw
stack [expr {$shunt_x3 + 10.0}] -0.4 [expr {$shunt_x3 + 16.0}] 0.4 0 4
name_net VSS 8 m4 [expr {$right_plate - 2.0}] -1 $right_plate 1

# tie each deep n-well ring to its RDNW; the ring's tap runs 30 nm outside
# the deep n-well edge
puts "tx_arm: deep n-well ties"
set ring_offset [expr {$island_half_width + 1.06}]
set line_s [expr {$series_x - $series_pitch / 2.0 - 4.2}]
set line_h [expr {$shunt_x3 + 20.5}]
well_tie [expr {$series_x - $ring_offset}] $line_s $geometry_s(half_height) $well_row_s
well_tie [expr {$shunt_x3 + $ring_offset}] $line_h $geometry_h(half_height) $well_row_h
name_net dnw_s 0 m2 [expr {$line_s - 0.2}] -20 [expr {$line_s + 0.2}] -19
name_net dnw_h 0 m2 [expr {$line_h - 0.2}] -20 [expr {$line_h + 0.2}] -19

# place RDNW of each stack along the bottom, VDD between them
set offset [pad_offset $well_res]
resistor RDNW_s $well_res [expr {$line_s + $offset}] $well_row_s 90
resistor RDNW_h $well_res [expr {$line_h - $offset}] $well_row_h 90
set vdd_s [expr {$line_s + 2 * $offset}]
set vdd_h [expr {$line_h - 2 * $offset}]
foreach {x y} [list $line_s $well_row_s $vdd_s $well_row_s $line_h $well_row_h $vdd_h $well_row_h] {
    stack [expr {$x - 1.0}] [expr {$y - 0.25}] [expr {$x + 1.0}] [expr {$y + 0.25}] 1 2
}
rect m2 [expr {$vdd_h - 0.5}] [expr {$supply_rail - 0.2}] [expr {$vdd_s + 0.5}] [expr {$supply_rail + 0.2}]
rect m2 [expr {$vdd_s - 0.2}] [expr {$supply_rail - 0.2}] [expr {$vdd_s + 0.2}] $well_row_s
rect m2 [expr {$vdd_h - 0.2}] $well_row_h [expr {$vdd_h + 0.2}] [expr {$supply_rail + 0.2}]
name_net VDD 7 m2 [expr {$vdd_h + 2.0}] [expr {$supply_rail - 0.2}] [expr {$vdd_h + 3.0}] [expr {$supply_rail + 0.2}]

# write the layout and report Magic's DRC count
puts "tx_arm: writing [pwd]/tx_arm.mag and tx_arm.gds"
catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write tx_arm.gds
set bbox [select bbox]
box values [lindex $bbox 0]i [lindex $bbox 1]i [lindex $bbox 2]i [lindex $bbox 3]i
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "tx_arm: DRC $why ([llength $boxes]) [lmap b [lrange $boxes 0 3] {lmap v $b {expr {$v / 200.0}}}]"
    incr errors [llength $boxes]
}
puts "tx_arm: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um, $errors Magic DRC errors"
quit -noprompt
