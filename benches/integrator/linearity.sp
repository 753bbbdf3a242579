Visnel linearity: output range and integral nonlinearity from zero to full-scale photocurrent
.include spice/visnel.spice
.include spice/visnel_bias.spice
.include spice/visnel_levels.spice
.include spice/visnel_tia.spice
.include spice/visnel_ota.spice
.include spice/visnel_feedback.spice
.include spice/visnel_fvf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/include/frontend.spice
.include benches/include/held_core.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* AMPLIFY PHASE, HELD
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0

* PHOTOCURRENT
iph iin 0 dc 0 ac 1
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

.control
set num_threads=1
save v(out) v(tia_out)

* SWEEP, 0 TO 3 UA IN 50 NA STEPS
dc iph 0 3u 50n
let points = length(v(out))
if points = 61
  let current = vector(61) * 50n
  set wr_vecnames
  wrdata linearity.txt v(tia_out) v(out)
  foreach node out tia_out
    let wave = v($node)
    let zero = wave[0]
    let full = wave[60]
    let span = full - zero
    let gain = span / 3u

    * END-POINT LINE
    let distance = abs(wave - zero - gain * current)
    let inl = vecmax(distance) / span * 100
    let gain_kohm = gain / 1k

    * LEAST-SQUARES LINE
    * Often quoted in place of the end-point figure, and smaller for a bowed curve.
    let mean_current = mean(current)
    let fit_gain = mean((current - mean_current) * (wave - mean(wave))) / mean((current - mean_current)^2)
    let residual = abs(wave - mean(wave) - fit_gain * (current - mean_current))
    let inl_fit = vecmax(residual) / span * 100

    echo "{$node}_zero_v = $&zero"
    echo "{$node}_full_v = $&full"
    echo "{$node}_gain_kohm = $&gain_kohm"
    echo "{$node}_inl_pct = $&inl"
    echo "{$node}_inl_fit_pct = $&inl_fit"
    set gain_$node = "$&gain"
  end
else
  echo "sweep_points = none"
  echo "the sweep returned $&points points, not 61"
end
destroy all

* INCREMENTAL GAIN AT THE ENDS
* A 1 mHz small-signal run gives the slope of the DC curve without the
* tolerance of a difference of two operating points. At 1 mHz the bench
* inductors still tie each held line to its DC level.
foreach input 0 3u
  alter iph dc = $input
  ac lin 1 1m 1m
  let slope_out = real(v(out)) / $gain_out
  let slope_tia = real(v(tia_out)) / $gain_tia_out
  let follower = real(v(out)) / real(v(tia_out))
  let out_pct = (slope_out - 1) * 100
  let tia_pct = (slope_tia - 1) * 100
  if $input = 0
    set level = zero
  else
    set level = full
  end
  echo "out_slope_{$level}_pct = $&out_pct"
  echo "tia_out_slope_{$level}_pct = $&tia_pct"
  echo "follower_gain_{$level} = $&follower"
  destroy all
end
.endc
.end
