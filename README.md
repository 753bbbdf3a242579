# Visnel

Visnel is a duty-cycled photodiode transimpedance front end on SKY130 for a wearable pulse-oximetry and heart-rate chip. It converts the current of a 10 pF photodiode into a voltage on a 2 pF ADC sampling capacitor with 100 kOhm of transimpedance and 148.5 pA rms of input noise from 100 Hz to 100 kHz (noise bench at tt, extracted core). It powers down between LED pulses and is woken by its own sequencer, next to a noisy digital supply.

```
                         Rf 100k || Cf 5.9p
                   +------/\/\/---||------+
                   |  reset: NMOS + 50k   |
  photodiode  iin  |   +---o/ o-/\/\-+    |  tia_out      +-------------+   out
  10p || 1G  ------+---+-------------+-(-)|---------+---->| folded PMOS |------> ADC 2 pF
                                     OTA  |               |     FVF     |
                  vcm_hold ---------(+)   |               +-------------+
                      |  hold switch + boost                    ^ held lines
  +-------------------+---------------------+     +--------------------------+
  | beta multiplier, start-up, vcm = PTAT   |<----| sequencer (vddd, clk)    |<-- en, rst_n
  | I R, bias currents to OTA and FVF       |     | en_bias en_amp fb_short  |--> ready
  +-----------------------------------------+     | vcm_track                |
                                                  +--------------------------+
```

The analog blocks are hand-written SPICE subcircuits, one a file in spice/, with the reason for each device's size beside it. The OTA and its feedback network are drawn as one cell, visnel_tia, and every bench of the sign-off simulates its extracted netlist. The bias block and the follower are simulated as schematics with estimated wire loads. The sequencer is synthesisable SystemVerilog (rtl/visnel_seq.sv), which make synthesises with Yosys to sky130_fd_sc_hd cells. Every whole-circuit bench simulates that gate netlist at transistor level with the kit's cell netlists.

| block | file | what it holds |
|---|---|---|
| bias | spice/visnel_bias.spice | weak-inversion beta multiplier with res_high_po, self-disabling start-up, vcm = 2 I0 R2 sampled on 22 pF with a 10x boost branch, three 2.5 uA outputs, boosts of 10 and 5 uA into the follower's reference lines while tracking |
| OTA | spice/visnel_ota.spice | two-stage Miller, pfet_01v8 pair of 320 um^2 a side on a 50 uA tail, nfet_01v8 mirror of W/L = 24/12, 6.4 pF Cc with 6.2 kOhm nulling resistor, tail and load gates on a held line (ib_hold, 2 pF) tracked in the reset phase and clamped off in sleep |
| feedback | spice/visnel_feedback.spice | Rf of four 25 kOhm res_high_po segments, Cf of 5.9 pF on cap_mim_m3_1, reset path of an nfet_01v8 switch and 50 kOhm |
| FVF | spice/visnel_fvf.spice | pfet_01v8_lvt M1 of 1000 um^2 in its own well, NMOS common-gate fold with a PMOS current-source load driving M2, held sink, load and cascode lines clamped off in sleep |
| enable buffers | spice/visnel_levels.spice | one two-stage buffer on vdda for each sequencer line that reaches an analog gate (en_bias, vcm_track, en_amp, fb_short), of l = 1 devices so that it draws no static current when vddd is above or below vdda |
| sequencer | rtl/visnel_seq.sv | two-flop synchroniser, 5-bit counter, phase register whose bits are the outputs, clock gate, en as asynchronous clear |
| FVF | spice/visnel_fvf.spice | pfet_01v8_lvt M1 of 1000 um^2 in its own well, NMOS common-gate fold with a PMOS current-source load driving M2, held sink, load and cascode lines clamped off in sleep, boost diodes beside the reference diodes |
| sequencer | rtl/visnel_seq.sv | two-flop synchroniser, 5-bit counter, phase register whose bits are the flags, clock gate, en as asynchronous clear, en_bias and vcm_track straight from en |
| drawn core | spice/visnel_tia.spice, layout/visnel_tia.py | visnel_tia, the OTA with its feedback network, whose output ota_out and the feedback node tia_out are joined by a metal strap at the top level so the loop bench can break the loop |
| top | spice/visnel.spice | visnel_core (enable buffers, bias, drawn core, follower and the estimated wire loads between blocks) and visnel (core and sequencer) |

