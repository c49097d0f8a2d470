# VGA core layout from the kit's device generators, run by make layout in build/layout

source [file join [file dirname [info script]] draw.tcl]

# worst DC currents, mA
# Operating points of the channel at the five corners give 1.139 mA a tail, 0.569 mA a pair
# device and 0.569 mA a quad device (ff_hot, tail D and the dump device of the hard-off quad).
# We add 10% for the reference tolerance, because every current follows iref.
set reference_tolerance 1.1
set tail_current [expr {1.139 * $reference_tolerance}]
set pair_current [expr {0.569 * $reference_tolerance}]
set quad_current [expr {0.569 * $reference_tolerance}]
set core_current [expr {3 * $tail_current}]

# device sizes
set pair_finger_w 4
set pair_l 0.15
set pair_units 2
set quad_finger_w 4
set quad_l 0.15
set quad_units 4
set tail_finger_w 4
set tail_l 0.25
set tail_units 12
set input_cap_w 20
set input_cap_l 20
set gate_res_w 0.35
set gate_res_l 19
set tank_cap_w 2.0
set tank_cap_l 2.0
set deq_res_w 1.41
set deq_res_l 4.5

# floorplan
# The slices are stacked on the axis x = 0 and every row is symmetric about it, so outp and outn,
# the pair halves and the quad halves are mirror images.
set slice_pitch 24.4
set tail_y 4.1
set pair_y 11.6
set quad_y 20.0
set tap_y 0.3
set dummy_space 0.3
set gap_x 7.0
set vcm_x 6.0
set gbp_x 5.0
set input_cap_edge 8.0
set tank_res_x 1.5
set tank_y 74.0

# neutraliser, one comb each side of the axis in the gap between the quad halves
# Fingers of m1 and m2, stacked, alternate between node X and the far output. The finger
# overlap sets the capacitance.
set neutraliser_overlap 1.95
set neutraliser_fingers 14
set finger_w 0.16
set finger_pitch 0.32
set spine_w 0.4
set finger_end 0.16
set comb_inner 0.5
set comb_clearance 0.3

load core
snap internal

generate pair sky130_fd_pr__nfet_01v8 w $pair_finger_w l $pair_l nf 2 guard 0
generate quad sky130_fd_pr__nfet_01v8 w $quad_finger_w l $quad_l nf 2 guard 0
generate tail sky130_fd_pr__nfet_01v8 w $tail_finger_w l $tail_l nf 2 guard 0
generate input_cap sky130_fd_pr__cap_mim_m3_1 w $input_cap_w l $input_cap_l
generate tank_cap sky130_fd_pr__cap_mim_m3_1 w $tank_cap_w l $tank_cap_l
generate gate_res sky130_fd_pr__res_high_po_0p35 w $gate_res_w l $gate_res_l guard 0
generate deq_res sky130_fd_pr__res_high_po_1p41 w $deq_res_w l $deq_res_l guard 0

# unit geometry
# A unit is two fingers, source, drain, source. Contacts sit 0.145 um inside the diffusion's
# outer edge, so the strip pitch follows from the cell width. The generator contacts the left
# gate at the bottom and the right gate at the top, because at these lengths a poly contact on
# every finger at one end would break the poly spacing.
proc unit_geometry {key} {
    global cell_w cell_h strip_pitch unit_pitch pad_y
    set strip_pitch($key) [expr {$cell_w($key) / 2.0 - 0.145}]
    set unit_pitch($key) [expr {2 * $strip_pitch($key)}]
    set pad_y($key) [expr {$cell_h($key) / 2.0 - 0.165}]
}
foreach key {pair quad tail} {unit_geometry $key}

# via1 cuts on a source or drain strip, which serves two fingers
# The generator's own contacts (11 mcon cuts on a 4 um strip, 3.96 mA) carry far more.
set strip_cuts(tail) [cuts via1 [expr {$tail_current / $tail_units}]]
set strip_cuts(pair) [cuts via1 [expr {$pair_current / $pair_units}]]
set strip_cuts(quad) [cuts via1 [expr {$quad_current / $quad_units}]]

