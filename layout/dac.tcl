# Gain DAC layout from the kit's device generators, run by make layout-dac in build/layout/dac

source [file join [file dirname [info script]] draw.tcl]

# current ratings of the kit, mA per cut or per um of width (draw.tcl's rating array):
# mcon 0.36, via1 0.29, via2 0.48, via3 0.48, m1 2.8, m2 2.8, m3 6.8, m4 6.8

# worst DC currents, mA
# Operating points of the channel at the five corners, code 15 in the high range, give these
# worst currents, all at ff_hot: 0.554 mA in the high feed XMF1, 0.142 mA in the low feed XMF2,
# 0.137 mA in each of the four high replica fingers, 0.146 mA in the low replica, 0.020 mA in the
# string feed, its sink and its mirror. We add 10% for the reference tolerance, because every
# current follows iref.
set reference_tolerance 1.1
set high_feed_current [expr {0.554 * $reference_tolerance}]
set low_feed_current [expr {0.142 * $reference_tolerance}]
set high_finger_current [expr {0.137 * $reference_tolerance}]
set low_replica_current [expr {0.146 * $reference_tolerance}]
set string_current [expr {0.020 * $reference_tolerance}]
# vx_rep carries both replicas, vdd and vss the feeds, the string and its mirror
set vx_rep_current [expr {4 * $high_finger_current + $low_replica_current}]
set supply_current [expr {$high_feed_current + $low_feed_current + 2 * $string_current}]
set high_current [expr {$high_feed_current + $string_current}]

# strap widths and via cuts of the DC paths
set supply_width [rated_width m3 $supply_current]
set supply_bus_width [rated_width m2 $supply_current 1.0]
set high_cuts [cuts via2 $high_current]
set low_cuts [cuts via2 $low_feed_current]
set vx_rep_cuts [cuts via2 $vx_rep_current]
set supply_cuts [cuts via2 $supply_current]
set finger_cuts [cuts via1 $high_finger_current]
set low_finger_cuts [cuts via1 [expr {$low_replica_current / 20.0}]]
set feed_strip_cuts [cuts via1 [expr {$high_feed_current / 60.0}]]

# floorplan, in um, x to the right and y up
# From the left: the six filter capacitors at the edge towards the core, their resistors, the
# range muxes and quad A's switches, the supply trunks, the string, the tap channel, the load
# bank, the dump bank and the decoder from x0 on. The replica feeds and the replicas sit above
# the string.
set pitch 10.0
set row0_y 80.0
set x0 172.0
set cap_x 17.5
set cap_pitch 35.0
set cap_y0 18.0
set filter_x 40.0
set switched_x0 43.0
set mux_x 49.5
set trunk_x0 55.0
set track_pitch 0.9
set string_x 67.0
set string_gap_x 1.2
set string_gap_y 1.0
set string_y0 2.0
set channel_gap 2.0
set bank_width 6.5
set vss_bus_y -3.0
set vdd_bus_y -5.5

load dac
snap internal

# generators
generate switch_n sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0
generate switch_p sky130_fd_pr__pfet_01v8 w 8 l 0.15 nf 1 guard 0
generate replica sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 0
generate sink sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0
generate feed_high sky130_fd_pr__pfet_01v8 w 10 l 0.5 nf 120 guard 0
generate feed_low sky130_fd_pr__pfet_01v8 w 10 l 0.5 nf 30 guard 0
generate feed_string sky130_fd_pr__pfet_01v8 w 10 l 0.5 nf 4 guard 0
generate filter_res sky130_fd_pr__res_high_po_1p41 w 1.41 l 7 guard 0
# The kit's generator stops at 30 um a side; the filter capacitor is drawn at its schematic size.
# The generator puts the bottom plate's m4 contact at the cell's right end, so the capacitors are
# flipped to have it at the outer edge, and the m4 from each filter resistor meets only the top plate.
generate filter_cap sky130_fd_pr__cap_mim_m3_1 w 32 l 31 wmax 32 lmax 31
generate hold_res sky130_fd_pr__res_high_po_0p35 w 0.35 l 27 guard 0
generate hold_cap sky130_fd_pr__cap_mim_m3_1 w 15 l 15

# device geometry: source and drain strips at the finger pitch about the cell centre, gate
# contacts above and below the diffusion
set finger_l(switch_n) 0.15
set finger_l(switch_p) 0.15
set finger_l(replica) 0.15
set finger_l(sink) 1.0
set finger_l(feed_high) 0.5
set finger_l(feed_low) 0.5
set finger_l(feed_string) 0.5
set fingers(switch_n) 1
set fingers(switch_p) 1
set fingers(replica) 1
set fingers(sink) 1
set fingers(feed_high) 120
set fingers(feed_low) 30
set fingers(feed_string) 4
proc strip_x {key cx k} {
    global finger_l fingers
    return [expr {$cx + ($k - $fingers($key) / 2.0) * ($finger_l($key) + 0.29)}]
}
proc pad_y {key} {
    global cell_h
    if {[string match feed* $key] || $key eq "switch_p"} {
        return [expr {$cell_h($key) / 2.0 - 0.18}]
    }
    return [expr {$cell_h($key) / 2.0 - 0.165}]
}

