* visnel_bias start-up from the enable edge, from slow supply ramps and from the stopped state

.include spice/visnel_bias.spice
.include spice/visnel_levels.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Trapezoidal integration rings on the probe currents once they have settled
* (20% from step to step at 1.95 V and -20 C, with the bias nodes flat), which
* can fake a late start-up. Gear damps that ringing and leaves the real start-up,
* which is far slower than the 10 ns step, as it is.
.option method=gear

* ENABLE EDGE
* The supply is up from the start and en rises at 10 us, with vcm_track as the
* sequencer drives it. The line reaches the block through its enable buffer on
* vdda, as in the core, since a vddd-level en at a lower vddd leaves the
* block's minimum-length clamp on pbias partly on (1.95 uA in place of
* 2.52 uA at ff, 85 C, vdda 1.95 V, vddd 1.7 V).
vsup_edge vdda_edge 0 {vdd}
vdig vddd 0 {vddd}
ven_src en_in 0 pulse(0 {vddd} 10u 1n 1n 1 2)
xbuf_edge en_in 0 0 vddd vddd en_seq sky130_fd_sc_hd__buf_2
xlevel_edge vdda_edge 0 en_seq en_edge visnel_enable_buffer
xdut_edge vdda_edge 0 en_edge en_edge hold_edge ota_edge fvfp_edge fvfn_edge ok_edge visnel_bias
vm_edge ota_edge_d ota_edge 0
xload_ota_edge ota_edge_d ota_edge_d vdda_edge vdda_edge sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfp_edge fvfp_edge fvfp_edge vdda_edge vdda_edge sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfn_edge fvfn_edge fvfn_edge 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ota_edge ota_edge 0 0.5p
cw_fvfp_edge fvfp_edge 0 0.5p
cw_fvfn_edge fvfn_edge 0 0.5p
cw_hold_edge hold_edge 0 0.5p

* SUPPLY RAMPS
* vdda rises from 0 to vdd in 100 us and, in a second copy, in 1 ms. en comes
* from a buffer on the same ramp with its input tied high.
vsup_fast vdda_fast 0 pwl(0 0 100u {vdd})
xbuf_fast vdda_fast 0 0 vdda_fast vdda_fast en_fast sky130_fd_sc_hd__buf_2
xdut_fast vdda_fast 0 en_fast en_fast hold_fast ota_fast fvfp_fast fvfn_fast ok_fast visnel_bias
vm_fast ota_fast_d ota_fast 0
xload_ota_fast ota_fast_d ota_fast_d vdda_fast vdda_fast sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfp_fast fvfp_fast fvfp_fast vdda_fast vdda_fast sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfn_fast fvfn_fast fvfn_fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ota_fast ota_fast 0 0.5p
cw_fvfp_fast fvfp_fast 0 0.5p
cw_fvfn_fast fvfn_fast 0 0.5p
cw_hold_fast hold_fast 0 0.5p

vsup_slow vdda_slow 0 pwl(0 0 1m {vdd})
xbuf_slow vdda_slow 0 0 vdda_slow vdda_slow en_slow sky130_fd_sc_hd__buf_2
xdut_slow vdda_slow 0 en_slow en_slow hold_slow ota_slow fvfp_slow fvfn_slow ok_slow visnel_bias
vm_slow ota_slow_d ota_slow 0
xload_ota_slow ota_slow_d ota_slow_d vdda_slow vdda_slow sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfp_slow fvfp_slow fvfp_slow vdda_slow vdda_slow sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfn_slow fvfn_slow fvfn_slow 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ota_slow ota_slow 0 0.5p
cw_fvfp_slow fvfp_slow 0 0.5p
cw_fvfn_slow fvfn_slow 0 0.5p
cw_hold_slow hold_slow 0 0.5p

* RESTART
* en is high from the start and the reference begins in its stopped state
* (nbias at vssa, pbias and ydet at vdda), as a supply disturbance can leave
* it. vcm_track is low, as in the amplify phase.
vsup_restart vdda_restart 0 {vdd}
xdut_restart vdda_restart 0 vdda_restart 0 hold_restart ota_restart fvfp_restart fvfn_restart ok_restart visnel_bias
vm_restart ota_restart_d ota_restart 0
xload_ota_restart ota_restart_d ota_restart_d vdda_restart vdda_restart sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfp_restart fvfp_restart fvfp_restart vdda_restart vdda_restart sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfn_restart fvfn_restart fvfn_restart 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ota_restart ota_restart 0 0.5p
cw_fvfp_restart fvfp_restart 0 0.5p
cw_fvfn_restart fvfn_restart 0 0.5p
cw_hold_restart hold_restart 0 0.5p
.ic v(xdut_restart.nbias)=0 v(xdut_restart.pbias)={vdd} v(xdut_restart.ydet)={vdd}

