# Visnel

Visnel is a duty-cycled photodiode transimpedance front end on SKY130 for a wearable pulse-oximetry and heart-rate chip. It converts the current of a 10 pF photodiode into a voltage on a 2 pF ADC sampling capacitor with 100 kOhm of transimpedance and 148.5 pA rms of input noise from 100 Hz to 100 kHz (noise bench at tt, extracted core). It powers down between LED pulses, wakes within 7.34 us of its enable at the worst corner and enable phase (wake bench, extracted core), and passes its sequencer's noisy supply to the output at -99.8 dB or less up to 1.2 MHz (psrr bench, extracted core).

```
                         Rf 100k || Cf 5.9p
                   +------/\/\/---||------+
                   |  reset: NMOS + 50k   |
  photodiode  iin  |   +---o/ o-/\/\-+    |  tia_out      +-------------+   out
  10p || 1G  ------+---+-------------+-(-)|---------+---->| folded PMOS |------> ADC 2 pF
                                     OTA  |               |     FVF     |
                  vcm_hold ---------(+)   |               +-------------+
                      |  hold switch + boost                    ^ held lines
  +-------------------+---------------------+  levels  +---------------------+
  | beta multiplier, start-up, vcm = PTAT   |<--[vdda]--| sequencer (vddd)    |<-- en, rst_n, clk
  | I R, bias currents to OTA and FVF       |          | en_bias en_amp      |--> ready
  | start-up detector                       |--[vddd]->| fb_short vcm_track  |
  +-----------------------------------------+ bias_ok  +---------------------+
```

The analog blocks are hand-written SPICE subcircuits, one a file in spice/, with the reason for each device's size beside it. The OTA and its feedback network are drawn as one cell, visnel_tia, and every bench of the sign-off simulates its extracted netlist. The bias block and the follower are simulated as schematics with estimated wire loads. The sequencer is synthesisable SystemVerilog (rtl/visnel_seq.sv), which make synthesises with Yosys to sky130_fd_sc_hd cells. Every whole-circuit bench simulates that gate netlist at transistor level with the kit's cell netlists.

| block | file | what it holds |
|---|---|---|
| bias | spice/visnel_bias.spice | weak-inversion beta multiplier with res_high_po, a start-up whose detector (ydet) a weak sink pulls down whenever the reference current falls, a supply ramp guard that holds bias_ok low while vdda rises, vcm = 2 I0 R2 sampled on 22 pF with a 10x boost branch, three 2.5 uA outputs, boosts of 10 and 5 uA into the follower's reference lines while tracking, all boost switches NMOS, and a switch to a rail in sleep on every node that sleep leaves between off devices |
| OTA | spice/visnel_ota.spice | two-stage Miller, pfet_01v8 pair of 320 um^2 a side on a 50 uA tail, nfet_01v8 mirror of W/L = 24/12, 6.4 pF Cc with 6.2 kOhm nulling resistor, tail and load gates on a held line (ib_hold, 2 pF) tracked in the reset phase and clamped off in sleep |
| feedback | spice/visnel_feedback.spice | Rf of four 25 kOhm res_high_po segments, Cf of 5.9 pF on cap_mim_m3_1, reset path of an nfet_01v8 switch and 50 kOhm |
| enable buffers | spice/visnel_levels.spice | one two-stage buffer on vdda for each sequencer line that reaches an analog gate (en_bias, vcm_track, en_amp, fb_short), and one on vddd that brings the reference's bias_ok to the sequencer, all of l = 1 devices so that they draw no static current when vddd is above or below vdda |
| FVF | spice/visnel_fvf.spice | pfet_01v8_lvt M1 of 1000 um^2 in its own well, NMOS common-gate fold with a PMOS current-source load driving M2, held sink, load and cascode lines clamped off in sleep, a half-size dummy switch on the cascode line, boost diodes beside the reference diodes |
| sequencer | rtl/visnel_seq.sv | two-flop synchronisers for en and bias_ok, 5-bit counter, phase register whose bits are the flags, clock gate that also runs in READY while bias_ok is low, ready gated by bias_ok and both synchroniser stages, en as asynchronous clear, en_bias, vcm_track and fb_short gated by en without the synchroniser |
| drawn core | spice/visnel_tia.spice, layout/visnel_tia.py | visnel_tia, the OTA with its feedback network, whose output ota_out and the feedback node tia_out are joined by a metal strap at the top level so the loop bench can break the loop |
| top | spice/visnel.spice | visnel_core (enable buffers, bias, drawn core, follower and the estimated wire loads between blocks) and visnel (core and sequencer, joined by bias_ok besides the four enables) |