The whole macro draws 119.4 uA from vdda at tt once settled (current bench, extracted core), against the plan's 110 uA. The 15 uA above the first cut go to the OTA's tail, raised from 35 to 50 uA for its white noise.

## Results

The tt, slow_cold and fast_hot columns are the extracted core (visnel_tia from its layout, the bias block, the follower and the sequencer's cells from their schematics), as printed by `signoff run signoff/visnel.toml` in CI (`.ci/run` on a clean clone, 2026-12-25). The corners are the specification's: tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -20 C, high R and C) and fast_hot (ff, 1.95 V, 85 C, low R and C). The last column is the worst corner of the same benches with every block from its schematic (`signoff sim signoff/visnel.toml BENCH --schematic`, same day). The limit column is the specification's. Where a bench runs several cases at a corner (zero and full scale, the reset phase, three wakes), the worst case is given.

| row | bench | limit | tt | slow_cold | fast_hot | schematic, worst corner |
|---|---|---|---|---|---|---|
| transimpedance at 1 kHz (kOhm) | ac | 75 to 125 | 99.1 | 108.8 | 88.5 | 88.5 at fast_hot |
| -3 dB bandwidth (kHz) | ac | at least 100 | 270.5 | 219.6 | 341.6 | 229.0 at slow_cold |
| peaking (dB) | ac | at most 1 | 0.0 | 0.0 | 0.0 | 0.0 |
| input noise, 100 Hz to 100 kHz (pA rms) | noise | at most 250 (stretch 170) | 148.5 | 131.9 | 169.1 | 169.0 at fast_hot |
| vdda to output at 1 kHz (dB) | psrr | at most -40 | -57.7 | -56.6 | -58.2 | -59.7 at slow_cold |
| vdda to output at 1 kHz, worst of 10 mismatch samples (dB) | psrr | at most -40 | -57.4 | | | -61.4 at tt |
| vdda to output at 1 MHz (dB) | psrr | at most -20 | -58.0 | -55.2 | -53.5 | -54.7 at slow_cold |
| wake to within 3 mV, worst of three wakes (us) | wake | at most 20 (stretch 10), project at most 8 | 6.83 | 7.33 | 6.39 | 7.23 at slow_cold |
| held line at the release from its tracked level, worst line and wake (mV) | wake | project at most 2 | 0.014 | 0.077 | 0.026 | 0.046 at slow_cold |
| active current (uA) | current | at most 150 at tt | 119.4 | | | 119.6 at tt |
| power-down current, vdda and vddd (nA) | current | at most 200 | 28.1 | 25.4 | 41.0 | 40.9 at fast_hot |
| LED pulse gain through the whole macro (kOhm) | pulse | 75 to 125 | 99.2 | 108.8 | 88.7 | 88.7 at fast_hot |
| saturation margin, zero and full scale, worst of 10 mismatch samples (mV) | headroom | at least 0 at slow_cold | | 107.2 | | 105.4 at slow_cold |
| transimpedance loop phase margin (deg) | loop | at least 45 | 87.6 | 90.6 | 83.1 | 83.4 at fast_hot |
| follower loop phase margin (deg) | loop | at least 45 | 57.5 | 60.2 | 53.4 | 53.5 at fast_hot |
| reference start-up from the enable edge (us) | startup | at most 10 | 1.11 | 1.32 | 0.93 | 1.32 at slow_cold |
| model against transistors, integrated noise (dB) | model | at most 1.5 | 0.051 | 0.057 | 0.048 | |
| sequencer bench failures, RTL and gate netlist | seqbench | 0 | 0 | | | |
| sequencer outputs unknown after reset | seqreset | 0 | 0 | | | |
| sequencer flow violations (routing, DRC, antenna) | seqflow | 0 | 0 | | | |
| sequencer slack at the slow and fast corners, 5% derate (ns) | seqflow | at least 0 | 0.62 slow, 0.15 fast | | | |

