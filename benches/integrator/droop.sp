Visnel droop: held lines and output after ready, hold capacitors left to their leakage for 10 ms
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

* THE CORE WITH NOTHING ON ITS HELD NODES
* held_core without its bench inductors
.subckt free_core vdda vssa vddd iin tia_out out bias_level amp_level track_level short_level
xbuf_bias bias_level vssa vssa vddd vddd en_bias sky130_fd_sc_hd__buf_2
xbuf_amp amp_level vssa vssa vddd vddd en_amp sky130_fd_sc_hd__buf_2
xbuf_track track_level vssa vssa vddd vddd vcm_track sky130_fd_sc_hd__buf_2
xbuf_short short_level vssa vssa vddd vddd fb_short sky130_fd_sc_hd__buf_2
xcore vdda vssa vddd iin tia_out out en_bias vcm_track en_amp fb_short bias_ok visnel_core
xdiode iin vssa photodiode
xadc out vddd vssa vsample vdda vssa adc_input
.ends free_core

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* AMPLIFY PHASE, HELD
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0

* TWO COPIES AT 1 UA OF AMBIENT
* xh keeps the inductors and gives each held line its level in an operating
* point. xf starts from those levels by .ic and then holds its lines on their
* capacitors alone. The levels are parameters, so that the first pass can set
* them before the transient.
iambient_h iin_h 0 1u
iambient iin 0 1u
xh vdda 0 vddd iin_h tia_h out_h bias_level amp_level track_level short_level held_core
xf vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level free_core

* Probes of the free copy's held lines, which draw no current
evcm_hold vcm_hold 0 xf.xcore.vcm_hold 0 1
eib_ota_hold ib_ota_hold 0 xf.xcore.ib_ota_hold 0 1
enhold nhold 0 xf.xcore.xfvf.nhold 0 1
ephold phold 0 xf.xcore.xfvf.phold 0 1
ecas cas 0 xf.xcore.xfvf.cas 0 1

* JUNCTION GMIN
* ngspice puts its default gmin of 1e-12 S across every junction, which
* leaks more into a held node than the junctions themselves do below
* fast_hot, so it is lowered. 1e-18 S gave the same drift as 1e-15 S within
* 5% at tt and fast_hot, but started slow_cold in another state.
.options gmin=1e-15

.param level_vcm_hold=0 level_ib_ota_hold=0 level_nhold=0 level_phold=0 level_cas=0
.ic v(xf.xcore.vcm_hold)={level_vcm_hold} v(xf.xcore.ib_ota_hold)={level_ib_ota_hold}
.ic v(xf.xcore.xfvf.nhold)={level_nhold} v(xf.xcore.xfvf.phold)={level_phold} v(xf.xcore.xfvf.cas)={level_cas}

.control
set num_threads=1

* LEVELS FROM THE INDUCTORS
op
foreach line vcm_hold ib_ota_hold xfvf.nhold xfvf.phold xfvf.cas
  let level = v(xh.xcore.$line)
  set level_$line = "$&level"
end
let out_level = v(out_h)
let loop_drop = v(tia_h) - v(xh.xcore.vcm_hold)
set out_level = "$&out_level"
set loop_drop = "$&loop_drop"
alterparam level_vcm_hold = $level_vcm_hold
alterparam level_ib_ota_hold = $level_ib_ota_hold
alterparam level_nhold = $level_xfvf.nhold
alterparam level_phold = $level_xfvf.phold
alterparam level_cas = $level_xfvf.cas
reset
destroy all

* 10 MS HELD
save v(out) v(vcm_hold) v(ib_ota_hold) v(nhold) v(phold) v(cas)
tran 10u 10m 0 20u

* START
* The free copy must start where the held copy's operating point is, with the
* loop closed at 1 uA (about 0.1 V across Rf). A start in another state, such
* as a stopped reference, prints none for every figure.
let start_error = abs(v(out)[0] - $out_level)
let start_uv = start_error * 1e6
echo "start_error_uv = $&start_uv"
if (start_error < 10u) & ($loop_drop > 0.05) & ($loop_drop < 0.15)
  let started = 1
else
  let started = 0
  echo "the free copy did not start at the held copy's operating point"
end

* DRIFT OF EACH HELD LINE AND OF OUT
* Signed, from the start, in mV
foreach line out vcm_hold ib_ota_hold nhold phold cas
  let wave = v($line)
  let drift = (wave - wave[0]) * 1000
  meas tran drift_1ms find drift at=1m
  meas tran drift_10ms find drift at=9.99m
  if started
    echo "{$line}_drift_1ms_mv = $&drift_1ms"
    echo "{$line}_drift_10ms_mv = $&drift_10ms"
  else
    echo "{$line}_drift_1ms_mv = none"
    echo "{$line}_drift_10ms_mv = none"
  end
end

* LONGEST TIME AWAKE AFTER READY
* The first time out has drifted by 3 mV. If it is not reached in the run,
* 10 ms is printed as a lower bound, with the linear extrapolation of the
* drift at 10 ms beside it.
let out_error = abs(v(out) - v(out)[0])
let awake_at = -1
if started & (vecmax(out_error) >= 3m)
  meas tran awake_at when out_error=3m rise=1
  if awake_at > 0
    let awake_ms = awake_at * 1000
    echo "awake_ms = $&awake_ms"
  else
    echo "awake_ms = none"
  end
else
  if started
    meas tran out_error_end find out_error at=9.99m
    let awake_lower_ms = 9.99
    let awake_linear_ms = 9.99 * 3m / out_error_end
    echo "awake_lower_ms = $&awake_lower_ms"
    echo "awake_linear_ms = $&awake_linear_ms"
  else
    echo "awake_ms = none"
  end
end
.endc
.end
