# Bias block layout from the kit's device generators, run by make layout-bias in build/layout/bias

source [file join [file dirname [info script]] draw.tcl]

# worst DC currents, mA
# Operating points of the whole channel at the five corners (code 15, high range), with 10% added
# for the reference tolerance. The vx_rep sink takes the follower's current and the 0.65 to
# 0.69 mA that the DAC replicas push into vx_rep (ff_hot), the follower is worst at ss_cold.
set reference_tolerance 1.1
array set current {}
foreach {link worst} {
    reference 0.050
    mirror 0.0507
    offset 0.0607
    cascode_bias 0.0121
    feed 0.2052
    follower 0.2336
    sink 0.8695
} {
    set current($link) [expr {$worst * $reference_tolerance}]
}
set current(vx_rep) $current(sink)
set current(vdd) [expr {4 * $current(mirror) + $current(offset) + $current(cascode_bias) + $current(feed) + $current(follower)}]
set current(vss) [expr {$current(sink) + 6 * $current(mirror) + $current(offset) + $current(cascode_bias)}]

# rated straps and cuts
set vss_strap_w [rated_width m2 $current(vss)]
set vdd_strap_w [rated_width m2 $current(vdd)]
set vx_rep_strap_w [rated_width m2 $current(vx_rep)]
set supply_trunk_w [rated_width m3 $current(vss)]
set vss_trunk_cuts [cuts via2 $current(vss)]
set vdd_trunk_cuts [cuts via2 $current(vdd)]
set sink_strip_cuts [cuts via1 [expr {$current(sink) / 9}]]
set follower_strip_cuts [cuts via1 [expr {$current(follower) / 2}]]
set follower_drain_cuts [cuts via1 $current(follower)]
set small_cuts [cuts via1 $current(offset)]

# floorplan, um
# Single-finger columns on a 1.6 um pitch. The pfet mirror row (gates on vbp) sits over its
# cascode row (gates on vbpc) with each cascode under its own mirror finger, both rows in the
# order dummy, R, CM, T, O, O, T, CM, R, dummy. The nfet rows sit below the n-well, and the
# resistors and the m3 trunks stand to the left.
set pitch 1.6
set reference_pitch 2.4
set column0 2.0
set trunk(vss) -1.0
set trunk(vdd) -1.9
set trunk(iref) -2.8
set trunk(vbp) -3.7
set trunk(vbpc) -4.6
set trunk(vtail) -5.5
set trunk(vcm_in) -6.4
set trunk(vcm_hi) -7.3
set trunk(vfeed) -9.1
set offset_res_x -12.5
set common_res_x -15.0

load bias
snap internal

# cells
generate mirror20 sky130_fd_pr__pfet_01v8 w 20 l 0.25 nf 1 guard 0
generate mirror24 sky130_fd_pr__pfet_01v8 w 24 l 0.25 nf 1 guard 0
generate cascode_bias sky130_fd_pr__pfet_01v8 w 8 l 1 nf 1 guard 0
generate feed sky130_fd_pr__pfet_01v8 w 10.8 l 0.5 nf 40 guard 0
generate reference sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0
generate reference_small sky130_fd_pr__nfet_01v8 w 1 l 1 nf 1 guard 0
generate pair_replica sky130_fd_pr__nfet_01v8 w 1.333 l 0.15 nf 1 guard 0
generate tail sky130_fd_pr__nfet_01v8 w 4.3 l 0.25 nf 1 guard 0
generate sink sky130_fd_pr__nfet_01v8 w 4 l 0.25 nf 17 guard 0
generate follower sky130_fd_pr__nfet_01v8 w 8 l 0.15 nf 2 guard 0
generate offset_res sky130_fd_pr__res_high_po_1p41 w 1.41 l 48.8 guard 0
generate common_res sky130_fd_pr__res_high_po_1p41 w 1.41 l 22.2 guard 0
generate common_top_res sky130_fd_pr__res_high_po_1p41 w 1.41 l 1.3 guard 0

# device geometry
# A pfet cell carries 0.18 um of n-well around its diffusion. Strips sit 0.145 um inside the
# diffusion edge, and gate contacts sit 0.275 um (nfet) or 0.32 um (pfet) past the diffusion ends.
array set finger_w {mirror20 20 mirror24 24 cascode_bias 8 feed 10.8 reference 4 reference_small 1
    pair_replica 1.333 tail 4.3 sink 4 follower 8}
