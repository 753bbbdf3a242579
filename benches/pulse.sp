Visnel pulse: the whole macro woken by its sequencer samples ambient and one LED pulse
.include spice/visnel.spice
.include spice/visnel_bias.spice
.include spice/visnel_levels.spice
.include spice/visnel_tia.spice
.include spice/visnel_ota.spice
.include spice/visnel_feedback.spice
.include spice/visnel_fvf.spice
.include build/seq/visnel_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/include/frontend.spice

* The kit's flip-flops lose state between coarse time points at the default
* tolerances, and the sequencer then skips counts. Both tolerances together
* keep the gate netlist in step with its RTL. KLU solves the same matrix
* about a fifth faster than the default solver.
.option reltol=1e-4 trtol=1 klu

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* DIGITAL INPUTS
* 4 MHz bench clock with 5 ns edges. en rises 20 ns after the clock edge at
* 5 us, once that edge has passed the AND gate, so the sequencer misses it and
* waits a whole clock, which makes the wake its slowest.
* The clock runs from 4 us for 48 cycles, 3 us past ready. After ready the
* sequencer holds its own clock off, and with ideal supplies and ground a
* running bench clock would only cost simulation time.
ven en_source 0 pwl(0 0 5.02u 0 5.025u {vddd})
vclk clk_source 0 pulse(0 {vddd} 4u 5n 5n 120n 250n 48)
vrun clk_run_source 0 {vddd}
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vddd})
xinputs en_source clk_source clk_run_source rst_source en clk rst_n vddd 0 digital_inputs

* PHOTODIODE
* 1 uA ambient, and a 2 uA LED pulse with 100 ns edges from 40 us
iambient iin 0 1u
iled iin 0 pulse(0 2u 40u 100n 100n 20u 100u)
xdiode iin 0 photodiode

* MACRO
xdut vdda 0 vddd iin out en clk rst_n ready visnel

* ADC
* ambient sampled from 30 to 34 us, the pulse from 52 to 56 us
vsample sample_source 0 pwl(0 0 30u 0 30.005u {vddd} 34u {vddd} 34.005u 0 52u 0 52.005u {vddd} 56u {vddd} 56.005u 0)
xsample sample_source sample sample_b vddd 0 sample_control
xadc out sample sample_b vsample vdda 0 adc_input

.control
set num_threads=1
save v(out) v(vsample) v(xdut.tia_out) v(sample) @iambient[current] @iled[current]
+ v(en) v(xdut.en_bias) v(xdut.vcm_track) v(xdut.en_amp) v(xdut.fb_short) v(ready)
tran 50n 62u
meas tran v_ambient find v(vsample) at=35u
meas tran v_pulse find v(vsample) at=57u
meas tran t_en when v(en)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
let gain = (v_pulse - v_ambient) / 2u / 1k
let ready_us = (t_ready - t_en) * 1e6
echo "gain_kohm = $&gain"
echo "ready_us = $&ready_us"
echo "ambient_v = $&v_ambient"
wrdata pulse_wave.txt v(out) v(vsample) v(xdut.tia_out) v(sample) @iambient[current] @iled[current]
+ v(en) v(xdut.en_bias) v(xdut.vcm_track) v(xdut.en_amp) v(xdut.fb_short) v(ready)
.endc
.end
