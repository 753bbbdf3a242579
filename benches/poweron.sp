Visnel power-on: supplies ramp with en high, rst_n released late, tied high, and tied high over flip-flops in READY
.include setup.spice
.include force_ready.spice

* The kit's flip-flops lose state between coarse time points at the default
* tolerances, as in the wake and pulse decks.
.option reltol=1e-4 trtol=1 klu

* SUPPLIES
* Both rise from 0 to their corner's level in 100 us.
vdda vdda 0 pwl(0 0 100u {vdd})
vddd vddd 0 pwl(0 0 100u {vddd})

* DIGITAL INPUTS
* en is high from the start in every case. The first case releases rst_n
* 10 us after vdda crosses 1.7 V, as the datasheet asks. The bench clock runs
* from 20 us, before the flip-flops work at about 0.7 V of vddd, until 140 us,
* past every ready edge that a working macro gives.
ven en_source 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 20u 5n 5n 120n 250n 480)
vrun clk_run_source 0 {vddd}
vrst_late rst_late 0 pwl(0 0 {100u * 1.7 / vdd + 10u} 0 {100u * 1.7 / vdd + 10.005u} {vddd})
vrst_high rst_high 0 {vddd}
xin_late en_source clk_source clk_run_source rst_late en_late clk_late rst_n_late vddd 0 digital_inputs
xin_high en_source clk_source clk_run_source rst_high en_high clk_high rst_n_high vddd 0 digital_inputs
xin_ready en_source clk_source clk_run_source rst_high en_ready clk_ready rst_n_ready vddd 0 digital_inputs

* MACROS
* 1 uA of ambient light on each photodiode, and each output into the ADC's
* sampling switch and 2 pF, held in track.
iamb_late iin_late 0 1u
xpd_late iin_late 0 photodiode
xdut_late vdda 0 vddd iin_late out_late en_late clk_late rst_n_late ready_late visnel
iamb_high iin_high 0 1u
xpd_high iin_high 0 photodiode
xdut_high vdda 0 vddd iin_high out_high en_high clk_high rst_n_high ready_high visnel
iamb_ready iin_ready 0 1u
xpd_ready iin_ready 0 photodiode
xdut_ready vdda 0 vddd iin_ready out_ready en_ready clk_ready rst_n_ready ready_ready visnel

vsample sample_source 0 {vddd}
xsample sample_source sample sample_b vddd 0 sample_control
xadc_late out_late sample sample_b vs_late vdda 0 adc_input
xadc_high out_high sample sample_b vs_high vdda 0 adc_input
xadc_ready out_ready sample sample_b vs_ready vdda 0 adc_input

.control
set num_threads=1
save v(vdda) v(vddd) v(out_late) v(out_high) v(out_ready) v(ready_late) v(ready_high) v(ready_ready)
tran 10n 260u

* The bench (visnel/poweron_bench.py) finds every ready edge in the record
* and judges the output there against its average over the last 10 us.
set wr_singlescale
set wr_vecnames
wrdata poweron_wave.txt v(vdda) v(vddd) v(out_late) v(out_high) v(out_ready) v(ready_late) v(ready_high)
+ v(ready_ready)
.endc
.end
