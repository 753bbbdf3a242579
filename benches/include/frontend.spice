* Bench parts around the Visnel macro

* PHOTODIODE
* The diode's current source stays in each deck; this is its junction and shunt.
.subckt photodiode iin vssa
cd iin vssa 10p
rd iin vssa 1g
.ends photodiode

* ADC SAMPLING INPUT
* Transmission gate of kit devices into 2 pF of MIM, as the ADC presents it.
.subckt adc_input out sample sample_b vsample vdda vssa
xmn out sample vsample vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp out sample_b vsample vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs vsample vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends adc_input

* DIGITAL INPUTS
* en and rst_n are buffered by kit cells; the bench clock passes a kit AND gate
* so that it can be stopped while the macro sleeps.
.subckt digital_inputs en_source clk_source clk_run_source rst_source en clk rst_n vddd vssa
xbuf_en en_source vssa vssa vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_rst rst_source vssa vssa vddd vddd rst_n sky130_fd_sc_hd__buf_2
xgate_clk clk_source clk_run_source vssa vssa vddd vddd clk sky130_fd_sc_hd__and2_2
.ends digital_inputs

* SAMPLE CONTROL
.subckt sample_control sample_source sample sample_b vddd vssa
xbuf sample_source vssa vssa vddd vddd sample sky130_fd_sc_hd__buf_2
xinv sample vssa vssa vddd vddd sample_b sky130_fd_sc_hd__inv_2
.ends sample_control
