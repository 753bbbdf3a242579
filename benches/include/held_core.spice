* The analog core in a fixed phase for small-signal benches

* Each control line comes from a level source through a kit buffer. With the
* track switches open, a held node has no DC path, so each one gets its DC
* level through an inductor to the node it tracks. 1e9 H resonates with the
* hold capacitors near 1.5 Hz, so every held node floats from 10 Hz up.
.subckt held_core vdda vssa vddd iin tia_out out bias_level amp_level track_level short_level
xbuf_bias bias_level vssa vssa vddd vddd en_bias sky130_fd_sc_hd__buf_2
xbuf_amp amp_level vssa vssa vddd vddd en_amp sky130_fd_sc_hd__buf_2
xbuf_track track_level vssa vssa vddd vddd vcm_track sky130_fd_sc_hd__buf_2
xbuf_short short_level vssa vssa vddd vddd fb_short sky130_fd_sc_hd__buf_2

xcore vdda vssa vddd iin tia_out out en_bias vcm_track en_amp fb_short bias_ok visnel_core

lhold_vcm xcore.xbias.vcm xcore.vcm_hold 1e9
lhold_ota xcore.ib_ota xcore.ib_ota_hold 1e9
lhold_p xcore.ib_fvfp xcore.xfvf.phold 1e9
lhold_n xcore.ib_fvfn xcore.xfvf.nhold 1e9
lhold_cas xcore.xfvf.casref xcore.xfvf.cas 1e9

xdiode iin vssa photodiode
xadc out vddd vssa vsample vdda vssa adc_input
.ends held_core
