* visnel_bias start-up from the enable edge and from a slow supply ramp

.include spice/visnel_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Trapezoidal integration rings on the probe currents once they have settled
* (20% from step to step at 1.95 V and -20 C, with the bias nodes flat), which
* can fake a late start-up. Gear damps that ringing and leaves the real start-up,
* which is far slower than the 10 ns step, as it is.
.option method=gear

* ENABLE EDGE
* The supply is up from the start and en rises at 10 us, with vcm_track as the sequencer drives it.
vsup_edge vdda_edge 0 {vdd}
vdig vddd 0 {vddd}
ven_src en_in 0 pulse(0 {vddd} 10u 1n 1n 1 2)
xbuf_edge en_in 0 0 vddd vddd en_edge sky130_fd_sc_hd__buf_2
xdut_edge vdda_edge 0 en_edge en_edge hold_edge ota_edge fvfp_edge fvfn_edge visnel_bias
vm_edge ota_edge_d ota_edge 0
xload_ota_edge ota_edge_d ota_edge_d vdda_edge vdda_edge sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfp_edge fvfp_edge fvfp_edge vdda_edge vdda_edge sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfn_edge fvfn_edge fvfn_edge 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ota_edge ota_edge 0 0.5p
cw_fvfp_edge fvfp_edge 0 0.5p
cw_fvfn_edge fvfn_edge 0 0.5p
cw_hold_edge hold_edge 0 0.5p

* SUPPLY RAMP
* vdda rises from 0 to vdd in 100 us, and en comes from a buffer on the same ramp with its input tied high.
vsup_ramp vdda_ramp 0 pwl(0 0 100u {vdd})
xbuf_ramp vdda_ramp 0 0 vdda_ramp vdda_ramp en_ramp sky130_fd_sc_hd__buf_2
xdut_ramp vdda_ramp 0 en_ramp en_ramp hold_ramp ota_ramp fvfp_ramp fvfn_ramp visnel_bias
vm_ramp ota_ramp_d ota_ramp 0
xload_ota_ramp ota_ramp_d ota_ramp_d vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfp_ramp fvfp_ramp fvfp_ramp vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fvfn_ramp fvfn_ramp fvfn_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ota_ramp ota_ramp 0 0.5p
cw_fvfp_ramp fvfp_ramp 0 0.5p
cw_fvfn_ramp fvfn_ramp 0 0.5p
cw_hold_ramp hold_ramp 0 0.5p

.control
set num_threads=1
save i(vm_edge) i(vm_ramp) v(en_edge) v(vdda_ramp)
tran 10n 130u

* FINAL CURRENTS
meas tran final_edge avg i(vm_edge) from=125u to=130u
meas tran final_ramp avg i(vm_ramp) from=125u to=130u
let error_edge = abs(i(vm_edge) / final_edge - 1)
let error_ramp = abs(i(vm_ramp) / final_ramp - 1)

* A reference that never started ends near zero current. Its figure is then
* printed as none, which fails the row rather than leaving the case out.
let least_current = 1u

* FROM THE ENABLE EDGE
let edge_at = -1
let settle_edge = -1
meas tran en_high max v(en_edge)
let en_mid = v(en_edge) - en_high / 2
meas tran edge_at when en_mid=0 rise=1
meas tran settle_edge when error_edge=0.05 fall=last
if (final_edge > least_current) & (edge_at > 0) & (settle_edge > edge_at)
  let start_us = (settle_edge - edge_at) * 1e6
  echo "start_us = $&start_us"
else
  echo "start_us = none"
  echo "enable edge: the reference did not start"
end

* FROM THE SUPPLY RAMP
* Time counts from the end of the ramp. A reference that settles while the supply still rises scores zero.
let settle_ramp = -1
meas tran settle_ramp when error_ramp=0.05 fall=last
if (final_ramp > least_current) & (settle_ramp > 0)
  let start_us = (settle_ramp - 100u) * 1e6
  if start_us < 0
    let start_us = 0
  end
  echo "start_us = $&start_us"
else
  echo "start_us = none"
  echo "supply ramp: the reference did not start"
end

let edge_ua = final_edge * 1e6
let ramp_ua = final_ramp * 1e6
echo "edge_ua = $&edge_ua"
echo "ramp_ua = $&ramp_ua"
.endc

.end