The project's own rows are met at every corner on the extracted core: exactly one 0 dB crossing of each loop, a gain margin of at least 35.7 dB in the transimpedance loop and 12.6 dB in the follower's (fast_hot), and a start-up of 0.83 us at fast_hot devices with 1.95 V and -20 C. The start-up from a slow supply ramp (0 to vdd in 100 us and in 1 ms) counts from vdda crossing 1.7 V. The reference is within 5% before that crossing at every corner (by 3.6 us at the least), so its start_us prints 0 and lead_us prints the lead (startup bench, 2026-12-26).
The wake rows and the sequencer rows are from runs made after the wake was shortened (`signoff sim signoff/visnel.toml wake -j 3`, `make seqbench seqreset seqflow`, 2026-12-26). The same change was checked where it could move the other rows, each on the extracted core. Noise and loop at fast_hot and the pulse gain at tt gave the figures of the table, the active current at tt was 119.3 uA, and the power-down current was 28.0 nA at tt and 39.0 nA at fast_hot. The reference starts about 0.2 us later than before, because the boost branches add gate capacitance to its two lines, and the start-up rows come from the startup bench run after the change.

The project's own rows are met at every corner on the extracted core: exactly one 0 dB crossing of each loop, a gain margin of at least 35.7 dB in the transimpedance loop and 12.6 dB in the follower's (fast_hot), and a start-up of 1.02 us at fast_hot devices with 1.95 V and -20 C. The reference start-up from a slow supply ramp (0 to vdd in 100 us) prints 0 us at every corner, because the reference is within 5% before the ramp ends.

The stretch noise row is met at every corner, by 0.9 pA at fast_hot. The wake is 7.33 us at slow_cold, its worst corner, which meets the stretch of 10 us and the project's own 8 us. It is the release, 4.98 us after the enable edge when the synchroniser waits a whole clock, plus 2.34 us of Rf Cf settling. The wake bench first takes each held line's level from an operating point of the held core in the reset phase, then runs the three wakes, the first with en 25 ns before a clock edge, where the lines get the least time to track, and the other two with en just after one, where the output settles last. Every held line is within 0.08 mV of its level at the release in every wake and at every corner, against the project's 2 mV.

The noise model (doc/model.md) takes its parameters at each corner from block runs of its own bench on the extracted core, and its integrated noise agrees with the transistors' .noise within 0.06 dB at every corner. Over 10,000 LED pulses a corner it gives a per-pulse SNR of 62.8 dB on average at tt and 60.1 dB at fast_hot, the worst corner, with 1 uA of ambient light, a 2 uA LED pulse and the supply ripple the note assumes (`make record`). The sequencer rows come from its self-checking testbench and reset test in Icarus, on the RTL and on the gate netlist, and from the kit's stock OpenROAD flow on sky130hd at slow and fast corners. The datasheet for an SoC integrator is doc/datasheet.md. In the CI run of the table both configurations end SIGNOFF PASS, and the three planted faults of signoff/visnel.toml and the layout fault of signoff/visnel_tia.toml are each caught.

## Quiet enables

vddd is the noisy rail, and the sequencer's lines swing to it. Two changes keep it off the held lines. In every held line the switch on the block's enable sits on the reference side and the track switch, which is off while the amplifier measures, sits next to the held node. Every sequencer line that reaches an analog gate is buffered onto vdda inside visnel_core by spice/visnel_levels.spice, so no gate in the analog core is driven from vddd. The figures below are from `signoff sim signoff/visnel.toml psrr` on the extracted core, before and after the change (2026-12-26). The project holds vddd to out to at most -80 dB at both frequencies.

