Visnel psrr: vdda and vddd to output with the 10 pF photodiode and held references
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
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 dc {vddd} ac 0

* AMPLIFY PHASE, HELD
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0

* PHOTOCURRENT
iph iin 0 1u
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

.control
set num_threads=1
ac dec 20 100 10meg
let gain_db = db(v(out))
meas ac gain_1k find gain_db at=1k
meas ac gain_1m find gain_db at=1meg
echo "gain_1k_db = $&gain_1k"
echo "gain_1m_db = $&gain_1m"

* VDDD TO OUT
* vddd reaches the core through the kit buffers that drive the control lines.
alter @vdda[acmag] = 0
alter @vddd[acmag] = 1
ac dec 20 100 10meg
let vddd_gain_db = db(v(out))
meas ac vddd_1k find vddd_gain_db at=1k
meas ac vddd_1m find vddd_gain_db at=1.2meg
echo "vddd_1k_db = $&vddd_1k"
echo "vddd_1m_db = $&vddd_1m"
.endc
.end
