Visnel noise: input-referred current noise behind the 10 pF photodiode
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
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0

* PHOTOCURRENT
* 1 uA of ambient sets the operating point. The bench source is noiseless, so
* the photodiode's own shot noise is left out of the figure.
iph iin 0 dc 1u ac 1
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

.control
set num_threads=1
noise v(out) iph dec 50 10 1meg
setplot noise1
* noise_post.py integrates this spectrum from 100 Hz to 100 kHz
wrdata in_spectrum.txt inoise_spectrum
setplot noise2
let total_pa = inoise_total * 1e12
echo "in_total_10_1meg_pa = $&total_pa"
.endc
.end