The whole macro draws 119.8 uA from vdda at tt once settled (current bench, extracted core), against the plan's 110 uA. The 15 uA above the first cut go to the OTA's tail, raised from 35 to 50 uA for its white noise.

## Results

The tt, slow_cold and fast_hot columns are as printed by `signoff run signoff/visnel.toml` in the clean-clone CI run of 2026-12-27 (build/signoff/visnel/spec/table.md of that run), but for the power-on rows, which name their runs. The corners are the specification's: tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -20 C, high R and C) and fast_hot (ff, 1.95 V, 85 C, low R and C). The limit column is the specification's unless it says project, for the project's own rows in signoff/visnel.toml. Where a bench runs several cases at a corner (zero and full scale, the reset phase, three wakes, vddd at 1.7 and 1.95 V), the worst case is given.

signoff/visnel.toml is a configuration of kind models, and signoff marks every row of such a configuration "met on the schematic" whatever its blocks are. In it visnel_tia has a layout key, so every bench that instantiates the analog core simulates visnel_tia as Magic extracts it from build/layout/visnel_tia.gds, with the bias block, the follower, the enable buffers and the sequencer's cells from their schematics. The startup bench (the bias block alone) and the levels bench (the enable buffers alone) do not contain visnel_tia, and the sequencer's rows come from Icarus and the OpenROAD flow, so those rows are schematic or logic figures.

| row | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| transimpedance at 1 kHz (kOhm) | ac | 75 to 125 | 99.1 | 108.7 | 88.5 |
| -3 dB bandwidth (kHz) | ac | at least 100 | 270.5 | 219.6 | 341.6 |
| peaking (dB) | ac | at most 1 | 0.0 | 0.0 | 0.0 |
| input noise, 100 Hz to 100 kHz (pA rms) | noise | at most 250 (stretch 170) | 148.5 | 131.9 | 169.1 |
| vdda to output at 1 kHz (dB) | psrr | at most -40 | -57.7 | -56.4 | -58.3 |
| vdda to output at 1 kHz, worst of 10 mismatch samples (dB) | psrr | at most -40 | -57.4 | | |
| vdda to output at 1 MHz (dB) | psrr | at most -20 | -60.9 | -55.9 | -56.7 |
| vddd to output at 1 kHz (dB) | psrr | project, at most -80 | -210.6 | -212.9 | -212.0 |
| vddd to output at 1.2 MHz (dB) | psrr | project, at most -80 | -99.8 | -105.0 | -102.4 |
| wake to within 3 mV, worst of three wakes at both enable phases (us) | wake | at most 20 (stretch 10), project at most 8 | 6.84 | 7.34 | 6.40 |
| held line 1 us after the release, against its level in the amplify phase, worst line and wake (mV) | wake | project, at most 2 | 0.864 | 0.846 | 1.012 |
| active current (uA) | current | at most 150 at tt | 119.8 | | |
| power-down current, vdda and vddd (nA) | current; vddd from cell netlists without junction or wiring capacitance, understated | at most 200 | 29.5 | 26.4 | 42.2 |
| LED pulse gain through the whole macro (kOhm) | pulse | 75 to 125 | 99.2 | 108.8 | 88.7 |
| saturation margin, zero and full scale, worst of 10 mismatch samples (mV) | headroom | at least 0 at slow_cold | | 107.0 | |
| transimpedance loop phase margin (deg) | loop | at least 45 | 87.6 | 90.6 | 83.1 |
| follower loop phase margin (deg) | loop | at least 45 | 57.5 | 60.2 | 53.4 |
| reference start-up from the enable edge (us) | startup | at most 10 | 1.19 | 1.48 | 1.02 |
| reference restart from its stopped state (us) | startup | project, at most 10 | 4.13 | 5.40 | 3.14 |
| enable and bias_ok buffers' static current, vddd at 1.7 and 1.95 V (nA) | levels | project, at most 2 | 0.027 | 0.026 | 0.052 |
| largest voltage between two terminals of any 1.8 V device, settled amplify phase and 1 ms of sleep (V) | stress | project, at most 1.95 (1.97 where vdda is 1.95 V) | 1.805 | 1.705 | 1.955 |
| power-on, rst_n released 10 us after vdda crosses 1.7 V, out at ready (mV) | poweron_late, not in CI | project, at most 3 | 0.54 | 1.11, before the sleep switches | not finished |
| power-on, rst_n tied high, out at ready (mV) | poweron_high, not in CI | project, at most 3 | 0.69 | 364.5, final wake lost ready, before the sleep switches | not finished |
| power-on, rst_n tied high, phase flip-flops held in READY, out at ready (mV) | poweron_ready, not in CI | project, at most 3 | 3.94, missed | 1.58, before the sleep switches | not finished |
| model against transistors, integrated noise (dB) | model | at most 1.5 | 0.051 | 0.057 | 0.048 |
| sequencer bench failures, RTL and gate netlist | seqbench | 0 | 0 | | |
| sequencer outputs unknown after reset | seqreset | 0 | 0 | | |
| sequencer flow violations (routing, DRC, antenna, electrical, timing endpoints) | seqflow | 0 | 0 | | |
| sequencer slack at the slow and fast corners, 5% derate, worse of setup and hold (ns) | seqflow | at least 0 | 0.64 slow, 0.16 fast (hold; setup 7.87 and 9.24) | | |

