Visnel wake: three wakes from discharged holds, after a 1 ms sleep and after a 10 ms sleep
.include spice/visnel.spice
.include spice/visnel_bias.spice
.include spice/visnel_ota.spice
.include spice/visnel_feedback.spice
.include spice/visnel_fvf.spice
.include build/seq/visnel_seq.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/include/frontend.spice

* The kit's flip-flops lose state between coarse time points at the default
* tolerances, and the sequencer then skips counts. Both tolerances together
* keep the gate netlist in step with its RTL.
.option reltol=1e-4 trtol=1

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* DIGITAL INPUTS
* Wakes at 5 us, 1505 us and 11755 us, each 250 us long. The clock runs from
* 1 us before each enable edge for 25 us, which covers the sequence to ready,
* and is stopped while asleep. After ready the sequencer holds its own clock
* off, so a running bench clock would reach only its clock gate.
ven en_source 0 pwl(0 0 5u 0 5.005u {vddd} 255u {vddd} 255.005u 0
+ 1505u 0 1505.005u {vddd} 1755u {vddd} 1755.005u 0
+ 11755u 0 11755.005u {vddd} 12005u {vddd} 12005.005u 0)
vclk_first clk_source clk_second pulse(0 {vddd} 4u 5n 5n 120n 250n 100)
vclk_second clk_second clk_third pulse(0 {vddd} 1504u 5n 5n 120n 250n 100)
vclk_third clk_third 0 pulse(0 {vddd} 11754u 5n 5n 120n 250n 100)
vrun clk_run_source 0 {vddd}
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vddd})
xinputs en_source clk_source clk_run_source rst_source en clk rst_n vddd 0 digital_inputs

* PHOTODIODE
iambient iin 0 1u
xdiode iin 0 photodiode

* MACRO AND ADC INPUT
xdut vdda 0 vddd iin out en clk rst_n ready visnel
vsample sample_source 0 {vddd}
xsample sample_source sample sample_b vddd 0 sample_control
xadc out sample sample_b vsample vdda 0 adc_input

* DISCHARGED HOLD CAPACITORS AT THE START
.ic v(xdut.xcore.vcm_hold)=0

.control
set num_threads=1
save v(out) v(en) v(ready) v(xdut.xcore.vcm_hold)
tran 1u 12010u

* each final value is taken 245 us after its enable edge
foreach start 5u 1505u 11755u
  let t_start = $start
  let t_final = t_start + 245u
  meas tran v_final find v(out) at=$&t_final
  let error_v = abs(v(out) - v_final)
  meas tran t_last when error_v=3m cross=last from=$&t_start to=$&t_final
  let settle = (t_last - t_start) * 1e6
  echo "settle_us = $&settle"
  echo "final_v = $&v_final"
end
.endc
.end
