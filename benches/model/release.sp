Visnel model: output steps as the held lines and the reset switch are released
.include setup.spice

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* LEVELS
* Every core starts in the amplify phase with every held line tracking, and
* vcm_track falls at 4 us through the kit buffer. In the cores released as
* the sequencer releases them, fb_short falls on the same edge through its
* own kit buffer, since both leave the RESET phase on one clock edge.
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
vopen open_level 0 0
vshort short_level 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)

* HELD LINES ALONE
* Reset switch open throughout, 1 uA of ambient light. The step at out is the
* track switches' injection and the charge that the hold capacitors keep.
iph iin 0 dc 1u
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level open_level held_core

* RESET INJECTION
* Two cores without light, one of them with the reset switch closed until
* the release. With no photocurrent the reset and amplify phases share one
* output level, so their difference is the reset switch's own injection.
iph_open iin_open 0 dc 0
xh_open vdda 0 vddd iin_open tia_open out_open bias_level amp_level track_level open_level held_core
iph_reset iin_reset 0 dc 0
xh_reset vdda 0 vddd iin_reset tia_reset out_reset bias_level amp_level track_level short_level held_core

* LOOP SETTLING
* The sequencer's release with 1 uA of ambient light. Out starts at the reset
* phase's level, about 70 mV below the amplify level, and settles onto it
* through the closed loop.
iph_settle iin_settle 0 dc 1u
xh_settle vdda 0 vddd iin_settle tia_settle out_settle bias_level amp_level track_level short_level held_core

.control
set num_threads=1
save v(out) v(out_open) v(out_reset) v(out_settle) v(xh.xcore.vcm_hold)
tran 5n 10u

* HELD LINES
meas tran out_tracked find v(out) at=3.9u
meas tran out_held find v(out) at=9.9u
meas tran vcm_tracked find v(xh.xcore.vcm_hold) at=3.9u
meas tran vcm_held find v(xh.xcore.vcm_hold) at=9.9u
let out_step = out_held - out_tracked
let vcm_step = vcm_held - vcm_tracked
echo "release_out_step = $&out_step"
echo "release_vcm_step = $&vcm_step"

* SETTLING
* The settling core's distance from the held-lines core, less what is left
* of it at the end of the run, read 1, 2 and 3 us after the release edge.
let settle = v(out_settle) - v(out)
meas tran settle_end find settle at=9.9u
meas tran settle_1 find settle at=5u
meas tran settle_2 find settle at=6u
meas tran settle_3 find settle at=7u
let settle_start = settle_1 - settle_end
let settle_middle = settle_2 - settle_end
let settle_late = settle_3 - settle_end
echo "release_settle_1us = $&settle_start"
echo "release_settle_2us = $&settle_middle"
echo "release_settle_3us = $&settle_late"

* RESET SWITCH
* The reset core's distance from the open core, less what is left of it at
* the end of the run, read before the release and 0.5 and 1 us after it,
* once the loop's fast poles have settled. Before the release the reset
* core sits apart by the photodiode shunt's current times the difference of
* the two phases' feedback resistance, and that part settles with the
* injection.
let injection = v(out_reset) - v(out_open)
meas tran injection_end find injection at=9.9u
meas tran injection_0 find injection at=3.9u
meas tran injection_1 find injection at=4.5u
meas tran injection_2 find injection at=5u
let injection_before = injection_0 - injection_end
let injection_early = injection_1 - injection_end
let injection_late = injection_2 - injection_end
echo "release_reset_before = $&injection_before"
echo "release_reset_0p5us = $&injection_early"
echo "release_reset_1us = $&injection_late"
.endc
.end