array set fingers {mirror20 1 mirror24 1 cascode_bias 1 feed 40 reference 1 reference_small 1
    pair_replica 1 tail 1 sink 17 follower 2}
foreach key [array names finger_w] {
    set well [expr {$key in {mirror20 mirror24 cascode_bias feed} ? 0.18 : 0.0}]
    set strip0($key) [expr {-$cell_w($key) / 2.0 + $well + 0.145}]
    set strip_pitch($key) [expr {($cell_w($key) - 2 * $well - 0.29) / $fingers($key)}]
    set pad($key) [expr {$finger_w($key) / 2.0 + ($well > 0 ? 0.32 : 0.275)}]
}
foreach key {offset_res common_res common_top_res} {
    set head($key) [expr {$cell_h($key) / 2.0 - 1.08}]
}

proc strip_x {key cx index} {
    global strip0 strip_pitch
    return [expr {$cx + $strip0($key) + $index * $strip_pitch($key)}]
}

proc finger_x {key cx index} {
    global strip_pitch
    return [expr {[strip_x $key $cx $index] + $strip_pitch($key) / 2.0}]
}

proc column_x {k {row_pitch 0}} {
    global pitch column0
    return [expr {$column0 + $k * ($row_pitch > 0 ? $row_pitch : $pitch)}]
}

# m1 bar along the gate contacts at level y, from x1 to x2
proc gate_bar {x1 x2 y} {
    rect m1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
}

# m2 route from a via1 at x, y to a trunk, with the via2 on the trunk
proc to_trunk {net x y {cuts 1} {width 0.4}} {
    global trunk
    via1 $x $y $cuts
    rect m2 [expr {min($x, $trunk($net)) - 0.2}] [expr {$y - $width / 2.0}] \
        [expr {max($x, $trunk($net)) + 0.2}] [expr {$y + $width / 2.0}]
    via2 $trunk($net) $y
}

# m2 stub from a via1 on a strip up or down to a level
proc stub {x y level} {
    via1 $x $y
    rect m2 [expr {$x - 0.1}] [expr {min($y, $level) - 0.13}] [expr {$x + 0.1}] [expr {max($y, $level) + 0.13}]
}

# m1 over a gate contact that nothing else reaches, grown away from the diffusion to the
# minimum m1 area
proc pad_cover {x y side} {
    rect m1 [expr {$x - 0.145}] [expr {$y - ($side > 0 ? 0.115 : 0.245)}] [expr {$x + 0.145}] [expr {$y + ($side > 0 ? 0.245 : 0.115)}]
}

# dummy: every terminal under one m1 block, from y1 to y2
proc dummy_block {key cx y1 y2} {
    set half [expr {-[strip_x $key 0 0] + 0.115}]
    rect m1 [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
}

# tap strips
proc tap_strip {kind y x1 x2 {metal 1}} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    if {$metal} {
        rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        rect m1 [expr {$x1 + 0.12}] [expr {$y - 0.145}] [expr {$x2 - 0.12}] [expr {$y + 0.145}]
    }
}

# tap m1 joined to a supply trunk
proc tap_to_trunk {net y x1} {
    global trunk
    rect m1 [expr {$trunk($net) - 0.2}] [expr {$y - 0.145}] [expr {$x1 + 0.2}] [expr {$y + 0.145}]
    via1 $trunk($net) $y
    via2 $trunk($net) $y
}

# vertical levels, um
set tap_y {0.3 11.0 22.2 30.3}
set sink_y 5.6
set tail_y 14.2
set replica_y 18.6
set reference_bottom 23.1
set well_bottom 31.0
set bottom_ntap 31.8
set cascode_bottom 32.8
set gap_tap 58.0
set mirror_top 83.2
set top_ntap 84.8
set well_top 85.4

set cascode_pad [expr {$cascode_bottom - 0.32}]
set mirror_pad [expr {$mirror_top + 0.32}]
set mirror_link [expr {$mirror_top - 20 + 0.4}]
set mirror_link_o [expr {$mirror_top - 24 + 0.4}]
set cascode_link [expr {$cascode_bottom + 20 - 0.4}]
set cascode_link_o [expr {$cascode_bottom + 24 - 0.4}]
set vdd_strap_y [expr {$mirror_top - 2.0}]
set vfeed_strap_y [expr {$mirror_top - 4.2}]
set drain_strap(vbp) [expr {$cascode_bottom + 18.0}]
set drain_strap(vcm_hi) [expr {$cascode_bottom + 16.8}]
set drain_strap(vtail) [expr {$cascode_bottom + 15.6}]
set drain_strap(voff) [expr {$cascode_bottom + 14.4}]

