Interpolator, small-signal gain and phase of every state
.include ../ip/vips_analog.spice
.include ../ip/vips_core.spice
.include vips_fixture.spice

* I and Q, 1 V differential each, Q 90 deg behind I
Vip si_p 0 dc 0 ac 0.5
Vin si_n 0 dc 0 ac 0.5 180
Vqp sq_p 0 dc 0 ac 0.5 -90
Vqn sq_n 0 dc 0 ac 0.5 90

* analog part, each path fed by its own weight instance as inside vips_decoder
Xanalog ip in qp qn outp outn vdd 0 iref i_sign i_sel0 i_sel1 i_sel2 i_sel3 i_sel4 i_sel5 i_sel6
+ i_sel7 i_sel8 i_sel9 i_sel10 i_sel11 i_sel12 i_sel13 i_sel14 i_sel15 i_sel16 i_sel17 i_sel18
+ i_sel19 i_sel20 i_sel21 i_sel22 i_sel23 i_sel24 i_sel25 i_sel26 i_sel27 i_sel28 i_sel29 i_sel30
+ i_sel31 i_sel32 q_sign q_sel0 q_sel1 q_sel2 q_sel3 q_sel4 q_sel5 q_sel6 q_sel7 q_sel8 q_sel9
+ q_sel10 q_sel11 q_sel12 q_sel13 q_sel14 q_sel15 q_sel16 q_sel17 q_sel18 q_sel19 q_sel20 q_sel21
+ q_sel22 q_sel23 q_sel24 q_sel25 q_sel26 q_sel27 q_sel28 q_sel29 q_sel30 q_sel31 q_sel32 itrim0
+ itrim1 itrim2 itrim3 itrim4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 vips_analog
Xi_weight iphase0 iphase1 iphase2 iphase3 iphase4 mag0 mag1 i_sign i_sel0 i_sel1 i_sel2 i_sel3
+ i_sel4 i_sel5 i_sel6 i_sel7 i_sel8 i_sel9 i_sel10 i_sel11 i_sel12 i_sel13 i_sel14 i_sel15 i_sel16
+ i_sel17 i_sel18 i_sel19 i_sel20 i_sel21 i_sel22 i_sel23 i_sel24 i_sel25 i_sel26 i_sel27 i_sel28
+ i_sel29 i_sel30 i_sel31 i_sel32 vdd 0 vips_weight
Xq_weight qphase0 qphase1 qphase2 qphase3 qphase4 mag0 mag1 q_sign q_sel0 q_sel1 q_sel2 q_sel3
+ q_sel4 q_sel5 q_sel6 q_sel7 q_sel8 q_sel9 q_sel10 q_sel11 q_sel12 q_sel13 q_sel14 q_sel15 q_sel16
+ q_sel17 q_sel18 q_sel19 q_sel20 q_sel21 q_sel22 q_sel23 q_sel24 q_sel25 q_sel26 q_sel27 q_sel28
+ q_sel29 q_sel30 q_sel31 q_sel32 vdd 0 vips_weight

* code pins through 1 kohm, set by the loops below
Riphase0 iphase0_drive iphase0 1k
Riphase1 iphase1_drive iphase1 1k
Riphase2 iphase2_drive iphase2 1k
Riphase3 iphase3_drive iphase3 1k
Riphase4 iphase4_drive iphase4 1k
Rqphase0 qphase0_drive qphase0 1k
Rqphase1 qphase1_drive qphase1 1k
Rqphase2 qphase2_drive qphase2 1k
Rqphase3 qphase3_drive qphase3 1k
Rqphase4 qphase4_drive qphase4 1k
Rmag0 mag0_drive mag0 1k
Rmag1 mag1_drive mag1 1k
Viphase0 iphase0_drive 0 dc 0
Viphase1 iphase1_drive 0 dc 0
Viphase2 iphase2_drive 0 dc 0
Viphase3 iphase3_drive 0 dc 0
Viphase4 iphase4_drive 0 dc 0
Vqphase0 qphase0_drive 0 dc 0
Vqphase1 qphase1_drive 0 dc 0
Vqphase2 qphase2_drive 0 dc 0
Vqphase3 qphase3_drive 0 dc 0
Vqphase4 qphase4_drive 0 dc 0
Vmag0 mag0_drive 0 dc 0
Vmag1 mag1_drive 0 dc 0

* states of this corner
* With every_level at 1 the loops run all 128 states. At 0 they run the top level and phases 0,
* 4 and 8 of the lower levels, which is enough for every figure.
.param every_level=1
Vevery_level every_level 0 {every_level}
Revery_level every_level 0 1meg

.save v(outp) v(outn) v(ip) v(in)

