Visnel wake: levels of the held lines in the amplify phase, with every boost off
.include setup.spice

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* AMPLIFY PHASE
* The bench inductors of the held core short each held node to its reference
* in the operating point. With track low the boosts are off, so each reference
* sits where it rests once the wake has released it.
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0
iambient iin 0 dc 1u
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

.control
set num_threads=1
op
foreach line vcm_hold ib_ota_hold xfvf.nhold xfvf.phold xfvf.cas
  let line_v = v(xh.xcore.$line)
  echo "level_v $line = $&line_v"
end
.endc
.end
