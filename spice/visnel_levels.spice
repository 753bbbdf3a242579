* visnel_levels: enable buffers on vdda at the analog core's boundary

* One sequencer line. The input swings to vddd, which may sit 0.25 V above or
* below vdda. Both stages use l = 1 devices, because a minimum-length inverter
* on vdda leaks about 1 uA at fast_hot with its input high at a lower vddd,
* and 49 nA with equal supplies.
.subckt visnel_enable_buffer vdda vssa in out
xin_p mid in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off with 0.25 V of Vsg when vddd is the lower supply, 7 pA
xin_n mid in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives only the 25 fF of the output stage
xout_p out mid vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the 158 fF of en_bias in about 10 ns at slow_cold
xout_n out mid vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width for a similar fall time
.ends visnel_enable_buffer

* Each sequencer line in and its vdda-level copy out, and the reference's
* state out to the sequencer on vddd
.subckt visnel_levels vdda vssa vddd en_bias en_bias_analog vcm_track vcm_track_analog en_amp en_amp_analog
+ fb_short fb_short_analog bias_ok_analog bias_ok
xen_bias vdda vssa en_bias en_bias_analog visnel_enable_buffer
xvcm_track vdda vssa vcm_track vcm_track_analog visnel_enable_buffer
xen_amp vdda vssa en_amp en_amp_analog visnel_enable_buffer
xfb_short vdda vssa fb_short fb_short_analog visnel_enable_buffer
xbias_ok vddd vssa bias_ok_analog bias_ok visnel_enable_buffer
.ends visnel_levels