# quad row from the axis out: comb, inner dummy, eight units, outer dummy, then the trunks
set comb_outer [expr {$comb_inner + 2 * $spine_w + $finger_end + $neutraliser_overlap}]
set quad_half_gap [expr {$comb_outer + $comb_clearance}]
set active_half [expr {(2 * $quad_units - 1) * $unit_pitch(quad) / 2.0 + $cell_w(quad) / 2.0}]
set half_x [expr {$quad_half_gap + $cell_w(quad) + $dummy_space + $active_half}]
set row_end [expr {$half_x + $active_half + $dummy_space + $cell_w(quad)}]
set drain_link_x [expr {$quad_half_gap + 0.4}]
set riser_x [expr {$comb_inner + $spine_w / 2.0}]
set outp_x [expr {$row_end + 0.8}]
set vdd_x [expr {$outp_x + 1.2}]
set vss_x [expr {$vdd_x + 1.2}]
set load_join_x [expr {$vss_x + 1.2}]
set dump_join_x [expr {$load_join_x + 1.0}]
set vtail_x $load_join_x
set supply_width [rated_width m3 $core_current]
set vss_strap_w [rated_width m2 $tail_current]

# A row of units centred on x0. Returns the unit centres.
proc unit_row {key prefix count x0 y0} {
    global unit_pitch
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        set cx [expr {$x0 + ($k - ($count - 1) / 2.0) * $unit_pitch($key)}]
        place $key ${prefix}_$k $cx $y0
        lappend centres $cx
    }
    return $centres
}

# sources of every unit in a row to one strap
proc source_vias {key centres strap_y} {
    global strip_pitch strip_cuts
    foreach cx $centres {
        via1 [expr {$cx - $strip_pitch($key)}] $strap_y $strip_cuts($key)
        via1 [expr {$cx + $strip_pitch($key)}] $strap_y $strip_cuts($key)
    }
}

# drain of one unit to a strap
proc drain_via {key cx strap_y} {
    global strip_cuts
    via1 $cx $strap_y $strip_cuts($key)
}

# both gate contacts of one unit, each by an m1 stub to its strap above or below the row
proc gate_stubs {key cx y0 top_y bottom_y} {
    global strip_pitch pad_y
    set half [expr {$strip_pitch($key) / 2.0}]
    set x [expr {$cx + $half}]
    rect m1 [expr {$x - 0.13}] [expr {$y0 + $pad_y($key) - 0.115}] [expr {$x + 0.13}] $top_y
    via1 $x $top_y
    set x [expr {$cx - $half}]
    rect m1 [expr {$x - 0.13}] $bottom_y [expr {$x + 0.13}] [expr {$y0 - $pad_y($key) + 0.115}]
    via1 $x $bottom_y
}

# a row's extent, outer diffusion edge to edge
proc row_extent {key centres} {
    global cell_w
    set half [expr {$cell_w($key) / 2.0}]
    return [list [expr {[lindex $centres 0] - $half}] [expr {[lindex $centres end] + $half}]]
}

# strap levels of a row at y0: source strap, two drain straps, then the inner and the outer
# gate-line pairs (top and bottom of each)
proc row_levels {key y0} {
    global pad_y
    set inner [expr {$pad_y($key) + 0.5}]
    set outer [expr {$pad_y($key) + 1.3}]
    return [list [expr {$y0 - 1.2}] $y0 [expr {$y0 + 1.2}] \
        [expr {$y0 + $inner}] [expr {$y0 - $inner}] [expr {$y0 + $outer}] [expr {$y0 - $outer}]]
}

