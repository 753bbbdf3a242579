# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs at the corner named. Figures of an earlier sizing come from runs of that sizing, which the project does not keep, so only the figures of the present circuit can be made again from the repository.

## Bias reference

- **Reference current 50% high and vcm at 0.445 V (tt).** The first sizing had K = 10 and R1 of four units. The drop I0 R1 came out near 89 mV, 1.4 to 1.5 times UT ln K, because the slope factor does not cancel in weak inversion. R1 was raised to six units and K to 11.5, which gives 2.55 uA outputs and vcm = 0.299 V.
- **vcm sigma of 15 mV (tt, mismatch).** Matched units of W = 2, L = 2 um were too small. Units of W = 4, L = 4 um cut the spread but slowed start and tracking to 2.43 us, so W = 3, L = 3 um was kept (10.5 mV sigma at slow_cold).
- **False droop on the held vcm in the block bench.** A 1e6 H DC-setting inductor on vcm_hold discharged it by 0.031 mV at fast_hot. It was raised to 1e9 H, which resonates with the hold capacitor near 1.5 Hz.

- **The reference's stopped state was a DC solution while en was high.** ydet was pulled down only while disabled, so a reference that stopped left the start-up off. A sink of 24 nfet_01v8 of w = 0.5, l = 20 in series now pulls ydet down whenever xdet's current falls, 142 nA at tt against xdet's 1.31 uA (startup bench, schematic). A stack of w = 0.42 devices gave no operating point at ss, so the units are w = 0.5. The stack's gates sit on vdda and only a short switch on en, since 240 um^2 of gate on en would have added 2 pF to en_bias.
- **One restart that never started voided the whole start-up run.** A failed measure that later lines use voids every figure of the run, so bias_startup went unmeasured as well. Each settling measure now runs only where that copy's final current exceeds 1 uA, and a copy that never started prints none.
- **The start-up copy at split supplies took en at vddd's level.** At ff, 85 C with vdda 1.95 V and vddd 1.7 V the bias block's minimum-length clamp on pbias stayed partly on, which gave 1.95 uA in place of 2.52 uA and a start-up of 1.59 us in place of 1.33 us. The copy now takes en through the vdda enable buffer, as the core does.

## OTA and feedback

- **Reset-phase margin of 56.7 degrees at fast_hot.** A 3.2 kOhm nulling resistor sat close to 1/gm of the second-stage driver, so its zero added no phase. It was raised to 6.2 kOhm, which puts a left-half-plane zero below crossover and gives 68.6 degrees in the block bench.

- **Noise stretch missed at fast_hot (181.1 pA against 170).** Two thirds of the 45 pA bias term at tt reached the output through the OTA's tail, the pair's gate capacitance and the held vcm node, because the tail and the second-stage load sat on the beta multiplier's live line. Attempts, each run with the noise bench at fast_hot on the schematic:
  1. The tail and load gates were moved to a held line (ib_hold), tracked from the reference diode through the reset phase by two NMOS switches onto a 2 pF MIM and clamped to vdda in sleep, as the follower's lines are. The bias term fell from 49.5 to 0.06 pA, and the total from 181.1 to 172.8 pA (152.5 pA at tt). Still missed.
  2. The tail was raised from 14 to 20 units (35 to 50 uA), which lifts the pair's gm and cuts the OTA's thermal term from 47.7 to 40.2 pA. The total is 169.2 pA at fast_hot (148.6 at tt, 132.1 at slow_cold), met by 0.8 pA. It costs 15 uA (active current 119.6 uA at tt, current bench) and left the saturation margin at slow_cold at 105 mV over 10 samples (headroom bench).
  3. The mirror was widened for the case below, which put the total at 170.0 pA on the extracted core. The vcm hold capacitor was then doubled from 11 to 22 pF, so the pair's gate capacitance couples less of the tail's own noise onto the held node. The total is 169.1 pA at fast_hot on the extracted core (148.5 at tt, 131.9 at slow_cold), met by 0.9 pA, for 5,500 um^2 more MIM in the bias block.
