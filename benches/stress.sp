Visnel device stress: one wake of the analog core, then 1 ms of sleep
.include setup.spice

* Trapezoidal integration at the sleep's 5 us steps rings on nodes that a
* step has left, and held bias_ok at plus and minus 18 mV in turn through the
* whole sleep at tt, so this deck integrates with Gear.
.option method=gear

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* SEQUENCER LINES
* The four lines come from kit buffers on vddd, timed as the sequencer's
* slowest wake: en_bias and vcm_track rise together, en_amp 2.6 clocks later,
* and the release 4.9 us after en_bias. When en falls every line drops at once
* and fb_short closes.
.csparam wake_s = 2e-6
.csparam release_s = 6.9e-6
.csparam sleep_s = 40e-6
.csparam stop_s = 1040e-6
vbias bias_source 0 pwl(0 0 2u 0 2.005u {vddd} 40u {vddd} 40.005u 0)
vtrack track_source 0 pwl(0 0 2u 0 2.005u {vddd} 6.9u {vddd} 6.905u 0)
vamp amp_source 0 pwl(0 0 2.65u 0 2.655u {vddd} 40u {vddd} 40.005u 0)
vshort short_source 0 pwl(0 {vddd} 6.9u {vddd} 6.905u 0 40u 0 40.005u {vddd})
xbuf_bias bias_source 0 0 vddd vddd en_bias sky130_fd_sc_hd__buf_2
xbuf_track track_source 0 0 vddd vddd vcm_track sky130_fd_sc_hd__buf_2
xbuf_amp amp_source 0 0 vddd vddd en_amp sky130_fd_sc_hd__buf_2
xbuf_short short_source 0 0 vddd vddd fb_short sky130_fd_sc_hd__buf_2

* PHOTODIODE
iambient iin 0 1u
xdiode iin 0 photodiode

* CORE AND ADC INPUT
xcore vdda 0 vddd iin tia_out out en_bias vcm_track en_amp fb_short bias_ok visnel_core
vsample sample_source 0 {vddd}
xsample sample_source sample sample_b vddd 0 sample_control
xadc out sample sample_b vsample vdda 0 adc_input

.control
set num_threads=1
set filetype=binary
save all
* Steps of up to 5 us carry the sleep, and the edges set the steps while awake.
tran 0.1u 1040u 0 5u
write stress.raw
* Windows: the wake and the sleep entry are printed, and the settled amplify
* phase and the sleep from 10 us after en falls are judged.
let amplify_start = wake_s + 23e-6
let entry_stop = sleep_s + 10e-6
echo "window wake $&wake_s $&amplify_start"
echo "window amplify $&amplify_start $&sleep_s"
echo "window entry $&sleep_s $&entry_stop"
echo "window sleep $&entry_stop $&stop_s"
.endc
.end
