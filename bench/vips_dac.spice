Interpolator DAC alone: centre, span, taps, trim and settling
.include ../ip/bias.spice
.include ../ip/vips_dac.spice

* supplies, the DAC on its own source so that its current is read apart
Vsupply vdd 0 {vdd}
Vdac vdd_dac 0 {vdd}

* reference current, drawn from vdd
Iref vdd iref 50u

* bias block, as in the interpolator
Xbias vdd 0 iref vtail vcm_in vx_rep voff vfeed bias

* centre reference, a quad device at the w = 0 current with its source on vx_rep
* Its current is taken back out of vx_rep, so vx_rep sits where the interpolator puts it.
Icentre vdd centre_ref 275u
XMREF centre_ref centre_ref vx_rep 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64
Ireturn vx_rep 0 275u

* DAC
Xdac vdd_dac 0 vx_rep vfeed
+ i_sign i_sel0 i_sel1 i_sel2 i_sel3 i_sel4 i_sel5 i_sel6 i_sel7 i_sel8 i_sel9 i_sel10 i_sel11 i_sel12 i_sel13 i_sel14 i_sel15 i_sel16
+ i_sel17 i_sel18 i_sel19 i_sel20 i_sel21 i_sel22 i_sel23 i_sel24 i_sel25 i_sel26 i_sel27 i_sel28 i_sel29 i_sel30 i_sel31 i_sel32
+ q_sign q_sel0 q_sel1 q_sel2 q_sel3 q_sel4 q_sel5 q_sel6 q_sel7 q_sel8 q_sel9 q_sel10 q_sel11 q_sel12 q_sel13 q_sel14 q_sel15 q_sel16
+ q_sel17 q_sel18 q_sel19 q_sel20 q_sel21 q_sel22 q_sel23 q_sel24 q_sel25 q_sel26 q_sel27 q_sel28 q_sel29 q_sel30 q_sel31 q_sel32
+ itrim0 itrim1 itrim2 itrim3 itrim4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4
+ i_pos i_neg q_pos q_neg vips_dac

* quad gates on each line, two 32 um by 0.15 um devices (about 45 fF each in saturation),
* and 25 fF of wire
Cload_i_pos i_pos 0 115f
Cload_i_neg i_neg 0 115f
Cload_q_pos q_pos 0 115f
Cload_q_neg q_neg 0 115f