# a gate contact left unconnected, grown away from the diffusion to m1's least area
proc pad_fill {key cx cy side} {
    set y [expr {$cy + $side * [pad_y $key]}]
    set y1 [expr {$y - $side * 0.115}]
    set y2 [expr {$y + $side * 0.2}]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect m1 [expr {$cx - 0.145}] $y1 [expr {$cx + 0.145}] $y2
}

# a via stack from m1 up to m3 or m4 at one point
# Its m3 pad is 0.5 um square, for m3's least area.
proc stack {x y top {n 1}} {
    via1 $x $y $n
    if {$top eq "m2"} return
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$top eq "m4"} {via3 $x $y}
}

# tap strips, p+ in the substrate or n+ in a well, with their contacts up to m1
proc tap_column {type x y1 y2} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.12}] [expr {$x + 0.145}] [expr {$y2 - 0.12}]
}
proc tap_row {type y x1 x2} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.12}] [expr {$y - 0.145}] [expr {$x2 - 0.12}] [expr {$y + 0.145}]
}

# ---------------------------------------------------------------------------------------------
# the string, read from ip/dac.spice
# Each segment XRSn, or its parallel pieces XRSna, XRSnb, ..., is one position of the column,
# from low at the bottom to high at the top. Parallel pieces stand side by side.
set netlist [file join [file dirname [info script]] .. ip dac.spice]
set handle [open $netlist]
set positions {}
while {[gets $handle line] >= 0} {
    if {![string match XRS* $line]} continue
    if {![regexp {^XRS([0-9]+)([a-z]?)\s+(\S+)\s+(\S+)\s+vss\s+sky130_fd_pr__res_high_po\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$} \
            $line -> index piece lower upper width length]} {
        error "dac.tcl: cannot read the string line '$line' of $netlist"
    }
    if {![info exists segment($index)]} {
        lappend positions $index
        set segment($index) [list $lower $upper $length 0]
        set string_width $width
    }
    lassign $segment($index) known_lower known_upper known_length count
    if {$lower ne $known_lower || $upper ne $known_upper || $length != $known_length || $width != $string_width} {
        error "dac.tcl: piece '$line' differs from the other pieces of XRS$index or from the string's width"
    }
    set segment($index) [list $lower $upper $length [expr {$count + 1}]]
}
close $handle
if {[llength $positions] == 0} {error "dac.tcl: no string lines (XRS...) in $netlist"}

# the kit's res_high_po widths; the string's width must be one of them within 1%
set kit_width ""
foreach {w name} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
    if {abs($w - $string_width) <= 0.01 * $w} {set kit_width $w; set kit_name $name}
}
if {$kit_width eq ""} {error "dac.tcl: the string's width $string_width is none of the kit's res_high_po widths"}

# positions in order, each joined to the next, from low to high
set previous low
set max_pieces 1
foreach index [lsort -integer $positions] {
    lassign $segment($index) lower upper length count
    if {$lower ne $previous} {error "dac.tcl: XRS$index starts at $lower, not at $previous"}
    set previous $upper
    set max_pieces [expr {max($max_pieces, $count)}]
    set key string_[string map {. p} $length]
    if {![info exists cell_def($key)]} {
        generate $key sky130_fd_pr__res_high_po_$kit_name w $kit_width l $length guard 0
    }
}
if {$previous ne "high"} {error "dac.tcl: the string ends at $previous, not at high"}

