ota_noise: input-referred current noise of the transimpedance stage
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

* OTA AS A FOLLOWER
* A second copy measures the OTA's own input-referred voltage noise.
iref_follower ib_follower 0 2.5u
bvcm_follower vcm_follower 0 v = 0.3*(temper+273.15)/300.15
vsig inp_follower vcm_follower dc 0 ac 1
xota_follower vdda 0 inp_follower out_follower out_follower en ib_follower visnel_ota
cload_follower out_follower 0 2p

.control
set num_threads=1

* CURRENT NOISE, 100 HZ TO 100 KHZ
noise v(tia_out) iph dec 50 100 100k
setplot previous
let density = inoise_spectrum
let n = length(frequency)
let k = 1
let power = 0
while k < n
  let power = power + 0.5*(density[k]^2 + density[k-1]^2)*(frequency[k] - frequency[k-1])
  let k = k + 1
end
let in_rms_pa = sqrt(power)*1e12
let in_1k = density[50]*1e15
let total_pa = noise2.inoise_total*1e12
echo "in_rms_pa = $&in_rms_pa"
echo "in_total_check_pa = $&total_pa"
echo "in_1k_fa = $&in_1k"

* OTA VOLTAGE NOISE
noise v(out_follower) vsig lin 50 1e3 50e3
setplot previous
let en_1k = inoise_spectrum[0]*1e9
let en_50k = inoise_spectrum[49]*1e9
echo "en_1k_nv = $&en_1k"
echo "en_50k_nv = $&en_50k"
.endc
.end
