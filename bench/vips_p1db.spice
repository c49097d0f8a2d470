Interpolator, input 1 dB compression at phase 0 on the top level and 2.44 GHz
.include ../ip/vips.spice
.include ../ip/vips_analog.spice
.include ../ip/vips_core.spice
.include vips_fixture.spice

* I tone, amplitude set by the loop below, and Q silent
Vip si_p 0 dc 0 sin(0 1m 2.44g)
Vin si_n 0 dc 0 sin(0 -1m 2.44g)
Vqp sq_p 0 dc 0
Vqn sq_n 0 dc 0

Xvips ip in qp qn outp outn vdd 0 iref phase0 phase1 phase2 phase3 phase4 mag0 mag1
+ itrim0 itrim1 itrim2 itrim3 itrim4 qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 vips

* phase 0, top level, through 1 kohm
Rphase0 phase0_drive phase0 1k
Rphase1 phase1_drive phase1 1k
Rphase2 phase2_drive phase2 1k
Rphase3 phase3_drive phase3 1k
Rphase4 phase4_drive phase4 1k
Rmag0 mag0_drive mag0 1k
Rmag1 mag1_drive mag1 1k
Vphase0 phase0_drive 0 dc 0
Vphase1 phase1_drive 0 dc 0
Vphase2 phase2_drive 0 dc 0
Vphase3 phase3_drive 0 dc 0
Vphase4 phase4_drive 0 dc 0
Vmag0 mag0_drive 0 dc 0
Vmag1 mag1_drive 0 dc 0

.save v(si_p) v(si_n) v(outp) v(outn) v(xvips.xanalog.xcore.ixp) v(xvips.xanalog.xcore.ixn) v(xvips.xanalog.xcore.qxp)
+ v(xvips.xanalog.xcore.qxn) v(xvips.xanalog.i_pos) v(xvips.xanalog.i_neg) v(xvips.xanalog.q_pos) v(xvips.xanalog.q_neg)

* KLU gives the default solver's results, a quarter faster on the channel. The operating point
* never converges by plain Newton here and always ends in gmin stepping, so noopiter starts there,
* which gives the same solution a third sooner.
.options klu noopiter

.control
set wr_vecnames=0

* available power stepped, in dBm
* The loop stops at the first level whose gain has fallen 1.1 dB below that of the first, one
* level past the 1 dB point that vips_post.py interpolates, and keeps the quad nodes of each.
set index = 0
set first_gain = 0
set compressed = 0
foreach power -30 -18 -14 -12 -10.5 -9 -7.5 -6 -4.5 -3 -1.5 0 2 4
  let amplitude = sqrt(0.8 * 10^($power / 10)) / 2
  let minus = -amplitude
  alter @vip[sin] = [ 0 $&amplitude 2.44g ]
  alter @vin[sin] = [ 0 $&minus 2.44g ]
  tran 2p 6n 0 8p
  let vemf = v(si_p) - v(si_n)
  let vout = v(outp) - v(outn)
  wrdata p1db_{$index}.dat vemf vout
  wrdata quad_{$index}.dat v(outp) v(outn) v(xvips.xanalog.xcore.ixp) v(xvips.xanalog.xcore.ixn) v(xvips.xanalog.xcore.qxp) v(xvips.xanalog.xcore.qxn) v(xvips.xanalog.i_pos) v(xvips.xanalog.i_neg) v(xvips.xanalog.q_pos) v(xvips.xanalog.q_neg)

  * gain over the last 8 cycles, on a uniform 2 ps grid
  linearize vemf vout
  let inside = time ge (6n - 8 / 2.44g)
  let cosine = cos(2 * pi * 2.44g * time) * inside
  let sine = sin(2 * pi * 2.44g * time) * inside
  let emf_square = mean(vemf * cosine)^2 + mean(vemf * sine)^2
  let out_square = mean(vout * cosine)^2 + mean(vout * sine)^2
  let gain_db = 10 * log10(out_square / emf_square)
  if $index = 0
    set first_gain = $&gain_db
  end
  let drop = $first_gain - gain_db
  echo "level $index at $power dBm: gain $&gain_db dB, $&drop dB below the first"
  if drop > 1.1
    set compressed = 1
  end

  let next = $index + 1
  set index = $&next
  destroy all
  if $compressed = 1
    break
  end
end
.endc
.end
