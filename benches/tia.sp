Visnel tia: bandwidth of the drawn core alone behind the 10 pF photodiode
.include spice/visnel_tia.spice
.include spice/visnel_ota.spice
.include spice/visnel_feedback.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/include/frontend.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCES
* vcm and the OTA's reference current come from bench sources here, in place
* of the bias block. With the track switches open, ib_hold gets its DC level
* from ib through the inductor and floats from 10 Hz up, as in the held core.
vvcm vcm 0 0.3
iib ib 0 2.5u
lhold ib ib_hold 1e9

* AMPLIFY PHASE
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0
xbuf_amp amp_level 0 0 vddd vddd en_amp sky130_fd_sc_hd__buf_2
xbuf_track track_level 0 0 vddd vddd track sky130_fd_sc_hd__buf_2
xbuf_short short_level 0 0 vddd vddd fb_short sky130_fd_sc_hd__buf_2

* PHOTODIODE
iph iin 0 dc 1u ac 1
xdiode iin 0 photodiode

* CORE
xdut vdda 0 iin vcm ota_out tia_out en_amp fb_short track ib ib_hold visnel_tia
rstrap ota_out tia_out sky130_fd_pr__res_generic_m1 w=1 l=2

* FOLLOWER INPUT
* 31.5 fF, flat from 1 kHz to 100 kHz, in an ac run at tt of visnel_fvf
* (schematic) held at 0.4 V with its lines from visnel_bias and the ADC input
* on its output. 3.8 um square gives 31.8 fF.
xfollower tia_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

.control
set num_threads=1
ac dec 50 10 100meg
let zt = mag(v(tia_out))
meas ac zt1k find zt at=1k
let ratio = zt / zt1k
meas ac f3db when ratio=0.70711 fall=1 from=1k
let f3db_khz = f3db / 1k
echo "f3db_khz = $&f3db_khz"
.endc
.end
