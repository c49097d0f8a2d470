Interpolator core, split curve, gain, gain-dependent phase and crosstalk
.include ../ip/bias.spice
.include ../ip/inductor.spice
.include ../ip/vips_gm.spice
.include ../ip/polarity_quad.spice
.include ../ip/vips_tank_cap.spice
.include ../ip/vips_core.spice
.include mixer_load.spice

* supplies and reference
Vsupply vdd 0 {vdd}
Vmixer vddmix 0 {vdd}
Iref vdd iref 50u

* bias, core and tank
Xbias vdd 0 iref vtail vcm_in vx_rep voff vfeed bias
Xcore ip in qp qn outp outn 0 vtail vcm_in i_pos i_neg q_pos q_neg vips_core
Xlp vdd outp inductor
Xln vdd outn inductor

* top-level wire loads, as in the channel
Cwire_outp outp 0 15f
Cwire_outn outn 0 15f

* next stage
Xmixer outp outn vddmix 0 mixer_load

* I and Q, each from a 100 ohm differential source, Q 90 deg behind I
Vip sip 0 dc 0 ac 0.5
Vin sin 0 dc 0 ac 0.5 180
Vqp sqp 0 dc 0 ac 0.5 -90
Vqn sqn 0 dc 0 ac 0.5 90
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50

* gate line centre
* A diode replica of the quad device at its w = 0 current, source on vx_rep, as the DAC sets it
Irep vdd centre 275u
Xrep centre centre vx_rep 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64

* extra current into vx_rep
* The DAC's replicas, string and ballast push about 0.65 mA into vx_rep, of which the bench replica
* above carries 275 uA.
.param vx_push=375u
Ipush vdd vx_rep {vx_push}

* gate lines through 1 kohm, with the DAC's filter capacitor at each gate
* The filter capacitor holds the gates at RF ground as the DAC's own RC filters will.
Vi_pos i_pos_drive 0 dc 0.9
Vi_neg i_neg_drive 0 dc 0.9
Vq_pos q_pos_drive 0 dc 0.9
Vq_neg q_neg_drive 0 dc 0.9
Ri_pos i_pos_drive i_pos 1k
Ri_neg i_neg_drive i_neg 1k
Rq_pos q_pos_drive q_pos 1k
Rq_neg q_neg_drive q_neg 1k
Ci_pos i_pos 0 2p
Ci_neg i_neg 0 2p
Cq_pos q_pos 0 2p
Cq_neg q_neg 0 2p

.control
set wr_vecnames=0
alter @vqp[acmag] = 0
alter @vqn[acmag] = 0

* results kept across analyses
* A vector must exist in the constants plot before an analysis for const.NAME to be assigned.
let centre = 0
let points = 0
let w = 0
let top = 0
let top_pos = 0
let top_neg = 0
let g_x_0 = 0
let g_x_1 = 0
let c_x_0 = 0
let c_x_1 = 0
let x_0 = 0
let x_1 = 0
let tail_ma = 0
let difference = vector(121)
let signal = vector(121)
let weight = vector(121)
let target_difference = vector(32)
let quad_margin = vector(2)
let pair_margin = vector(2)
let tail_margin = vector(2)

* centre level
op
let centre_v = v(centre)
let vx_rep_v = v(vx_rep)
print centre_v vx_rep_v
let const.centre = centre_v
destroy
let level = const.centre
alter vi_pos dc = $&level
alter vi_neg dc = $&level
alter vq_pos dc = $&level
alter vq_neg dc = $&level

* split curve of the I quad, 5 mV steps up to w = 0.985
* Each point also takes the signal split at node X, by the source conductances of the two devices
* there, because it parts from the DC current split away from w = 0. The output's own loading moves
* with the other path's weight as well, so a split read from the gain would count it twice.
while const.w < 0.985
  let d = 0.005 * const.points
  let level_pos = const.centre + d / 2
  let level_neg = const.centre - d / 2
  alter vi_pos dc = $&level_pos
  alter vi_neg dc = $&level_neg
  op
  let i_pos = @m.xcore.xi.xmp1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xi.xmp2.msky130_fd_pr__nfet_01v8[id]
  let i_neg = @m.xcore.xi.xmn1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xi.xmn2.msky130_fd_pr__nfet_01v8[id]
  let w = (i_pos - i_neg) / (i_pos + i_neg)
  let const.difference[const.points] = d
  let const.weight[const.points] = w
  let const.w = w
  let g_pos = @m.xcore.xi.xmp1.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xi.xmp1.msky130_fd_pr__nfet_01v8[gmbs]
  let g_neg = @m.xcore.xi.xmn1.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xi.xmn1.msky130_fd_pr__nfet_01v8[gmbs]
  let const.signal[const.points] = (g_pos - g_neg) / (g_pos + g_neg)
  destroy
  let const.points = const.points + 1
  if const.points > 120
    echo "split curve: w = 0.985 not reached at 0.6 V"
    quit 1
  end