# n-well and its taps
set right_column [column_x 9]
set feed_x [expr {$right_column + 0.6 + 1.0 + $cell_w(feed) / 2.0}]
set feed_right [expr {$feed_x + $cell_w(feed) / 2.0}]
set bias_x [expr {$right_column + 0.6 + 1.0 + $cell_w(cascode_bias) / 2.0}]
set well_left 0.6
set well_right [expr {$feed_right + 1.4}]
rect nwell $well_left $well_bottom $well_right $well_top
set tap_left 1.0
set tap_right [expr {$well_right - 0.4}]
tap_strip n $bottom_ntap $tap_left $tap_right
tap_strip n $top_ntap $tap_left $tap_right
tap_strip n $gap_tap $tap_left $tap_right 0
tap_to_trunk vdd $bottom_ntap $tap_left
tap_to_trunk vdd $top_ntap $tap_left

# pfet mirror and cascode rows
set roles {dummy r cm t o o t cm r dummy}
array set cascode_net {r vbp cm vcm_hi t vtail o voff}
foreach k {0 1 2 3 4 5 6 7 8 9} role $roles {
    set cx [column_x $k]
    set key [expr {$role eq "o" ? "mirror24" : "mirror20"}]
    set w $finger_w($key)
    set mirror_y [expr {$mirror_top - $w / 2.0}]
    set cascode_y [expr {$cascode_bottom + $w / 2.0}]
    place $key mirror_$k $cx $mirror_y
    place $key cascode_$k $cx $cascode_y
    set left [strip_x $key $cx 0]
    set right [strip_x $key $cx 1]
    if {$role eq "dummy"} {
        # gate, source and drain of both dummies on one m1 column, tied to vdd and the taps
        dummy_block $key $cx [expr {$bottom_ntap - 0.145}] [expr {$top_ntap + 0.145}]
        rect mcon [expr {$cx - 0.085}] [expr {$gap_tap - 0.085}] [expr {$cx + 0.085}] [expr {$gap_tap + 0.085}]
        via1 $cx $vdd_strap_y
        continue
    }
    set top [expr {$role eq "o" ? $cascode_link_o : $cascode_link}]
    set bottom [expr {$role eq "o" ? $mirror_link_o : $mirror_link}]
    via1 $left $vdd_strap_y $small_cuts
    stub $right $bottom $top
    via1 $right $top
    pad_cover $cx [expr {$mirror_top - $w - 0.32}] -1
    pad_cover $cx [expr {$cascode_bottom + $w + 0.32}] 1
    via1 $left $drain_strap($cascode_net($role)) $small_cuts
}
set first [column_x 1]
set last [column_x 8]

# the two fingers of each mirror device joined between mirror and cascode, on m3 over the links
foreach role {r cm t o} k {1 2 3 4} y {54.0 55.0 56.0 58.0} {
    set x1 [strip_x mirror20 [column_x $k] 1]
    set x2 [strip_x mirror20 [column_x [expr {9 - $k}]] 1]
    via2 $x1 $y
    via2 $x2 $y
    hstrap m3 $y $x1 $x2
}
rect m2 [expr {$trunk(vdd) - 0.2}] [expr {$vdd_strap_y - $vdd_strap_w / 2.0}] \
    [expr {[strip_x feed $feed_x $fingers(feed)] + 0.2}] [expr {$vdd_strap_y + $vdd_strap_w / 2.0}]
via2 $trunk(vdd) $vdd_strap_y $vdd_trunk_cuts
foreach net {vbp vcm_hi vtail voff} {
    set x2 [expr {[strip_x mirror20 $last 0] + 0.2}]
    if {$net eq "voff"} {
        # voff runs straight to its resistor
        hstrap m2 $drain_strap(voff) $offset_res_x $x2
    } elseif {$net eq "vcm_hi"} {
        hstrap m2 $drain_strap(vcm_hi) $common_res_x $x2
        via2 $trunk(vcm_hi) $drain_strap(vcm_hi)
    } else {
        hstrap m2 $drain_strap($net) $trunk($net) $x2
        via2 $trunk($net) $drain_strap($net)
    }
}

# mirror gates on vbp, cascode gates on vbpc
set left_gap [expr {($first + [column_x 0]) / 2.0}]
set right_gap [expr {($last + $right_column) / 2.0}]
gate_bar $left_gap $last $mirror_pad
to_trunk vbp $left_gap $mirror_pad
gate_bar $left_gap $right_gap $cascode_pad
to_trunk vbpc $left_gap $cascode_pad