The other project rows are met at every corner in the same run: exactly one 0 dB crossing of each loop, a gain margin of at least 35.7 dB in the transimpedance loop (slow_cold) and 12.6 dB in the follower's (fast_hot), a start-up of 1.14 us and a restart of 2.64 us at fast_hot devices with 1.95 V and -20 C, and 0.045 nA of buffer current at fast_hot devices with vdda at 1.7 V and vddd at 1.95 V. The sequencer testbench lists 36 short pulses as misses (19 on the RTL, 17 on the gate netlist), each a line that en's fall ends less than a clock after a clocked edge, or ready on the gate netlist for less than a flip-flop's clock-to-Q delay when a bias_ok low across a clock edge ends within that delay. The power-on rows at tt come from `signoff sim benches/poweron.toml` on the circuit as built (2026-12-27). Those at slow_cold come from a clean-clone run of 2026-12-26, before the reference's sleep switches were added, which was stopped after 85 minutes while the three fast_hot power-on runs were still going, and have not been run again. With the flip-flops held in READY, out at ready is 3.94 mV from its final value at tt in two runs of the present circuit, against 0.54 mV on the circuit before the sleep switches in a run of the same day, so that row is missed there (doc/failures.md). The power-on benches take 25 to 80 minutes a case and corner, so they now run by `make poweron` (benches/poweron.toml) and not in CI, and signoff/pending says so (poweron_in_ci). At slow_cold with rst_n tied high out was within 0.1 mV of its settled level at the power-on's ready edge, but the bench's final wake lost ready and read 364.5 mV, and a rerun of the same deck read 3.5 mV (doc/failures.md).

Both stretch rows are met at every corner: the noise by 0.9 pA at fast_hot, and the wake by 2.66 us at slow_cold. The noise model (doc/model.md) takes its parameters at each corner from block runs of its own bench on the extracted core, and its integrated noise agrees with the transistors' .noise within 0.06 dB at every corner. The sequencer rows come from its self-checking testbench and reset test in Icarus, on the RTL and on the gate netlist, and from the kit's stock OpenROAD flow on sky130hd at slow and fast corners. The crossings of the specification's ranges (doc/crossings.md, all 23 corners, runs of 2026-12-26) meet every binding row, and the stretch noise row is missed at six hot crossings with slow NMOS or fs devices, by up to 1.6 pA. Rows that are not met, stretch rows included, and every part of the specification not built yet are listed with their reasons in signoff/pending, which CI prints. The datasheet for an SoC integrator is doc/datasheet.md.

