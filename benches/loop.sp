Visnel loop: transimpedance and follower loop gains by Tian probe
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

* PHASE LEVELS
* Amplify at first; the reset case raises track and short together, as the
* sequencer does.
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0

* PHOTOCURRENT
iph iin 0 0
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

* TIAN PROBES
* Each sits across a metal strap, from the driving side (the OTA output, the
* FVF fold's drain) to the driven side. The strap carries the voltage run's
* current in a local loop, so no node voltage outside the probe moves.
vprobe_tia tia_out xh.xcore.ota_out dc 0 ac 0
iprobe_tia 0 xh.xcore.ota_out dc 0 ac 0
vprobe_fvf xh.xcore.xfvf.drive xh.xcore.xfvf.gate dc 0 ac 0
iprobe_fvf 0 xh.xcore.xfvf.gate dc 0 ac 0

.control
set num_threads=1
op
let high = v(vddd)
set logic_high = "$&high"

* 1 tia at zero input, 2 tia at full scale, 3 tia in the reset phase with
* 1 uA ambient, 4 fvf at zero input, 5 fvf at full scale
foreach case 1 2 3 4 5
  alter iph dc = 0
  alter vtrack dc = 0
  alter vshort dc = 0
  if $case = 2 | $case = 5
    alter iph dc = 3u
  end
  if $case = 3
    alter iph dc = 1u
    alter vtrack dc = $logic_high
    alter vshort dc = $logic_high
  end
  if $case < 4
    set vprobe = vprobe_tia
    set iprobe = iprobe_tia
    set driving = xh.xcore.ota_out
    set driven = tia_out
    set loop = tia
  else
    set vprobe = vprobe_fvf
    set iprobe = iprobe_fvf
    set driving = xh.xcore.xfvf.gate
    set driven = xh.xcore.xfvf.drive
    set loop = fvf
  end

  alter $vprobe acmag = 1
  alter $iprobe acmag = 0
  ac dec 50 10 1g
  let voltratio = -v($driving) / v($driven)
  set voltplot = $curplot

  alter $vprobe acmag = 0
  alter $iprobe acmag = 1
  ac dec 50 10 1g
  let forward = -i($vprobe)
  let currentratio = (1 - forward) / forward
  let loopgain = ({$voltplot}.voltratio * currentratio - 1) / ({$voltplot}.voltratio + currentratio + 2)
  alter $iprobe acmag = 0

  let loopdb = db(loopgain)
  let loopphase = 180 / pi * cph(loopgain)
  let lowdb = loopdb[0]
  let last = length(loopdb) - 1
  echo "loop_dc_db_case$case = $&lowdb"

  * 0 DB CROSSINGS
  * Every sign change of the gain in dB over the sweep counts, so a loop with
  * a second crossing, or none, is printed as such.
  let above = loopdb gt 0
  let crossings = floor(mean(abs(above[1,last] - above[0,last-1])) * last + 0.5)
  echo "{$loop}_crossings = $&crossings"

  * PHASE MARGIN
  * The least margin over every crossing. A loop that never crosses, or whose
  * low-frequency phase shows positive feedback, gets none, so its row fails.
  if crossings > 0 & abs(loopphase[0]) < 90
    let margin = 360
    let crossing = 1
    while crossing <= crossings
      meas ac crossphase find loopphase when loopdb=0 cross=$&crossing
      if 180 + crossphase < margin
        let margin = 180 + crossphase
      end
      let crossing = crossing + 1
    end
    meas ac crossover when loopdb=0 cross=1
    let crossover_mhz = crossover / 1e6
    echo "{$loop}_pm_deg = $&margin"
    echo "crossover_mhz_case$case = $&crossover_mhz"
  else
    echo "{$loop}_pm_deg = none"
    echo "case $case: no 0 dB crossing, or no negative feedback at 10 Hz"
  end

  * GAIN MARGIN
  * The least margin over every crossing of -180 degrees in the sweep.
  let lagging = loopphase lt -180
  let turns = floor(mean(abs(lagging[1,last] - lagging[0,last-1])) * last + 0.5)
  if turns > 0
    let gain_margin = 1000
    let turn = 1
    while turn <= turns
      meas ac turngain find loopdb when loopphase=-180 cross=$&turn
      if -turngain < gain_margin
        let gain_margin = -turngain
      end
      let turn = turn + 1
    end
    echo "{$loop}_gm_db = $&gain_margin"
  else
    echo "case $case: the phase never reaches -180 degrees below 1 GHz, so the loop has no gain margin"
  end
end
.endc
.end
