* visnel_bias operating point, tracking and sleep

.include spice/visnel_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vsup vdda 0 {vdd}
vdig vddd 0 {vddd}

* CONTROL EDGES
* en and vcm_track rise together at 2 us, as the sequencer drives them. Release is at 12 us
* and en falls at 35 us.
vensrc en_in 0 pulse(0 {vddd} 2u 1n 1n 33u 1)
vtrsrc tr_in 0 pulse(0 {vddd} 2u 1n 1n 10u 1)
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_tr tr_in 0 0 vddd vddd vcm_track sky130_fd_sc_hd__buf_2

xdut vdda 0 en vcm_track vcm_hold ib_ota ib_fvfp ib_fvfn ydet visnel_bias

* Start from a fully discharged hold capacitor. The inductor sets the DC level only.
lhold vcm_hold hold_dc 1e9
vhold hold_dc 0 0

* CONSUMERS
* Diode loads stand in for the OTA tail mirror, the FVF PMOS line and the FVF NMOS line.
vm_ota ota_d ib_ota 0
xload_ota ota_d ota_d vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_fvfp fvfp_d ib_fvfp 0
xload_fvfp fvfp_d fvfp_d vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_fvfn ib_fvfn fvfn_d 0
xload_fvfn fvfn_d fvfn_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw_ota ib_ota 0 0.5p
cw_fvfp ib_fvfp 0 0.5p
cw_fvfn ib_fvfn 0 0.5p
cw_hold vcm_hold 0 0.5p

.control
set num_threads=1
save v(vcm_hold) v(xdut.vcm) i(vsup) i(vm_ota) i(vm_fvfp) i(vm_fvfn) v(en) v(vcm_track)
tran 5n 50u

* HELD VALUES
meas tran vcm_track_end find v(xdut.vcm) at=11.9u
meas tran vcm_held find v(vcm_hold) at=32u
meas tran hold_after find v(vcm_hold) at=13u
let vcm_v = vcm_held
let hold_err_mv = (hold_after - vcm_track_end) * 1e3

* TRACKING TIME
* Counted from the vcm_track edge to the last time vcm_hold comes within 1 mV of the tracked vcm.
let hold_gap = abs(v(vcm_hold) - vcm_track_end)
meas tran track_end when hold_gap=1m fall=last from=2u to=11.9u
let track_us = (track_end - 2u) * 1e6

* CURRENTS
meas tran i_ota avg i(vm_ota) from=17u to=32u
meas tran i_fvfp avg i(vm_fvfp) from=17u to=32u
meas tran i_fvfn avg i(vm_fvfn) from=17u to=32u
meas tran i_on avg i(vsup) from=17u to=32u
meas tran i_track avg i(vsup) from=8u to=11.9u
meas tran i_off avg i(vsup) from=45u to=50u
meas tran hold_sleep find v(vcm_hold) at=50u
let ib_ota_ua = i_ota * 1e6
let ib_fvfp_ua = i_fvfp * 1e6
let ib_fvfn_ua = i_fvfn * 1e6
let idd_on_ua = -i_on * 1e6
let idd_track_ua = -i_track * 1e6
let idd_off_na = -i_off * 1e9
let sleep_droop_mv = (vcm_held - hold_sleep) * 1e3

echo "vcm_v = $&vcm_v"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_fvfp_ua = $&ib_fvfp_ua"
echo "ib_fvfn_ua = $&ib_fvfn_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_track_ua = $&idd_track_ua"
echo "idd_off_na = $&idd_off_na"
echo "hold_err_mv = $&hold_err_mv"
echo "track_us = $&track_us"
echo "sleep_droop_mv = $&sleep_droop_mv"
.endc

.end
