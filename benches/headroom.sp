Visnel headroom: saturation margin of the input pair and the follower at full scale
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

* AMPLIFY PHASE, HELD
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0

* FULL SCALE
iph iin 0 3u
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

.control
set num_threads=1
op
let least = 10
foreach device xota.xinn.msky130_fd_pr__pfet_01v8 xota.xinp.msky130_fd_pr__pfet_01v8 xota.xtail.msky130_fd_pr__pfet_01v8 xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt xfvf.xm2.msky130_fd_pr__pfet_01v8 xfvf.xmc.msky130_fd_pr__nfet_01v8_lvt xfvf.xmsink.msky130_fd_pr__nfet_01v8 xfvf.xmload.msky130_fd_pr__pfet_01v8
  let vds = abs(@m.xh.xcore.{$device}[vds])
  let vdsat = abs(@m.xh.xcore.{$device}[vdsat])
  let margin = vds - vdsat
  echo "$device: vds $&vds vdsat $&vdsat"
  if margin < least
    let least = margin
  end
end
let margin_mv = least * 1000
let out_v = v(out)
let tia_v = v(tia_out)
echo "margin_mv = $&margin_mv"
echo "out_full_scale_v = $&out_v"
echo "tia_full_scale_v = $&tia_v"
.endc
.end
