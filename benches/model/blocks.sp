Visnel model: block runs for the noise model's parameters
* op.spice holds the held core's operating point from the core deck, and
* replicas.spice the OTA's pair and mirror devices, copied from the OTA's
* netlist onto those terminal voltages. Both are written by the model bench.
.include setup.spice
.include op.spice
.include replicas.spice

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* CORE WITH ITS INPUT AND FEEDBACK NODE FORCED
* The sources sit at the closed loop's operating point, so every device keeps
* its bias while the loop is open. A step on tia_out alone then drives only
* Rf and Cf into the iin source.
vbias bias_level 0 {vddd}
vamp amp_level 0 {vddd}
vtrack track_level 0 0
vshort short_level 0 0
vforce_iin iin 0 dc {op_iin} ac 0
vforce_tia tia_out 0 dc {op_tia_out} ac 0
xh vdda 0 vddd iin tia_out out bias_level amp_level track_level short_level held_core

* CLOSED CORE WITH VCM DRIVEN
* A source on the held vcm node stands where the OTA's input voltage noise
* acts. Its gain to out over the photocurrent's gain is the input admittance
* that refers that noise to iin, with the loop closed.
iph_closed iin_closed 0 dc 1u ac 0
xh_closed vdda 0 vddd iin_closed tia_closed out_closed bias_level amp_level track_level short_level held_core
vdrive_vcm xh_closed.xcore.vcm_hold 0 dc {op_vcm} ac 0

* FOLLOWER ALONE
* References at the core's levels, held lines floating above a few Hz as in
* the core, and the ADC's sampling input as its load.
vfvf_ibp fvf_ibp 0 dc {op_ibp}
vfvf_ibn fvf_ibn 0 dc {op_ibn}
vfvf_en fvf_en 0 dc {vddd}
vfvf_track fvf_track 0 dc 0
vfvf_in fvf_in 0 dc {op_tia_out} ac 1
xfvf vdda 0 fvf_in fvf_out fvf_en fvf_track fvf_ibp fvf_ibn visnel_fvf
lfvf_p xfvf.phold fvf_ibp 1e9
lfvf_n xfvf.nhold fvf_ibn 1e9
lfvf_c xfvf.cas xfvf.casref 1e9
vfvf_sample fvf_sample 0 dc {vddd}
vfvf_sample_b fvf_sample_b 0 dc 0
xfvf_adc fvf_out fvf_sample fvf_sample_b fvf_vsample vdda 0 adc_input

* PHOTODIODE ALONE
vdiode diode_node 0 dc {op_iin} ac 0
xdiode_alone diode_node 0 photodiode

* HELD-NODE PROBES
* A small current into each held node gives its capacitance and its gain to
* the follower's output.
iheld_vcm 0 ref_vcm_hold dc 0 ac 0
iheld_phold 0 xfvf.phold dc 0 ac 0
iheld_nhold 0 xfvf.nhold dc 0 ac 0
iheld_cas 0 xfvf.cas dc 0 ac 0

* REFERENCE WITH VCM HELD
vref_en ref_en 0 dc {vddd}
vref_track ref_track 0 dc 0 ac 0
xref vdda 0 ref_en ref_track ref_vcm_hold ref_ib_ota ref_ib_fvfp ref_ib_fvfn ref_ok visnel_bias
lref_vcm xref.vcm ref_vcm_hold 1e9
vref_ota ref_ib_ota 0 dc {op_ib}
vref_fvfp ref_ib_fvfp 0 dc {op_ibp}
vref_fvfn ref_ib_fvfn 0 dc {op_ibn}

.control
set num_threads=1
set wr_singlescale
op

* REPLICAS
* hrep_* copies each drain current onto a node, so onoise reads A/rtHz and
* the gain from the gate source is gm.
foreach device inp inn mirror_diode mirror
  let id = i(vrep_{$device}_sense)
  echo "rep_{$device}_id = $&id"
end
echo "fvf_out_op = $&v(fvf_out)"
echo "ref_vcm_op = $&v(ref_vcm_hold)"

* HELD VCM NOISE
destroy all
noise v(ref_vcm_hold) vref_track dec 20 10 1g
setplot noise1
wrdata vcm_noise.txt onoise_spectrum
destroy all

* REPLICA NOISE
foreach device inp inn mirror_diode mirror
  noise v(rep_{$device}_noise) vrep_{$device}_g dec 20 10 1meg
  setplot noise1
  wrdata rep_{$device}_noise.txt onoise_spectrum inoise_spectrum
  destroy all
end

* Every drain source steps at once, since each replica stands alone.
foreach device inp inn mirror_diode mirror
  alter vrep_{$device}_d acmag=1
end
ac lin 1 10 10
foreach device inp inn mirror_diode mirror
  let gds = abs(real(v(rep_{$device}_noise)))
  echo "rep_{$device}_gds = $&gds"
end
foreach device inp inn mirror_diode mirror
  alter vrep_{$device}_d acmag=0
end

* FEEDBACK ADMITTANCE
alter vforce_tia acmag=1
ac dec 20 10 1meg
let yfeedback = i(vforce_iin)
wrdata admittance_feedback.txt real(yfeedback) imag(yfeedback)
alter vforce_tia acmag=0

* PHOTODIODE SHUNT
alter vdiode acmag=1
ac lin 1 1k 1k
let ydiode = -i(vdiode)
let gdiode = real(ydiode)
echo "diode_g = $&gdiode"
alter vdiode acmag=0

* HELD NODES
alter iheld_vcm acmag=1
ac lin 1 1k 1k
let capacitance = 1 / (2 * pi * 1k * mag(v(ref_vcm_hold)))
echo "held_vcm_c = $&capacitance"
alter iheld_vcm acmag=0
foreach line phold nhold cas
  alter iheld_{$line} acmag=1
  ac lin 1 1k 1k
  let capacitance = 1 / (2 * pi * 1k * mag(v(xfvf.$line)))
  let gain = mag(v(fvf_out)) / mag(v(xfvf.$line))
  echo "held_{$line}_c = $&capacitance"
  echo "held_{$line}_gain = $&gain"
  alter iheld_{$line} acmag=0
end

* CLOSED-LOOP GAINS
alter iph_closed acmag=1
ac dec 20 10 1g
wrdata gain_current.txt real(v(out_closed)) imag(v(out_closed))
alter iph_closed acmag=0
alter vdrive_vcm acmag=1
ac dec 20 10 1g
wrdata gain_vcm.txt real(v(out_closed)) imag(v(out_closed))
alter vdrive_vcm acmag=0

* FOLLOWER NOISE AND GAIN
destroy all
noise v(fvf_out) vfvf_in dec 20 10 1g
setplot noise1
wrdata fvf_noise.txt inoise_spectrum
destroy all
ac dec 20 10 1g
wrdata fvf_gain.txt real(v(fvf_out)) imag(v(fvf_out))
let sampling = v(fvf_vsample) / v(fvf_out)
wrdata sampling_gain.txt real(sampling) imag(sampling)

.endc
.end