- **Positive feedback read by the loop probe at fs, 1.95 V, 85 C, low R and C.** After the tail went to 50 uA, the mirror's 25 uA a side at W/L = 12/12 needed 1.15 V of Vgs there, while the first stage's output sits at the driver's 0.73 V, so the mirror output stood only 172 mV above its Vdsat of 0.55 V with its drain 0.42 V below the diode's. The loop's gain at 10 Hz fell from 71 dB at tt to 49 dB (extracted core), and an ac run of the closed loop showed the input pair's differential voltage in antiphase to the output, with the held tail gate (ib_hold) moving with the output. The path from the output through ib_hold and the tail current had taken over from the pair. The transimpedance loop's gain read 65 dB with a phase of 180 degrees at 10 Hz, so the loop bench gave no phase margin, although the closed-loop response and a 1 uA step were normal. The mirror was widened to W/L = 24/12 (nf = 4), which gives 6 of gm/ID at tt and keeps its output saturated. The loop then reads 69 dB at -0.8 degrees there and 81.3 degrees of margin over 10 mismatch samples on the extracted core. It cost 0.7 pA of noise at fast_hot.

## Folded FVF

- **Netlist refused by ngspice.** The kit's MOS devices are subcircuits and need `x` names, and their models stop at L = 20 um. Every long device uses L = 20 um.
- **Loop gain flat at -19.5 dB.** A return-ratio run that cancelled M2's gm with a bench source disagreed with a probe in the loop, and its cause was not found. It was replaced by a Tian probe across a metal strap between the fold's drain and M2's gate. While designing, that probe agreed with a copy of the block that had the probe inside it, but the copy is not kept, so the agreement cannot be rerun from the project.
- **23 degrees of margin in the first sizing.** The output pole, gm1 over 2 pF plus M1's gate capacitance, sat near crossover. The compensation at the fold's drain went from 1.8 to 7.2 pF and M1 from W/L = 250/4 to 500/2, which gives 58 degrees at tt.
- **55 pA of FVF noise at the input in the first sizing.** The sink's thermal noise dominated. Current was moved into M1 (10 to 14.8 uA) and out of the fold (5 to 2.5 uA), and the cascode line was held as well, which gives 41 pA at tt.
- **Clamp leakage noise of 5.5 pA at fast_hot.** The off NMOS clamp on the held sink line leaked into the hold capacitor. The clamps were lengthened to L = 4 um, which cuts it to 1.4 pA.
- **Follower dead after release in the first whole-circuit run (pulse gain 27.7 kOhm at tt).** The follower was enabled with en_amp, so its lines tracked only through the 4 us reset phase. The PMOS line slews from vdda on a 2.5 uA reference, the cascode reference follows it, and the cascode line was held at 0.19 V before its reference had settled. The fold then sat at ground and M2 was off. The follower is now enabled with en_bias, so its lines track through the bias and reset phases (7 us), and the pulse gain is 99.2 kOhm at tt.
- **Sink and cascode lines 5.5 and 6.8 mV from their levels at the release (slow_cold, en 25 ns before a clock edge).** With the shorter wake the lines track for 4.78 us from the enable edge, and the sink line (3.2 pF and the 1400 um^2 sink) and the PMOS line (three 1000 um^2 gates) slew on 2.5 uA each. The cascode reference follows the PMOS line at about 2.4 times its error. The bias block now adds 10 uA to the sink reference and 5 uA to the load reference while vcm_track is high, into boost diodes of four NMOS and two PMOS units beside the reference diodes. Every line is then within 2 mV of its final value 3.5 us after the enable edge (schematic), and within 0.08 mV of its level at the release in every wake (extracted core, wake bench).
- **Noise of 199 pA and a follower margin of 60.2 degrees at fast_hot (extracted core), with the first boost diodes.** The boost diodes sat on ibn and ibp for good, so outside tracking each reference line carried its 2.5 uA over five or three units and sat below its unit's level. The small-signal benches give each held node the DC level of its reference through the bench inductor, so they biased the follower's sink and load at a fraction of their current. Each boost diode is now joined through an NMOS switch on track, which gives 169.1 pA and 53.4 degrees at fast_hot, as before the boosts.

- **Held lines missed at fast_hot once read after the release (cas 2.50 mV, vcm_hold 2.06 mV, wake bench, extracted core).** The track switch's channel charge landed on cas's 1.8 pF, and the PMOS boost switches dropped 0.52 V, which starved the boost mirrors of Vsd, so boosted vcm sat 1.70 mV low. The boost switches are now NMOS and a half-size dummy on the held side of cas takes its track switch's charge back, which gives 1.00 mV on vcm_hold and 0.91 mV on cas. A cas hold capacitor of 4.05 pF in place of the dummy reached only 1.43 mV.
- **A sink line left tracking is not caught by the held-line figure.** nhold with its track and boost-diode switches on en read 0.49 mV at fast_hot, and cas left tracking 0.03 mV, because a tracking line sits at its reference's level and the sink reference settles well within the microsecond before the reading. The planted fault is the PMOS line left tracking, whose reference is still moving then (217.9 mV on cas at fast_hot).

