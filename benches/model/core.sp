Visnel model: held core operating point, transistor noise and supply gains
* setup.spice carries the corner's models and cells, the top level and the
* bench parts. probes.spice joins each inner net of the OTA to a probe node,
* in the spelling of the netlist in use. Both are written by the model bench.
.include setup.spice
.include probes.spice

* SUPPLIES
vdda vdda 0 dc {vdd} ac 0
vddd vddd 0 dc {vddd} ac 0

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
set wr_singlescale

* OPERATING POINT
op
echo "op_iin = $&v(iin)"
echo "op_tia_out = $&v(tia_out)"
echo "op_out = $&v(out)"
echo "op_ota_out = $&v(xh.xcore.ota_out)"
echo "op_vcm = $&v(xh.xcore.vcm_hold)"
echo "op_ib = $&v(xh.xcore.ib_ota)"
echo "op_ib_hold = $&v(xh.xcore.ib_ota_hold)"
echo "op_ibp = $&v(xh.xcore.ib_fvfp)"
echo "op_ibn = $&v(xh.xcore.ib_fvfn)"
echo "op_tail = $&v(probe_tail)"
echo "op_first = $&v(probe_first)"
echo "op_mirror = $&v(probe_mirror)"

* TRANSISTOR NOISE
noise v(out) iph dec 50 10 1meg
setplot noise1
wrdata core_noise.txt inoise_spectrum
destroy all

* SUPPLY GAINS
alter iph acmag=0
alter vdda acmag=1
ac dec 20 10 10meg
wrdata supply_vdda.txt real(v(out)) imag(v(out))
alter vdda acmag=0
alter vddd acmag=1
ac dec 20 10 10meg
wrdata supply_vddd.txt real(v(out)) imag(v(out))
.endc
.end