| gain from vddd to out (dB) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 kHz, before | -65.1 | -64.5 | -65.7 |
| 1 kHz, after | -210.6 | -212.9 | -212.0 |
| 1.2 MHz, before | -62.4 | -62.9 | -61.7 |
| 1.2 MHz, after | -99.8 | -105.0 | -102.4 |

The buffers draw at most 0.045 nA of static current for the four lines together, with vddd at 1.7 or 1.95 V and every input low and high (levels bench at the three corners, against the project's 2 nA), and their slowest edge is 10.0 ns at slow_cold. Power-down is 41.0 nA at fast_hot with the buffers in place (current bench). The planted fault fvf_enables_unbuffered wires the follower to the sequencer's lines and puts its sink line's switches back in the old order, and reads -66.8 dB at 1.2 MHz at tt. Either slip alone stays near -100 dB, because the other one still blocks the path. After the change the pulse bench gives 99.2 kOhm and the wake bench 9.59 us at tt on the extracted core. The wake and pulse benches at slow_cold and fast_hot, the crossings and `signoff run` have not been run since the change, so the table above still holds the earlier CI run.

The crossings of the specification's ranges (doc/crossings.md) meet every row on the extracted core except the stretch noise row at ss, 1.7 V, 85 C with low R and C (171.6 pA). Rows that are not met, stretch rows included, and every part of the specification not built yet are listed with their reasons in signoff/pending, which CI prints.

## Drawn core

visnel_tia is the OTA with Rf, Cf and the reset path, drawn by one gdstk script (layout/visnel_tia.py) from unit devices that Magic's generators draw (layout/units.tcl). The input pair is a common-centroid array of two rows, A B B A over B A A B in units of eight fingers, with a dummy finger at each end. The NMOS mirror is interdigitated with end dummies, the tail, the second-stage load and the reference diode are matched 4/2 fingers in one row, Rf and the reset resistor are res_high_po strips side by side between two dummy strips, and Cf, Cc and the 2 pF hold capacitor are MIM arrays. Every net runs on its own metal3 trunk at the left edge, and every port is labelled there.

The cell is 32,880 um^2 (lvs figure of `signoff run signoff/visnel_tia.toml`), with 1,587 fF of extracted wiring capacitance. It is clean in the kit's KLayout DRC deck and in Magic's full rules, and netgen matches it to spice/visnel_tia.spice. Its bench (benches/tia.sp) drives the extracted core alone behind the 10 pF photodiode, with its reference current from a bench source and tia_out loaded by a 31.8 fF MIM for the follower's measured input capacitance. It gives a -3 dB bandwidth of 270.0 kHz at tt, 217.1 kHz at slow_cold and 347.0 kHz at fast_hot, against at least 100 kHz. The bias block, the follower and the routing between blocks are not drawn, so their wiring stays an estimate.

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
| reset | 17 | en_amp added: the OTA drives iin to vcm through the 50 kOhm reset path, and its tail and load line (ib_hold) tracks the reference |
| settle | 12 | vcm_track and fb_short low: every line held and every boost off, the output moves to vcm + Iamb Rf |
| ready | | ready high, the sequencer's clock stops |

The reference needs no clock, so en_bias is en and rst_n through one gate, and vcm_track is that gate's output while the amplifier is not released. Both start the held lines' tracking at the enable edge, which leaves them 4.78 us before the release when en comes just before a clock edge. The boost branches add a matched multiple of each follower line's reference current into diodes of the same multiple and length, and the bias block switches them off with vcm_track, so they draw nothing after the release or in sleep.

When en falls every enable falls at once, fb_short closes and every flip-flop is cleared, so the next wake starts from the beginning even if the clock was stopped through the sleep.

## Tools

The project needs ngspice, Yosys with read_slang, Icarus Verilog, Magic, Netgen and KLayout, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, the SKY130 PDK under $PDK_ROOT, Python 3 with numpy, matplotlib, gdstk and pytest, and the sign-off command `signoff`. Every deck runs through signoff, which builds the corner's model includes, simulates the extracted netlist of the drawn core and the schematics of the other blocks, runs the benches at every corner and mismatch sample, and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set up and run the main job, one LED pulse through the whole macro at tt on the extracted core (the plot lands in build/pulse_tt.png):

    make setup pulse

Set up and run the tests, pytest and then the whole sign-off of both configurations:

    make setup check

| command | what it runs | run time on 8 cores |
|---|---|---|
| make pulse | the pulse bench at tt, extracted core | about 11 minutes |
| make check | pytest, then signoff/visnel.toml and signoff/visnel_tia.toml | about 32 minutes (all of .ci/run took 1,920 s on a clean clone) |
| make layout | Magic's device units and the layout script | about 10 seconds |
| make layout-png | the layout plot in doc/ | a few seconds |
| make model | the noise model's bench at the three corners, and the noise-by-term plot in doc/ | about 2 minutes |
| make record | the model bench, then 10,000 LED pulses a corner drawn from the model, and the SNR plot in doc/ | about 2 minutes |
| make seqbench, make seqreset | the sequencer's testbench and reset test in Icarus, RTL and gate netlist | seconds |
| make seqflow | the sequencer through the stock OpenROAD flow, in build/seqflow/work | about 2.5 minutes |
| make gain-mismatch | the ac bench over 10 mismatch samples at each corner | about a minute |
| make ac-plot, make wake-plot | the transimpedance and wake plots in doc/ | seconds, and about 5 minutes |
| make noise-terms | noise by block on the schematic at tt | a few seconds |
| make fvf-noise | the follower's noise by device at tt | a few seconds |
| make block BENCH=ota_loop CORNER=tt | one block characterisation deck | seconds to a minute |
| make gmid | the gm/ID tables that the first-cut sizes come from, in build/gmid | about a minute |
| make follower-margin | the loop bench at fs, 1.95 V, 85 C with low R and C, 10 mismatch samples | about 1.5 minutes |
| make crossings | the short benches and the pulse bench at the seven crossing corners (doc/crossings.md), never run by CI | 1 h 46 min on 2 cores, on a shared machine |

The whole-circuit decks spend most of their time on the bench clock's edges, about 100 time steps a cycle, so the pulse and wake benches stop their clock a few microseconds after ready.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the blocks and the top level |
| rtl/ | the sequencer |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| benches/ | one ngspice deck for each bench of the sign-off, and the configurations of the crossings, the follower's margin probe and the gain over mismatch; benches/blocks/ holds block characterisation decks with ideal bias, benches/model/ the noise model's block runs, and benches/seq/ the sequencer's testbenches |
| scripts/ | gm/ID sweeps, sequencer synthesis, netlisting, testbench and flow runners, noise post-processing, plotting |
| visnel/ | the noise integrator used by the noise bench, the noise model, its bench and its long records |
| layout/ | the layout script of the drawn core, its Magic device units and the plot script |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | pytest cases for the project's own measurement code, and the planted faults in tests/faults/ |
| doc/ | datasheet, noise budget, noise model, design review, design failures, crossings, plots |

![pulse bench at tt](doc/pulse_tt.png)

The plot is the pulse bench at tt on the extracted core (`make pulse`, 2026-12-26). en rises 20 ns after the clock edge at 5 us and ready follows 7.98 us later. The LED pulse lasts from 40 to 60 us over 1 uA of ambient light. The ADC samples the ambient level from 30 to 34 us and the pulse from 52 to 56 us, inside the LED pulse, and the gain is the difference of the two samples over the 2 uA step.
