Visnel overload: twice full-scale photocurrent for 20 us, output levels and recovery
.include spice/visnel.spice
.include spice/visnel_bias.spice
.include spice/visnel_levels.spice
.include spice/visnel_tia.spice
.include spice/visnel_ota.spice
.include spice/visnel_feedback.spice
.include spice/visnel_fvf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/include/frontend.spice
.include benches/include/held_core.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* AMPLIFY PHASE, HELD
* The held lines keep their bench inductors. Over the 100 us of the run each
* held node floats on its hold capacitor, as it does in the macro, and the
* inductors only set its level in the operating point.
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0

* PHOTOCURRENT
* 1 uA of ambient, 6 uA from 10.1 to 30.1 us with 100 ns edges
iph iin 0 pwl(0 1u 10u 1u 10.1u 6u 30.1u 6u 30.2u 1u)
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

.control
set num_threads=1
save v(out) v(tia_out) v(iin) v(xh.xcore.vcm_hold)
tran 5n 100u 0 20n

* LEVELS
* Averages over the 5 us before the step and the last 5 us of the overload
meas tran out_before_v avg v(out) from=5u to=10u
meas tran tia_out_before_v avg v(tia_out) from=5u to=10u
meas tran out_overload_v avg v(out) from=25.1u to=30.1u
meas tran tia_out_overload_v avg v(tia_out) from=25.1u to=30.1u

* SUMMING NODE
* iin against the OTA's other input, signed, at its farthest
let summing = (v(iin) - v(xh.xcore.vcm_hold)) * 1000
let summing_low = vecmin(summing)
let summing_high = vecmax(summing)
let summing_mv = summing_high
if -summing_low > summing_high
  let summing_mv = summing_low
end
echo "iin_excursion_mv = $&summing_mv"

* RECOVERY TO 3 MV
* Counted from the start of the falling edge at 30.1 us. A node still outside
* 3 mV at 99 us, or that never left it, gets none.
let overload_end = 30.1u
foreach node out tia_out
  if $node = out
    let before = out_before_v
  else
    let before = tia_out_before_v
  end
  let error_v = abs(v($node) - before)
  let left_at = -1
  let back_at = -1
  meas tran left_at when error_v=3m rise=1 from=10u to=99u
  meas tran back_at when error_v=3m cross=last from=10u to=99u
  meas tran final_error find error_v at=99u
  if (left_at > 0) & (back_at > overload_end) & (final_error < 3m)
    let recovery_us = (back_at - overload_end) * 1e6
    echo "{$node}_recovery_us = $&recovery_us"
  else
    echo "{$node}_recovery_us = none"
    echo "$node: no return to within 3 mV after the overload"
  end
end
.endc
.end