end
setplot new
let split_difference = const.difference[0,const.points-1]
let split_weight = const.weight[0,const.points-1]
let split_signal = const.signal[0,const.points-1]
wrdata split.dat split_weight
wrdata split_signal.dat split_signal
destroy

* gate differences of the 32 weight levels, A_m cos(j 11.25 deg), and of the top weight
* Level 8m + j is interpolated on the split curve above.
foreach m 0 1 2 3
  foreach j 0 1 2 3 4 5 6 7
    let level = 8 * $m + $j
    let target = 0.9 * exp(-$m * ln(10) / 10) * cos($j * 11.25 * pi / 180)
    let k = 1
    while const.weight[k] < target
      let k = k + 1
    end
    let lower = k - 1
    let slope = (const.difference[k] - const.difference[lower]) / (const.weight[k] - const.weight[lower])
    let const.target_difference[level] = const.difference[lower] + (target - const.weight[lower]) * slope
  end
end
let const.top = const.target_difference[0]
let const.top_pos = const.centre + const.top / 2
let const.top_neg = const.centre - const.top / 2

* gain and phase of the I path at every level, Q at zero
let n = 0
while n < 32
  let d = const.target_difference[n]
  let level_pos = const.centre + d / 2
  let level_neg = const.centre - d / 2
  alter vi_pos dc = $&level_pos
  alter vi_neg dc = $&level_neg
  ac lin 9 2.40g 2.48g
  let vout = v(outp) - v(outn)
  let vin = v(ip) - v(in)
  wrdata ac_{$&n}.dat vout vin
  destroy
  let n = n + 1
end

* crosstalk, I at the top weight, Q weight at zero then at the top
let level_pos = const.top_pos
let level_neg = const.top_neg
alter vi_pos dc = $&level_pos
alter vi_neg dc = $&level_neg
ac lin 9 2.40g 2.48g
let vout = v(outp) - v(outn)
let vin = v(ip) - v(in)
wrdata crosstalk_0.dat vout vin
destroy
let level_pos = const.top_pos
let level_neg = const.top_neg
alter vq_pos dc = $&level_pos
alter vq_neg dc = $&level_neg
ac lin 9 2.40g 2.48g
let vout = v(outp) - v(outn)
let vin = v(ip) - v(in)
wrdata crosstalk_1.dat vout vin
destroy

* Q at 0.9 cos(45 deg), the diagonal state's weight, for the part that differs between states
let level_pos = const.centre + const.target_difference[4] / 2
let level_neg = const.centre - const.target_difference[4] / 2
alter vq_pos dc = $&level_pos
alter vq_neg dc = $&level_neg
ac lin 9 2.40g 2.48g
let vout = v(outp) - v(outn)
let vin = v(ip) - v(in)
wrdata crosstalk_2.dat vout vin
destroy
let level = const.centre
alter vq_pos dc = $&level
alter vq_neg dc = $&level

