Visnel ac: transimpedance, bandwidth and peaking behind the 10 pF photodiode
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
iph iin 0 dc 1u ac 1
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

.control
set num_threads=1
* 1 uA ambient, then full scale
foreach level 1u 3u
  alter iph dc = $level
  ac dec 50 10 100meg
  let zt = mag(v(out))
  meas ac zt1k find zt at=1k
  let ratio = zt / zt1k
  meas ac f3db when ratio=0.70711 fall=1 from=1k
  meas ac ratio_peak max ratio from=1k
  let zt_kohm = zt1k / 1k
  let f3db_khz = f3db / 1k
  let peaking = 20 * log10(ratio_peak)
  echo "zt_1k_kohm = $&zt_kohm"
  echo "f3db_khz = $&f3db_khz"
  echo "peaking_db = $&peaking"
  let zt_curve = zt / 1k
  set wr_vecnames
  wrdata transimpedance_{$level}.txt zt_curve
  destroy all
end
.endc
.end
