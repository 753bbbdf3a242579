Visnel levels: static current and edges of the enable buffers on vdda
.include spice/visnel_levels.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The probe currents are averaged over settled windows, where trapezoidal
* integration can ring, so the deck integrates with Gear. abstol is lowered
* to 1 fA because the leakage read here is a few pA.
.option method=gear abstol=1e-15

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* SEQUENCER LINES
* Every input is low until 5 us, high until 10 us and low again, each from a
* kit buffer on vddd as the sequencer drives it.
vlevel level 0 pwl(0 0 5u 0 5.002u {vddd} 10u {vddd} 10.002u 0)
xbuf_bias level 0 0 vddd vddd en_bias sky130_fd_sc_hd__buf_2
xbuf_track level 0 0 vddd vddd vcm_track sky130_fd_sc_hd__buf_2
xbuf_amp level 0 0 vddd vddd en_amp sky130_fd_sc_hd__buf_2
xbuf_short level 0 0 vddd vddd fb_short sky130_fd_sc_hd__buf_2

* BUFFERS
* vdda feeds the four lines through one source, so each pattern's current is
* the sum of the lines and bounds the current of any one of them.
vsense vdda vdda_levels 0
xdut vdda_levels 0 vddd en_bias en_bias_analog vcm_track vcm_track_analog en_amp en_amp_analog
+ fb_short fb_short_analog bias_ok_analog bias_ok visnel_levels

vbias_ok bias_ok_analog 0 0

* LOADS
* Gate area of each line's switches, inverters and clamps in the core at
* 8.3 fF/um^2, the drawn core's extracted wiring, and 60 fF of route.
xload_bias en_bias_analog 0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 170 fF, 11.6 um^2 of gates
xload_track vcm_track_analog 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 118 fF, 5.7 um^2 of gates
xload_amp en_amp_analog 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 134 fF, 5.4 um^2 of gates and 20 fF in the drawn core
xload_short fb_short_analog 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 65 fF, the reset switch alone

.control
set num_threads=1
save i(vsense) v(vdda) v(en_bias_analog) v(vcm_track_analog) v(en_amp_analog) v(fb_short_analog)
tran 1n 11u

* STATIC CURRENT
meas tran low_a avg i(vsense) from=3u to=5u
meas tran high_a avg i(vsense) from=8u to=10u
let low_na = abs(low_a) * 1e9
let high_na = abs(high_a) * 1e9
echo "static_low_na = $&low_na"
echo "static_high_na = $&high_na"
let static_na = low_na
if high_na > low_na
  let static_na = high_na
end
echo "static_na = $&static_na"

* EDGES
* 10 to 90% of vdda at each output, slowest line and edge
let edge_ns = 0
foreach line en_bias_analog vcm_track_analog en_amp_analog fb_short_analog
  let level = v($line) / v(vdda)
  meas tran rise_s trig level val=0.1 rise=1 targ level val=0.9 rise=1
  meas tran fall_s trig level val=0.9 fall=1 targ level val=0.1 fall=1
  if rise_s * 1e9 > edge_ns
    let edge_ns = rise_s * 1e9
  end
  if fall_s * 1e9 > edge_ns
    let edge_ns = fall_s * 1e9
  end
  unlet rise_s fall_s
end
echo "edge_ns = $&edge_ns"
.endc

.end
