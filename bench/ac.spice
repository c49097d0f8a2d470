VGA channel, small-signal gain and phase over the 32 settings
.include ../ip/vga.spice
.include fixture.spice

* balanced source, 1 V differential
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180

* pin levels, set by the loop below
Vrange range_hi_drive 0 dc 0
Vcode0 code0_drive 0 dc 0
Vcode1 code1_drive 0 dc 0
Vcode2 code2_drive 0 dc 0
Vcode3 code3_drive 0 dc 0

.control
set wr_vecnames=0

* every setting
foreach range 0 1
  set tag = lo
  if $range = 1
    set tag = hi
  end
  let level = @vsupply[dc] * $range
  alter vrange dc = $&level
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let c = $code
    let level0 = @vsupply[dc] * (c % 2)
    let level1 = @vsupply[dc] * (floor(c / 2) % 2)
    let level2 = @vsupply[dc] * (floor(c / 4) % 2)
    let level3 = @vsupply[dc] * (floor(c / 8) % 2)
    alter vcode0 dc = $&level0
    alter vcode1 dc = $&level1
    alter vcode2 dc = $&level2
    alter vcode3 dc = $&level3
    ac lin 9 2.40g 2.48g
    let vout = v(outp) - v(outn)
    let vin = v(inp) - v(inn)
    wrdata ac_{$tag}_{$code}.dat vout vin
    destroy
  end
end

* operating point at maximum gain
op
let headroom_v = v(vdd) - v(xvga.xdac.high)
let span_v = v(xvga.xdac.high) - v(xvga.xdac.low)
print headroom_v span_v

* least saturation margin of the three tails and of the two replica feeds
* The drawn core's devices are renumbered in extraction, so a tail's Vds is read at
* its core-level drain node and its Vdsat at the bias block's tail replica, which runs
* near the tails' current density. ngspice gives a pfet's vds and vdsat as magnitudes.
let tail_vdsat = @m.xvga.xbias.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let margins = unitvec(3)
let margins[0] = v(xvga.xcore.tail_a) - tail_vdsat
let margins[1] = v(xvga.xcore.tail_b) - tail_vdsat
let margins[2] = v(xvga.xcore.tail_d) - tail_vdsat
let tail_margin_v = vecmin(margins)
let margin_high = @m.xvga.xdac.xmf1.msky130_fd_pr__pfet_01v8[vds] - @m.xvga.xdac.xmf1.msky130_fd_pr__pfet_01v8[vdsat]
let margin_low = @m.xvga.xdac.xmf2.msky130_fd_pr__pfet_01v8[vds] - @m.xvga.xdac.xmf2.msky130_fd_pr__pfet_01v8[vdsat]
let margins = unitvec(2)
let margins[0] = margin_high
let margins[1] = margin_low
let feed_margin_v = vecmin(margins)
print tail_margin_v feed_margin_v

* resonance
ac lin 101 1.5g 4g
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata ac_wide.dat vout vin
.endc
.end