set piece_pitch [expr {$kit_width + $string_gap_x}]
set string_right [expr {$string_x + $max_pieces * $piece_pitch - $string_gap_x}]
set head_x [expr {$string_x + $kit_width / 2.0}]
set y $string_y0
set tap_y(low) [expr {$y + 1.08}]
foreach index [lsort -integer $positions] {
    lassign $segment($index) lower upper length count
    set key string_[string map {. p} $length]
    set cy [expr {$y + $cell_h($key) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        place $key string_${index}_$k [expr {$head_x + $k * $piece_pitch}] $cy
    }
    # heads of the pieces joined on m1, bottom and top
    set bottom_head [expr {$y + 1.08}]
    set top_head [expr {$y + $cell_h($key) - 1.08}]
    if {$count > 1} {
        foreach head [list $bottom_head $top_head] {
            rect m1 [expr {$string_x + 0.2}] [expr {$head - 0.8}] \
                [expr {$string_x + ($count - 1) * $piece_pitch + $kit_width - 0.2}] [expr {$head + 0.8}]
        }
    }
    set y [expr {$y + $cell_h($key) + $string_gap_y}]
    # joint to the next position, across the gap, on the first piece
    if {$upper ne "high"} {
        rect m1 [expr {$string_x + 0.2}] $top_head [expr {$string_x + $kit_width - 0.2}] [expr {$y + 1.08}]
        set tap_y($upper) [expr {$y - $string_gap_y / 2.0}]
    } else {
        set tap_y(high) $top_head
    }
}
set string_top $y

# ---------------------------------------------------------------------------------------------
# one transmission gate, nfet then pfet, in a row band centred on y
# The nfet's right strip and the pfet's left strip are the switch's a side, joined on m1; the
# outer strips are its b side, on an m2 strap at y - 0.6. The nfet's gate goes up to an m2 line at
# y + 3.0, the pfet's to one at y + 4.75. The a side is reached at a_y, on the pfet's strip.
set switch_on_dy 3.0
set switch_off_dy 4.75
set switch_b_dy -0.6
proc switch_cell {name bx y a_y a_top} {
    global switch_on_dy switch_off_dy switch_b_dy
    set xn [expr {$bx + 1.2}]
    set xp [expr {$bx + 2.8}]
    place switch_n ${name}_n $xn $y
    place switch_p ${name}_p $xp $y
    set n_b [strip_x switch_n $xn 0]
    set n_a [strip_x switch_n $xn 1]
    set p_a [strip_x switch_p $xp 0]
    set p_b [strip_x switch_p $xp 1]
    # a side
    rect m1 [expr {$n_a - 0.115}] [expr {$y - 0.15}] [expr {$p_a + 0.115}] [expr {$y + 0.15}]
    stack $p_a $a_y $a_top
    # b side
    via1 $n_b [expr {$y + $switch_b_dy}]
    via1 $p_b [expr {$y + $switch_b_dy}]
    # gates, from the top contacts
    set on_y [expr {$y + $switch_on_dy}]
    set off_y [expr {$y + $switch_off_dy}]
    rect m1 [expr {$xn - 0.13}] [expr {$y + [pad_y switch_n] - 0.115}] [expr {$xn + 0.13}] $on_y
    via1 $xn $on_y
    rect m1 [expr {$xp - 0.13}] [expr {$y + [pad_y switch_p] - 0.115}] [expr {$xp + 0.13}] $off_y
    via1 $xp $off_y
    pad_fill switch_n $xn $y -1
    pad_fill switch_p $xp $y -1
    return [list $n_b $p_b $p_a $xn $xp]
}

# wells and taps of a column of switches from y1 to y2
proc switch_wells {bx y1 y2} {
    rect nwell [expr {$bx + 2.8 - 0.545}] $y1 [expr {$bx + 4.35}] $y2
    tap_column p [expr {$bx + 0.25}] $y1 $y2
    tap_column n [expr {$bx + 3.9}] [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]
}

# ---------------------------------------------------------------------------------------------
# the banks, one row per code
set channel_x [expr {$string_right + $channel_gap}]
set bank_l [expr {$channel_x + 32 * $track_pitch + 1.5}]
set bank_d [expr {$bank_l + $bank_width}]
set jog_on_x [expr {$x0 - 2.4}]
set jog_off_x [expr {$x0 - 1.2}]
if {$bank_d + 5.6 > $jog_on_x - 0.5} {error "dac.tcl: the banks run into the decoder at x0 = $x0"}
set bank_y1 [expr {$row0_y - $pitch / 2.0}]
set bank_y2 [expr {$row0_y + 15.5 * $pitch}]
set load_stub_dy 2.0
set dump_stub_dy -2.5
foreach bx [list $bank_l $bank_d] {
    switch_wells $bx $bank_y1 $bank_y2
}
set load_trunk_y [expr {$bank_y1 - 3.0}]
set dump_trunk_y [expr {$bank_y1 - 5.0}]
for {set k 0} {$k < 16} {incr k} {
    set y [expr {$row0_y + $k * $pitch}]
    foreach bx [list $bank_l $bank_d] bank {load dump} dy [list $load_stub_dy $dump_stub_dy] {
        lassign [switch_cell ${bank}_$k $bx $y [expr {$y + $dy}] m4] n_b p_b p_a
        set a_x($bank$k) $p_a
        hstrap m2 [expr {$y + $switch_b_dy}] $n_b [expr {$bx + 5.0}]
        via2 [expr {$bx + 5.0}] [expr {$y + $switch_b_dy}]
    }
    hstrap m2 [expr {$y + $switch_on_dy}] [expr {$bank_l + 1.2}] $jog_on_x
    hstrap m2 [expr {$y + $switch_off_dy}] [expr {$bank_l + 2.8}] $jog_off_x
}
# bank outputs, load and dump, down to their m4 lines to the muxes
foreach bx [list $bank_l $bank_d] y [list $load_trunk_y $dump_trunk_y] {
    vtrunk m3 [expr {$bx + 5.0}] $y [expr {$row0_y + 15 * $pitch}]
    via3 [expr {$bx + 5.0}] $y
}

# ---------------------------------------------------------------------------------------------
# the tap channel: one m3 track a tap, from its joint on the string (an m2 stub) to its bank row
# (an m4 stub)
set taps {}
foreach name [array names tap_y] {
    if {[regexp {^(load|dump)([0-9]+)$} $name]} {lappend taps [list $tap_y($name) $name]}
}
if {[llength $taps] != 32} {error "dac.tcl: the string has [llength $taps] taps, not 32"}
set track 0
foreach entry [lsort -real -index 0 $taps] {
    lassign $entry ty name
    regexp {^(load|dump)([0-9]+)$} $name -> bank k
    set tx [expr {$channel_x + 0.5 + $track * $track_pitch}]
    set row_y [expr {$row0_y + $k * $pitch + ($bank eq "load" ? $load_stub_dy : $dump_stub_dy)}]
    via1 $head_x $ty
    hstrap m2 $ty $head_x $tx
    via2 $tx $ty
    vtrunk m3 $tx $ty $row_y
    via3 $tx $row_y
    hstrap m4 $row_y $tx $a_x($name)
    incr track
}

# ---------------------------------------------------------------------------------------------
# supply buses under the whole DAC, and the trunks beside the muxes
# trunks: vdd, vss, the six handover lines, load, dump, voff
set handover {both_high both_high_b both_low both_low_b even even_b}
set trunk_names [concat {vdd vss} $handover {load dump voff}]
foreach name $trunk_names {
    set trunk($name) [expr {$trunk_x0 + [lsearch $trunk_names $name] * $track_pitch}]
}
rect m2 0 [expr {$vss_bus_y - $supply_bus_width / 2.0}] [expr {$bank_d + 5.6}] [expr {$vss_bus_y + $supply_bus_width / 2.0}]
rect m2 0 [expr {$vdd_bus_y - $supply_bus_width / 2.0}] [expr {$bank_d + 5.6}] [expr {$vdd_bus_y + $supply_bus_width / 2.0}]

# bank taps to the buses
foreach bx [list $bank_l $bank_d] {
    rect m1 [expr {$bx + 0.25 - 0.145}] $vss_bus_y [expr {$bx + 0.25 + 0.145}] [expr {$bank_y1 + 0.5}]
    via1 [expr {$bx + 0.25}] $vss_bus_y
    rect m1 [expr {$bx + 3.9 - 0.145}] $vdd_bus_y [expr {$bx + 3.9 + 0.145}] [expr {$bank_y1 + 0.5}]
    via1 [expr {$bx + 3.9}] $vdd_bus_y
}

# ---------------------------------------------------------------------------------------------
# range muxes and quad A's switches
# name, a side, on gate, off gate, filter
# The a side of the two shorting switches is the other line of their quad, not a trunk.
set muxes {
    XWA1 load vdd vss a_load
    XWA2 dump vdd vss a_dump
    XWB1 load both_high both_high_b b_load
    XWB2 voff both_low both_low_b b_load
    XWB3 dump both_high both_high_b b_dump
    XWB4 vdd both_low both_low_b b_dump
    XWD1 load both_low both_low_b d_load
    XWD2 voff both_high both_high_b d_load
    XWD3 dump both_low both_low_b d_dump
    XWD4 vdd both_high both_high_b d_dump
    XWB5 b_dump even even_b b_load
    XWD5 d_dump even even_b d_load
}
set filters {a_load a_dump b_load b_dump d_load d_dump}
set mux_rows [expr {[llength $muxes] / 5}]
set mux_y0 10.0
set mux_y1 [expr {$mux_y0 - $pitch / 2.0}]
set mux_y2 [expr {$mux_y0 + ($mux_rows - 0.5) * $pitch}]
switch_wells $mux_x $mux_y1 $mux_y2
set j 0
foreach {name a on off filter} $muxes {
    set y [expr {$mux_y0 + $j * $pitch}]
    set a_y [expr {$y + 2.0}]
    lassign [switch_cell $name $mux_x $y $a_y m2] n_b p_b p_a xn xp
    set i [lsearch $filters $filter]
    set sx [expr {$switched_x0 + $i * $track_pitch}]
    hstrap m2 [expr {$y + $switch_b_dy}] $sx $p_b
    via2 $sx [expr {$y + $switch_b_dy}]
    lappend switched_y($filter) [expr {$y + $switch_b_dy}]
    set i [lsearch $filters $a]
    if {$i >= 0} {
        set side_x [expr {$switched_x0 + $i * $track_pitch}]
        lappend switched_y($a) $a_y
    } else {
        set side_x $trunk($a)
    }
    hstrap m2 $a_y $p_a $side_x
    via2 $side_x $a_y
    hstrap m2 [expr {$y + $switch_on_dy}] $xn $trunk($on)
    via2 $trunk($on) [expr {$y + $switch_on_dy}]
    hstrap m2 [expr {$y + $switch_off_dy}] $xp $trunk($off)
    via2 $trunk($off) [expr {$y + $switch_off_dy}]
    incr j
}
rect m1 [expr {$mux_x + 0.25 - 0.145}] $vss_bus_y [expr {$mux_x + 0.25 + 0.145}] [expr {$mux_y1 + 0.5}]
via1 [expr {$mux_x + 0.25}] $vss_bus_y
rect m1 [expr {$mux_x + 3.9 - 0.145}] $vdd_bus_y [expr {$mux_x + 3.9 + 0.145}] [expr {$mux_y1 + 0.5}]
via1 [expr {$mux_x + 3.9}] $vdd_bus_y

# load and dump from the banks on m4
foreach name {load dump} y [list $load_trunk_y $dump_trunk_y] bx [list $bank_l $bank_d] {
    hstrap m4 $y $trunk($name) [expr {$bx + 5.0}]
    via3 $trunk($name) $y
}
set mux_top [expr {$mux_y0 + ($mux_rows - 1) * $pitch + $switch_off_dy}]
foreach name [concat $handover {voff load dump}] {
    vtrunk m3 $trunk($name) [expr {$mux_y0 + 2.0}] $mux_top
}

# ---------------------------------------------------------------------------------------------
# gate filters: resistor, then capacitor to vss, the capacitors at the left edge
set cap_plate_x [expr {$cap_x - 16.5}]
foreach filter $filters i {0 1 2 3 4 5} {
    set y [expr {$cap_y0 + $i * $cap_pitch}]
    place filter_cap cap_$filter $cap_x $y 1
    place filter_res res_$filter $filter_x $y
    set head [expr {$cell_h(filter_res) / 2.0 - 1.08}]
    # top head to the capacitor's top plate on m4
    stack $filter_x [expr {$y + $head}] m4
    hstrap m4 [expr {$y + $head}] [expr {$cap_x - 13.5}] $filter_x
    port_label $filter metal4 [expr {$cap_x - 13.2}] [expr {$y + $head}]
    # bottom head to the switched node
    set sx [expr {$switched_x0 + $i * $track_pitch}]
    via1 $filter_x [expr {$y - $head}]
    hstrap m2 [expr {$y - $head}] $filter_x $sx
    via2 $sx [expr {$y - $head}]
    set ys [concat $switched_y($filter) [list [expr {$y - $head}]]]
    vtrunk m3 $sx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
# bottom plates to vss
set cap_top [expr {$cap_y0 + 5 * $cap_pitch + 15.0}]
vtrunk m3 $cap_plate_x $vss_bus_y $cap_top 0.8
via2 $cap_plate_x $vss_bus_y $supply_cuts

# ---------------------------------------------------------------------------------------------
# replicas and their feeds above the string
set replica_y [expr {$string_top + 12.0}]
set feed_y [expr {$replica_y + 15.0}]
set top_y [expr {$feed_y + 7.5}]

# supply trunks from the buses to the top
vtrunk m3 $trunk(vdd) $vdd_bus_y [expr {$feed_y + 3.0}] $supply_width
via2 $trunk(vdd) $vdd_bus_y $supply_cuts
vtrunk m3 $trunk(vss) $vss_bus_y [expr {$replica_y - 4.3}] $supply_width
via2 $trunk(vss) $vss_bus_y $supply_cuts

# replica row, common centroid between dummies: H at 5, 11, 12 and 18 of 24 fingers
set roles {dummy}
for {set k 0} {$k < 24} {incr k} {
    lappend roles [expr {$k in {5 11 12 18} ? "high" : "low"}]
}
lappend roles dummy
set cell_pitch [expr {$cell_w(replica) + 0.3}]
set high_x [expr {$head_x}]
set low_trunk_x [expr {$string_x - 1.2}]
set replica_x0 [expr {$high_x + 2.5}]
set replica_tap_y [expr {$replica_y - 4.3}]
set high_gate_y [expr {$replica_y + 3.0}]
set low_gate_y [expr {$replica_y - 3.0}]
set high_drain_y [expr {$replica_y + 1.2}]
set low_drain_y [expr {$replica_y - 1.2}]
set finger 0
set high_index 1
set low_index 1
foreach role $roles {
    set cx [expr {$replica_x0 + $finger * $cell_pitch}]
    set s [strip_x replica $cx 0]
    set d [strip_x replica $cx 1]
    switch $role {
        dummy {
            place replica replica_dummy_$finger $cx $replica_y
            set reach [expr {[pad_y replica] + 0.115}]
            rect m1 [expr {$s - 0.115}] [expr {$replica_y - $reach}] [expr {$d + 0.115}] [expr {$replica_y + $reach}]
            rect m1 [expr {$cx - 0.15}] $replica_tap_y [expr {$cx + 0.15}] [expr {$replica_y - $reach}]
        }
        high {
            place replica XMH$high_index $cx $replica_y
            incr high_index
            via1 $s $replica_y $finger_cuts
            via1 $d $high_drain_y $finger_cuts
            rect m1 [expr {$cx - 0.13}] [expr {$replica_y + [pad_y replica] - 0.115}] [expr {$cx + 0.13}] $high_gate_y
            via1 $cx $high_gate_y
            pad_fill replica $cx $replica_y -1
        }
        low {
            place replica XML_$low_index $cx $replica_y
            incr low_index
            via1 $s $replica_y $low_finger_cuts
            via1 $d $low_drain_y $low_finger_cuts
            rect m1 [expr {$cx - 0.13}] $low_gate_y [expr {$cx + 0.13}] [expr {$replica_y - [pad_y replica] + 0.115}]
            via1 $cx $low_gate_y
            pad_fill replica $cx $replica_y 1
        }
    }
    incr finger
}
set replica_x1 [expr {$replica_x0 + ($finger - 1) * $cell_pitch}]
set first_active [expr {$replica_x0 + $cell_pitch}]
set last_active [expr {$replica_x1 - $cell_pitch}]
set vx_rep_w [rated_width m2 $vx_rep_current]
rect m2 [strip_x replica $first_active 0] [expr {$replica_y - $vx_rep_w / 2.0}] \
    [expr {$replica_x1 + 2.0}] [expr {$replica_y + $vx_rep_w / 2.0}]
hstrap m2 $high_drain_y $high_x [strip_x replica $last_active 1]
hstrap m2 $high_gate_y $high_x $last_active
set sink_x [expr {$replica_x1 + 4.0}]
hstrap m2 $low_drain_y [strip_x replica $first_active 0] [expr {$replica_x1 + 1.0}]
rect m2 [expr {$replica_x1 + 0.8}] $low_gate_y [expr {$replica_x1 + 1.2}] $low_drain_y
tap_row p $replica_tap_y [expr {$replica_x0 - 1.0}] [expr {$sink_x + 4.0}]
via1 [expr {$replica_x0 - 0.6}] $replica_tap_y
hstrap m2 $replica_tap_y $trunk(vss) [expr {$replica_x0 - 0.6}]
via2 $trunk(vss) $replica_tap_y $supply_cuts
# vx_rep out on m3
set vx_rep_x [expr {$replica_x1 + 1.8}]
via2 $vx_rep_x $replica_y $vx_rep_cuts y
vtrunk m3 $vx_rep_x $replica_y [expr {$replica_y + 2.0}]
port_label vx_rep metal3 $vx_rep_x [expr {$replica_y + 1.5}]

# high: string top, replica drains and gates, feed drains, on one m3 trunk
via1 $head_x $tap_y(high) $high_cuts
via2 $head_x $tap_y(high) $high_cuts y
vtrunk m3 $high_x $tap_y(high) [expr {$feed_y - 3.0}] [rated_width m3 $high_current]
via2 $high_x $high_drain_y $high_cuts
via2 $high_x $high_gate_y
rect m2 [expr {$high_x - 0.2}] $high_drain_y [expr {$high_x + 0.2}] $high_gate_y

# sinks: XMSD is the diode, XMSS pulls the string's current out of low
set sink_d $sink_x
set sink_s [expr {$sink_x + 3.0}]
place sink XMSD $sink_d $replica_y
place sink XMSS $sink_s $replica_y
set sink_line_y $high_gate_y
foreach cx [list $sink_d $sink_s] {
    # source down to the tap row, clear of the wide bottom gate contact
    set s [strip_x sink $cx 0]
    set jog_x [expr {$cx - 1.3}]
    rect m1 $jog_x [expr {$replica_y - 1.9}] [expr {$s + 0.115}] [expr {$replica_y - 1.6}]
    rect m1 $jog_x $replica_tap_y [expr {$jog_x + 0.24}] [expr {$replica_y - 1.6}]
    rect m1 [expr {$cx - 0.13}] [expr {$replica_y + [pad_y sink] - 0.115}] [expr {$cx + 0.13}] $sink_line_y
    via1 $cx $sink_line_y
}
via1 [strip_x sink $sink_d 1] $high_drain_y
rect m2 [expr {[strip_x sink $sink_d 1] - 0.18}] $high_drain_y [expr {[strip_x sink $sink_d 1] + 0.18}] $sink_line_y
set xmss_d [strip_x sink $sink_s 1]
via1 $xmss_d $low_drain_y
rect m2 [expr {$xmss_d - 0.18}] $low_gate_y [expr {$xmss_d + 0.18}] $low_drain_y

# feed row: XMF1, XMFS, XMSP, XMF2 in one well, sources to vdd at feed_y + 3, drains at feed_y - 3
set feed_x0 [expr {$string_x - 3.0}]
set x $feed_x0
set feed_order {XMF1 feed_high high XMFS feed_string high XMSP feed_string sink XMF2 feed_low low}
foreach {name key net} $feed_order {
    set cx [expr {$x + $cell_w($key) / 2.0}]
    place $key $name $cx $feed_y
    set feed_left($name) [strip_x $key $cx 0]
    set feed_right($name) [strip_x $key $cx $fingers($key)]
    for {set k 0} {$k <= $fingers($key)} {incr k} {
        set sx [strip_x $key $cx $k]
        if {$k % 2 == 0} {
            via1 $sx [expr {$feed_y + 3.0}] $feed_strip_cuts
        } else {
            via1 $sx [expr {$feed_y - 3.0}] $feed_strip_cuts
        }
    }
    # gates: one m1 bar over the top contacts
    set bar_y [expr {$feed_y + [pad_y $key]}]
    rect m1 [expr {[strip_x $key $cx 0] + 0.2}] [expr {$bar_y - 0.115}] [expr {[strip_x $key $cx $fingers($key)] - 0.2}] [expr {$bar_y + 0.115}]
    via1 [expr {[strip_x $key $cx 0] + ($finger_l($key) + 0.29) / 2.0}] [expr {$bar_y + 0.04}]
    set x [expr {$x + $cell_w($key) + 1.0}]
}
set feed_x1 [expr {$x - 1.0}]
rect nwell [expr {$feed_x0 - 1.5}] [expr {$feed_y - 5.5}] [expr {$feed_x1 + 0.5}] [expr {$feed_y + 7.2}]
tap_row n [expr {$feed_y + 6.4}] [expr {$feed_x0 - 1.2}] $feed_x1
# sources and well to vdd
hstrap m2 [expr {$feed_y + 3.0}] $trunk(vdd) $feed_right(XMF2)
via2 $trunk(vdd) [expr {$feed_y + 3.0}] $supply_cuts
via1 [expr {$feed_x0 - 0.8}] [expr {$feed_y + 6.4}]
rect m2 [expr {$feed_x0 - 1.0}] [expr {$feed_y + 3.0}] [expr {$feed_x0 - 0.6}] [expr {$feed_y + 6.4}]
# gates on one m2 line, vfeed
set vfeed_y [expr {$feed_y + [pad_y feed_high] + 0.04}]
hstrap m2 $vfeed_y [expr {$feed_left(XMF1) + 0.2}] [expr {$feed_right(XMF2) - 0.2}]
port_label vfeed metal2 [expr {$feed_left(XMFS)}] $vfeed_y
# drains
hstrap m2 [expr {$feed_y - 3.0}] $feed_left(XMF1) $feed_right(XMFS)
via2 $high_x [expr {$feed_y - 3.0}] $high_cuts
hstrap m2 [expr {$feed_y - 3.0}] $feed_left(XMSP) $feed_right(XMSP)
hstrap m2 [expr {$feed_y - 3.0}] $feed_left(XMF2) $feed_right(XMF2)
set sink_up [expr {$feed_left(XMSP) + 0.8}]
via2 $sink_up [expr {$feed_y - 3.0}]
vtrunk m3 $sink_up $sink_line_y [expr {$feed_y - 3.0}]
via2 $sink_up $sink_line_y
hstrap m2 $sink_line_y $sink_d $sink_up
set low_up [expr {$feed_left(XMF2) + 0.8}]
via2 $low_up [expr {$feed_y - 3.0}] $low_cuts
vtrunk m3 $low_up $low_gate_y [expr {$feed_y - 3.0}]
via2 $low_up $low_gate_y $low_cuts
# low: string bottom, replica gates and drains, XMSS, XMF2
hstrap m2 $low_gate_y $low_trunk_x $low_up
via2 $low_trunk_x $low_gate_y $low_cuts
vtrunk m3 $low_trunk_x $tap_y(low) $low_gate_y
via1 $head_x $tap_y(low)
hstrap m2 $tap_y(low) $low_trunk_x $head_x
via2 $low_trunk_x $tap_y(low)

# ports on the trunks
port_label vdd metal3 $trunk(vdd) [expr {$mux_y0 + 50.0}]
port_label vss metal3 $trunk(vss) [expr {$mux_y0 + 50.0}]
port_label voff metal3 $trunk(voff) [expr {$mux_y0 + 50.0}]

# ---------------------------------------------------------------------------------------------
# decoder
if {![info exists without_decoder]} {
    source [file join [file dirname [info script]] dac_decoder.tcl]
    set pins [decoder_draw $x0 $row0_y $pitch]
    lassign [dict get $pins bbox] dx1 dy1 dx2 dy2
    if {$dx1 < $x0 - 1e-6 || $dy2 > $replica_y - 6.0} {
        error "dac.tcl: the decoder's extent [dict get $pins bbox] overlaps the analog part"
    }
    # selects: each decoder stub jogs on m3 to the bank's own line, select k at x0 - 2.4 and its
    # complement at x0 - 1.2
    for {set k 0} {$k < 16} {incr k} {
        set y [expr {$row0_y + $k * $pitch}]
        foreach pin [list select$k select${k}_b] jog_x [list $jog_on_x $jog_off_x] dy [list $switch_on_dy $switch_off_dy] {
            lassign [dict get $pins $pin] layer px py
            if {$layer ne "metal2" || abs($px - $x0) > 1e-6} {error "dac.tcl: $pin is not an m2 stub at x0: $layer $px $py"}
            rect m2 $jog_x [expr {$py - 0.13}] $x0 [expr {$py + 0.13}]
            via2 $jog_x $py
            via2 $jog_x [expr {$y + $dy}]
            vtrunk m3 $jog_x $py [expr {$y + $dy}]
        }
    }
    # supplies: the decoder's trunks down to the buses
    foreach name {vss vdd} bus_y [list $vss_bus_y $vdd_bus_y] {
        lassign [dict get $pins $name] layer px py
        vtrunk m3 $px $bus_y $py
        via2 $px $bus_y
        rect m2 [expr {$bank_d + 5.0}] [expr {$bus_y - $supply_bus_width / 2.0}] [expr {$px + 0.4}] [expr {$bus_y + $supply_bus_width / 2.0}]
    }
    # handover lines: down from the decoder's bottom edge, under the buses on m2, up the mux trunks
    foreach name $handover line_y {-8.0 -9.5 -11.0 -12.5 -14.0 -15.5} {
        lassign [dict get $pins $name] layer px py
        vtrunk m3 $px $line_y $py
        via2 $px $line_y
        hstrap m2 $line_y $trunk($name) $px
        via2 $trunk($name) $line_y
        vtrunk m3 $trunk($name) $line_y [expr {$mux_y0 + 2.0}]
    }
    # code and range pins
    foreach name {code0 code1 code2 code3 range_hi} {
        lassign [dict get $pins $name] layer px py
        port_label $name $layer $px $py
    }

    # range hold: four resistor pieces in series from range_low, over the decoder, then the
    # capacitor to vss
    lassign [dict get $pins range_low] layer low_x low_y
    lassign [dict get $pins range_hold] layer hold_x hold_y
    lassign [dict get $pins vss] layer vss_x vss_y
    set hold_res_y0 [expr {$low_y + 2.0}]
    set hold_res_cy [expr {$hold_res_y0 + $cell_h(hold_res) / 2.0}]
    set hold_res_x0 [expr {$x0 + 4.0}]
    set head [expr {$cell_h(hold_res) / 2.0 - 0.2}]
    for {set k 0} {$k < 4} {incr k} {
        set rx($k) [expr {$hold_res_x0 + $k * 1.5}]
        place hold_res XRD[expr {$k + 1}] $rx($k) $hold_res_cy
    }
    # serpentine: bottom of 0 is range_low, tops of 0 and 1 joined, bottoms of 1 and 2, tops of 2
    # and 3, bottom of 3 is range_hold
    set bottom_y [expr {$hold_res_cy - $head}]
    set top_y [expr {$hold_res_cy + $head}]
    foreach {k1 k2 y} [list 0 1 $top_y 1 2 $bottom_y 2 3 $top_y] {
        rect m1 [expr {$rx($k1) - 0.13}] [expr {$y - 0.13}] [expr {$rx($k2) + 0.13}] [expr {$y + 0.13}]
    }
    set low_strap_y [expr {$bottom_y - 1.4}]
    via1 $rx(0) $bottom_y
    rect m2 [expr {$rx(0) - 0.2}] $low_strap_y [expr {$rx(0) + 0.2}] $bottom_y
    hstrap m2 $low_strap_y $rx(0) $low_x
    via2 $low_x $low_strap_y
    vtrunk m3 $low_x $low_y $low_strap_y
    via1 $rx(3) $bottom_y
    set hold_cap_x [expr {$rx(3) + 3.0 + $cell_w(hold_cap) / 2.0}]
    set hold_cap_y [expr {$hold_res_cy}]
    place hold_cap XRDC $hold_cap_x $hold_cap_y 1
    # top plate on m4 from the last piece, bottom plate at the cell's left edge down to vss
    set hold_m4_y [expr {$bottom_y + 1.0}]
    rect m2 [expr {$rx(3) - 0.2}] $bottom_y [expr {$rx(3) + 0.2}] $hold_m4_y
    via2 $rx(3) $hold_m4_y
    rect m3 [expr {$rx(3) - 0.25}] [expr {$hold_m4_y - 0.25}] [expr {$rx(3) + 0.25}] [expr {$hold_m4_y + 0.25}]
    via3 $rx(3) $hold_m4_y
    hstrap m4 $hold_m4_y $rx(3) [expr {$hold_cap_x}]
    rect m4 [expr {$hold_cap_x - 0.3}] $hold_m4_y [expr {$hold_cap_x + 0.3}] $hold_cap_y
    hstrap m2 [expr {$bottom_y - 0.6}] $hold_x $rx(3)
    rect m2 [expr {$rx(3) - 0.2}] [expr {$bottom_y - 0.6}] [expr {$rx(3) + 0.2}] $bottom_y
    via2 $hold_x [expr {$bottom_y - 0.6}]
    vtrunk m3 $hold_x $hold_y [expr {$bottom_y - 0.6}]
    set plate_x [expr {$hold_cap_x - $cell_w(hold_cap) / 2.0 + 0.5}]
    vtrunk m3 $plate_x [expr {$hold_cap_y - 5.0}] $hold_cap_y
    hstrap m3 [expr {$hold_cap_y - 5.0}] [expr {$vss_x - 0.2}] $plate_x
    vtrunk m3 $vss_x $vss_y [expr {$hold_cap_y - 4.8}]
} else {
    # scratch: selects and range lines are ports
    for {set k 0} {$k < 16} {incr k} {
        set y [expr {$row0_y + $k * $pitch}]
        port_label select$k metal2 $jog_on_x [expr {$y + $switch_on_dy}]
        port_label select${k}_b metal2 $jog_off_x [expr {$y + $switch_off_dy}]
    }
    foreach name $handover {
        port_label $name metal3 $trunk($name) [expr {$mux_y0 + 2.5}]
    }
}

# write out
save dac
gds write dac.gds
quit -noprompt
