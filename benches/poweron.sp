Visnel power-on: both supplies ramp from 0 with en high, in the case that poweron_case.spice sets
.include setup.spice
.include poweron_case.spice

* The kit's flip-flops lose state between coarse time points at the default
* tolerances, as in the wake and pulse decks. bypass skips a device whose
* terminal voltages have not moved beyond those tolerances. Without it the
* detector sink's long stacks take about 30 Newton iterations a time point at
* low supply, and a case takes hours. In segments of the high and late cases
* at tt it kept the sequencer's sequence of states, and moved edges by up to
* 12.8 ns only while vddd was 0.6 to 0.73 V.
.option reltol=1e-4 trtol=1 klu bypass=1

* SUPPLIES
* Both rise from 0 to their corner's level in 100 us.
vdda vdda 0 pwl(0 0 100u {vdd})
vddd vddd 0 pwl(0 0 100u {vddd})

* DIGITAL INPUTS
* en is high from the start. rst_n and the bench clock's power-on window come
* from the case file (rst_source, clk_power_on). At 230 us en falls, and at
* 240 us it wakes the macro again with the supplies settled, on a clock burst
* of its own, so the final value is that of an ordinary wake.
ven en_source 0 pwl(0 {vddd} 230u {vddd} 230.005u 0 240.02u 0 240.025u {vddd})
vclk_wake clk_source clk_power_on pulse(0 {vddd} 239u 5n 5n 120n 250n 48)
vrun clk_run_source 0 {vddd}
xinputs en_source clk_source clk_run_source rst_source en clk rst_n vddd 0 digital_inputs

* MACRO
* 1 uA of ambient light, and out into the ADC's sampling switch and 2 pF,
* held in track.
iambient iin 0 1u
xdiode iin 0 photodiode
xdut vdda 0 vddd iin out en clk rst_n ready visnel
vsample sample_source 0 {vddd}
xsample sample_source sample sample_b vddd 0 sample_control
xadc out sample sample_b vsample vdda 0 adc_input

.control
set num_threads=1
save v(vdda) v(vddd) v(out) v(ready)
* Steps of up to 1 us carry the ramp, and the clock's edges and the
* tolerances set the steps while the sequencer runs.
tran 1u 300u

* The bench finds every ready edge of the power-on, before en falls, and
* judges out there against its average over the last 10 us.
set wr_singlescale
set wr_vecnames
wrdata poweron_wave.txt v(vdda) v(vddd) v(out) v(ready)
.endc
.end