## Quiet enables

vddd is the noisy rail, and the sequencer's lines swing to it. Two choices keep it off the held lines. In every held line the switch on the block's enable sits on the reference side, and the track switch, which is off while the amplifier measures, sits next to the held node. Every sequencer line that reaches an analog gate is buffered onto vdda inside visnel_core (spice/visnel_levels.spice), so no gate in the analog core is driven from vddd. The buffers use l = 1 devices throughout, because a minimum-length input stage on vdda leaks when its input sits at a lower vddd. The gain from vddd to out is -210.6 dB or less at 1 kHz and -99.8 dB or less at 1.2 MHz at the three corners (psrr bench, sign-off run of the table).

Each choice alone keeps vddd near -100 dB at 1.2 MHz, because the other still blocks the path, so the planted circuit fault of the enables is a buffer whose input stage is drawn at minimum length (tests/faults/levels_short_input_stage.patch), which the levels row catches.

## Held lines and the wake

vcm, the OTA's bias line and the follower's sink, load and cascode lines are clamped to the rails in sleep and tracked again at each wake. The bias enable and vcm_track follow en through one gate, without the synchroniser, so the lines track from the enable edge. The follower's two reference lines get boost branches of 10 and 5 uA from the bias block into matched diodes of the same length while they track, and the reset and settle phases are 17 and 12 clocks. The release comes 4.78 to 4.99 us after the enable edge, and the output is within 3 mV of its final value 7.34 us after it at slow_cold, the worst corner.

The held-line figure is each line's error once held: the wake bench reads every line 1 us after vcm_track_analog, the buffered line that opens the track switches, falls through mid-rail, and compares it with the line's level in an operating point of the held core in the amplify phase (track and short low, every boost off). The figure therefore holds the settling, the track switch's channel charge and the boost's offset together. The boost switches are NMOS, so each boost mirror keeps its ratio, and a half-size dummy switch on the cascode line takes back its track switch's charge. The worst line is vcm_hold at 1.01 mV at fast_hot, against the project's 2 mV.

The wake bench runs three wakes in one transient. The first starts from discharged hold capacitors with en 25 ns before a clock edge, where the lines get the least time to track. The other two follow sleeps of 1.25 ms and 10 ms with en just after a clock edge, where the synchroniser waits a whole clock and the output settles last.

## Start-up and power-on

A self-biased reference has a second DC state with no current. A weak sink of 24 long NMOS devices in series pulls the start-up detector ydet down whenever the reference current falls, so that state is no DC solution while en is high, and the start-up fires again. The startup bench restarts the reference from its stopped state (nbias at vssa, pbias and ydet at vdda, en high), and it is within 5% of its final current after 5.40 us at the worst corner (startup bench on the schematic bias block, 2026-12-27).

The detector's state reaches the sequencer as bias_ok through an l = 1 buffer on vddd. The wake still counts from en, and the synchronised bias_ok gates only the step from RESET to SETTLE, so an ordinary wake is not slowed. A low synchronised bias_ok in SETTLE or READY returns the sequencer to IDLE, so the lines track again and the wake repeats, and the clock runs in READY while bias_ok is low. ready itself is gated by bias_ok and both synchroniser stages, so it falls as soon as the reference stops, whatever state the flip-flops hold.

