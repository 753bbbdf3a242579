Visnel headroom: saturation margin of every device on the signal path at zero and full-scale input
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
iph iin 0 0
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

* OTA REPLICAS
* Extraction renumbers the OTA's devices, so each one is copied onto a kit
* device of the same type and size whose terminals follow the real nets through
* unity-gain sources, and the copy is probed. Sizes are those of the OTA's
* netlist, which tests/test_headroom_replicas.py holds them to.
* A copy draws its own mismatch, which moves its Vdsat by a few mV in a sample.
* The extracted core names its inner nets xota_tail where the schematic has
* xota.tail, and the sign-off renames a deck's node only where the name starts
* at the core's own instance, never below xh.xcore. So each inner net is joined
* to its other spelling by a 0 V source, and the missing one follows the real one.
vname_tail xh.xcore.xtia.xota.tail xh.xcore.xtia.xota_tail 0
vname_mirror xh.xcore.xtia.xota.mirror xh.xcore.xtia.xota_mirror 0
vname_first xh.xcore.xtia.xota.first xh.xcore.xtia.xota_first 0
erep_tail rep_tail 0 xh.xcore.xtia.xota.tail 0 1
erep_mirror rep_mirror 0 xh.xcore.xtia.xota.mirror 0 1
erep_first rep_first 0 xh.xcore.xtia.xota.first 0 1
erep_inn rep_inn 0 iin 0 1
erep_inp rep_inp 0 xh.xcore.vcm_hold 0 1
erep_out rep_out 0 xh.xcore.ota_out 0 1
erep_bias rep_bias 0 xh.xcore.ib_ota_hold 0 1
xrep_inn rep_mirror rep_inn rep_tail rep_tail sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=92.8 as=92.8 pd=658.6 ps=658.6
xrep_inp rep_first rep_inp rep_tail rep_tail sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=92.8 as=92.8 pd=658.6 ps=658.6
xrep_tail rep_tail rep_bias vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
xrep_mirror_diode rep_mirror rep_mirror 0 0 sky130_fd_pr__nfet_01v8 w=24 l=12 nf=4 ad=6.96 as=6.96 pd=48.6 ps=48.6
xrep_mirror rep_first rep_mirror 0 0 sky130_fd_pr__nfet_01v8 w=24 l=12 nf=4 ad=6.96 as=6.96 pd=48.6 ps=48.6
xrep_driver rep_out rep_first 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xrep_load rep_out rep_bias vdda vdda sky130_fd_pr__pfet_01v8 w=56 l=2 nf=14 ad=16.24 as=16.24 pd=120.1 ps=120.1

.control
set num_threads=1

* ZERO AND FULL-SCALE INPUT
* The OTA copies first, then the follower's own devices, which stay schematic.
let least = 10
foreach input 0 3u
  alter iph dc = $input
  op
  foreach device xrep_inn.msky130_fd_pr__pfet_01v8 xrep_inp.msky130_fd_pr__pfet_01v8 xrep_tail.msky130_fd_pr__pfet_01v8
+ xrep_mirror_diode.msky130_fd_pr__nfet_01v8 xrep_mirror.msky130_fd_pr__nfet_01v8
+ xrep_driver.msky130_fd_pr__nfet_01v8 xrep_load.msky130_fd_pr__pfet_01v8
+ xh.xcore.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt xh.xcore.xfvf.xm2.msky130_fd_pr__pfet_01v8
+ xh.xcore.xfvf.xmc.msky130_fd_pr__nfet_01v8_lvt xh.xcore.xfvf.xmsink.msky130_fd_pr__nfet_01v8
+ xh.xcore.xfvf.xmload.msky130_fd_pr__pfet_01v8 xh.xcore.xfvf.xmrefp.msky130_fd_pr__pfet_01v8
+ xh.xcore.xfvf.xmrefn.msky130_fd_pr__nfet_01v8 xh.xcore.xfvf.xmcasp.msky130_fd_pr__pfet_01v8
+ xh.xcore.xfvf.xmcasn.msky130_fd_pr__nfet_01v8_lvt
    let vds = abs(@m.{$device}[vds])
    let vdsat = abs(@m.{$device}[vdsat])
    let margin = vds - vdsat
    echo "$input $device: vds $&vds vdsat $&vdsat"
    if margin < least
      let least = margin
      set weakest = "$device at $input"
    end
  end
  let tia_v = v(tia_out)
  let out_v = v(out)
  echo "tia_out_v = $&tia_v"
  echo "out_v = $&out_v"
end
let margin_mv = least * 1000
echo "margin_mv = $&margin_mv"
echo "least margin: $weakest"
.endc
.end
