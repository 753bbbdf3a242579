visnel_fvf supply rejection
.include spice/visnel_fvf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 dc {vdd} ac 0
vddd vddd 0 {vddd}

* BIAS
* Ideal reference currents stand in for the bias block, since this testbench characterises the follower alone.
iibp ibp 0 2.5u
iibn vdda ibn 2.5u

* CONTROL
ven en_src 0 {vddd}
vtrack track_src 0 0
xbufen en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuftrack track_src 0 0 vddd vddd track sky130_fd_sc_hd__buf_2

* HELD LINES
* The lines are held, so each gets its DC level through an inductor that opens above a few Hz.
lholdp x1.phold ibp 1e9
lholdn x1.nhold ibn 1e9
lholdc x1.cas x1.casref 1e9

* FOLLOWER
vin in 0 0.3
x1 vdda 0 in out en track ibp ibn visnel_fvf

* ADC SAMPLING LOAD
xswn out vdda sample 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp out 0 sample vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsample sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
alter vdda ac = 1

foreach level 0.3 0.7
  alter vin dc=$level
  ac dec 20 10 10meg
  let gain = db(v(out))
  meas ac gain1k find gain at=1k
  meas ac gain1m find gain at=1meg
  echo "input at $level V"
  echo "fvf_psrr_1k_db = $&gain1k"
  echo "fvf_psrr_1m_db = $&gain1m"
end
.endc
.end