The held levels follow vdda by about 24 mV/V at out (vcm 21 mV/V, the channel-length modulation of its mirror), so a release while the supply still rises leaves out off once it settles. bias_ok is therefore the detector AND a supply ramp guard. A 2.05 pF MIM capacitor from vdda feeds a diode-connected NMOS, which is mirrored three times onto a node pulled up by a weak copy of the reference current. While vdda rises faster than about 6 mV/us the mirror holds that node low. Once vdda stops, the diode's current decays as n UT C / t and bias_ok rises 6.1 us after the end of the 100 us ramp at tt (4.7 us at fast_hot, 6.8 us at slow_cold, startup bench on the schematic bias block). A keeper latches the node once bias_ok is high, so ripple on a settled supply never drops it, and the detector's fall or sleep clears it. At the enable edge with the supply settled nothing holds bias_ok, which rises 0.89 us after en at tt and 1.13 us at slow_cold, long before the sequencer reads it. A ramp of 1 ms is too slow for the guard, and bias_ok then rises with the detector, at vdda of 0.98 to 1.15 V.

The datasheet requires rst_n low until both supplies are in range. Three power-on benches ramp vdda and vddd from 0 in 100 us with en high from the start: rst_n released 10 us after vdda crosses 1.7 V, rst_n tied high, and rst_n tied high with the phase flip-flops held in READY until vddd reaches 0.9 V (ngspice otherwise brings them up in one fixed state). Each judges out at every ready edge of the power-on against its value after an ordinary wake once the supplies have settled, so a ready over a dead output fails. Without the guard, the sequencer released the lines as soon as the reference ran, at vdda near 1.1 V, and out stayed dead. With it, ready rises once, after the ramp, but at tt out was still 4.29 mV from its final value there with the flip-flops held in READY, because the lines are released about 6 us after the ramp while they still settle from it (power-on bench, 2026-12-26). With the ramp clocked at 1 MHz, out at ready at tt is 0.54 mV off with rst_n released late, 0.69 mV with rst_n tied high and 3.94 mV with the flip-flops held in READY (power-on bench, 2026-12-27), where the sequencer releases the lines about 0.5 us after bias_ok rises, 6.8 us after the ramp. In a clean-clone run of 2026-12-26, before the reference's sleep switches, it was 1.58 mV with them held in READY at slow_cold, while the bench's final wake failed with rst_n tied high at slow_cold. The power-on rows run outside CI, by `make poweron`, and stand in signoff/pending with the three attempts that doc/failures.md records.

## Device ratings

The macro is built from 1.8 V devices, which the kit rates to 1.95 V between any two terminals. The stress bench flattens visnel_core, runs one wake and 1 ms of sleep with the four sequencer lines from kit buffers, and prints the largest voltage between two terminals of every 1.8 V device. It judges the settled amplify phase and the sleep from 10 us after en falls, at the three corners and at fast_hot devices with -20 C. In sleep the clamps pull pbias to vdda and nbias to vssa, and every node that sleep leaves between off devices has a switch of its own to a rail: the boost drains bdrain and bndrain, the inner nodes of the ramp guard's stack and the NAND's inner node nand_1. Without those switches the boost drains stayed 0.23 to 0.46 V over vdda through the whole millisecond at fast_hot devices with -20 C. The worst device now sits within 5 mV of the supply, 1.805 V at tt, 1.705 V at slow_cold and 1.955 V at fast_hot (stress bench, extracted core, 2026-12-27). Where vdda is 1.95 V an off device holds the whole supply, so that row allows the simulator 20 mV. The wake's edges and the sleep entry are printed but not judged. Their excursions of up to 2.5 V for 10 ns to 1.2 us, and a spike of several volts for about 3 ns on the detector sink's first inner node at the sleep entry, whose cause is not settled, stand in signoff/pending (device_rating_edges).

## Drawn core

visnel_tia is the OTA with Rf, Cf and the reset path, drawn by one gdstk script (layout/visnel_tia.py) from unit devices that Magic's generators draw (layout/units.tcl). The input pair is a common-centroid array of two rows, A B B A over B A A B in units of eight fingers, with a dummy finger at each end. The NMOS mirror is interdigitated with end dummies, the tail, the second-stage load and the reference diode are matched 4/2 fingers in one row, Rf and the reset resistor are res_high_po strips side by side between two dummy strips, and Cf, Cc and the 2 pF hold capacitor are MIM arrays. Every net runs on its own metal3 trunk at the left edge, and every port is labelled there.