* select, sign and trim pins, each from its own source through 1 kohm
* I starts at weight zero and steps to the top level at 20 ns, then its sign flips at 120 ns.
* Q takes the same levels with the other sign in the operating points.
Vi_sel0 i_sel0_drive 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.1n 0)
Ri_sel0 i_sel0_drive i_sel0 1k
Vi_sel1 i_sel1_drive 0 dc 0 pwl(0 0 20n 0 20.1n {vdd})
Ri_sel1 i_sel1_drive i_sel1 1k
Vi_sel2 i_sel2_drive 0 dc 0
Ri_sel2 i_sel2_drive i_sel2 1k
Vi_sel3 i_sel3_drive 0 dc 0
Ri_sel3 i_sel3_drive i_sel3 1k
Vi_sel4 i_sel4_drive 0 dc 0
Ri_sel4 i_sel4_drive i_sel4 1k
Vi_sel5 i_sel5_drive 0 dc 0
Ri_sel5 i_sel5_drive i_sel5 1k
Vi_sel6 i_sel6_drive 0 dc 0
Ri_sel6 i_sel6_drive i_sel6 1k
Vi_sel7 i_sel7_drive 0 dc 0
Ri_sel7 i_sel7_drive i_sel7 1k
Vi_sel8 i_sel8_drive 0 dc 0
Ri_sel8 i_sel8_drive i_sel8 1k
Vi_sel9 i_sel9_drive 0 dc 0
Ri_sel9 i_sel9_drive i_sel9 1k
Vi_sel10 i_sel10_drive 0 dc 0
Ri_sel10 i_sel10_drive i_sel10 1k
Vi_sel11 i_sel11_drive 0 dc 0
Ri_sel11 i_sel11_drive i_sel11 1k
Vi_sel12 i_sel12_drive 0 dc 0
Ri_sel12 i_sel12_drive i_sel12 1k
Vi_sel13 i_sel13_drive 0 dc 0
Ri_sel13 i_sel13_drive i_sel13 1k
Vi_sel14 i_sel14_drive 0 dc 0
Ri_sel14 i_sel14_drive i_sel14 1k
Vi_sel15 i_sel15_drive 0 dc 0
Ri_sel15 i_sel15_drive i_sel15 1k
Vi_sel16 i_sel16_drive 0 dc 0
Ri_sel16 i_sel16_drive i_sel16 1k
Vi_sel17 i_sel17_drive 0 dc 0
Ri_sel17 i_sel17_drive i_sel17 1k
Vi_sel18 i_sel18_drive 0 dc 0
Ri_sel18 i_sel18_drive i_sel18 1k
Vi_sel19 i_sel19_drive 0 dc 0
Ri_sel19 i_sel19_drive i_sel19 1k
Vi_sel20 i_sel20_drive 0 dc 0
Ri_sel20 i_sel20_drive i_sel20 1k
Vi_sel21 i_sel21_drive 0 dc 0
Ri_sel21 i_sel21_drive i_sel21 1k
Vi_sel22 i_sel22_drive 0 dc 0
Ri_sel22 i_sel22_drive i_sel22 1k
Vi_sel23 i_sel23_drive 0 dc 0
Ri_sel23 i_sel23_drive i_sel23 1k
Vi_sel24 i_sel24_drive 0 dc 0
Ri_sel24 i_sel24_drive i_sel24 1k
Vi_sel25 i_sel25_drive 0 dc 0
Ri_sel25 i_sel25_drive i_sel25 1k
Vi_sel26 i_sel26_drive 0 dc 0
Ri_sel26 i_sel26_drive i_sel26 1k
Vi_sel27 i_sel27_drive 0 dc 0
Ri_sel27 i_sel27_drive i_sel27 1k
Vi_sel28 i_sel28_drive 0 dc 0
Ri_sel28 i_sel28_drive i_sel28 1k
Vi_sel29 i_sel29_drive 0 dc 0
Ri_sel29 i_sel29_drive i_sel29 1k
Vi_sel30 i_sel30_drive 0 dc 0
Ri_sel30 i_sel30_drive i_sel30 1k
Vi_sel31 i_sel31_drive 0 dc 0
Ri_sel31 i_sel31_drive i_sel31 1k
Vi_sel32 i_sel32_drive 0 dc 0
Ri_sel32 i_sel32_drive i_sel32 1k
Vi_sign i_sign_drive 0 dc 0 pwl(0 0 120n 0 120.1n {vdd})
Ri_sign i_sign_drive i_sign 1k
Vq_sel0 q_sel0_drive 0 dc {vdd}
Rq_sel0 q_sel0_drive q_sel0 1k
Vq_sel1 q_sel1_drive 0 dc 0
Rq_sel1 q_sel1_drive q_sel1 1k
Vq_sel2 q_sel2_drive 0 dc 0
Rq_sel2 q_sel2_drive q_sel2 1k
Vq_sel3 q_sel3_drive 0 dc 0
Rq_sel3 q_sel3_drive q_sel3 1k
Vq_sel4 q_sel4_drive 0 dc 0
Rq_sel4 q_sel4_drive q_sel4 1k
Vq_sel5 q_sel5_drive 0 dc 0
Rq_sel5 q_sel5_drive q_sel5 1k
Vq_sel6 q_sel6_drive 0 dc 0
Rq_sel6 q_sel6_drive q_sel6 1k
Vq_sel7 q_sel7_drive 0 dc 0
Rq_sel7 q_sel7_drive q_sel7 1k
Vq_sel8 q_sel8_drive 0 dc 0
Rq_sel8 q_sel8_drive q_sel8 1k
Vq_sel9 q_sel9_drive 0 dc 0
Rq_sel9 q_sel9_drive q_sel9 1k
Vq_sel10 q_sel10_drive 0 dc 0
Rq_sel10 q_sel10_drive q_sel10 1k
Vq_sel11 q_sel11_drive 0 dc 0
Rq_sel11 q_sel11_drive q_sel11 1k
Vq_sel12 q_sel12_drive 0 dc 0
Rq_sel12 q_sel12_drive q_sel12 1k
Vq_sel13 q_sel13_drive 0 dc 0
Rq_sel13 q_sel13_drive q_sel13 1k
Vq_sel14 q_sel14_drive 0 dc 0
Rq_sel14 q_sel14_drive q_sel14 1k
Vq_sel15 q_sel15_drive 0 dc 0
Rq_sel15 q_sel15_drive q_sel15 1k
Vq_sel16 q_sel16_drive 0 dc 0
Rq_sel16 q_sel16_drive q_sel16 1k
Vq_sel17 q_sel17_drive 0 dc 0
Rq_sel17 q_sel17_drive q_sel17 1k
Vq_sel18 q_sel18_drive 0 dc 0
Rq_sel18 q_sel18_drive q_sel18 1k
Vq_sel19 q_sel19_drive 0 dc 0
Rq_sel19 q_sel19_drive q_sel19 1k
Vq_sel20 q_sel20_drive 0 dc 0
Rq_sel20 q_sel20_drive q_sel20 1k
Vq_sel21 q_sel21_drive 0 dc 0
Rq_sel21 q_sel21_drive q_sel21 1k
Vq_sel22 q_sel22_drive 0 dc 0
Rq_sel22 q_sel22_drive q_sel22 1k
Vq_sel23 q_sel23_drive 0 dc 0
Rq_sel23 q_sel23_drive q_sel23 1k
Vq_sel24 q_sel24_drive 0 dc 0
Rq_sel24 q_sel24_drive q_sel24 1k
Vq_sel25 q_sel25_drive 0 dc 0
Rq_sel25 q_sel25_drive q_sel25 1k
Vq_sel26 q_sel26_drive 0 dc 0
Rq_sel26 q_sel26_drive q_sel26 1k
Vq_sel27 q_sel27_drive 0 dc 0
Rq_sel27 q_sel27_drive q_sel27 1k
Vq_sel28 q_sel28_drive 0 dc 0
Rq_sel28 q_sel28_drive q_sel28 1k
Vq_sel29 q_sel29_drive 0 dc 0
Rq_sel29 q_sel29_drive q_sel29 1k
Vq_sel30 q_sel30_drive 0 dc 0
Rq_sel30 q_sel30_drive q_sel30 1k
Vq_sel31 q_sel31_drive 0 dc 0
Rq_sel31 q_sel31_drive q_sel31 1k
Vq_sel32 q_sel32_drive 0 dc 0
Rq_sel32 q_sel32_drive q_sel32 1k
Vq_sign q_sign_drive 0 dc {vdd}
Rq_sign q_sign_drive q_sign 1k
Vitrim0 itrim0_drive 0 dc 0
Ritrim0 itrim0_drive itrim0 1k
Vitrim1 itrim1_drive 0 dc 0
Ritrim1 itrim1_drive itrim1 1k
Vitrim2 itrim2_drive 0 dc 0
Ritrim2 itrim2_drive itrim2 1k
Vitrim3 itrim3_drive 0 dc 0
Ritrim3 itrim3_drive itrim3 1k
Vitrim4 itrim4_drive 0 dc {vdd}
Ritrim4 itrim4_drive itrim4 1k
Vqtrim0 qtrim0_drive 0 dc 0
Rqtrim0 qtrim0_drive qtrim0 1k
Vqtrim1 qtrim1_drive 0 dc 0
Rqtrim1 qtrim1_drive qtrim1 1k
Vqtrim2 qtrim2_drive 0 dc 0
Rqtrim2 qtrim2_drive qtrim2 1k
Vqtrim3 qtrim3_drive 0 dc 0
Rqtrim3 qtrim3_drive qtrim3 1k
Vqtrim4 qtrim4_drive 0 dc {vdd}
Rqtrim4 qtrim4_drive qtrim4 1k