# cascode bias diode beside the cascode row, on the row's gate line
set cascode_bias_y [expr {$cascode_bottom + $finger_w(cascode_bias) / 2.0}]
place cascode_bias cascode_bias $bias_x $cascode_bias_y
set bias_source [strip_x cascode_bias $bias_x 0]
set bias_drain [strip_x cascode_bias $bias_x 1]
via1 $right_gap $cascode_pad
via1 $bias_x $cascode_pad
hstrap m2 $cascode_pad $right_gap $bias_drain
stub $bias_drain [expr {$cascode_bottom + 0.4}] $cascode_pad
pad_cover $bias_x [expr {$cascode_bottom + $finger_w(cascode_bias) + 0.32}] 1
set bias_vdd_y [expr {$cascode_bottom + 5.0}]
via1 $bias_source $bias_vdd_y
via1 $right_column $bias_vdd_y
hstrap m2 $bias_vdd_y $right_column $bias_source

# feed diode beside the mirror row, gates and drains on vfeed
set feed_y [expr {$mirror_top - $finger_w(feed) / 2.0}]
place feed feed $feed_x $feed_y
set feed_bottom_pad [expr {$mirror_top - $finger_w(feed) - 0.32}]
set feed_join [expr {$feed_right + 0.5}]
foreach y [list $mirror_pad $feed_bottom_pad] {
    gate_bar [finger_x feed $feed_x 0] $feed_join $y
    via1 $feed_join $y
}
rect m2 [expr {$feed_join - 0.2}] [expr {$feed_bottom_pad - 0.2}] [expr {$feed_join + 0.2}] [expr {$mirror_pad + 0.2}]
for {set k 0} {$k <= $fingers(feed)} {incr k} {
    set x [strip_x feed $feed_x $k]
    via1 $x [expr {$k % 2 ? $vfeed_strap_y : $vdd_strap_y}]
}
hstrap m2 $vfeed_strap_y $trunk(vfeed) $feed_join
via2 $trunk(vfeed) $vfeed_strap_y

# nfet rows
set n_right [expr {max([column_x 4 $reference_pitch], [column_x 7]) + 1.0}]
foreach y $tap_y {
    tap_strip p $y $tap_left $n_right
    tap_to_trunk vss $y $tap_left
}

# reference row on iref: dummy, XMNR, XMNP, XMNPB, dummy, bottoms aligned
set reference_pad [expr {$reference_bottom - 0.275}]
set reference_source [expr {$reference_bottom + 0.35}]
foreach k {0 1 2 3 4} key {reference reference reference reference_small reference} {
    set cx [column_x $k $reference_pitch]
    place $key reference_$k $cx [expr {$reference_bottom + $finger_w($key) / 2.0}]
    if {$k == 0 || $k == 4} {
        dummy_block $key $cx [expr {$reference_pad - 0.115}] [expr {$reference_bottom + 4.39}]
        via1 $cx $reference_source
    } else {
        via1 [strip_x $key $cx 0] $reference_source
        pad_cover $cx [expr {$reference_bottom + $finger_w($key) + 0.275}] 1
    }
}
rect m2 [expr {$trunk(vss) - 0.2}] [expr {$reference_source - 0.15}] [expr {[column_x 4 $reference_pitch] + 0.2}] [expr {$reference_source + 0.15}]
via2 $trunk(vss) $reference_source
gate_bar [expr {([column_x 0 $reference_pitch] + [column_x 1 $reference_pitch]) / 2.0}] [column_x 3 $reference_pitch] $reference_pad
to_trunk iref [expr {([column_x 0 $reference_pitch] + [column_x 1 $reference_pitch]) / 2.0}] $reference_pad
set level [expr {$reference_bottom + 4.9}]
foreach k {1 2 3} key {reference reference reference_small} net {iref vbp vbpc} {
    set x [strip_x $key [column_x $k $reference_pitch] 1]
    set y [expr {$key eq "reference_small" ? $reference_bottom + 0.82 : $reference_bottom + 3.0}]
    stub $x $y $level
    hstrap m2 $level $trunk($net) $x
    via2 $trunk($net) $level
    set level [expr {$level + 0.7}]
}