The cell is 32,880 um^2 (lvs figure of `signoff run signoff/visnel_tia.toml`), with 1,587 fF of extracted wiring capacitance. It is clean in the kit's KLayout DRC deck and in Magic's full rules, and netgen matches it to spice/visnel_tia.spice, with the OTA's two track switches drawn in their new order (enable switch on the reference side, `signoff run signoff/visnel_tia.toml`, 2026-12-26). Its bench (benches/tia.sp) drives the extracted core alone behind the 10 pF photodiode, with its reference current from a bench source and tia_out loaded by a 31.8 fF MIM for the follower's measured input capacitance. It gives a -3 dB bandwidth of 270.0 kHz at tt, 217.1 kHz at slow_cold and 347.0 kHz at fast_hot, against at least 100 kHz. The bias block, the follower and the routing between blocks are not drawn, so their wiring stays an estimate.

![layout of visnel_tia](doc/visnel_tia_layout.png)

## Ports

| port | direction | function |
|---|---|---|
| vdda, vssa | supply | analog supply 1.7 to 1.95 V and ground |
| vddd | supply | sequencer supply |
| iin | analog in | photodiode cathode, anode on the substrate |
| out | analog out | follower output to the ADC's sampling switch and 2 pF |
| en | digital in | wake request, asynchronous to clk |
| clk, rst_n | digital in | 4 MHz bench clock and reset |
| ready | digital out | asserted a fixed count of clocks after the wake request is synchronised, when the output is expected to have settled |

## Wake-up

| phase | clocks at 4 MHz | outputs |
|---|---|---|
| synchronise en | 2 to 3 | en_bias and vcm_track follow en at once: the reference starts, vcm and the follower's lines track with their boost branches on |
| reset | 17, then until bias_ok is high | en_amp added: the OTA drives iin to vcm through the 50 kOhm reset path, and its tail and load line (ib_hold) tracks the reference |
| settle | 12 | vcm_track and fb_short low: every line held and every boost off, the output moves to vcm + Iamb Rf |
| ready | | ready high, the sequencer's clock stops while bias_ok stays high |

The reference needs no clock, so en_bias is en and rst_n through one gate, and vcm_track is that gate's output while the amplifier is not released. fb_short takes the same gate, so it closes as the bias falls when en falls. Both start the held lines' tracking at the enable edge, which leaves them 4.78 us before the release when en comes just before a clock edge. The boost branches add a matched multiple of each follower line's reference current into diodes of the same multiple and length, and the bias block switches them off with vcm_track, so they draw nothing after the release or in sleep.

When en falls every enable falls at once, fb_short closes and every flip-flop is cleared, so the next wake starts from the beginning even if the clock was stopped through the sleep. If en falls less than a clock after the edge that raises en_amp or ready or releases fb_short, that line pulses for less than a clock. Any line that follows a clock edge and must follow en's fall at once does this, so the sequencer testbench lists these cases as misses and fails on any other pulse shorter than a clock (signoff/pending, review_q4_short_pulses).

## Tools

The project needs ngspice, Yosys with read_slang, Icarus Verilog, Magic, Netgen and KLayout, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, the SKY130 PDK under $PDK_ROOT, Python 3 with numpy, matplotlib, gdstk and pytest, and the sign-off command `signoff`. Every deck runs through signoff, which builds the corner's model includes, simulates the extracted netlist of the drawn core and the schematics of the other blocks, runs the benches at every corner and mismatch sample, and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up and run the main job, one LED pulse through the whole macro at tt on the extracted core (the plot lands in build/pulse_tt.png):

    make setup pulse

Set up and run the tests, pytest and then the whole sign-off of both configurations:

    make setup check

