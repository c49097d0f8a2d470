# Gain DAC code decoder, drawn flat into the edit cell by decoder_draw

# The gates carry microamps, so every link is a single via and no rating table is needed.

# row geometry, in um
# Tracks are offsets of the m2 tracks from the device line of a row.
array set decoder {
    device_pitch 1.0
    well_gap 1.4
    tap_offset 0.9
    up1 1.8
    up2 2.3
    down1 -1.8
    down2 -2.3
    track_half 0.13
    column_pitch 0.8
    column_half 0.2
    lower_pitch 5.4
}

# row centres sit on the 5 nm grid, so every via and strap edge does too
proc decoder_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# extent of everything drawn, for the returned bbox
proc decoder_grow {x1 y1 x2 y2} {
    global decoder_box
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    if {![info exists decoder_box]} {
        set decoder_box [list $x1 $y1 $x2 $y2]
        return
    }
    lassign $decoder_box a b c d
    set decoder_box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
        [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

proc decoder_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer $x1 $y1 $x2 $y2
    decoder_grow $x1 $y1 $x2 $y2
}

# single vias, m1 running vertically and m2 horizontally at a via1
proc decoder_via1 {x y} {
    decoder_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    decoder_rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    decoder_rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc decoder_via2 {x y} {
    decoder_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    foreach layer {m2 m3} {
        decoder_rect $layer [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
    }
}

# horizontal m2 track
proc decoder_track {y x1 x2} {
    global decoder
    decoder_rect m2 $x1 [expr {$y - $decoder(track_half)}] $x2 [expr {$y + $decoder(track_half)}]
}

# vertical m3 line with a via2 at each end
proc decoder_column {x y1 y2} {
    global decoder
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    decoder_rect m3 [expr {$x - $decoder(column_half)}] [expr {$y1 - 0.19}] \
        [expr {$x + $decoder(column_half)}] [expr {$y2 + 0.19}]
}

# one device, centred on its channel
proc decoder_device {key name x y} {
    global cell_w cell_h
    place $key $name $x $y
    decoder_grow [expr {$x - $cell_w($key) / 2.0}] [expr {$y - $cell_h($key) / 2.0}] \
        [expr {$x + $cell_w($key) / 2.0}] [expr {$y + $cell_h($key) / 2.0}]
}

# gate of a device at x, taken up (side 1) or down (side -1) to a track
# The generator contacts the gate at both ends, with the pad centre 0.275 um (nfet) or 0.32 um
# (pfet) beyond the diffusion. The unused pad alone is under the m1 minimum area, so it gets a
# short stub too.
proc decoder_gate {key x y side track} {
    global decoder_width
    set width $decoder_width($key)
    set pad [expr {$width / 2.0 + ([string match decoder_p* $key] ? 0.32 : 0.275)}]
    decoder_rect m1 [expr {$x - 0.13}] [expr {$y + $side * $pad}] [expr {$x + 0.13}] $track
    decoder_via1 $x $track
    decoder_rect m1 [expr {$x - 0.13}] [expr {$y - $side * $pad}] \
        [expr {$x + 0.13}] [expr {$y - $side * ($pad + 0.235)}]
}

# m1 joining the facing source or drain strips of two devices at x1 < x2
proc decoder_bridge {x1 x2 y half} {
    decoder_rect m1 [expr {$x1 + 0.105}] [expr {$y - $half}] [expr {$x2 - 0.105}] [expr {$y + $half}]
}

# riser from a bridge between gates x1 < x2 to a track
# It keeps 0.145 um clear of both gate pads.
proc decoder_riser {x1 x2 y track} {
    decoder_rect m1 [expr {$x1 + 0.29}] $y [expr {$x2 - 0.29}] $track
    decoder_via1 [expr {($x1 + $x2) / 2.0}] $track
}

# riser from the outer strip of the device at x, on the side given by side, to a track
proc decoder_edge_riser {width x y side track} {
    set near [expr {$x + $side * 0.29}]
    set far [expr {$x + $side * 0.55}]
    set foot [expr {$track > $y ? $y - $width / 2.0 : $y + $width / 2.0}]
    decoder_rect m1 $near $foot $far $track
    decoder_via1 [expr {$x + $side * 0.42}] $track
}

# substrate and well taps, 0.5 um by 1 um, with a via1 at the centre
proc decoder_tap {kind x y} {
    if {$kind eq "substrate"} {
        lassign {psd psc} diffusion contact
    } else {
        lassign {nsd nsc} diffusion contact
    }
    decoder_rect $diffusion [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.5}]
    decoder_rect $contact [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    decoder_rect li [expr {$x - 0.085}] [expr {$y - 0.38}] [expr {$x + 0.085}] [expr {$y + 0.38}]
    decoder_rect mcon [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    decoder_rect m1 [expr {$x - 0.145}] [expr {$y - 0.36}] [expr {$x + 0.145}] [expr {$y + 0.36}]
}

# substrate tap at the left end of a row and well tap at its right end
proc decoder_row_taps {y} {
    global decoder_x
    lassign $decoder_x vss_x ptap_x n0 n1 n2 p0 p1 p2 ntap_x vdd_x
    decoder_tap substrate $ptap_x $y
    decoder_tap well $ntap_x $y
}

# m2 track from a strip or gate at x out to a bus column, with its via2
proc decoder_to_column {y x column_x} {
    decoder_track $y $x [expr {$column_x + 0.2}]
    decoder_via2 $column_x $y
}

# sources joined at source_x and the substrate tap, out to the vss trunk on the device line
proc decoder_vss {y source_x} {
    global decoder_x
    lassign $decoder_x vss_x ptap_x
    decoder_via1 $ptap_x $y
    decoder_via1 $source_x $y
    decoder_track $y [expr {$vss_x - 0.2}] [expr {$source_x + 0.18}]
    decoder_via2 $vss_x $y
}

# pfet sources bridged between the first two pfets and the well tap, out to the vdd trunk
proc decoder_vdd {y} {
    global decoder_x
    lassign $decoder_x vss_x ptap_x n0 n1 n2 p0 p1 p2 ntap_x vdd_x
    set bridge [expr {($p0 + $p1) / 2.0}]
    decoder_via1 $bridge $y
    decoder_via1 $ntap_x $y
    decoder_to_column $y [expr {$bridge - 0.18}] $vdd_x
}

# NOR2 of the lines at a_x and b_x, then its complement, in one row
# nfets a, b, inverter; pfets inverter, b, a. The inputs come from their bus columns on the two
# tracks down, and the output rises to the first track up, where the caller takes it on. The
# complement is the shared drain strip of the inverter, at z_x on the device line.
proc decoder_nor_cells {name y a_x b_x} {
    global decoder_x decoder
    lassign $decoder_x vss_x ptap_x n0 n1 n2 p0 p1 p2 ntap_x vdd_x
    set u1 [expr {$y + $decoder(up1)}]
    set u2 [expr {$y + $decoder(up2)}]
    set d1 [expr {$y + $decoder(down1)}]
    set d2 [expr {$y + $decoder(down2)}]

    decoder_device decoder_n05 decoder_${name}_na $n0 $y
    decoder_device decoder_n05 decoder_${name}_nb $n1 $y
    decoder_device decoder_n05 decoder_${name}_ni $n2 $y
    decoder_device decoder_p1 decoder_${name}_pi $p0 $y
    decoder_device decoder_p2 decoder_${name}_pb $p1 $y
    decoder_device decoder_p2 decoder_${name}_pa $p2 $y
    decoder_row_taps $y

    # strips shared by neighbours
    decoder_bridge $n0 $n1 $y 0.25
    decoder_bridge $n1 $n2 $y 0.25
    decoder_bridge $n2 $p0 $y 0.25
    decoder_bridge $p0 $p1 $y 0.5
    decoder_bridge $p1 $p2 $y 1.0

    # gates
    decoder_gate decoder_n05 $n0 $y -1 $d1
    decoder_gate decoder_p2 $p2 $y -1 $d1
    decoder_gate decoder_n05 $n1 $y -1 $d2
    decoder_gate decoder_p2 $p1 $y -1 $d2
    decoder_gate decoder_n05 $n2 $y 1 $u1
    decoder_gate decoder_p1 $p0 $y 1 $u1

    # output up to the first track
    decoder_riser $n0 $n1 $y $u1
    decoder_edge_riser 2 $p2 $y 1 $u1

    # vss
    decoder_riser $n1 $n2 $y $u2
    decoder_edge_riser 0.5 $n0 $y -1 $u2
    decoder_rect m1 [expr {$ptap_x - 0.13}] $y [expr {$ptap_x + 0.13}] $u2
    decoder_via1 $ptap_x $u2
    decoder_track $u2 [expr {$vss_x - 0.2}] [expr {($n1 + $n2) / 2.0 + 0.18}]
    decoder_via2 $vss_x $u2

    # vdd
    decoder_vdd $y

    # inputs
    decoder_to_column $d1 [expr {$n0 - 0.18}] $a_x
    decoder_to_column $d2 [expr {$n1 - 0.18}] $b_x
    return [expr {($n2 + $p0) / 2.0}]
}

# one-hot select row: the select on the first track up and its complement on the device line,
# both running left to x0
proc decoder_select_row {k y x0 lower_x upper_x} {
    global decoder_x decoder
    lassign $decoder_x vss_x ptap_x n0 n1 n2 p0 p1 p2
    set z_x [decoder_nor_cells select$k $y $lower_x $upper_x]
    decoder_track [expr {$y + $decoder(up1)}] $x0 [expr {$p2 + 0.6}]
    decoder_via1 $z_x $y
    decoder_track $y $x0 [expr {$z_x + 0.18}]
}

# handover row: the output out to a bus column on the first track up, and the complement, which
# rises to the second track up, whose left part carries vss, out to another
proc decoder_nor_row {name y a_x b_x out_x out_b_x} {
    global decoder_x decoder
    lassign $decoder_x vss_x ptap_x n0 n1
    set u1 [expr {$y + $decoder(up1)}]
    set u2 [expr {$y + $decoder(up2)}]
    set z_x [decoder_nor_cells $name $y $a_x $b_x]
    decoder_to_column $u1 [expr {($n0 + $n1) / 2.0 - 0.18}] $out_x
    decoder_rect m1 [expr {$z_x - 0.13}] $y [expr {$z_x + 0.13}] $u2
    decoder_via1 $z_x $u2
    decoder_to_column $u2 [expr {$z_x - 0.18}] $out_b_x
}

# NAND2 predecoder row: nfets b (at vss), a; pfets a, b
proc decoder_nand_row {name y a_x b_x out_x} {
    global decoder_x decoder
    lassign $decoder_x vss_x ptap_x n0 n1 n2 p0 p1 p2 ntap_x vdd_x
    set t0 $y
    set u1 [expr {$y + $decoder(up1)}]
    set d1 [expr {$y + $decoder(down1)}]
    set d2 [expr {$y + $decoder(down2)}]

    decoder_device decoder_n1 decoder_${name}_nb $n1 $y
    decoder_device decoder_n1 decoder_${name}_na $n2 $y
    decoder_device decoder_p1 decoder_${name}_pa $p0 $y
    decoder_device decoder_p1 decoder_${name}_pb $p1 $y
    decoder_row_taps $y

    decoder_bridge $n1 $n2 $y 0.5
    decoder_bridge $n2 $p0 $y 0.5
    decoder_bridge $p0 $p1 $y 0.5

    decoder_gate decoder_n1 $n2 $y -1 $d1
    decoder_gate decoder_p1 $p0 $y -1 $d1
    decoder_gate decoder_n1 $n1 $y -1 $d2
    decoder_gate decoder_p1 $p1 $y -1 $d2
    decoder_to_column $d1 [expr {$n2 - 0.18}] $a_x
    decoder_to_column $d2 [expr {$n1 - 0.18}] $b_x

    # output
    decoder_riser $n2 $p0 $y $u1
    decoder_edge_riser 1 $p1 $y 1 $u1
    decoder_to_column $u1 [expr {($n2 + $p0) / 2.0 - 0.18}] $out_x

    # supplies
    decoder_vss $t0 [expr {$n1 - 0.22}]
    decoder_vdd $t0
}

# buffer row: two inverters in series, in to middle to out
# nfets second (out at the outer strip), first; pfets first, second
proc decoder_buffer_row {name y in_x middle_x out_x} {
    global decoder_x decoder
    lassign $decoder_x vss_x ptap_x n0 n1 n2 p0 p1 p2 ntap_x vdd_x
    set t0 $y
    set u1 [expr {$y + $decoder(up1)}]
    set u2 [expr {$y + $decoder(up2)}]
    set d1 [expr {$y + $decoder(down1)}]

    decoder_device decoder_n05 decoder_${name}_n2 $n1 $y
    decoder_device decoder_n05 decoder_${name}_n1 $n2 $y
    decoder_device decoder_p1 decoder_${name}_p1 $p0 $y
    decoder_device decoder_p1 decoder_${name}_p2 $p1 $y
    decoder_row_taps $y

    decoder_bridge $n1 $n2 $y 0.25
    decoder_bridge $n2 $p0 $y 0.25
    decoder_bridge $p0 $p1 $y 0.5

    # input
    decoder_gate decoder_n05 $n2 $y 1 $u2
    decoder_gate decoder_p1 $p0 $y 1 $u2
    decoder_to_column $u2 [expr {$n2 - 0.18}] $in_x

    # middle
    decoder_riser $n2 $p0 $y $d1
    decoder_gate decoder_n05 $n1 $y -1 $d1
    decoder_gate decoder_p1 $p1 $y -1 $d1
    decoder_to_column $d1 [expr {$n1 - 0.18}] $middle_x

    # output
    decoder_edge_riser 0.5 $n1 $y -1 $u1
    decoder_edge_riser 1 $p1 $y 1 $u1
    decoder_to_column $u1 [expr {$n1 - 0.6}] $out_x

    # supplies
    decoder_vss $t0 [expr {($n1 + $n2) / 2.0}]
    decoder_vdd $t0
}

# Every gate row is one line of devices, nfets on the left and pfets on the right in an n-well
# stripe that runs through all rows, with a substrate tap at its left end and a well tap at its
# right end. Local wiring is m1, each row has five m2 tracks (on the device line, two above and
# two below), and the buses and the supply trunks are vertical m3.
proc decoder_draw {x0 y0 pitch} {
    global decoder decoder_x decoder_box decoder_width
    unset -nocomplain decoder_box

    foreach {key device width} {
        decoder_n05 nfet 0.5
        decoder_n1 nfet 1
        decoder_p1 pfet 1
        decoder_p2 pfet 2
    } {
        generate $key sky130_fd_pr__${device}_01v8 w $width l 0.15 nf 1 guard 0
        set decoder_width($key) $width
    }

    # columns from x0: vss trunk, substrate tap, three nfet slots, three pfet slots, well tap,
    # vdd trunk, then the m3 buses
    set vss_x [expr {$x0 + 0.8}]
    set ptap_x [expr {$x0 + 2.0}]
    set n0 [expr {$ptap_x + $decoder(tap_offset)}]
    set n1 [expr {$n0 + $decoder(device_pitch)}]
    set n2 [expr {$n1 + $decoder(device_pitch)}]
    set p0 [expr {$n2 + $decoder(well_gap)}]
    set p1 [expr {$p0 + $decoder(device_pitch)}]
    set p2 [expr {$p1 + $decoder(device_pitch)}]
    set ntap_x [expr {$p2 + $decoder(tap_offset)}]
    set vdd_x [expr {$ntap_x + 1.2}]
    set decoder_x [list $vss_x $ptap_x $n0 $n1 $n2 $p0 $p1 $p2 $ntap_x $vdd_x]
    for {set c 0} {$c < 24} {incr c} {
        set column($c) [expr {$vdd_x + 1.0 + $c * $decoder(column_pitch)}]
    }

    # bus columns
    # Columns 0 to 7 carry lower0_b..3_b and upper0_b..3_b from the predecoders up. Below the
    # predecoders the same columns bring code0..3 and range_hi in at the bottom edge. Columns 8
    # to 15 carry bit0, bit0_b, ... bit3_b up from the buffers. Columns 16 and 17 take range_low
    # and range_high up to the handover rows over the selects, and 18 to 23 bring the handover
    # lines down to the bottom edge. Over the selects, columns 0 to 2 join the handover rows.
    for {set j 0} {$j < 4} {incr j} {
        set lower_x($j) $column($j)
        set upper_x($j) $column([expr {4 + $j}])
        set code_x($j) $column($j)
        set bit_x($j) $column([expr {8 + 2 * $j}])
        set bit_b_x($j) $column([expr {9 + 2 * $j}])
    }
    set range_hi_x $column(4)
    set range_low_x $column(16)
    set range_high_x $column(17)
    set hold_x $column(0)
    set late_x $column(1)
    set late_low_x $column(2)
    set handover {both_low both_low_b both_high both_high_b even even_b}
    foreach name $handover c {18 19 20 21 22 23} {
        set line_x($name) $column($c)
    }

    # rows below row 0, from the top: upper predecoders 3..0, lower predecoders 3..0,
    # bit buffers 3..0, range buffer
    set row_y [decoder_grid [expr {$y0 - $pitch / 2.0 - $decoder(lower_pitch) / 2.0}]]
    for {set j 3} {$j >= 0} {incr j -1} {
        set upper_row($j) $row_y
        set row_y [decoder_grid [expr {$row_y - $decoder(lower_pitch)}]]
    }
    for {set j 3} {$j >= 0} {incr j -1} {
        set lower_row($j) $row_y
        set row_y [decoder_grid [expr {$row_y - $decoder(lower_pitch)}]]
    }
    for {set j 3} {$j >= 0} {incr j -1} {
        set buffer_row($j) $row_y
        set row_y [decoder_grid [expr {$row_y - $decoder(lower_pitch)}]]
    }
    set range_row $row_y
    set bottom [expr {$range_row - $decoder(lower_pitch) / 2.0}]
    set edge [expr {$bottom + 0.19}]
    set select_top [decoder_grid [expr {$y0 + 15 * $pitch}]]

    # rows over the selects, from the bottom: range hold buffer, then the handover NORs
    set row_y $select_top
    foreach name {hold low high even} {
        set row_y [decoder_grid [expr {$row_y + $decoder(lower_pitch)}]]
        set handover_row($name) $row_y
    }
    set top_row $row_y
    set top [expr {$top_row + $decoder(up2) + 0.3}]

    # n-well stripe under every pfet and well tap
    decoder_rect nwell [expr {$p0 - 0.6}] [expr {$range_row - 1.2}] [expr {$ntap_x + 0.5}] [expr {$top_row + 1.6}]

    # supply trunks, full height
    foreach x [list $vss_x $vdd_x] {
        decoder_rect m3 [expr {$x - $decoder(column_half)}] $bottom [expr {$x + $decoder(column_half)}] $top
    }

    # one-hot select rows
    for {set k 0} {$k < 16} {incr k} {
        set y [decoder_grid [expr {$y0 + $k * $pitch}]]
        decoder_select_row $k $y $x0 $lower_x([expr {$k % 4}]) $upper_x([expr {$k / 4}])
        set pins(select$k) [list metal2 $x0 [expr {$y + $decoder(up1)}]]
        set pins(select${k}_b) [list metal2 $x0 $y]
    }

    # predecoders, active low
    # Lower line j is low for bit1 bit0 = j, upper line j for bit3 bit2 = j.
    for {set j 0} {$j < 4} {incr j} {
        foreach side {lower upper} low {0 2} {
            set high [expr {$low + 1}]
            set a_x [expr {$j & 1 ? $bit_x($low) : $bit_b_x($low)}]
            set b_x [expr {$j & 2 ? $bit_x($high) : $bit_b_x($high)}]
            set y [set ${side}_row($j)]
            set out_x [set ${side}_x($j)]
            decoder_nand_row ${side}$j $y $a_x $b_x $out_x
            if {$side eq "lower"} {
                set reach [expr {[decoder_grid [expr {$y0 + (12 + $j) * $pitch}]] + $decoder(down1)}]
            } else {
                set reach [expr {[decoder_grid [expr {$y0 + (4 * $j + 3) * $pitch}]] + $decoder(down2)}]
            }
            decoder_column $out_x [expr {$y + $decoder(up1)}] $reach
        }
    }

    # bit buffers, each line up to the last predecoder that takes it
    for {set j 0} {$j < 4} {incr j} {
        set y $buffer_row($j)
        decoder_buffer_row bit$j $y $code_x($j) $bit_b_x($j) $bit_x($j)
        decoder_column $code_x($j) $edge [expr {$y + $decoder(up2)}]
        set pins(code$j) [list metal3 $code_x($j) [expr {$bottom + 0.5}]]
        set reach [expr {$j < 2 ? $lower_row(3) : $upper_row(3)}]
        decoder_column $bit_x($j) [expr {$y + $decoder(up1)}] [expr {$reach + $decoder(down1)}]
        decoder_column $bit_b_x($j) [expr {$y + $decoder(down1)}] [expr {$reach + $decoder(down1)}]
    }

    # range buffers
    decoder_buffer_row range $range_row $range_hi_x $range_low_x $range_high_x
    decoder_column $range_hi_x $edge [expr {$range_row + $decoder(up2)}]
    set pins(range_hi) [list metal3 $range_hi_x [expr {$bottom + 0.5}]]

    # range hold buffer, from the hold capacitor's node to range_late and late_low
    set y $handover_row(hold)
    decoder_buffer_row hold $y $hold_x $late_x $late_low_x
    set hold_top [expr {$top + 3.0}]
    decoder_column $hold_x [expr {$y + $decoder(up2)}] $hold_top
    set pins(range_hold) [list metal3 $hold_x $hold_top]

    # handover: both_low = NOR(range_high, range_late), both_high = NOR(range_low, late_low),
    # even = NOR(both_low, both_high), each with its complement
    set y $handover_row(low)
    decoder_nor_row handover_low $y $range_high_x $late_x $line_x(both_low) $line_x(both_low_b)
    decoder_column $range_high_x [expr {$range_row + $decoder(up1)}] [expr {$y + $decoder(down1)}]
    decoder_column $late_x [expr {$handover_row(hold) + $decoder(down1)}] [expr {$y + $decoder(down2)}]
    set y $handover_row(high)
    decoder_nor_row handover_high $y $range_low_x $late_low_x $line_x(both_high) $line_x(both_high_b)
    decoder_column $late_low_x [expr {$handover_row(hold) + $decoder(up1)}] [expr {$y + $decoder(down2)}]
    set y $handover_row(even)
    decoder_nor_row handover_even $y $line_x(both_low) $line_x(both_high) $line_x(even) $line_x(even_b)

    # range_low up past the handover rows to the hold resistor
    decoder_column $range_low_x [expr {$range_row + $decoder(down1)}] $hold_top
    set pins(range_low) [list metal3 $range_low_x $hold_top]

    # handover lines down to the bottom edge
    foreach name $handover {
        set from_row [dict get {both_low low both_low_b low both_high high both_high_b high even even even_b even} $name]
        set reach [expr {$handover_row($from_row) + $decoder(up2)}]
        if {$name in {both_low both_high}} {
            set reach [expr {$handover_row(even) + $decoder(down1)}]
        }
        decoder_column $line_x($name) $edge $reach
        set pins($name) [list metal3 $line_x($name) [expr {$bottom + 0.5}]]
    }

    set pins(vss) [list metal3 $vss_x [expr {$bottom + 0.5}]]
    set pins(vdd) [list metal3 $vdd_x [expr {$bottom + 0.5}]]
    set pins(bbox) [lmap value $decoder_box {decoder_grid $value}]
    return [array get pins]
}