# pair replicas over the tail replica and the feed reference
# Column 1 holds XMNCM over a dummy, column 2 XMNTC over XMNT, and columns 3 to 6 the four
# copies of XMNFC over XMNF, each stack on its own node.
set feed_columns {3 4 5 6}
set last_column [lindex $feed_columns end]
set end_column [expr {$last_column + 1}]
set replica_pad [expr {$replica_y + $pad(pair_replica)}]
set tail_pad [expr {$tail_y - $pad(tail)}]
set tail_source [expr {$tail_y - 1.0}]
for {set k 0} {$k <= $end_column} {incr k} {
    set cx [column_x $k]
    place pair_replica replica_$k $cx $replica_y
    if {$k >= 1} {
        place tail tail_$k $cx $tail_y
    }
}
# dummies: column 0 reaches down to the tail row's vss strap, the end column joins its tail dummy
dummy_block pair_replica [column_x 0] [expr {$tail_source - 0.2}] [expr {$replica_pad + 0.115}]
via1 [column_x 0] $tail_source
foreach k [list 1 $end_column] {
    set bottom [expr {$tail_y - $pad(tail) - 0.115}]
    set top [expr {$k == $end_column ? $replica_pad + 0.115 : $tail_y + $pad(tail) + 0.115}]
    dummy_block tail [column_x $k] $bottom $top
    via1 [column_x $k] $tail_source
}
rect m2 [expr {$trunk(vss) - 0.2}] [expr {$tail_source - 0.2}] [expr {[column_x $end_column] + 0.2}] [expr {$tail_source + 0.2}]
via2 $trunk(vss) $tail_source
for {set k 1} {$k <= $last_column} {incr k} {
    pad_cover [column_x $k] [expr {$replica_y - $pad(pair_replica)}] -1
}
foreach k [concat 2 $feed_columns] {
    set cx [column_x $k]
    pad_cover $cx [expr {$tail_y + $pad(tail)}] 1
    via1 [strip_x tail $cx 0] $tail_source
    # replica source to tail drain
    stub [strip_x pair_replica $cx 1] [expr {$replica_y - 0.3}] [expr {$tail_y + 1.6}]
    via1 [strip_x tail $cx 1] [expr {$tail_y + 1.6}]
}
set tail_gap [expr {([column_x 1] + [column_x 2]) / 2.0}]
gate_bar $tail_gap [column_x $last_column] $tail_pad
to_trunk vtail $tail_gap $tail_pad
set replica_gap [expr {([column_x 0] + [column_x 1]) / 2.0}]
gate_bar $replica_gap [column_x $last_column] $replica_pad
to_trunk vcm_in $replica_gap $replica_pad
set cm_drain [strip_x pair_replica [column_x 1] 0]
stub $cm_drain [expr {$replica_y + 0.3}] $replica_pad
rect m2 [expr {$replica_gap - 0.2}] [expr {$replica_pad - 0.2}] [expr {$cm_drain + 0.15}] [expr {$replica_pad + 0.2}]
set level [expr {$replica_pad + 0.7}]
set cm_source [strip_x pair_replica [column_x 1] 1]
stub $cm_source [expr {$replica_y - 0.3}] $level
set ncm_level $level
hstrap m2 $level $common_res_x $cm_source
set level [expr {$level + 0.7}]
set x [strip_x pair_replica [column_x 2] 0]
stub $x [expr {$replica_y + 0.3}] $level
hstrap m2 $level $trunk(vtail) $x
via2 $trunk(vtail) $level
set level [expr {$level + 0.7}]
foreach k $feed_columns {
    stub [strip_x pair_replica [column_x $k] 0] [expr {$replica_y + 0.3}] $level
}
hstrap m2 $level $trunk(vfeed) [strip_x pair_replica [column_x $last_column] 0]
via2 $trunk(vfeed) $level
set level [expr {$level + 0.7}]

