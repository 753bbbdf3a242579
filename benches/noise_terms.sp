Visnel noise terms: each device's share of the input-referred noise at one corner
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
iph iin 0 dc 1u ac 1
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

.control
set num_threads=1
* The trailing 1 keeps each device's integrated output noise in noise2.
noise v(out) iph dec 50 100 100k 1
setplot noise2
* Each output term is referred to the input by the ratio of the totals, so
* the terms add in power to inoise_total.
let total_pa = inoise_total * 1e12
echo "in_total_pa = $&total_pa"
* noise_terms.py groups these by device and refers them to the input
print all
.endc
.end