* KLU gives the default solver's results, a quarter faster on the channel. The operating point
* never converges by plain Newton here and always ends in gmin stepping, so noopiter starts there,
* which gives the same solution a third sooner.
.options klu noopiter

.control
set wr_vecnames=0
let vdd_level = @vsupply[dc]
let every_level = @vevery_level[dc]

* every state
foreach m 0 1 2 3
  let magnitude = $m
  let pin = vdd_level * (magnitude % 2)
  alter vmag0 dc = $&pin
  let pin = vdd_level * floor(magnitude / 2)
  alter vmag1 dc = $&pin
  foreach k 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let phase = $k
    let wanted = (every_level gt 0.5) | (magnitude eq 0) | (phase eq 0) | (phase eq 4) | (phase eq 8)
    if wanted
      let q_phase = (phase + 24) % 32
      let pin = vdd_level * (floor(phase / 1) % 2)
      alter viphase0 dc = $&pin
      let pin = vdd_level * (floor(phase / 2) % 2)
      alter viphase1 dc = $&pin
      let pin = vdd_level * (floor(phase / 4) % 2)
      alter viphase2 dc = $&pin
      let pin = vdd_level * (floor(phase / 8) % 2)
      alter viphase3 dc = $&pin
      let pin = vdd_level * (floor(phase / 16) % 2)
      alter viphase4 dc = $&pin
      let pin = vdd_level * (floor(q_phase / 1) % 2)
      alter vqphase0 dc = $&pin
      let pin = vdd_level * (floor(q_phase / 2) % 2)
      alter vqphase1 dc = $&pin
      let pin = vdd_level * (floor(q_phase / 4) % 2)
      alter vqphase2 dc = $&pin
      let pin = vdd_level * (floor(q_phase / 8) % 2)
      alter vqphase3 dc = $&pin
      let pin = vdd_level * (floor(q_phase / 16) % 2)
      alter vqphase4 dc = $&pin
      ac lin 9 2.40g 2.48g
      let vout = v(outp) - v(outn)
      let vin = v(ip) - v(in)
      wrdata ac_m{$m}_k{$k}.dat vout vin
      destroy
    end
  end
end

* crosstalk: I at phase 0 on the top level, Q's weight from zero (phase 8) to its top (phase 0)
* The Q source is off, so the change is that of the I response alone.
alter vqp acmag = 0
alter vqn acmag = 0
alter vmag0 dc = 0
alter vmag1 dc = 0
foreach q 8 0
  let phase = 0
  let q_phase = $q
  let pin = vdd_level * (floor(phase / 1) % 2)
  alter viphase0 dc = $&pin
  let pin = vdd_level * (floor(phase / 2) % 2)
  alter viphase1 dc = $&pin
  let pin = vdd_level * (floor(phase / 4) % 2)
  alter viphase2 dc = $&pin
  let pin = vdd_level * (floor(phase / 8) % 2)
  alter viphase3 dc = $&pin
  let pin = vdd_level * (floor(phase / 16) % 2)
  alter viphase4 dc = $&pin
  let pin = vdd_level * (floor(q_phase / 1) % 2)
  alter vqphase0 dc = $&pin
  let pin = vdd_level * (floor(q_phase / 2) % 2)
  alter vqphase1 dc = $&pin
  let pin = vdd_level * (floor(q_phase / 4) % 2)
  alter vqphase2 dc = $&pin
  let pin = vdd_level * (floor(q_phase / 8) % 2)
  alter vqphase3 dc = $&pin
  let pin = vdd_level * (floor(q_phase / 16) % 2)
  alter vqphase4 dc = $&pin
  ac lin 9 2.40g 2.48g
  let vout = v(outp) - v(outn)
  let vin = v(ip) - v(in)
  wrdata xtalk_q{$q}.dat vout vin
  destroy
end

* operating point at phase 0 on the top level, Q at zero
* least saturation margin of the two tails, the four pair devices and the eight quad devices
let pin = vdd_level
alter vqphase3 dc = $&pin
op
let tail_margin_v = 10
foreach device xgm.xmit xgm.xmqt
  let margin = @m.xanalog.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xanalog.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_margin_v = min(tail_margin_v, margin)
end
let pair_margin_v = 10
foreach device xgm.xmip xgm.xmin xgm.xmqp xgm.xmqn
  let margin = @m.xanalog.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xanalog.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let pair_margin_v = min(pair_margin_v, margin)
end
let quad_margin_v = 10
foreach device xi.xmp1 xi.xmp2 xi.xmn1 xi.xmn2 xq.xmp1 xq.xmp2 xq.xmn1 xq.xmn2
  let margin = @m.xanalog.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xanalog.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let quad_margin_v = min(quad_margin_v, margin)
end
print tail_margin_v pair_margin_v quad_margin_v
.endc
.end