# substrate tap strip
proc tap_strip {y x1 x2} {
    global vss_x
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {-$vss_x - 0.2}] [expr {$y - 0.145}] [expr {$vss_x + 0.2}] [expr {$y + 0.145}]
    foreach x [list [expr {-$vss_x}] $vss_x] {
        via1 $x $y
        via2 $x $y
    }
}

# one comb on the side of the axis given by side, with its riser from the pair drain strap
# The inner spine and its fingers are node X of the far half, the outer spine and its fingers the
# output of this half, joined to this half's load strap at the row centre.
proc neutraliser_comb {side yq riser_y} {
    global neutraliser_fingers finger_w finger_pitch spine_w finger_end comb_inner comb_outer riser_x
    set span [expr {($neutraliser_fingers - 1) * $finger_pitch / 2.0 + $finger_w / 2.0}]
    set bottom [expr {$yq - $span}]
    set top [expr {$yq + $span}]
    set inner_x [expr {$side * $comb_inner}]
    set inner_spine [expr {$side * ($comb_inner + $spine_w)}]
    set outer_spine [expr {$side * ($comb_outer - $spine_w)}]
    set outer_x [expr {$side * $comb_outer}]
    foreach layer {m1 m2} {
        rect $layer $inner_x $bottom $inner_spine $top
        rect $layer $outer_spine $bottom $outer_x $top
        for {set k 0} {$k < $neutraliser_fingers} {incr k} {
            set y [expr {$bottom + $k * $finger_pitch}]
            if {$k % 2 == 0} {
                rect $layer $inner_spine $y [expr {$outer_spine - $side * $finger_end}] [expr {$y + $finger_w}]
            } else {
                rect $layer [expr {$inner_spine + $side * $finger_end}] $y $outer_spine [expr {$y + $finger_w}]
            }
        }
    }
    foreach x [list [expr {$side * $riser_x}] [expr {$side * ($comb_outer - $spine_w / 2.0)}]] {
        set y1 [expr {$bottom + 0.7}]
        set y2 [expr {$top - 0.2}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    set x [expr {$side * $riser_x}]
    via2 $x [expr {$bottom + 0.25}]
    via2 $x $riser_y
    vtrunk m3 $x $riser_y [expr {$bottom + 0.25}]
}

# one slice: tail, pair and quad rows with their local wiring
# The pair's p gates join on the left at p_join_x, its n gates on the right at n_join_x, or also
# on the left when n_join_x is negative.
proc slice {name base p_join_x n_join_x} {
    global tail_y pair_y quad_y tap_y tail_units pair_units quad_units unit_pitch cell_w
    global strip_pitch pad_y outp_x vdd_x vss_x load_join_x dump_join_x vtail_x drain_link_x
    global tail_current pair_current quad_current half_x active_half quad_half_gap dummy_space
    global riser_x comb_outer vss_strap_w

    set yt [expr {$base + $tail_y}]
    set yp [expr {$base + $pair_y}]
    set yq [expr {$base + $quad_y}]

    # substrate taps, below the tail and between pair and quad
    set tap_half [expr {$vss_x - 0.6}]
    tap_strip [expr {$base + $tap_y}] [expr {-$tap_half}] $tap_half
    tap_strip [expr {$base + ($pair_y + $quad_y) / 2.0}] [expr {-$tap_half}] $tap_half

    # tail, one row of units
    set centres [unit_row tail ${name}_tail $tail_units 0 $yt]
    lassign [row_extent tail $centres] left right
    set vss_strap [expr {$yt - 1.0}]
    set tail_strap [expr {$yt + 1.0}]
    set gate_top [expr {$yt + $pad_y(tail) + 0.665}]
    set gate_bottom [expr {$yt - $pad_y(tail) - 0.665}]
    rect m2 [expr {-$vss_x}] [expr {$vss_strap - $vss_strap_w / 2.0}] $vss_x [expr {$vss_strap + $vss_strap_w / 2.0}]
    hstrap m2 $tail_strap $left $right
    hstrap m2 $gate_top $left $vtail_x
    hstrap m2 $gate_bottom $left $vtail_x
    source_vias tail $centres $vss_strap
    foreach cx $centres {
        drain_via tail $cx $tail_strap
        gate_stubs tail $cx $yt $gate_top $gate_bottom
    }
    foreach x [list [expr {-$vss_x}] $vss_x] {
        via2 $x $vss_strap [cuts via2 $tail_current] y
    }
    via2 $vtail_x $gate_top
    via2 $vtail_x $gate_bottom

    # pair, common centroid between dummies: p, n, n, p for every two units
    set roles {dummy}
    for {set k 0} {$k < $pair_units / 2} {incr k} {lappend roles p n n p}
    lappend roles dummy
    set centres [unit_row pair ${name}_pair [llength $roles] 0 $yp]
    lassign [row_extent pair $centres] left right
    lassign [row_levels pair $yp] source_strap p_strap n_strap p_top p_bottom n_top n_bottom
    hstrap m2 $source_strap $left $right
    set link_reach [expr {$drain_link_x + 0.2}]
    hstrap m2 $p_strap [expr {-$link_reach}] $link_reach
    hstrap m2 $n_strap [expr {-$link_reach}] $link_reach
    set reach [expr {$strip_pitch(pair) / 2.0 + 0.2}]
    set p_end [expr {[lindex $centres end-1] + $reach}]
    hstrap m2 $p_top $p_join_x $p_end
    hstrap m2 $p_bottom $p_join_x $p_end
    if {$n_join_x < 0} {
        set n_span [list $n_join_x [expr {[lindex $centres end-2] + $reach}]]
    } else {
        set n_span [list [expr {[lindex $centres 2] - $reach}] $n_join_x]
    }
    hstrap m2 $n_top {*}$n_span
    hstrap m2 $n_bottom {*}$n_span
    source_vias pair [lrange $centres 1 end-1] $source_strap
    foreach cx $centres role $roles {
        switch $role {
            p {
                drain_via pair $cx $p_strap
                gate_stubs pair $cx $yp $p_top $p_bottom
            }
            n {
                drain_via pair $cx $n_strap
                gate_stubs pair $cx $yp $n_top $n_bottom
            }
            dummy {
                # Gate, drain and outer source are tied to the pair's source, so the dummy is off
                # and every terminal sits on one net. The block stops short of the next unit's gate.
                set inner [expr {$cx < 0 ? 1 : -1}]
                set reach [expr {$pad_y(pair) + 0.115}]
                set x1 [expr {$cx - $inner * ($strip_pitch(pair) + 0.115)}]
                set x2 [expr {$cx + $inner * ($strip_pitch(pair) / 2.0 + 0.16)}]
                if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
                rect m1 $x1 [expr {$yp - $reach}] $x2 [expr {$yp + $reach}]
                via1 [expr {$cx - $inner * $strip_pitch(pair)}] $source_strap
                via1 $cx $source_strap
            }
        }
    }
    via2 $p_join_x $p_top
    via2 $p_join_x $p_bottom
    vtrunk m3 $p_join_x $p_bottom $p_top
    via2 $n_join_x $n_top
    via2 $n_join_x $n_bottom
    vtrunk m3 $n_join_x $n_bottom $n_top

    # tail to the pair's sources, on the axis
    via2 0 $tail_strap [cuts via2 $tail_current]
    via2 0 $source_strap [cuts via2 $tail_current]
    vtrunk m3 0 $tail_strap $source_strap [rated_width m3 $tail_current]

    # quad, each half a dummy, then load, dump, dump, load, load, dump, dump, load, then a dummy
    set roles {}
    for {set k 0} {$k < $quad_units / 2} {incr k} {lappend roles load dump dump load}
    lassign [row_levels quad $yq] source_strap load_strap vdd_strap load_top load_bottom dump_top dump_bottom
    set right_end [expr {$half_x + $active_half}]
    hstrap m2 $load_top [expr {-$load_join_x}] $right_end
    hstrap m2 $load_bottom [expr {-$load_join_x}] $right_end
    hstrap m2 $dump_top [expr {-$dump_join_x}] $right_end
    hstrap m2 $dump_bottom [expr {-$dump_join_x}] $right_end
    set quad_cuts [cuts via2 $quad_current]
    foreach side {-1 1} half {p n} {
        set centres [unit_row quad ${name}_quad_$half [llength $roles] [expr {$side * $half_x}] $yq]
        lassign [row_extent quad $centres] left right
        set inner_edge [expr {$side < 0 ? $right : $left}]
        set outer_edge [expr {$side < 0 ? $left : $right}]
        hstrap m2 $source_strap [expr {$side * ($drain_link_x - 0.2)}] $outer_edge
        hstrap m2 $load_strap [expr {$side * $comb_outer}] [expr {$side * $outp_x}]
        hstrap m2 $vdd_strap $inner_edge [expr {$side * $vdd_x}]
        via2 [expr {$side * $outp_x}] $load_strap $quad_cuts y
        via2 [expr {$side * $vdd_x}] $vdd_strap $quad_cuts y
        source_vias quad $centres $source_strap
        foreach cx $centres role $roles {
            if {$role eq "load"} {
                drain_via quad $cx $load_strap
                gate_stubs quad $cx $yq $load_top $load_bottom
            } else {
                drain_via quad $cx $vdd_strap
                gate_stubs quad $cx $yq $dump_top $dump_bottom
            }
        }

        # end dummies
        # Each stands apart by dummy_space, so it shares no diffusion with node X, and every
        # terminal goes down an m1 stub to the tap strip below the row.
        set offset [expr {$active_half + $dummy_space + $cell_w(quad) / 2.0}]
        foreach end {inner outer} cx [list [expr {$side * ($half_x - $offset)}] [expr {$side * ($half_x + $offset)}]] {
            place quad ${name}_quad_${half}_$end $cx $yq
            set reach [expr {$pad_y(quad) + 0.115}]
            set across [expr {$strip_pitch(quad) + 0.115}]
            rect m1 [expr {$cx - $across}] [expr {$yq - $reach}] [expr {$cx + $across}] [expr {$yq + $reach}]
            rect m1 [expr {$cx - 0.15}] [expr {$base + ($pair_y + $quad_y) / 2.0}] [expr {$cx + 0.15}] [expr {$yq - $reach}]
        }

        # pair drains beside the quad's sources
        set x [expr {$side * $drain_link_x}]
        set pair_drain [expr {$side < 0 ? $yp : $yp + 1.2}]
        set link_cuts [cuts via2 $pair_current]
        via2 $x $pair_drain $link_cuts y
        via2 $x $source_strap $link_cuts y
        vtrunk m3 $x $pair_drain $source_strap [rated_width m3 $pair_current]
    }

    # neutraliser combs, xp against outn on the right and xn against outp on the left
    # Each pair drain strap spans the row, so a riser from the far side brings node X into the comb.
    neutraliser_comb 1 $yq $yp
    neutraliser_comb -1 $yq [expr {$yp + 1.2}]

    foreach x [list $load_join_x $dump_join_x] top [list $load_top $dump_top] bottom [list $load_bottom $dump_bottom] {
        via2 [expr {-$x}] $top
        via2 [expr {-$x}] $bottom
        vtrunk m3 [expr {-$x}] $bottom $top
    }
    port_label ${name}_load metal3 [expr {-$load_join_x}] $yq
    port_label ${name}_dump metal3 [expr {-$dump_join_x}] $yq
}

# slices, from the input side up
set slice_a 0
set slice_b $slice_pitch
set slice_d [expr {2 * $slice_pitch}]
slice a $slice_a [expr {-$gap_x}] $gap_x
slice b $slice_b [expr {-$gbp_x}] $gbp_x
slice d $slice_d [expr {-$vcm_x}] [expr {-$vcm_x}]

# trunks through the slices
# Each supply trunk is rated for the whole core, because the supply may join it at either end.
set first_quad [expr {$slice_a + $quad_y}]
set last_quad [expr {$slice_d + $quad_y}]
foreach side {-1 1} {
    vtrunk m3 [expr {$side * $outp_x}] [expr {$first_quad - 0.2}] [expr {$tank_y + 0.4}]
    vtrunk m3 [expr {$side * $vdd_x}] [expr {$first_quad + 0.6}] [expr {$last_quad + 1.8}] $supply_width
    vtrunk m3 [expr {$side * $vss_x}] [expr {$slice_a + $tap_y - 0.2}] [expr {$tank_y + 3.2}] $supply_width
}

# vdd trunks joined above the last quad, rated for the dump current of one side
set cross_y [expr {$last_quad + 4.5}]
set cross_current [expr {3 * $quad_current}]
set cross_half [expr {[rated_width m4 $cross_current] / 2.0}]
rect m4 [expr {-$vdd_x}] [expr {$cross_y - $cross_half}] $vdd_x [expr {$cross_y + $cross_half}]
foreach side {-1 1} {
    vtrunk m3 [expr {$side * $vdd_x}] [expr {$last_quad + 1.8}] [expr {$cross_y + 0.8}] $supply_width
    via3 [expr {$side * $vdd_x}] $cross_y [cuts via3 $cross_current]
}

set tail_gate_first [expr {$slice_a + $tail_y - $pad_y(tail) - 0.665}]
set tail_gate_last [expr {$slice_d + $tail_y + $pad_y(tail) + 0.665}]
vtrunk m3 $vtail_x $tail_gate_first $tail_gate_last
port_label vtail metal3 $vtail_x [expr {$slice_b + $tail_y}]
port_label vdd metal3 [expr {-$vdd_x}] [expr {$slice_b + $quad_y}]
port_label vss metal3 [expr {-$vss_x}] [expr {$slice_b + $tail_y}]

# tank: capacitors mirrored about the axis, de-Q halves beside it, midpoint on the axis
# Each capacitor sits between its output and vss trunks. A small one moves towards the output
# so that its top plate still covers the riser, and an m3 strap takes its bottom plate to vss.
set cap_x [expr {min(($outp_x + $vss_x) / 2.0, $outp_x + $tank_cap_w / 2.0 - 0.7)}]
set cap_y [expr {$tank_y + 2.2 + $cell_h(tank_cap) / 2.0}]
place tank_cap tank_cap_p [expr {-$cap_x}] $cap_y
place tank_cap tank_cap_n $cap_x $cap_y 1
foreach side {-1 1} {
    hstrap m3 $cap_y [expr {$side * $cap_x}] [expr {$side * $vss_x}]
}
set res_bottom $tank_y
set res_top [expr {$tank_y + $cell_h(deq_res)}]
set res_y [expr {$tank_y + $cell_h(deq_res) / 2.0}]
place deq_res deq_p [expr {-$tank_res_x}] $res_y
place deq_res deq_n $tank_res_x $res_y
set link_y [expr {$res_bottom + 0.2}]
set mid_y [expr {$res_top - 0.2}]
foreach side {-1 1} {
    set x [expr {$side * $outp_x}]
    via1 [expr {$side * $tank_res_x}] $link_y
    hstrap m2 $link_y [expr {$side * $tank_res_x}] $x
    via2 $x $link_y
    via3 $x $link_y
    rect m4 [expr {$x - 0.3}] [expr {$link_y - 0.21}] [expr {$x + 0.3}] [expr {$cap_y}]
    via1 [expr {$side * $tank_res_x}] $mid_y
}
hstrap m2 $mid_y [expr {-$tank_res_x}] $tank_res_x
port_label outp metal3 [expr {-$outp_x}] [expr {$slice_d + $pair_y}]
port_label outn metal3 $outp_x [expr {$slice_d + $pair_y}]

# input coupling capacitors, two a side, and the gate bias resistors between them
set cap_x [expr {$input_cap_edge + $cell_w(input_cap) / 2.0}]
set cap_a_y [expr {-2.0 - $cell_h(input_cap) / 2.0}]
set cap_b_y [expr {$cap_a_y - $cell_h(input_cap) - 1.5}]
place input_cap input_cap_ap [expr {-$cap_x}] $cap_a_y
place input_cap input_cap_an $cap_x $cap_a_y 1
place input_cap input_cap_bp [expr {-$cap_x}] $cap_b_y
place input_cap input_cap_bn $cap_x $cap_b_y 1
set res_top -3.7
set res_y [expr {$res_top - $cell_h(gate_res) / 2.0}]
set res_bottom [expr {$res_top - $cell_h(gate_res)}]
place gate_res gate_res_ap -3.0 $res_y
place gate_res gate_res_bp -2.0 $res_y
place gate_res gate_res_bn 2.0 $res_y
place gate_res gate_res_an 3.0 $res_y
foreach side {-1 1} {
    # bottom plates to the gate lines
    set a_x [expr {$side * $gap_x}]
    set b_x [expr {$side * $gbp_x}]
    set edge [expr {$side * $input_cap_edge}]
    hstrap m3 $cap_a_y $edge [expr {$a_x + $side * $trunk_half}]
    hstrap m3 $cap_b_y $edge [expr {$b_x + $side * $trunk_half}]
    vtrunk m3 $a_x [expr {$cap_a_y - $strap_half}] [expr {$slice_a + $pair_y + 2.0}]
    vtrunk m3 $b_x [expr {$cap_b_y - $strap_half}] [expr {$slice_b + $pair_y + 2.0}]

    # gate bias resistors, outer one to the a line, inner one to the b line
    set outer [expr {$side * 3.0}]
    set inner [expr {$side * 2.0}]
    via1 $outer [expr {$res_top - 0.2}]
    rect m2 [expr {$outer - 0.2}] [expr {$res_top - 0.33}] [expr {$outer + 0.2}] [expr {$res_top + 0.7}]
    hstrap m2 [expr {$res_top + 0.5}] $outer $a_x
    via2 $a_x [expr {$res_top + 0.5}]
    via1 $inner [expr {$res_top - 0.2}]
    rect m2 [expr {$inner - 0.2}] [expr {$res_top - 0.33}] [expr {$inner + 0.2}] [expr {$res_top + 1.5}]
    hstrap m2 [expr {$res_top + 1.3}] $inner $b_x
    via2 $b_x [expr {$res_top + 1.3}]
    via1 $outer [expr {$res_bottom + 0.2}]
    via1 $inner [expr {$res_bottom + 0.2}]

    # top plates joined on m4
    set x [expr {$side * $cap_x}]
    rect m4 [expr {$x - 0.5}] $cap_b_y [expr {$x + 0.5}] $cap_a_y
}
port_label inp metal4 [expr {-$cap_x}] [expr {($cap_a_y + $cap_b_y) / 2.0}]
port_label inn metal4 $cap_x [expr {($cap_a_y + $cap_b_y) / 2.0}]

# vcm_in: resistor feet to the pair d gates
set foot_y [expr {$res_bottom + 0.2}]
hstrap m2 $foot_y -3.0 3.0
hstrap m2 $foot_y -3.0 [expr {-$vcm_x}]
via2 [expr {-$vcm_x}] $foot_y
vtrunk m3 [expr {-$vcm_x}] $foot_y [expr {$slice_d + $pair_y + 2.0}]
port_label vcm_in metal3 [expr {-$vcm_x}] [expr {$slice_a + $tail_y}]

# write out
save core
gds write core.gds
quit -noprompt
