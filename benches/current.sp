Visnel current: supply current settled after a wake, then in power-down with the clock running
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
* Awake from just after 5 us to 50 us, then asleep with the clock still
* running. en rises 20 ns after the clock edge at 5 us, once it has passed the
* AND gate, so the sequencer waits a whole clock as in its slowest wake.
* The clock runs from 4 us for 48 cycles, 3 us past ready, and again from 49 us
* to the end. Between the two the bench stops it at the pin, to save
* simulation time, so ready_vddd_na is a figure with the clock stopped. The
* active figure is vdda's alone. A running clock there would still toggle
* the clock gate's latch and AND gate every cycle, although the sequencer
* holds its own clock off in READY.
ven en_source 0 pwl(0 0 5.02u 0 5.025u {vddd} 50u {vddd} 50.005u 0)
vclk_wake clk_source clk_sleep pulse(0 {vddd} 4u 5n 5n 120n 250n 48)
vclk_sleep clk_sleep 0 pulse(0 {vddd} 49u 5n 5n 120n 250n 124)
vrun clk_run_source 0 {vddd}
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vddd})
xinputs en_source clk_source clk_run_source rst_source en clk rst_n vddd 0 digital_inputs

* PHOTODIODE
iambient iin 0 1u
xdiode iin 0 photodiode

* MACRO AND ADC INPUT
* The macro's vddd has a source of its own, so its current is the
* sequencer's alone and not that of the kit buffers driving its inputs. A
* 0 V meter in series with vddd did the same, but with the enable buffers in
* the core KLU then crawled at about 1 us of simulated time a minute and
* stopped on a too-small time step at slow_cold.
xdut vdda 0 vddd_macro iin out en clk rst_n ready visnel
vmeter vddd_macro 0 {vddd}
vsample sample_source 0 {vddd}
xsample sample_source sample sample_b vddd 0 sample_control
xadc out sample sample_b vsample vdda 0 adc_input

.control
set num_threads=1
save v(out) v(en) v(ready) i(vdda) i(vmeter)
tran 50n 80u
* active: settled and released, 25 to 45 us
meas tran q_active integ i(vdda) from=25u to=45u
let active = -q_active / 20u * 1e6
* power-down: 10 to 30 us after en falls, the macro's vdda and vddd together
meas tran q_vdda integ i(vdda) from=60u to=80u
meas tran q_vddd integ i(vmeter) from=60u to=80u
let pd_vdda = -q_vdda / 20u * 1e9
let pd_vddd = -q_vddd / 20u * 1e9
let pd = pd_vdda + pd_vddd
echo "active_ua = $&active"
echo "powerdown_na = $&pd"
echo "powerdown_vdda_na = $&pd_vdda"
echo "powerdown_vddd_na = $&pd_vddd"

* VDDD BY STATE AND OUT IN SLEEP
* The wake's charge runs from the enable edge to 3 us past ready, while the
* bench clock runs. From 25 to 45 us the bench clock is stopped at the pin.
meas tran q_wake integ i(vmeter) from=5u to=16u
meas tran q_ready integ i(vmeter) from=25u to=45u
meas tran out_sleep avg v(out) from=60u to=80u
let wake_pc = -q_wake * 1e12
let ready_vddd = -q_ready / 20u * 1e9
echo "wake_vddd_pc = $&wake_pc"
echo "ready_vddd_na = $&ready_vddd"
echo "sleep_out_v = $&out_sleep"
.endc
.end
