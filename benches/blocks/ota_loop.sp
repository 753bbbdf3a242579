ota_loop: transimpedance loop gain by Tian probe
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
iph iin 0 0
cd iin 0 10p
rd iin 0 1g

* LOOP
* The probe sits at the OTA output, between the amplifier and every load it drives.
xota vdda 0 inp iin ota_out en ib visnel_ota
vprobe ota_out tia_out dc 0 ac 1
iprobe 0 ota_out dc 0 ac 0
xfb iin tia_out fb_short 0 visnel_feedback
cload tia_out 0 2p

.control
set num_threads=1
set pm_least = 1000
set crossed = 1

* Tian's two-injection formula (Tian et al., Striving for small-signal stability, IEEE Circuits and
* Devices Magazine, 2001), with the voltage run first and the current run second.

* AMPLIFY, ZERO INPUT
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 1g
let v1 = v(ota_out)
let i1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let d = ac1.i1*v(ota_out) - ac1.v1*i(vprobe)
let t = -1/(1 - 1/(2*d + ac1.v1 + i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
let last = length(tdb) - 1
if tdb[0] > 0 and tdb[last] < 0
  meas ac fc when tdb=0 fall=1
  meas ac phase find tph when tdb=0 fall=1
  let pm = 180 + phase
  let fc_mhz = fc/1e6
  echo "tia_pm_zero_deg = $&pm"
  echo "tia_fc_zero_mhz = $&fc_mhz"
  if vecmin(tph) < -180
    meas ac gain_at_180 find tdb when tph=-180 cross=1
    let margin_db = -gain_at_180
    echo "tia_gm_zero_db = $&margin_db"
  end
  if pm < $pm_least
    set pm_least = "$&pm"
  end
else
  echo "zero: the loop gain never crosses 0 dB"
  set crossed = 0
end

let dc_db = tdb[0]
echo "tia_loop_dc_db = $&dc_db"

* AMPLIFY, FULL SCALE
alter iph dc = 3u
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 1g
let v1 = v(ota_out)
let i1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let d = ac3.i1*v(ota_out) - ac3.v1*i(vprobe)
let t = -1/(1 - 1/(2*d + ac3.v1 + i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
let last = length(tdb) - 1
if tdb[0] > 0 and tdb[last] < 0
  meas ac fc when tdb=0 fall=1
  meas ac phase find tph when tdb=0 fall=1
  let pm = 180 + phase
  let fc_mhz = fc/1e6
  echo "tia_pm_full_deg = $&pm"
  echo "tia_fc_full_mhz = $&fc_mhz"
  if vecmin(tph) < -180
    meas ac gain_at_180 find tdb when tph=-180 cross=1
    let margin_db = -gain_at_180
    echo "tia_gm_full_db = $&margin_db"
  end
  if pm < $pm_least
    set pm_least = "$&pm"
  end
else
  echo "full: the loop gain never crosses 0 dB"
  set crossed = 0
end

* RESET
alter iph dc = 0
op
let fb_level = v(vddd)
alter vfb dc = $&fb_level
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 1g
let v1 = v(ota_out)
let i1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let d = ac5.i1*v(ota_out) - ac5.v1*i(vprobe)
let t = -1/(1 - 1/(2*d + ac5.v1 + i(vprobe)))
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
let last = length(tdb) - 1
if tdb[0] > 0 and tdb[last] < 0
  meas ac fc when tdb=0 fall=1
  meas ac phase find tph when tdb=0 fall=1
  let pm = 180 + phase
  let fc_mhz = fc/1e6
  echo "tia_pm_reset_deg = $&pm"
  echo "tia_fc_reset_mhz = $&fc_mhz"
  if vecmin(tph) < -180
    meas ac gain_at_180 find tdb when tph=-180 cross=1
    let margin_db = -gain_at_180
    echo "tia_gm_reset_db = $&margin_db"
  end
  if pm < $pm_least
    set pm_least = "$&pm"
  end
else
  echo "reset: the loop gain never crosses 0 dB"
  set crossed = 0
end

* WORST OF THE THREE
if $crossed > 0
  echo "tia_pm_deg = $pm_least"
end
.endc
.end
