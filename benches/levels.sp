Visnel levels: static current and edges of the enable buffers and the bias_ok buffer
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
* kit buffer on vddd as the sequencer drives it. bias_ok comes from an
* inverter on vdda in the reference, and its source here stands 30 mV under
* vdda when high, a margin on that level.
vlevel level 0 pwl(0 0 5u 0 5.002u {vddd} 10u {vddd} 10.002u 0)
xbuf_bias level 0 0 vddd vddd en_bias sky130_fd_sc_hd__buf_2
xbuf_track level 0 0 vddd vddd vcm_track sky130_fd_sc_hd__buf_2
xbuf_amp level 0 0 vddd vddd en_amp sky130_fd_sc_hd__buf_2
xbuf_short level 0 0 vddd vddd fb_short sky130_fd_sc_hd__buf_2
vbias_ok bias_ok_analog 0 pwl(0 0 5u 0 5.002u {vdd-0.03} 10u {vdd-0.03} 10.002u 0)

* BUFFERS
* vdda feeds the four enable lines through one source and vddd the bias_ok
* buffer through another, so each pattern's current is the sum of the five
* buffers and bounds the current of any one of them.
vsense vdda vdda_levels 0
vsense_ddd vddd vddd_levels 0
xdut vdda_levels 0 vddd_levels en_bias en_bias_analog vcm_track vcm_track_analog en_amp en_amp_analog
+ fb_short fb_short_analog bias_ok_analog bias_ok visnel_levels

* LOADS
* Gate area of every device on each line in visnel_bias, visnel_fvf,
* visnel_ota and visnel_feedback at 8.3 fF/um^2, the drawn core's extracted
* wiring where the line enters visnel_tia, and 60 fF of route.
xload_bias en_bias_analog 0 sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9 $ 163 fF, 12.49 um^2 of gates (bias 1.26, follower 11.23)
xload_track vcm_track_analog 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 153 fF, 10.94 um^2 of gates (bias 4.1, follower 5.84, OTA 1) and 2.6 fF in the drawn core
xload_amp en_amp_analog 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 125 fF, 5.38 um^2 of gates in the OTA and 20.3 fF in the drawn core
xload_short fb_short_analog 0 sky130_fd_pr__cap_mim_m3_1 w=5.45 l=5.45 $ 63 fF, the reset switch's 0.15 um^2 and 1 fF in the drawn core
* bias_ok drives one flip-flop of the sequencer's synchroniser on vddd.
xsync bias_ok_clk bias_ok vddd 0 0 vddd vddd bias_ok_q sky130_fd_sc_hd__dfrtp_1
vsync_clk bias_ok_clk 0 0
xload_ok bias_ok 0 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 $ 60 fF of route to the sequencer

.control
set num_threads=1
save i(vsense) i(vsense_ddd) v(vdda) v(vddd) v(en_bias_analog) v(vcm_track_analog) v(en_amp_analog) v(fb_short_analog) v(bias_ok)
tran 1n 11u

* STATIC CURRENT
meas tran low_a avg i(vsense) from=3u to=5u
meas tran high_a avg i(vsense) from=8u to=10u
meas tran low_ddd_a avg i(vsense_ddd) from=3u to=5u
meas tran high_ddd_a avg i(vsense_ddd) from=8u to=10u
let low_na = (abs(low_a) + abs(low_ddd_a)) * 1e9
let high_na = (abs(high_a) + abs(high_ddd_a)) * 1e9
let bias_ok_low_na = abs(low_ddd_a) * 1e9
let bias_ok_high_na = abs(high_ddd_a) * 1e9
echo "static_low_na = $&low_na"
echo "static_high_na = $&high_na"
echo "bias_ok_low_na = $&bias_ok_low_na"
echo "bias_ok_high_na = $&bias_ok_high_na"
let static_na = low_na
if high_na > low_na
  let static_na = high_na
end
echo "static_na = $&static_na"

* EDGES
* 10 to 90% of its own supply at each output, slowest line and edge
let edge_ns = 0
let supply_en_bias_analog = v(vdda)
let supply_vcm_track_analog = v(vdda)
let supply_en_amp_analog = v(vdda)
let supply_fb_short_analog = v(vdda)
let supply_bias_ok = v(vddd)
foreach line en_bias_analog vcm_track_analog en_amp_analog fb_short_analog bias_ok
  let level = v($line) / supply_$line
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
