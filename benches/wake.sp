Visnel wake: a wake from discharged holds, then wakes after a 1.25 ms and a 10 ms sleep
.include setup.spice
.csparam half_vdd = {vdd / 2}

* The kit's flip-flops lose state between coarse time points at the default
* tolerances, and the sequencer then skips counts. Both tolerances together
* keep the gate netlist in step with its RTL. KLU solves the same matrix
* about a fifth faster than the default solver.
.option reltol=1e-4 trtol=1 klu

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* DIGITAL INPUTS
* Each wake lasts 250 us. The clock runs from 1 us before each enable edge for
* 48 cycles, 3 us past ready, and is stopped while asleep. After ready the
* sequencer holds its own clock off, so a running bench clock would reach only
* its clock gate.
* The first enable edge comes 25 ns before a clock edge, so the synchroniser
* takes that edge and the held lines get the least time to track before the
* release, 4.78 us. The other two come once the clock edge before them has
* passed the AND gate, so the sequencer misses that edge and waits a whole
* clock, and the release and the output's settling come 0.2 us later.
* Only the first wake starts with vcm_hold discharged, the furthest any held
* line starts from its level, since the clamps pull the other lines to their
* rails in every sleep. It therefore takes the phase that gives the lines the
* least time. The output's settling runs from the release and does not depend
* on the kind of wake, so the two later wakes give its worst.
ven en_source 0 pwl(0 0 4.97u 0 4.975u {vddd} 254.97u {vddd} 254.975u 0
+ 1505.02u 0 1505.025u {vddd} 1755u {vddd} 1755.005u 0
+ 11755.02u 0 11755.025u {vddd} 12005u {vddd} 12005.005u 0)
vclk_first clk_source clk_second pulse(0 {vddd} 4u 5n 5n 120n 250n 48)
vclk_second clk_second clk_third pulse(0 {vddd} 1504u 5n 5n 120n 250n 48)
vclk_third clk_third 0 pulse(0 {vddd} 11754u 5n 5n 120n 250n 48)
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
save v(out) v(en) v(ready) v(xdut.xcore.vcm_track_analog) v(xdut.xcore.vcm_hold) v(xdut.xcore.ib_ota_hold)
+ v(xdut.xcore.xfvf.nhold) v(xdut.xcore.xfvf.phold) v(xdut.xcore.xfvf.cas)
* Steps of up to 10 us carry the sleeps, and the clock's edges and the
* tolerances set the steps while awake.
tran 10u 12010u

* Each figure counts from its enable edge, and each final value is taken
* 245 us after it. Every measure is first set to -1, because a failed meas
* keeps its old value.
* The release is the buffered vcm_track_analog falling through mid-rail, which
* opens the track switches 2 to 4 ns after the sequencer's own edge. Each held
* line is read 1 us later for a comparison with its level in the amplify phase,
* so its figure holds the settling, the track switch's channel charge and the
* boost's offset together.
foreach wake 1 2 3
  let t_en = -1
  let t_release = -1
  let t_last = -1
  let t_ready = -1
  meas tran t_en when v(en)=0.9 rise=$wake
  let t_final = t_en + 245u
  meas tran v_final find v(out) at=$&t_final
  let error_v = abs(v(out) - v_final)
  meas tran t_last when error_v=3m cross=last from=$&t_en to=$&t_final
  meas tran t_ready when v(ready)=0.9 rise=1 from=$&t_en to=$&t_final
  meas tran t_release when v(xdut.xcore.vcm_track_analog)=$&half_vdd fall=1 from=$&t_en to=$&t_final
  let t_held = t_release + 1u
  let settle = (t_last - t_en) * 1e6
  let ready_us = (t_ready - t_en) * 1e6
  let release_us = (t_release - t_en) * 1e6
  echo "wake = $wake"
  echo "settle_us = $&settle"
  echo "ready_us = $&ready_us"
  echo "final_v = $&v_final"
  echo "release_us = $&release_us"
  foreach line vcm_hold ib_ota_hold xfvf.nhold xfvf.phold xfvf.cas
    let line_v = -1
    meas tran line_v find v(xdut.xcore.$line) at=$&t_held
    echo "held_v $line = $&line_v"
  end
end

* FIRST WAKE WAVEFORM
* The whole 12 ms record is far too large to keep, and the clock edges alone
* hold thousands of time points, so the first wake is interpolated linearly
* onto a 10 ns grid from 1 us before its enable edge to 30 us after it.
* The comparison is spelled lt because < redirects in a control line.
let en_first = vecmin(time + (v(en) lt 0.9))
let window_start = en_first - 1u
set window_start = "$&window_start"
set wake_plot = $curplot
setplot new
let time = $window_start + 10n * vector(3101)
settype time time
setscale time
set polydegree = 1
let out = interpolate({$wake_plot}.v(out))
let en = interpolate({$wake_plot}.v(en))
let ready = interpolate({$wake_plot}.v(ready))
set wr_singlescale
set wr_vecnames
wrdata wake_first.txt out en ready
.endc
.end