- **1.8 V devices over their 1.95 V rating through every sleep (boost switches, ramp guard and bias_ok's NAND).** When en fell, xclp pulled pbias to vdda and the boost sources xbst and xbstn turned off in deep triode, with their drains at vdda and their switches open since the release. Their channel charge and gate coupling lifted bdrain and bndrain until the PMOS drains' junctions to the n-well conducted, 0.5 to 0.7 V over vdda, and nothing but junction leakage brought them down. The ramp guard's stack of four l = 8 PMOS did the same to its three inner nodes, and the NAND's inner node nand_1, floating between two off NMOS, was kicked below vssa as ydet and steady fell. No bench read the voltage across a device and every sleep of the benches lasted tens of microseconds, so every row passed. The stress bench (benches/stress.sp, visnel/stress_bench.py) now flattens visnel_core, runs one wake and 1 ms of sleep with the four lines from kit buffers, and prints the largest voltage between two terminals of every 1.8 V device in the settled amplify phase and from 10 us after en falls. Before the mend it read, in the sleep window, 2.11 V at tt (xsteady_a, steady_1 against steady, with xbsw and xbswn at 2.10 V), 2.18 V at slow_cold, 2.04 V at fast_hot and 2.42 V at ff, 1.95 V and -20 C, where bdrain and bndrain also stayed over 1.95 V for the whole millisecond. At the sleep entry xbsw and xbswn saw 2.40 to 2.66 V (extracted core, 2026-12-27). Each floating node now has a path to its rail in sleep: xbdis and xbndis pull bdrain and bndrain to vssa on en_b, three l = 1 PMOS on en hold the guard stack's inner nodes at vdda, and xnand_rst holds nand_1 at vssa. All are off while en is high. A first mend of the boost drains and the stack alone left nand_1 at -87 mV at tt and -20 C and 2.04 V across xnand_n1 at ff, 1.95 V and -20 C, which xnand_rst mended. With l = 1 for the stack's pull-ups and xnand_rst, their own channel charge kicked the stack's inner nodes to 0.3 V over vdda and nand_1 to -0.29 V at the wake edge, 2.36 V across xsteady_a at ff, 1.95 V and -20 C, so the pull-ups are l = 0.5 and xnand_rst l = 0.15, which leaves 2.21 V there (printed, not judged).
- **The stress bench's first sleep held bias_ok at plus and minus 18 mV in turn.** With trapezoidal integration and 5 us steps, bias_ok and 18 uA into vdda alternated sign from step to step for the whole millisecond, a ringing that left no trace at 1 ns steps. The deck integrates with Gear, which at tt put bias_ok within 2 uV of a trapezoidal run at 1 ns steps 19 us into the sleep, and bdrain's and steady_2's peaks and their levels there within 3 mV of it.
- **The detector sink's first inner node read 4 to 9 V for about 3 ns at the sleep entry.** It rises as ydet falls through its level, where x1 of xsink_a swaps its drain and source, and is back under 1.1 V about 3 ns later. A deck of the bias block alone gave 6.7 V, and 4.7 V with the sink's devices in the model's non-quasi-static mode (trnqsmod = 1), while the same stack of four devices with its foot on vssa gave 0.73 V. Its cause is not settled. The stress bench prints the sleep entry and judges only the settled windows, and signoff/pending lists the entry and the wake's edges (device_rating_edges).

## Enable lines

- **vddd reached the held lines through the enable switches (vddd to out -62.4 dB at 1.2 MHz at tt, extracted core, -62.6 dB on the schematic).** In every held line the switch on the block's enable sat next to the held node and stayed on while the amplifier measured, so its channel capacitance coupled the vddd-level enable onto nhold and ib_hold. At 1 kHz the gain was -65.1 dB. Two changes were made, each run with the psrr bench at the three corners on the extracted core:
  1. The switch on the enable moved to the reference side of each held line (ib_hold in the OTA and the layout of visnel_tia, phold, nhold and cas in the follower), so the track switch, which is off and quiet while measuring, sits next to the held node. This alone gives -99.8 dB at 1.2 MHz at tt on the schematic.
  2. The four sequencer lines are buffered onto vdda inside visnel_core (spice/visnel_levels.spice), so no analog gate is driven from vddd. The buffers use l = 1 devices, because a minimum-length first stage on vdda drew 4.2 uA for the four lines at fast_hot with vddd at 1.7 V (levels bench, a copy of the buffers with that stage).
  The gain from vddd to out is now -99.8 dB at 1.2 MHz at tt, -105.0 dB at slow_cold and -102.4 dB at fast_hot, and below -209 dB at 1 kHz.
- **The held lines' release step grew.** With the track switch next to each held node, its channel charge at release lands on the held node itself. The output step at release went from -259 to -475 uV at tt and from -497 to -665 uV at fast_hot (model bench, extracted core). It is the same in both samples of a wake and cancels in their difference.
- **Either change alone hides the other from the vddd row.** The old switch order on the follower's sink line with the buffers in place reads -99.8 dB at 1.2 MHz at tt, and the follower wired straight to the sequencer's lines with the new order reads -100.3 dB (psrr bench, extracted core). Only the two together reach -66.8 dB. Two independent slips are not a fault a designer makes at once, so the planted circuit fault of this work is a buffer drawn at minimum length (levels_short_input_stage), which the levels row catches at 313.7 nA at fast_hot with vddd at 1.7 V.

## Power-on

- **ready over a dead output after a power-on with rst_n tied high (attempt 1, tt).** With both supplies ramping in 100 us and en high, the flip-flops work from about 0.7 V of vddd, the reference runs and ydet rises near 1.0 to 1.1 V of vdda, and the sequencer, which waits in RESET for bias_ok, released the lines at 61.0 us with vdda at 1.10 V. The PMOS reference lines were still starved then (vdda - phold 1.107 V at 1.15 V of vdda against 1.200 V at 1.4 V, held-core DC sweep), and out stayed near -0.01 V, against 0.85 V after an ordinary wake (power-on bench, extracted core, before the bench judged against a later wake). With the phase flip-flops held in READY until vddd reached 0.9 V, ready rose with vddd at 50 us over the same dead output, and again after the sequencer had left READY on the low bias_ok. Cause: bias_ok says that the reference runs, not that vdda leaves its lines room, and the held levels follow vdda by about 24 mV/V at out (vcm 21 mV/V, the channel-length modulation of its mirror), so a release before the supply has settled leaves out off even once the lines can reach their levels. With rst_n released 10 us after vdda crosses 1.7 V, as the datasheet requires, out was 0.41 mV from its final value at the ready edge.

- **A supply qualifier on bias_ok (attempt 2, not adopted).** bias_ok was held low until a replica of the follower's PMOS diode line, at about twelve times its current density, had its current source out of triode, which needs about 1.5 V of vdda at every corner. An ordinary wake at slow_cold was unchanged (7.34 us, held lines within 0.85 mV, wake bench on a copy). Its power-on run at tt with rst_n tied high had not finished after 90 minutes on a loaded machine and was stopped, so it gave no figure. With the held levels following vdda by about 24 mV/V, a release at 1.5 V would still leave out about 7 mV off at tt once vdda reaches 1.8 V, so the qualifier alone could not meet the 3 mV rows.

- **A supply ramp guard on bias_ok (attempt 3).** bias_ok is now the detector AND a guard node that a 2.05 pF MIM capacitor from vdda, a diode-connected NMOS and a 1:3 mirror hold low while vdda rises faster than about 6 mV/us, against a weak copy of the reference current. It rises 4.7 to 6.8 us after the end of the 100 us ramp at the three corners (3.4 to 10.0 us at the crossings), and 0.7 to 1.1 us after en with the supply settled, so an ordinary wake is unchanged (7.34 us and 0.846 mV of held-line error at slow_cold, wake bench, 2026-12-26). A keeper latches the node once bias_ok is high, because without it a vdda ripple of about 1 mV at 1 MHz would pull bias_ok down and restart the wake. ready is also gated by bias_ok and both synchroniser stages, so flip-flops that come up in READY cannot raise it over a stopped reference. With rst_n released late the power-on gave out 0.34 mV from its final value at ready at tt (power-on bench, bypass on, schematic bias block). With the phase flip-flops held in READY and rst_n high, ready rose once, at 109.8 us, and out was 4.29 mV from its final value there (same run date, 4 MHz through the ramp), so the row is still missed. Cause: the guard releases the lines about 6 us after the ramp at tt, while they still settle from it, and the late case releases them 5 us later. The next step is a longer wait, for example a 1:6 guard mirror, which doubles it. A 1 ms ramp is too slow for the guard, so the datasheet's rst_n rule still stands for slow supplies.

- **The forced-READY power-on missed its row at tt once the reference had its sleep switches (3.94 mV against 3 mV).** On the circuit before the switches the same deck gave 0.54 mV at tt, with ready at 113.5 us, and on the circuit as built it gave 3.94 mV in two runs, with ready at 109.8 us (power-on bench, 2026-12-27, both circuits run the same day). In both, out moves between its reset and released levels several times during the ramp. Ready 3 us after the release puts the release at about 110.5 us in the earlier circuit and 106.8 us in the present one, 0.5 us after bias_ok rises at about 106 us, so the reset count had run out by then and the lines were released 6.8 us after the ramp while they still settled from it, as in the 4.29 mV run of 2026-12-26. The bias block alone through the same ramp with en tied to vdda raises bias_ok once, at 105.8 us, in both circuits, so the difference comes from the whole macro's sequence, whose cause is not found. The cases with rst_n released late (0.54 mV) and tied high (0.69 mV) still meet the row at tt. slow_cold and fast_hot were not run on the present circuit.

## Sequencer

- **Skipped counts at transistor level.** The gate netlist, simulated with the kit's cell netlists at ngspice's default tolerances, changed flip-flop outputs between coarse time points and skipped states. Tightening reltol or trtol alone did not cure it. The whole-circuit decks set reltol=1e-4 and trtol=1 together, after which the transistor-level run follows the RTL edge for edge. The same gate netlist passes the sequencer testbench in Icarus.
- **Weak clock driver.** ABC drove the gated clock of every flip-flop from an and2_0. The synthesis script upsizes that gate to and2_4.
- **en_amp and fb_short pulsed when ready rose.** The outputs were decoded from a binary state, and three state bits changed on one edge. Each phase is now encoded as the set of outputs it drives, so every output is a flip-flop or its inverse.
- **Held lines with 0.9 us to spare and no check (slow_cold).** The lines tracked only from the start of the bias phase, which itself waited for the synchroniser, and nhold, the cascode line and vcm_hold reached 3 mV of their levels 6.0 to 6.1 us after en_bias against a release at 7.0 us. No bench looked at them, since the small-signal benches set every held node through an inductor. en_bias and vcm_track now follow en without the synchroniser, en_amp rises once the request is synchronised, the phases are 17 reset and 12 settle clocks, and the wake bench prints each line's distance at the release from its level in an operating point of the held core.
- **fb_short low for a moment after en fell (gate netlist in Icarus, 38 failures).** en_bias fell with the request through one gate, while fb_short waited for a flip-flop's clear, so for about a nanosecond the bias was off with the feedback node released. A first mend made the bench skip ASYNC_NS after the request fell, which eased the check. fb_short now takes clear_n through a gate as well (fb_short = ~(clear_n & released)), so it closes as the bias falls, and the bench judges the feedback short at every instant again (seqbench 0 failures on the RTL and the gate netlist). The flow bounds the new path like en_bias and vcm_track.
- **The reset test found only 4 of 5 outputs unknown before reset.** en_bias comes from en and rst_n through one gate and is known from the first instant. The test now expects the four outputs that come from the state.
- **Setup slack of -116 ns at both flow corners.** The 10 ns bound from en and rst_n to every load had the 125 ns output delay subtracted on the new combinational paths to en_bias and vcm_track. Those two paths now have their own bound of 135 ns, which leaves the same 10 ns.
- **en_amp left unconnected in the transistor netlist.** A first RTL drove en_amp and en_bias from the same gate. Yosys wrote one as an assign of the other, and scripts/seq_spice.py does not carry an assign between two ports, so en_amp floated. en_amp is now a flip-flop of its own (the reset phase), so no two outputs share a net.
- **A stopped clock in sleep would have skipped the next wake-up.** en falling only gated the outputs, and the state returned to IDLE a few clocks later. With the clock stopped first, the next wake found the state still READY and released the amplifier at once. en low now clears every flip-flop asynchronously.
- **ready stuck high over a stopped reference after a short dip of bias_ok.** A first clock gate ran the clock in READY only while bias_ok itself was low. A dip of bias_ok across one rising edge (20 ns, or 1 ns around the edge) then gave a single gated edge, which put the low into the first synchroniser stage, and the clock stopped again before it reached the second. ready stayed high and the phase never returned to IDLE (sequencer testbench, RTL). The clock now also runs until both synchroniser stages are high again.

## Drawn core

- **The layout could not be read by the DRC check ("A cell with name pair_row already exists").** The layout script read a unit's GDS again for every placement, which added a second cell of the same name. Each unit is now read once and reused.
- **The widened mirror drew over its old shape.** Magic's load opened the unit left in build/layout/units by the previous run, and the generator drew the new device on top of it, so LVS found a short between the mirror, the first stage and enb. The units are now always made in an emptied folder.
- **LVS found iin and vcm shorted.** The gate strap of both A units of a pair row was one metal1 bar from the first A finger to the last, across the top gate pads of the B fingers between them. Each unbroken run of fingers now gets its own strap.

## Benches

- **The wake bench ran out of its 45 minutes on the extracted core at tt.** ngspice takes about 100 time steps for each cycle of the bench clock, because every 5 ns edge is resolved at the tolerances that the kit's flip-flops need, so the whole-circuit decks spend most of their time on clock cycles that change nothing after ready. A 12 us slice of the pulse deck took 390 s on the extracted core against 296 s on the schematic. The bench clock now runs in bursts that end a few microseconds after ready (64 cycles a wake in the wake bench, 80 cycles in the pulse bench). The current bench stops its clock only between ready and 1 us before en falls, because its power-down figure must include the clock gate's input toggling in sleep, and its active figure is vdda's alone. The decks use the KLU solver, which gave the same waveforms to within 1 uV in 21% less time. At tt on the extracted core the pulse bench now takes 10 minutes (30 before) and the current bench 14 minutes (31 before) with the same figures, and the time-outs are 90 minutes for the wake and current benches and 60 for the pulse bench.
- **A discharged wake at the late enable phase is not among the three wakes.** The deck has one discharged wake, at the phase that gives the held lines the least time, and two later wakes at the phase that gives the output the least. A discharged wake with en just after a clock edge settled in 7.323 us at slow_cold (extracted core, a run by hand before the enable buffers were added), inside the 7.33 us of the two later wakes in the same run, so the case was not added.
- **The wake bench spent half its time asleep.** `tran 1u 12010u` capped every step at 1 us, so the 11.5 ms of sleep with the clock stopped cost about 12,000 steps of the whole circuit, as many as its 192 clock cycles. The step cap is now 10 us, which the clock's edges and the tolerances override while awake, and with the shorter wake each burst is 48 cycles. On the extracted core on this machine the bench took 8 min 47 s at tt, 9 min 58 s at slow_cold and 8 min 27 s at fast_hot before (each alone beside other runs), and 4 min 57 s, 5 min 22 s and 5 min 28 s after (three corners in parallel with a fourth run), with the held core's operating point included.
- **The current bench crawled and then stopped at slow_cold once the enable buffers and the new sequencer met.** The macro's vddd came through a 0 V meter in series with the bench's vddd. With both changes in, the deck's operating point needed source stepping, the transient ran at about 1 us of simulated time a minute with KLU at tt and fast_hot, and at slow_cold it stopped with "Timestep too small" at 5.51 us, in the reset phase. The same deck reached 6 us in 23 s with the meter removed, and in 21 s with the default solver in place of KLU. The macro's vddd now has a source of its own, which is the same circuit for ideal supplies, and the whole deck runs in 190 s at slow_cold with KLU (240 s without it), with 112.5 uA active and 26.0 nA in power-down (extracted core, run by hand on the deck that signoff wrote).
- **Held-line droop read 1.24 mV in 10 ms at tt.** The droop deck's held nodes leaked through ngspice's default gmin of 1e-12 S, far more than the junctions leak below fast_hot. The deck sets gmin to 1e-15 S, and 1e-18 S gave the same drift within 5% at tt and fast_hot.
- **An overload of 30 uA pulled tia_out below ground at slow_cold.** The bench photodiode is a source with a capacitor and has no junction, so iin fell to -1.7 V and the reset switch conducted with its source below ground. A real photodiode clamps iin near -0.5 V, so the overload deck stops at twice full scale (6 uA).
- **Headroom copies of the OTA out of date.** The headroom bench reads the extracted OTA through kit copies of its devices, and the mirror's copies were still W/L = 12/12 after the OTA's mirror went to 24/12, so the bench read a device that no longer existed. The copies were resized, and a test now compares each copy with its device in the OTA's netlist.

- **The power-on benches did not finish in CI's two hours.** Each case at tt had run for more than 100 minutes when CI was stopped at 7200 s, and a case of the high supply at tt timed out at 120 minutes on its own. Two causes were found by profiling segments of the deck at tt. The detector sink's stacks of l = 20 devices, with en_bias low or weak during the ramp, swung their inner nodes to about 3.4 V at 1 V of vdda in the model and took about 30 Newton iterations a time point (9,517 iterations for the bias block's ramp against 327 without the stacks). Every cycle of the bench clock also costs 155 to 240 time points of the whole circuit. The deck now sets bypass, which took the high case's first 47 us from 271 s to 73 s on the circuit before the ramp guard, with the same sequence of states (edges moved by up to 12.8 ns only at vddd of 0.6 to 0.73 V). With rst_n tied high the ramp is clocked at 1 MHz and the settled supply at 4 MHz (190 cycles in place of 400), and those two cases come first in the configuration. The late case at tt then took 33 minutes of CPU on a loaded machine (4 to 8 runs at once).

- **The power-on bench's final wake lost ready at slow_cold, and a second run of the same deck read another out (rst_n tied high, clean-clone sign-off run of 2026-12-26).** In the sign-off run out was 0.9825 V at the power-on's ready edge, 112.5 us, and the final wake reached ready at about 250 us, but ready fell about 5 us later, after the clock burst had ended, and out went to 0.617 V, the level of the reset phase, so the row read 364.5 mV. The same deck run again with every node saved kept ready and bias_ok high, and gave out 0.9637 V at the power-on's ready edge and 0.9673 V after the final wake, 3.5 mV apart. The cause is not settled. The time steps grow once the clock stops, the kit's flip-flops have lost state between coarse time points before, and bypass skips devices whose voltages move less than the tolerances, so a flip-flop losing its phase bit is the first suspect. Until it is found, a power-on figure of this bench is one run's and can differ by more than the 3 mV limit between runs, and the rows with rst_n tied high stay in signoff/pending.

- **The slow-ramp start-up printed 0 us at every corner.** The time counted from the end of the 100 us ramp and a negative time was clamped to zero. It now counts from vdda crossing 1.7 V, and a 1 ms ramp runs beside the 100 us one. The reference is within 5% before that crossing at every corner, 12.9 us before it on the 100 us ramp and 113.5 us on the 1 ms ramp at tt, and 3.6 us and 19.0 us at the least, both with 1.95 V and -20 C (startup bench, schematic). signoff fails a negative figure under a lone max, so start_us prints 0 there and lead_us prints the lead.

## Noise model

- **The input capacitance read as 16.0 pF at low frequency and 17.0 pF above 100 kHz.** The first block run forced iin and tia_out, so the OTA's output was held at AC ground and its first stage swung about 300 times the input. The extracted wiring between iin and the first stage's output (about 5 fF) then appeared as a negative capacitance and, above the first stage's pole, as a conductance. In the closed loop that node barely moves. The capacitance is now the ratio of the closed loop's gain from vcm to its gain from the photocurrent, which reads a flat 16.35 pF at tt.
- **A .noise run of the block deck stopped with "Too many iterations without convergence".** The held vcm run came after several ac runs, and its own operating point no longer converged. It runs first, straight after the operating point.
- **The first long record gave 577 uV of OTA noise at tt.** It referred the OTA's voltage noise to iin through the in-band admittance and then to out through the transimpedance. That product grows without bound above the loop's crossover, where the measured gains no longer match the in-band form. Each term now reaches the sampling capacitor through its own measured transfer, the gain from vcm for a voltage at the OTA input, which gives 79.8 uV.
- **The 1 MHz supply ripple cancelled exactly.** 1 MHz has a whole number of cycles in the 22 us between the ambient and LED samples. The default ripple is now at 1.2 MHz, and the model note says which frequencies cancel.
- **The first circuit fault planned for the model was not caught.** M1 of the follower drawn as a pfet_01v8 crashed the headroom bench, which probes M1 by its model name, and moved the model's follower term by 0.04 pA. The fault kept is the vcm hold switch driven from the block's enable, which the noise row catches and the model's held vcm term follows.
