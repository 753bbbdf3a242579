visnel_fvf headroom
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
vtrack track_src 0 {vddd}
xbufen en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuftrack track_src 0 0 vddd vddd track sky130_fd_sc_hd__buf_2

* FOLLOWER
vin in 0 0.25
x1 vdda 0 in out en track ibp ibn visnel_fvf

* ADC SAMPLING LOAD
xswn out vdda sample 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp out 0 sample vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsample sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

foreach level 0.25 0.70
  alter vin dc=$level
  op

  let shift = 1000*(v(out) - v(in))
  let m1 = abs(@m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m2 = abs(@m.x1.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2.msky130_fd_pr__pfet_01v8[vdsat])
  let fold = abs(@m.x1.xmc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let sink = abs(@m.x1.xmsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmsink.msky130_fd_pr__nfet_01v8[vdsat])
  let load = abs(@m.x1.xmload.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmload.msky130_fd_pr__pfet_01v8[vdsat])
  compose margins values $&m1 $&m2 $&fold $&sink $&load
  let margin = 1000*vecmin(margins)
  let supply = -1e6*i(vdda)
  let ibpvolts = v(ibp)
  let ibnvolts = v(ibn)

  echo "input at $level V, margins of M1, M2, fold, sink and load in V: $&m1 $&m2 $&fold $&sink $&load"
  echo "fvf_shift_mv = $&shift"
  echo "margin_mv = $&margin"
  echo "fvf_supply_ua = $&supply"
  echo "fvf_ibp_v = $&ibpvolts"
  echo "fvf_ibn_v = $&ibnvolts"
end
.endc
.end