.control
set num_threads=1
save i(vm_edge) i(vm_fast) i(vm_slow) i(vm_restart) v(en_edge) v(vdda_fast) v(vdda_slow) v(ok_edge) v(ok_fast) v(ok_slow) v(ok_restart)
tran 10n 1.03m

* FINAL CURRENTS
meas tran final_edge avg i(vm_edge) from=125u to=130u
meas tran final_fast avg i(vm_fast) from=125u to=130u
meas tran final_slow avg i(vm_slow) from=1.025m to=1.03m
meas tran final_restart avg i(vm_restart) from=125u to=130u
let error_edge = abs(i(vm_edge) / final_edge - 1)
let error_fast = abs(i(vm_fast) / final_fast - 1)
let error_slow = abs(i(vm_slow) / final_slow - 1)
let error_restart = abs(i(vm_restart) / final_restart - 1)

* A reference that never started ends near zero current. Its settling time
* is then not measured, since a failed measure would void every copy's
* figures, and it prints none, which fails the row rather than leaving the
* case out.
let least_current = 1u

* FROM THE ENABLE EDGE
let edge_at = -1
let settle_edge = -1
meas tran en_high max v(en_edge)
let en_mid = v(en_edge) - en_high / 2
meas tran edge_at when en_mid=0 rise=1
if final_edge > least_current
  meas tran settle_edge when error_edge=0.05 fall=last
end
if (final_edge > least_current) & (edge_at > 0) & (settle_edge > edge_at)
  let start_us = (settle_edge - edge_at) * 1e6
  echo "start_us = $&start_us"
else
  echo "start_us = none"
  echo "enable edge: the reference did not start"
end

* FROM THE SUPPLY RAMPS
* Time counts from vdda crossing 1.7 V, the bottom of the supply range. The
* reference tracks the ramp and is often within 5% before that crossing, which
* makes the time negative. start_us then prints 0, since no wait follows the
* supply entering its range, and lead_us prints how early the reference was
* there, because signoff fails a negative figure under a lone max.
meas tran vdd_final find v(vdda_fast) at=125u
let settle_fast = -1
let settle_slow = -1
if final_fast > least_current
  meas tran settle_fast when error_fast=0.05 fall=last
end
if final_slow > least_current
  meas tran settle_slow when error_slow=0.05 fall=last
end
let cross_fast = 100u * 1.7 / vdd_final
let cross_slow = 1m * 1.7 / vdd_final
foreach ramp fast slow
  let final = final_$ramp
  let settle = settle_$ramp
  if (final > least_current) & (settle > 0)
    let start_us = (settle - cross_$ramp) * 1e6
    if start_us < 0
      let lead_us = -start_us
      let start_us = 0
      echo "lead_us = $&lead_us"
      echo "$ramp ramp: the reference settled $&lead_us us before vdda reached 1.7 V"
    end
    echo "start_us = $&start_us"
  else
    echo "start_us = none"
    echo "$ramp ramp: the reference did not start"
  end
end

* BIAS_OK
* bias_ok's rise after the enable edge, after the end of the 100 us ramp (the ramp guard's wait), and the
* supply at its rise on the 1 ms ramp, which is too slow to trip the guard.
let ok_mid = vdd_final / 2
let ok_edge_at = -1
let ok_fast_at = -1
let ok_slow_at = -1
meas tran ok_edge_at when v(ok_edge)=ok_mid rise=last from=10u
meas tran ok_fast_at when v(ok_fast)=ok_mid rise=last
meas tran ok_slow_at when v(ok_slow)=ok_mid rise=last
if (ok_edge_at > edge_at) & (edge_at > 0)
  let bias_ok_us = (ok_edge_at - edge_at) * 1e6
  echo "bias_ok_us = $&bias_ok_us"
else
  echo "bias_ok_us = none"
end
if ok_fast_at > 0
  let ramp_guard_us = (ok_fast_at - 100u) * 1e6
  echo "ramp_guard_us = $&ramp_guard_us"
else
  echo "ramp_guard_us = none"
end
if ok_slow_at > 0
  meas tran slow_ramp_ok_v find v(vdda_slow) at=ok_slow_at
  echo "slow_ramp_ok_v = $&slow_ramp_ok_v"
else
  echo "slow_ramp_ok_v = none"
end

* FROM THE STOPPED STATE
let settle_restart = -1
if final_restart > least_current
  meas tran settle_restart when error_restart=0.05 fall=last
end
if (final_restart > least_current) & (settle_restart > 0)
  let restart_us = settle_restart * 1e6
  echo "restart_us = $&restart_us"
else
  echo "restart_us = none"
  echo "restart: the reference stayed in its stopped state"
end

let edge_ua = final_edge * 1e6
let fast_ua = final_fast * 1e6
let slow_ua = final_slow * 1e6
echo "edge_ua = $&edge_ua"
echo "ramp_100us_ua = $&fast_ua"
echo "ramp_1ms_ua = $&slow_ua"
let restart_ua = final_restart * 1e6
echo "restart_ua = $&restart_ua"
.endc

.end
