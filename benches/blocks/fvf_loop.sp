visnel_fvf loop gain and output impedance
.include spice/visnel_fvf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS
* Ideal reference currents stand in for the bias block, since this testbench characterises the follower alone.
iibp ibp 0 2.5u
iibn vdda ibn 2.5u

* CONTROL
ven en_src 0 {vddd}
vtrack track_src 0 0
xbufen en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuftrack track_src 0 0 vddd vddd track sky130_fd_sc_hd__buf_2

* HELD LINES
* The lines are held, so each gets its DC level through an inductor that opens above a few Hz.
lholdp x1.phold ibp 1e9
lholdn x1.nhold ibn 1e9
lholdc x1.cas x1.casref 1e9

* FOLLOWER
vin in 0 dc 0.3 ac 0
x1 vdda 0 in out en track ibp ibn visnel_fvf

* ADC SAMPLING LOAD
xswn out vdda sample 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp out 0 sample vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsample sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* TIAN PROBE
* The probe sits across the block's strap from the fold's drain (x1.gate) to M2's gate (x1.drive).
* The strap carries no current while the probe is at 0 V, and it cannot change node voltages in the voltage run.
vprobe x1.drive x1.gate dc 0 ac 0
iprobe 0 x1.gate dc 0 ac 0
izout vdda out dc 0 ac 0

.control
set num_threads=1

foreach level 0.3 0.7
  alter vin dc=$level
  alter izout acmag = 0

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 50 1 1g
  let voltratio = -v(x1.gate)/v(x1.drive)
  set voltplot = $curplot

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 50 1 1g
  let forward = -i(vprobe)
  let currentratio = (1 - forward)/forward
  * The two injections combine into the loop gain as in the Tian probe.
  let loopgain = ({$voltplot}.voltratio*currentratio - 1)/({$voltplot}.voltratio + currentratio + 2)
  let loopdb = db(loopgain)
  let loopphase = 180/pi*cph(loopgain)
  meas ac lowdb find loopdb at=100
  let leastdb = vecmin(loopdb)
  echo "fvf_loop_gain_db = $&lowdb"
  if (lowdb > 0) & (leastdb < 0)
    meas ac crossover when loopdb=0 fall=1
    meas ac crossphase find loopphase at=crossover
    let margin = 180 + crossphase
    let crossmhz = crossover/1e6
    echo "fvf_pm_deg = $&margin"
    echo "fvf_crossover_mhz = $&crossmhz"
  else
    echo "no crossover with the input at $level V"
  end

  alter iprobe acmag = 0
  alter izout acmag = 1
  ac dec 10 1k 10meg
  let zout = mag(v(out))
  meas ac zout10k find zout at=10k
  meas ac zout1m find zout at=1meg
  echo "fvf_zout_10k_ohm = $&zout10k"
  echo "fvf_zout_1m_ohm = $&zout1m"
end
.endc
.end