| command | what it runs | run time on 8 cores |
|---|---|---|
| make pulse | the pulse bench at tt, extracted core | 8 min beside a CI run on the same machine, 81 s on a quiet one (2026-12-26) |
| make check | pytest, then signoff/visnel.toml and signoff/visnel_tia.toml | 49 and 68 minutes in two clean-clone CI runs of 2026-12-27 on a quiet machine (14 and 22 minutes for the rows, 34 and 45 for the planted faults), 81 minutes in another beside two to three power-on runs |
| make layout | Magic's device units and the layout script | about 10 seconds |
| make layout-png | the layout plot in doc/ | a few seconds |
| make model | the noise model's bench at the three corners, and the noise-by-term plot in doc/ | about 2 minutes |
| make record | the model bench, then 10,000 LED pulses a corner drawn from the model, and the SNR plot in doc/ | about a minute |
| make seqbench, make seqreset | the sequencer's testbench and reset test in Icarus, RTL and gate netlist | seconds |
| make seqflow | the sequencer through the stock OpenROAD flow, in build/seqflow/work | about 2.5 minutes |
| make gain-mismatch | the ac bench over 10 mismatch samples at each corner | about a minute |
| make ac-plot, make wake-plot | the transimpedance and wake plots in doc/ | about a minute, and about 6 minutes |
| make noise-terms | noise by block on the schematic at tt | a few seconds |
| make fvf-noise | the follower's noise by device at tt | a few seconds |
| make block BENCH=ota_loop CORNER=tt | one block characterisation deck | seconds to a minute |
| make gmid | the gm/ID tables that the first-cut sizes come from, in build/gmid | about a minute |
| make follower-margin | the loop bench at fs, 1.95 V, 85 C with low R and C, 10 mismatch samples | about 1.5 minutes |
| make crossings | the small-signal and start-up benches at the 23 crossing corners (doc/crossings.md), never run by CI | 72 minutes for 18 corners on 4 cores, and 22 minutes for the other 5 on 3 cores, beside other runs (2026-12-26) |
| make poweron | the three power-on benches at tt, slow_cold and fast_hot, never run by CI | 25 to 80 minutes a case and corner, 3 cores a corner |
| make integrator | linearity and output range, overload and recovery, held-line droop and the sequencer's pin loads for the datasheet, never run by CI | about 2 minutes |

The whole-circuit decks spend most of their time on the bench clock's edges, about 100 time steps a cycle, so the pulse, wake and current benches run their clock in bursts of 48 cycles a wake, and the wake bench steps at up to 10 us through its sleeps. The power-on benches with rst_n tied high must clock the sequencer through the whole ramp, at 1 MHz until the ramp ends and at 4 MHz from then to 130 us (190 cycles), and are the longest runs of the project, so they run by `make poweron` and not in CI. Their deck sets ngspice's bypass, without which the detector sink's long stacks take about 30 Newton iterations a time point at low supply (doc/failures.md).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the blocks and the top level |
| rtl/ | the sequencer |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| benches/ | one ngspice deck for each bench of the sign-off, and the configurations of the crossings, the integrator's figures, the follower's margin probe and the gain over mismatch; benches/blocks/ holds block characterisation decks with ideal bias, benches/model/ the noise model's block runs, benches/integrator/ the datasheet's decks, and benches/seq/ the sequencer's testbenches |
| scripts/ | gm/ID sweeps, sequencer synthesis, netlisting, testbench and flow runners, pin loads, noise post-processing, plotting |
| visnel/ | the noise integrator used by the noise bench, the noise model, its bench and its long records, and the wake and power-on command benches |
| layout/ | the layout script of the drawn core, its Magic device units and the plot script |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | pytest cases for the project's own measurement code, and the planted faults in tests/faults/ |
| doc/ | datasheet, noise budget, noise model, design review, design failures, crossings, plots |

![pulse bench at tt](doc/pulse_tt.png)

The plot is the pulse bench at tt on the extracted core (`make pulse`, 2026-12-26). en rises 20 ns after the clock edge at 5 us and ready follows 7.98 us later. The LED pulse lasts from 40 to 60 us over 1 uA of ambient light. The ADC samples the ambient level from 30 to 34 us and the pulse from 52 to 56 us, inside the LED pulse, and the gain is the difference of the two samples over the 2 uA step.
