ota_ac: closed-loop transimpedance with the 10 pF photodiode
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
iph iin 0 dc 0 ac 1
cd iin 0 10p
rd iin 0 1g

* AMPLIFIER
xota vdda 0 inp iin tia_out en ib visnel_ota
xfb iin tia_out fb_short 0 visnel_feedback
cload tia_out 0 2p

.control
set num_threads=1

* ZERO INPUT
ac dec 50 10 100meg
let zdb = db(v(tia_out))
let z1k = 0
let f3 = 0
meas ac z1k find vm(tia_out) at=1e3
let z1k_db = db(z1k)
let target = z1k_db - 3
meas ac f3 when zdb=target fall=1
let peak = vecmax(zdb) - z1k_db
let zero_zt = z1k/1e3
let zero_f3 = f3/1e3
let zero_peak = peak

* FULL SCALE
alter iph dc = 3u
ac dec 50 10 100meg
let zdb = db(v(tia_out))
let z1k = 0
let f3 = 0
meas ac z1k find vm(tia_out) at=1e3
let z1k_db = db(z1k)
let target = z1k_db - 3
meas ac f3 when zdb=target fall=1
let peak = vecmax(zdb) - z1k_db
let full_zt = z1k/1e3
let full_f3 = f3/1e3
let full_peak = peak

* FIGURES
* The transimpedance row is taken at zero input, the bandwidth and peaking rows at the worse of the two points.
let zt = ac1.zero_zt
let f3db = min(ac1.zero_f3, full_f3)
let peaking = max(ac1.zero_peak, full_peak)
let zero_f3 = ac1.zero_f3
let zero_peak = ac1.zero_peak
echo "zt_1k_kohm = $&zt"
echo "zt_1k_full_kohm = $&full_zt"
echo "f3db_zero_khz = $&zero_f3"
echo "f3db_full_khz = $&full_f3"
echo "f3db_khz = $&f3db"
echo "peaking_zero_db = $&zero_peak"
echo "peaking_full_db = $&full_peak"
echo "peaking_db = $&peaking"
.endc
.end
