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
.param wake_t = 2u release_t = 6.9u sleep_t = 40u stop_t = 1040u edge = 5n
.csparam wake_s = {wake_t}
.csparam sleep_s = {sleep_t}
.csparam stop_s = {stop_t}
vbias bias_source 0 pwl(0 0 {wake_t} 0 {wake_t + edge} {vddd} {sleep_t} {vddd} {sleep_t + edge} 0)
vtrack track_source 0 pwl(0 0 {wake_t} 0 {wake_t + edge} {vddd} {release_t} {vddd} {release_t + edge} 0)
vamp amp_source 0 pwl(0 0 {wake_t + 0.65u} 0 {wake_t + 0.65u + edge} {vddd} {sleep_t} {vddd} {sleep_t + edge} 0)
vshort short_source 0 pwl(0 {vddd} {release_t} {vddd} {release_t + edge} 0 {sleep_t} 0 {sleep_t + edge} {vddd})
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
tran 0.1u $&stop_s 0 5u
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