.control
* vectors kept in the constant plot, which every analysis can reach
let level = @vsupply[dc]
let trim_i = vector(32) * 0
let trim_q = vector(32) * 0
let trim_pos = vector(32) * 0
let bank_error = vector(33) * 0

* centre, span and supply current at weight zero
op
let centre_v = v(xdac.centre)
let centre_error_mv = 1000 * (v(xdac.centre) - v(centre_ref))
let span_mv = 1000 * (v(xdac.high) - v(xdac.low))
let headroom_v = level - v(xdac.high)
let vx_rep_v = v(vx_rep)
let follower_ua = 1e6 * @m.xbias.xmnxf.msky130_fd_pr__nfet_01v8[id]
let dac_current_ua = -1e6 * i(vdac)
let high_replica_ua = 2e6 * @m.xdac.xmh1.msky130_fd_pr__nfet_01v8[id]
let low_replica_ua = 32e6 * @m.xdac.xml1.msky130_fd_pr__nfet_01v8[id]
let trim_headroom_v = level - v(xdac.i_trim_feed)
print centre_v centre_error_mv span_mv headroom_v trim_headroom_v vx_rep_v
print high_replica_ua low_replica_ua dac_current_ua follower_ua

* tap pairs, read on the string
wrdata taps.dat v(xdac.upper1) v(xdac.lower1) v(xdac.upper2) v(xdac.lower2) v(xdac.upper3) v(xdac.lower3) v(xdac.upper4) v(xdac.lower4) v(xdac.upper5) v(xdac.lower5) v(xdac.upper6) v(xdac.lower6) v(xdac.upper7) v(xdac.lower7) v(xdac.upper8) v(xdac.lower8) v(xdac.upper9) v(xdac.lower9) v(xdac.upper10) v(xdac.lower10) v(xdac.upper11) v(xdac.lower11) v(xdac.upper12) v(xdac.lower12) v(xdac.upper13) v(xdac.lower13) v(xdac.upper14) v(xdac.lower14) v(xdac.upper15) v(xdac.lower15) v(xdac.upper16) v(xdac.lower16) v(xdac.upper17) v(xdac.lower17) v(xdac.upper18) v(xdac.lower18) v(xdac.upper19) v(xdac.lower19) v(xdac.upper20) v(xdac.lower20) v(xdac.upper21) v(xdac.lower21) v(xdac.upper22) v(xdac.lower22) v(xdac.upper23) v(xdac.lower23) v(xdac.upper24) v(xdac.lower24) v(xdac.upper25) v(xdac.lower25) v(xdac.upper26) v(xdac.lower26) v(xdac.upper27) v(xdac.lower27) v(xdac.upper28) v(xdac.lower28) v(xdac.upper29) v(xdac.lower29) v(xdac.upper30) v(xdac.lower30) v(xdac.upper31) v(xdac.lower31) v(xdac.upper32) v(xdac.lower32)