* node X at the top weight and at zero
* The source conductance of a quad device is gm + gmbs. The capacitance of xp counts the two quad
* sources, the pair drain and the wire load estimate.
foreach setting 1 0
  let d = const.top * $setting
  let level_pos = const.centre + d / 2
  let level_neg = const.centre - d / 2
  alter vi_pos dc = $&level_pos
  alter vi_neg dc = $&level_neg
  op
  let g_pos = @m.xcore.xi.xmp1.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xi.xmp1.msky130_fd_pr__nfet_01v8[gmbs]
  let g_neg = @m.xcore.xi.xmn1.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xi.xmn1.msky130_fd_pr__nfet_01v8[gmbs]
  let const.g_x_{$setting} = g_pos + g_neg
  let c_pos = @m.xcore.xi.xmp1.msky130_fd_pr__nfet_01v8[css] + @m.xcore.xi.xmp1.msky130_fd_pr__nfet_01v8[capbs]
  let c_neg = @m.xcore.xi.xmn1.msky130_fd_pr__nfet_01v8[css] + @m.xcore.xi.xmn1.msky130_fd_pr__nfet_01v8[capbs]
  let c_pair = @m.xcore.xgm.xmip.msky130_fd_pr__nfet_01v8[cdd] + @m.xcore.xgm.xmip.msky130_fd_pr__nfet_01v8[capbd]
  let const.c_x_{$setting} = c_pos + c_neg + c_pair + 4e-15
  let const.x_{$setting} = v(xcore.ixp)
  destroy
end
let x_conductance_change_pct = 100 * (const.g_x_1 / const.g_x_0 - 1)
let x_conductance_ms = const.g_x_0 * 1000
let x_capacitance_ff = const.c_x_0 * 1e15
let x_capacitance_top_ff = const.c_x_1 * 1e15
let x_v = const.x_0
let x_top_v = const.x_1
print x_conductance_change_pct x_conductance_ms x_capacitance_ff x_capacitance_top_ff x_v x_top_v

* saturation margins, I at the top weight with Q at zero, then both at the top
foreach setting 0 1
  let level_pos = const.top_pos
  let level_neg = const.top_neg
  alter vi_pos dc = $&level_pos
  alter vi_neg dc = $&level_neg
  let q_difference = const.top * $setting
  let q_pos = const.centre + q_difference / 2
  let q_neg = const.centre - q_difference / 2
  alter vq_pos dc = $&q_pos
  alter vq_neg dc = $&q_neg
  op
  let m1 = @m.xcore.xi.xmp1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xi.xmp1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2 = @m.xcore.xi.xmp2.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xi.xmp2.msky130_fd_pr__nfet_01v8[vdsat]
  let m3 = @m.xcore.xi.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xi.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
  let m4 = @m.xcore.xi.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xi.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
  let m5 = @m.xcore.xq.xmp1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xq.xmp1.msky130_fd_pr__nfet_01v8[vdsat]
  let m6 = @m.xcore.xq.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xq.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
  let const.quad_margin[$setting] = min(min(min(m1, m2), min(m3, m4)), min(m5, m6))
  let p1 = @m.xcore.xgm.xmip.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm.xmip.msky130_fd_pr__nfet_01v8[vdsat]
  let p2 = @m.xcore.xgm.xmin.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm.xmin.msky130_fd_pr__nfet_01v8[vdsat]
  let p3 = @m.xcore.xgm.xmqp.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm.xmqp.msky130_fd_pr__nfet_01v8[vdsat]
  let p4 = @m.xcore.xgm.xmqn.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm.xmqn.msky130_fd_pr__nfet_01v8[vdsat]
  let const.pair_margin[$setting] = min(min(p1, p2), min(p3, p4))
  let t1 = @m.xcore.xgm.xmit.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm.xmit.msky130_fd_pr__nfet_01v8[vdsat]
  let t2 = @m.xcore.xgm.xmqt.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xgm.xmqt.msky130_fd_pr__nfet_01v8[vdsat]
  let const.tail_margin[$setting] = min(t1, t2)
  let const.tail_ma = @m.xcore.xgm.xmit.msky130_fd_pr__nfet_01v8[id] * 1000
  destroy
end
let quad_margin_v = min(const.quad_margin[0], const.quad_margin[1])
let pair_margin_v = min(const.pair_margin[0], const.pair_margin[1])
let tail_margin_v = min(const.tail_margin[0], const.tail_margin[1])
let tail_ma = const.tail_ma
print quad_margin_v pair_margin_v tail_margin_v tail_ma
let level = const.centre
alter vq_pos dc = $&level
alter vq_neg dc = $&level

* resonance, I at the top weight
ac lin 101 1.5g 4g
let vout = v(outp) - v(outn)
let vin = v(ip) - v(in)
wrdata ac_wide.dat vout vin
.endc
.end
