ota_headroom: saturation margin of the input pair and tail at full scale
.include spice/visnel_ota.spice
.include spice/visnel_feedback.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* IDEAL BIAS
* This bench characterises the OTA alone, so its reference current and vcm are ideal.
* vcm follows the PTAT law of the bias block (0.30 V at 27 C).
iref ib 0 2.5u
bvcm inp 0 v = 0.3*(temper+273.15)/300.15

* ENABLES
* Static levels, since every analysis here is small-signal.
ven en_drive 0 {vddd}
xbuf_en en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
vfb fb_drive 0 0
xbuf_fb fb_drive 0 0 vddd vddd fb_short sky130_fd_sc_hd__buf_2

* PHOTODIODE
iph iin 0 3u
cd iin 0 10p
rd iin 0 1g

* AMPLIFIER
xota vdda 0 inp iin tia_out en ib visnel_ota
xfb iin tia_out fb_short 0 visnel_feedback
cload tia_out 0 2p

.control
set num_threads=1
op
let inn_margin = abs(@m.xota.xinn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xinn.msky130_fd_pr__pfet_01v8[vdsat])
let inp_margin = abs(@m.xota.xinp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xinp.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mv = 1e3*min(min(inn_margin, inp_margin), tail_margin)
let inn_mv = 1e3*inn_margin
let inp_mv = 1e3*inp_margin
let tail_mv = 1e3*tail_margin
let out_v = v(tia_out)
echo "inn_margin_mv = $&inn_mv"
echo "inp_margin_mv = $&inp_mv"
echo "tail_margin_mv = $&tail_mv"
echo "tia_out_v = $&out_v"
echo "margin_mv = $&margin_mv"
.endc
.end