* banks and sign swap at the ends of each magnitude, I positive and Q negative
alter vi_sel0 dc = 0
alter vq_sel0 dc = 0
foreach n 1 8 9 16 25 32
  alter vi_sel$n dc = $&level
  alter vq_sel$n dc = $&level
  op
  let tap = v(xdac.upper$n) - v(xdac.lower$n)
  let bank_error[$n] = max(abs(v(i_pos) - v(i_neg) - tap), abs(v(q_neg) - v(q_pos) - tap))
  alter vi_sel$n dc = 0
  alter vq_sel$n dc = 0
end
alter vi_sel0 dc = $&level
alter vq_sel0 dc = $&level
let bank_error_mv = 1000 * vecmax(bank_error)
print bank_error_mv

* neg line over trim codes that set each bit alone, I rising and Q falling
foreach code 16 0 1 2 4 8 31
  let c = $code
  let bit0 = level * (c % 2)
  let bit1 = level * (floor(c / 2) % 2)
  let bit2 = level * (floor(c / 4) % 2)
  let bit3 = level * (floor(c / 8) % 2)
  let bit4 = level * (floor(c / 16) % 2)
  let flip0 = level - bit0
  let flip1 = level - bit1
  let flip2 = level - bit2
  let flip3 = level - bit3
  let flip4 = level - bit4
  alter vitrim0 dc = $&bit0
  alter vitrim1 dc = $&bit1
  alter vitrim2 dc = $&bit2
  alter vitrim3 dc = $&bit3
  alter vitrim4 dc = $&bit4
  alter vqtrim0 dc = $&flip0
  alter vqtrim1 dc = $&flip1
  alter vqtrim2 dc = $&flip2
  alter vqtrim3 dc = $&flip3
  alter vqtrim4 dc = $&flip4
  op
  let trim_i[$code] = v(i_neg)
  let trim_q[$code] = v(q_neg)
  let trim_pos[$code] = v(i_pos)
end
let trim_step_mv = 1000 * (trim_i[31] - trim_i[0]) / 31
let trim_q_step_mv = 1000 * (trim_q[0] - trim_q[31]) / 31
let trim_low_mv = 1000 * (trim_i[0] - trim_i[16])
let trim_high_mv = 1000 * (trim_i[31] - trim_i[16])
let bit_steps = vector(5)
let bit_steps[0] = trim_i[1] - trim_i[0]
let bit_steps[1] = (trim_i[2] - trim_i[0]) / 2
let bit_steps[2] = (trim_i[4] - trim_i[0]) / 4
let bit_steps[3] = (trim_i[8] - trim_i[0]) / 8
let bit_steps[4] = (trim_i[16] - trim_i[0]) / 16
let trim_bit_error = max(abs(vecmax(bit_steps) / trim_step_mv * 1000 - 1), abs(vecmin(bit_steps) / trim_step_mv * 1000 - 1))
let trim_offset_mv = 1000 * (trim_i[16] - trim_pos[16])
print trim_step_mv trim_q_step_mv trim_low_mv trim_high_mv trim_bit_error trim_offset_mv

* code 16 again for the transient
alter vitrim4 dc = $&level
alter vitrim0 dc = 0
alter vitrim1 dc = 0
alter vitrim2 dc = 0
alter vitrim3 dc = 0
alter vqtrim4 dc = $&level
alter vqtrim0 dc = 0
alter vqtrim1 dc = 0
alter vqtrim2 dc = 0
alter vqtrim3 dc = 0

* settling: weight zero to the top level at 20 ns, sign flip at 120 ns
tran 0.2n 220n
wrdata settle.dat v(i_pos) v(i_neg)
.endc
.end
