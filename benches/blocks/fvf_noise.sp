visnel_fvf output noise
.include spice/visnel_fvf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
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
vin in 0 dc 0.3 ac 1
x1 vdda 0 in out en track ibp ibn visnel_fvf

* ADC SAMPLING LOAD
xswn out vdda sample 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp out 0 sample vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsample sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
set rf = 100e3
set devices = ( xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8 xmc.msky130_fd_pr__nfet_01v8_lvt xmsink.msky130_fd_pr__nfet_01v8 xmload.msky130_fd_pr__pfet_01v8 xmrefp.msky130_fd_pr__pfet_01v8 xmrefn.msky130_fd_pr__nfet_01v8 xmcasp.msky130_fd_pr__pfet_01v8 xmcasn.msky130_fd_pr__nfet_01v8_lvt xtrkp1.msky130_fd_pr__nfet_01v8 xtrkp2.msky130_fd_pr__nfet_01v8 xtrkn1.msky130_fd_pr__nfet_01v8 xtrkn2.msky130_fd_pr__nfet_01v8 xtrkc1.msky130_fd_pr__nfet_01v8 xtrkc2.msky130_fd_pr__nfet_01v8 xinvp.msky130_fd_pr__pfet_01v8 xinvn.msky130_fd_pr__nfet_01v8 xclampp.msky130_fd_pr__pfet_01v8 xclampg.msky130_fd_pr__pfet_01v8 xclampn.msky130_fd_pr__nfet_01v8 xclampc.msky130_fd_pr__nfet_01v8 )

foreach level 0.3 0.7
  alter vin dc=$level
  noise v(out) vin dec 20 100 100k 1
  setplot noise2

  * OUTPUT NOISE REFERRED TO THE TRANSIMPEDANCE INPUT
  let total = 1e12*onoise_total/$rf
  echo "fvf_in_rms_pa = $&total"
  echo "input at $level V"

  * PER-DEVICE CONTRIBUTIONS
  let contribution = vector(21)
  let index = 0
  foreach device $devices
    let contribution[index] = 1e12*onoise_total.m.x1.$device/$rf
    let index = index + 1
  end

  * FIVE LARGEST
  let rank = 1
  while rank <= 5
    let best = -1
    let index = 0
    foreach device $devices
      if contribution[index] > best
        let best = contribution[index]
        let bestindex = index
        set bestdevice = $device
      end
      let index = index + 1
    end
    echo "fvf_noise_pa_top$&rank = $&best ($bestdevice)"
    let contribution[bestindex] = -1
    let rank = rank + 1
  end

  * Each pass reads noise2, so the plots of this pass are dropped.
  destroy all
end
.endc
.end
