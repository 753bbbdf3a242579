Visnel model: output step as the held lines are released
.include setup.spice

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* RELEASE
* The core starts in the amplify phase with every held line tracking, and
* vcm_track falls at 4 us through the kit buffer. The step at out is the
* track switches' injection and the charge that the hold capacitors keep.
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
vshort short_level 0 0
iph iin 0 dc 1u
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

.control
set num_threads=1
tran 5n 10u
meas tran out_tracked find v(out) at=3.9u
meas tran out_held find v(out) at=9.9u
meas tran vcm_tracked find v(xh.xcore.vcm_hold) at=3.9u
meas tran vcm_held find v(xh.xcore.vcm_hold) at=9.9u
let out_step = out_held - out_tracked
let vcm_step = vcm_held - vcm_tracked
echo "release_out_step = $&out_step"
echo "release_vcm_step = $&vcm_step"
.endc
.end
