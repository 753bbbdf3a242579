* Visnel photodiode front end, top level

.subckt visnel_core vdda vssa vddd iin tia_out out en_bias vcm_track en_amp fb_short bias_ok

* ENABLE BUFFERS
* The sequencer's lines swing to vddd, the noisy rail. Every analog gate takes
* its copy on vdda, so no vddd ripple reaches a held node.
xlevels vdda vssa vddd en_bias en_bias_analog vcm_track vcm_track_analog en_amp en_amp_analog
+ fb_short fb_short_analog bias_ok_analog bias_ok visnel_levels

* BLOCKS
xbias vdda vssa en_bias_analog vcm_track_analog vcm_hold ib_ota ib_fvfp ib_fvfn bias_ok_analog visnel_bias
xtia vdda vssa iin vcm_hold ota_out tia_out en_amp_analog fb_short_analog vcm_track_analog ib_ota ib_ota_hold
+ visnel_tia
* The loop bench breaks the transimpedance loop across this strap.
rstrap ota_out tia_out sky130_fd_pr__res_generic_m1 w=1 l=2
xfvf vdda vssa tia_out out en_bias_analog vcm_track_analog ib_fvfp ib_fvfn visnel_fvf

* WIRE LOAD ESTIMATE
* The drawn core's own wiring comes from its extraction. Routing between
* blocks is not drawn yet. Each net gets 0.2 fF/um over its estimated length
* in metal 2 to 3 (iin and tia_out 250 um, out 150 um, vcm_hold, the bias
* lines, the buffered enables and the reference's state 300 um), and the
* vcm_hold route gets 5 fF to vdda for the stretch it runs beside the supply.
cw_iin iin vssa 50f
cw_tia tia_out vssa 50f
cw_out out vssa 30f
cw_vcm vcm_hold vssa 60f
cw_vcm_vdda vcm_hold vdda 5f
cw_ib_ota ib_ota vssa 60f
cw_ib_fvfp ib_fvfp vssa 60f
cw_ib_fvfn ib_fvfn vssa 60f
cw_en_bias en_bias_analog vssa 60f
cw_vcm_track vcm_track_analog vssa 60f
cw_en_amp en_amp_analog vssa 60f
cw_fb_short fb_short_analog vssa 60f
cw_bias_ok bias_ok_analog vssa 60f
.ends visnel_core

.subckt visnel vdda vssa vddd iin out en clk rst_n ready
xcore vdda vssa vddd iin tia_out out en_bias vcm_track en_amp fb_short bias_ok visnel_core
xseq clk rst_n en bias_ok en_bias vcm_track en_amp fb_short ready vddd vssa visnel_seq
.ends visnel