# vx_rep follower and sink
set follower_x [expr {$column0 + 1.0}]
set sink_x [expr {$follower_x + $cell_w(follower) / 2.0 + 1.0 + $cell_w(sink) / 2.0}]
place follower follower $follower_x $sink_y
place sink sink $sink_x $sink_y
set vx_rep_y [expr {$sink_y + 1.0}]
set sink_vss_y [expr {$sink_y - 1.0}]
set follower_vdd_y [expr {$sink_y + 3.0}]
set follower_gap [expr {$follower_x - $cell_w(follower) / 2.0 - 0.5}]
set sink_gap [expr {$sink_x - $cell_w(sink) / 2.0 - 0.45}]
foreach side {1 -1} {
    set y [expr {$sink_y + $side * $pad(follower)}]
    gate_bar $follower_gap [finger_x follower $follower_x [expr {$side > 0 ? 1 : 0}]] $y
    to_trunk vcm_hi $follower_gap $y
    set y [expr {$sink_y + $side * $pad(sink)}]
    gate_bar $sink_gap [finger_x sink $sink_x 16] $y
    to_trunk vtail $sink_gap $y
}
via1 [strip_x follower $follower_x 0] $vx_rep_y $follower_strip_cuts
via1 [strip_x follower $follower_x 2] $vx_rep_y $follower_strip_cuts
to_trunk vdd [strip_x follower $follower_x 1] $follower_vdd_y $follower_drain_cuts
for {set k 0} {$k <= 17} {incr k} {
    set x [strip_x sink $sink_x $k]
    via1 $x [expr {$k % 2 ? $vx_rep_y : $sink_vss_y}] $sink_strip_cuts
}
rect m2 [expr {[strip_x follower $follower_x 0] - 0.2}] [expr {$vx_rep_y - $vx_rep_strap_w / 2.0}] \
    [expr {[strip_x sink $sink_x 17] + 0.2}] [expr {$vx_rep_y + $vx_rep_strap_w / 2.0}]
rect m2 [expr {$trunk(vss) - 0.2}] [expr {$sink_vss_y - $vss_strap_w / 2.0}] \
    [expr {[strip_x sink $sink_x 16] + 0.2}] [expr {$sink_vss_y + $vss_strap_w / 2.0}]
via2 $trunk(vss) $sink_vss_y $vss_trunk_cuts

# resistors
# XROFF hangs from the voff strap, XRCMT from the vcm_hi strap and XRCM from the ncm level.
# Each far head goes to vss or vcm_in on its own m2 strap.
set offset_res_y [expr {$drain_strap(voff) - $head(offset_res)}]
place offset_res offset_res $offset_res_x $offset_res_y
via1 $offset_res_x $drain_strap(voff)
set offset_foot [expr {$offset_res_y - $head(offset_res)}]
to_trunk vss $offset_res_x $offset_foot
set common_res_y [expr {$ncm_level - $head(common_res)}]
place common_res common_res $common_res_x $common_res_y
via1 $common_res_x $ncm_level
set common_foot [expr {$common_res_y - $head(common_res)}]
to_trunk vss $common_res_x [expr {$common_foot - 0.85}]
set common_top_y [expr {$drain_strap(vcm_hi) - $head(common_top_res)}]
place common_top_res common_top_res $common_res_x $common_top_y
via1 $common_res_x $drain_strap(vcm_hi)
to_trunk vcm_in $common_res_x [expr {$common_top_y - $head(common_top_res)}]

# trunks
proc trunk_span {net y1 y2 {width 0.4}} {
    global trunk
    vtrunk m3 $trunk($net) [expr {$y1 - 0.3}] [expr {$y2 + 0.3}] $width
}
trunk_span vss [expr {$common_foot - 0.85}] [lindex $tap_y end] $supply_trunk_w
trunk_span vdd $follower_vdd_y $top_ntap $supply_trunk_w
trunk_span iref $reference_pad [expr {$reference_bottom + 4.9}]
trunk_span vbp [expr {$reference_bottom + 5.6}] $mirror_pad
trunk_span vbpc [expr {$reference_bottom + 6.3}] $cascode_pad
trunk_span vtail [expr {$sink_y - $pad(sink)}] $drain_strap(vtail)
trunk_span vcm_in $replica_pad [expr {$common_top_y - $head(common_top_res)}]
trunk_span vcm_hi [expr {$sink_y - $pad(follower)}] $drain_strap(vcm_hi)
trunk_span vfeed [expr {$ncm_level + 1.4}] $vfeed_strap_y

# ports
port_label vdd metal3 $trunk(vdd) [expr {$bottom_ntap + 2.0}]
port_label vss metal3 $trunk(vss) [expr {[lindex $tap_y 1] + 1.0}]
port_label iref metal3 $trunk(iref) [expr {$reference_bottom + 2.0}]
port_label vtail metal3 $trunk(vtail) [expr {$tail_y + 2.0}]
port_label vcm_in metal3 $trunk(vcm_in) [expr {$replica_y + 4.0}]
port_label vfeed metal3 $trunk(vfeed) [expr {$mirror_top - 10.0}]
port_label voff metal2 [expr {($offset_res_x + $trunk(vfeed)) / 2.0}] $drain_strap(voff)
port_label vx_rep metal2 [expr {$sink_x}] $vx_rep_y

# write out
save bias
gds write bias.gds
quit -noprompt
