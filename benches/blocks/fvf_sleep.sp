visnel_fvf wake, hold and sleep current
.include spice/visnel_fvf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS
* Ideal reference currents stand in for the bias block. They start with the bias enable, before en, and stop with en.
iibp ibp 0 pwl(0 0 0.5u 0 0.51u 2.5u 40u 2.5u 40.01u 0)
iibn vdda ibn pwl(0 0 0.5u 0 0.51u 2.5u 40u 2.5u 40.01u 0)

* CONTROL
* track rises with the bias enable and falls at release, en rises at the reset phase and falls at sleep.
ven en_src 0 pwl(0 0 3.5u 0 3.52u {vddd} 40u {vddd} 40.02u 0)
vtrack track_src 0 pwl(0 0 0.5u 0 0.52u {vddd} 12u {vddd} 12.02u 0)
xbufen en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuftrack track_src 0 0 vddd vddd track sky130_fd_sc_hd__buf_2

* FOLLOWER
vin in 0 0.3
x1 vdda 0 in out en track ibp ibn visnel_fvf

* ADC SAMPLING LOAD
xswn out vdda sample 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp out 0 sample vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsample sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
tran 20n 1.05m 0 1u
let supply = -i(vdda)

meas tran awake avg supply from=30u to=39u
* The step from 11.9 us to 39 us holds the last of the tracking tail as well as the release injection.
meas tran held find v(out) at=39u
meas tran tracked find v(out) at=11.9u
meas tran asleep avg supply from=1.035m to=1.04m
let awakeua = 1e6*awake
let heldstep = 1000*(held - tracked)
let asleepna = 1e9*asleep
echo "fvf_awake_ua = $&awakeua"
echo "fvf_out_held_v = $&held"
echo "fvf_hold_step_mv = $&heldstep"
echo "fvf_sleep_na = $&asleepna"
.endc
.end
