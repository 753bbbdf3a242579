Visnel loop: transimpedance and follower loop gains by Tian probe
.include spice/visnel.spice
.include spice/visnel_bias.spice
.include spice/visnel_ota.spice
.include spice/visnel_feedback.spice
.include spice/visnel_fvf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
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
    set figure = tia_pm_deg
  else
    set vprobe = vprobe_fvf
    set iprobe = iprobe_fvf
    set driving = xh.xcore.xfvf.gate
    set driven = xh.xcore.xfvf.drive
    set figure = fvf_pm_deg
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
  if lowdb > 0 & loopdb[last] < 0
    meas ac crossover when loopdb=0 fall=1
    meas ac crossphase find loopphase at=crossover
    let margin = 180 + crossphase
    let crossover_mhz = crossover / 1e6
    echo "$figure = $&margin"
    echo "crossover_mhz_case$case = $&crossover_mhz"
    echo "loop_dc_db_case$case = $&lowdb"
  else
    echo "case $case: the loop gain never crosses 0 dB, so it has no phase margin"
  end
end
.endc
.end
