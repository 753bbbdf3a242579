# Visnel photodiode front end, datasheet

Visnel is a duty-cycled transimpedance front end for a pulse-oximetry and heart-rate photodiode of 10 pF, on SKY130 with 1.8 V devices. It converts the photocurrent into a voltage on the ADC's 2 pF sampling capacitor with 100 kOhm of transimpedance, and adds 148.5 pA rms of input noise from 100 Hz to 100 kHz at typical. Between LED pulses it is powered down to tens of nA, and its own sequencer wakes it from a single enable within 7.34 us. Every enable reaches the analog core through buffers on vdda, so the sequencer's noisy supply reaches the output at -99.8 dB or less up to 1.2 MHz. The macro is analog from end to end and has no trim.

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

The photodiode's cathode drives iin, and the two-stage Miller OTA holds it at vcm, about 0.3 V. The photocurrent flows through Rf, so tia_out = vcm + Iph Rf and rises with light. A folded PMOS flipped-voltage follower buffers tia_out onto the ADC's sampling capacitor. The beta-multiplier reference makes every bias current and vcm, and vcm and the follower's and OTA's bias lines are sampled onto hold capacitors at the end of each wake, so the reference's noise does not reach the signal while the macro measures.

## Ports

| port | direction | function |
|---|---|---|
| vdda, vssa | supply | analog supply and ground |
| vddd | supply | sequencer supply, whose enable lines are buffered onto vdda at the analog core's edge |
| iin | analog in | photodiode cathode, anode on the substrate |
| out | analog out | follower output to the ADC's sampling switch and 2 pF |
| en | digital in | wake request, asynchronous to clk, active high |
| clk | digital in | clock of 4 MHz at most, needed while en is high |
| rst_n | digital in | asynchronous reset, active low |
| ready | digital out | asserted a fixed count of clocks after the wake request is synchronised, low at once while the reference is down |

## Operating conditions

| condition | range |
|---|---|
| vdda and vddd | 1.7 to 1.95 V |
| temperature | -20 to 85 C |
| photodiode | 10 pF with 1 GOhm or more in shunt |
| photocurrent | up to 1 uA ambient and 2 uA LED, 3 uA full scale |
| load on out | the ADC's sampling switch and 2 pF |
| clock | 4 MHz at most, running while en is high |

The corners of sign-off are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -20 C, high R and C) and fast_hot (ff, 1.95 V, 85 C, low R and C). The crossings of these ranges (doc/crossings.md, all 23 corners of benches/crossings.toml, runs of 2026-12-26) meet every binding row. The stretch noise row is missed at six hot crossings with slow NMOS or fs devices and low passives, by up to 1.6 pA.

## Wake sequence

| phase | clocks at 4 MHz | what happens |
|---|---|---|
| synchronise en | 2 to 3 | en_bias and vcm_track high at once: the reference starts, boost branches charge the vcm hold capacitor and the follower's reference lines, the follower's lines track |
| reset | 17, then until bias_ok is high | en_amp high as well: the OTA drives iin to vcm through the 50 kOhm reset path, and its bias line tracks |
| settle | 12 | vcm_track and fb_short low: every line is held, every boost is off, and out moves to its level with tau = Rf Cf of 0.6 us |
| ready | | ready high, and the sequencer stops its own clock while bias_ok stays high |

en_bias and vcm_track follow en through gates alone, since the reference needs no clock, and every later step counts clocks from the synchronised request. bias_ok, the reference's start-up detector and supply ramp guard brought to vddd, is high 0.89 us after en at tt and 1.13 us at slow_cold (startup bench, schematic bias block, 2026-12-26), long before the reset phase ends, so it does not lengthen an ordinary wake. If the reference stops in the settle phase or after ready, the sequencer returns to the start, ready falls, and the wake repeats. The output is within 3 mV of its final value 6.84 us after the enable edge at tt and 7.34 us at slow_cold, the worst of three wakes (from discharged holds with the enable edge just before a clock edge, after 1.25 ms and after 10 ms of sleep with it just after one). ready rises 7.78 to 7.98 us after the enable edge, so a sample taken after ready has settled. 1 us after the release, every held line is within 1.01 mV of its level in the amplify phase (wake bench, both enable phases, worst vcm_hold at fast_hot). out is not valid before ready. When en falls, every enable falls at once and every flip-flop is cleared, fb_short closes so iin and tia_out sit together near ground, and the clamps turn every held branch off. The clock may then stop. The ambient photocurrent returns through vssa in sleep.

The plot is the first wake of the wake bench at tt on the extracted core, whose enable edge comes just before a clock edge (`make wake-plot`, 2026-12-26, drawn by scripts/plot_wake.py from the tt run of the clean-clone sign-off).

![wake at tt](wake_tt.png)

## Results

Every row of the specification, and the project's own rows of this version, at the worst corner. Extracted means the drawn core (visnel_tia) from its layout with the enable buffers, the bias block, the follower and the sequencer's cells from their schematics, as `signoff run signoff/visnel.toml` simulates it in the clean-clone CI run of 2026-12-27. Model means the noise model's bench in the same run. The power-on rows are not part of that run, and each names its own.

| row | limit | tt | worst, corner | source |
|---|---|---|---|---|
| transimpedance at 1 kHz | 75 to 125 kOhm | 99.1 | 88.5, fast_hot | extracted, ac bench |
| -3 dB bandwidth | at least 100 kHz | 270.5 | 219.6, slow_cold | extracted, ac bench |
| peaking | at most 1 dB | 0.0 | 0.0 | extracted, ac bench |
| input noise, 100 Hz to 100 kHz | at most 250 pA | 148.5 | 169.1, fast_hot | extracted, .noise |
| vdda to out at 1 kHz | at most -40 dB | -57.7 | -56.4, slow_cold | extracted, psrr bench |
| vdda to out at 1 kHz, 10 mismatch samples | at most -40 dB | -57.4 worst | | extracted, psrr bench |
| vdda to out at 1 MHz | at most -20 dB | -60.9 | -55.9, slow_cold | extracted, psrr bench |
| vddd to out at 1 kHz (project) | at most -80 dB | -210.6 | -210.6, tt | extracted, psrr bench |
| vddd to out at 1.2 MHz (project) | at most -80 dB | -99.8 | -99.8, tt | extracted, psrr bench |
| wake to within 3 mV, worst enable phase | at most 20 us, project 8 us | 6.84 | 7.34, slow_cold | extracted, wake bench, whole circuit |
| held line 1 us after the release (project) | at most 2 mV | 0.864 | 1.012, fast_hot | extracted, wake bench, whole circuit |
| active current from vdda | at most 150 uA at tt | 119.8 | | extracted, current bench |
| power-down current, vdda and vddd | at most 200 nA | 29.5 | 42.2, fast_hot | extracted, current bench; vddd from cell netlists without junction or wiring capacitance, understated |
| LED pulse gain through the macro | 75 to 125 kOhm | 99.2 | 88.7, fast_hot | extracted, pulse bench, whole circuit |
| saturation margin at full scale and zero, 10 samples | at least 0 mV at slow_cold | | 107.0, slow_cold | extracted, headroom bench |
| transimpedance loop phase margin | at least 45 deg | 87.6 | 83.1, fast_hot | extracted, loop bench |
| follower loop phase margin | at least 45 deg | 57.5 | 53.4, fast_hot | extracted, loop bench |
| reference start-up | at most 10 us | 1.19 | 1.48, slow_cold | schematic, startup bench |
| reference restart from its stopped state (project) | at most 10 us | 4.13 | 5.40, slow_cold | schematic, startup bench |
| buffers' static current, vddd at 1.7 and 1.95 V (project) | at most 2 nA | 0.027 | 0.052, fast_hot | schematic, levels bench |
| largest voltage between two terminals of any 1.8 V device, settled amplify phase and 1 ms of sleep (project) | at most 1.95 V, 1.97 V where vdda is 1.95 V | 1.805 | 1.955, fast_hot | extracted, stress bench |
| power-on, rst_n released 10 us after vdda crosses 1.7 V (project) | at most 3 mV | 0.54 | 1.11, slow_cold, before the sleep switches (fast_hot not finished) | extracted, power-on bench, whole circuit, tt from `signoff sim` of 2026-12-27, slow_cold from the clean-clone run of 2026-12-26 that was stopped after 85 minutes; `make poweron`, outside CI |
| power-on, rst_n tied high (project) | at most 3 mV | 0.69 | 364.5, slow_cold, before the sleep switches, the bench's final wake lost ready (a rerun read 3.5), not met | extracted, power-on bench, whole circuit, tt from `signoff sim` of 2026-12-27, slow_cold from the clean-clone run of 2026-12-26 that was stopped after 85 minutes; `make poweron`, outside CI |
| power-on, rst_n tied high, flip-flops in READY (project) | at most 3 mV | 3.94, not met | 1.58, slow_cold, before the sleep switches (fast_hot not finished) | extracted, power-on bench, whole circuit, tt from `signoff sim` of 2026-12-27, slow_cold from the clean-clone run of 2026-12-26 that was stopped after 85 minutes; `make poweron`, outside CI |
| model against transistors, integrated noise | at most 1.5 dB | 0.05 | 0.06, slow_cold | model against extracted .noise, model bench |
| sequencer bench failures | 0 | 0 | | Icarus, RTL and gate netlist |
| sequencer unknown outputs after reset | 0 | 0 | | Icarus, RTL and gate netlist |
| sequencer flow violations | 0 | 0 | | stock OpenROAD flow on sky130hd |
| sequencer slack, slow corner, 5% derate, worse of setup and hold | at least 0 ns | 0.64 (hold; setup 7.87) | | stock OpenROAD flow on sky130hd |
| sequencer slack, fast corner, 5% derate, worse of setup and hold | at least 0 ns | 0.16 (hold; setup 9.24) | | stock OpenROAD flow on sky130hd |

The drawn core alone behind the 10 pF photodiode has a -3 dB bandwidth of 217.1 kHz at slow_cold (`signoff run signoff/visnel_tia.toml` in the same CI run, at least 100 kHz). Each loop crosses 0 dB exactly once at every corner, with at least 35.7 dB of gain margin in the transimpedance loop and 12.6 dB in the follower's. The reference starts in 1.14 us at fast devices, 1.95 V and -20 C, and from its stopped state it restarts in 2.64 us there. From a slow supply ramp (100 us or 1 ms) the reference is within 5% before vdda reaches 1.7 V. The five enable and bias_ok buffers draw 0.045 nA at fast devices and 85 C with vdda at 1.7 V and vddd at 1.95 V.

The reflective-sensing gain setting of the specification is not built, so the macro has one gain.

## Integration

### Digital pins

en, clk and rst_n are CMOS inputs of sky130_fd_sc_hd cells on vddd, and ready is the output of a nor2_1 on vddd, so every digital pin swings from vssa to vddd with the kit cells' own thresholds. None has a Schmitt trigger. ready is a gate, the READY phase AND bias_ok AND both stages of its synchroniser, so it falls as soon as the reference stops and stays low through the repeated wake until that wake reaches READY. The loads below are the Liberty pin capacitances of the cells that each input drives in the project's gate netlist, at tt (scripts/pin_loads.py on the netlist of `make seq`, 2026-12-26).

| pin | drives | load or drive |
|---|---|---|
| clk | and2_4 A, dlxtn_1 GATE_N | 4.07 fF |
| rst_n | and2_0 B | 1.64 fF |
| en | and2_0 A, o21a_1 B1, dfrtp_1 D | 5.95 fF |
| ready | nor2_1 Y, drive strength 1 | 86.1 fF of load left for the integrator (86.1 fF of max_capacitance, none used inside the sequencer) |

### Clock and wake time

The clock may run at 4 MHz or slower. The release comes 19 to 20 clocks after the enable edge, depending on where en falls in the clock cycle, and ready 31 to 32 clocks after it, so at f_clk

    t_release = (19 to 20) / f_clk,   t_ready = (31 to 32) / f_clk

which gives 4.78 to 4.99 us and 7.78 to 7.98 us at 4 MHz (wake bench). The held lines need the 4.78 us of tracking that 4 MHz leaves, so a faster clock is not allowed, and a slower one lengthens the wake by the formula. The clock must run while en is high. The sequencer stops its own clock in READY and starts it again if the reference stops.

### en and rst_n

en is asynchronous. A request must stay high for 32 clocks, until ready, for a valid output, and the output is valid until en falls. A request that ends earlier leaves no state behind, since en low clears every flip-flop at once. The sequencer testbench wakes the macro again after lows of 2 clocks. If en falls less than a clock after the edge that raises en_amp or ready or releases the feedback node, that line pulses for less than a clock before the sleep (review_q4_short_pulses in signoff/pending).

rst_n must be held low until vdda and vddd are both within 1.7 to 1.95 V, and released at least 10 us after vdda crosses 1.7 V. A power-on run with that rule at tt gave out within 0.54 mV of its final value at the ready edge (power-on bench, 2026-12-27). With rst_n tied high, a supply ramp guard in the reference holds bias_ok low while vdda rises faster than about 6 mV/us and for 4.7 to 6.8 us after it stops, so the sequencer waits in its reset phase and ready rises once, after the ramp. At tt out was then 0.69 mV from its final value at that edge, but 3.94 mV with the phase flip-flops forced into READY at power-up, the power-on bench's figures with rst_n tied high are not yet reproducible at slow_cold, and fast_hot was not finished (signoff/pending), so rst_n tied high is not a supported use. Ramps slower than about 6 mV/us do not trip the guard, and bias_ok then rises with the reference, at vdda of 0.92 to 1.22 V on a 1 ms ramp. Only ramps of both supplies together were simulated, so no other supply order is characterised.

A brown-out that stops the reference while en is high pulls bias_ok low, ready falls at once, the sequencer returns to IDLE, and the wake repeats once the reference runs, with ready low until it reaches READY again. From its stopped state the reference restarts within 5.40 us at the worst corner (startup bench on the schematic bias block, 2026-12-27).

### Held lines

Once held, each line drifts with the leakage of its switches and clamps. With the track switches open and no bench path to any held node, out drifts 0.025 mV in 10 ms at tt, 0.002 mV at slow_cold and 2.07 mV at fast_hot, where the follower's cascode line leaks fastest (`make integrator` of 2026-12-26, droop deck, where the cascode line drifts 21.6 mV in 10 ms at fast_hot). A wake may therefore stay awake after ready for 10 ms at every corner with less than 3 mV of drift, and the straight-line extrapolation at fast_hot gives 14.5 ms for 3 mV.

### Supply currents

| state | vdda | vddd | source |
|---|---|---|---|
| awake, after ready | 119.8 uA at tt | 0.79 nA at tt, 6.7 nA at fast_hot with the clock stopped at the pin; not characterised with the clock running, as it must while en is high | current bench |
| asleep, clock running | 1.9 nA at tt, 3.1 nA at fast_hot | 27.5 nA at tt, 39.1 nA at fast_hot | current bench |
| one wake, enable edge to 3 us after ready | | 8.1 pC at tt, 9.7 pC at fast_hot | current bench |

The vddd figures come from the kit's cell netlists, which carry no junction or wiring capacitance, so they understate the current that the running clock draws through the clock gate's inputs.

### Device ratings

Every 1.8 V device of the analog core stays within 5 mV of the supply in the settled amplify phase and from 10 us after en falls through 1 ms of sleep, at the three corners and at fast_hot devices with -20 C (stress bench, extracted core, 2026-12-27). The wake's edges put up to 2.5 V across a few devices of the bias block, the follower and the OTA's output stage for 10 ns to 1.2 us, and 2.10 V across xm2 for 40 ns at the sleep entry at fast_hot. These edges are not held to the rating (signoff/pending, device_rating_edges).

### Output range

| figure | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|
| out at zero light (V) | 0.753 | 0.874 | 0.634 | `make integrator` of 2026-12-26, linearity deck |
| out at 3 uA (V) | 1.051 | 1.200 | 0.899 | same |
| integral nonlinearity, 0 to 3 uA, end-point line (% of span) | 0.012 | 0.006 | 0.134 | same |
| out at 6 uA, twice full scale (V) | 1.348 | 1.527 | 1.166 | `make integrator`, overload deck |
| back within 3 mV after 20 us at 6 uA (us) | 3.09 | 3.86 | 2.41 | same |
| out in sleep, 10 to 30 us after en falls (V) | 0.38 | 0.66 | 0.03 | current bench |

Nothing saturates at twice full scale. tia_out reaches about 0.9 V at 6 uA, and the summing node leaves vcm by about 12 mV only on the edges of the step. The nonlinearity at fast_hot comes from the follower, whose incremental gain falls about 1% near zero input. The bench photodiode has no junction, so overloads beyond twice full scale are not characterised. In sleep the follower is off and out floats on the ADC's input, decaying from its last level: 10 to 30 us after en falls it averages 0.38 V at tt, 0.66 V at slow_cold and 0.03 V at fast_hot (current bench).

## Stretch rows

| row | stretch | worst, corner | status |
|---|---|---|---|
| input noise | at most 170 pA | 169.1, fast_hot | met, by 0.9 pA; missed at six hot crossings, by up to 1.6 pA (doc/crossings.md) |
| wake | at most 10 us | 7.34, slow_cold | met, by 2.66 us |

## Untrimmed errors

No trim exists, so every error below stands as the macro is built.

| error | value | source |
|---|---|---|
| transimpedance over corners | 88.5 to 108.8 kOhm, 99.1 at tt | extracted, ac bench |
| transimpedance over mismatch | sigma 0.20 kOhm at tt, 0.22 at slow_cold, 0.24 at fast_hot; 88.2 to 109.0 kOhm over 10 samples at each corner | extracted, `make gain-mismatch` |
| output at 1 uA ambient | 0.852 V at tt, 0.983 V at slow_cold, 0.721 V at fast_hot | extracted, pulse bench's ambient sample |
| vcm, as tia_out at zero light | 0.300 V at tt, 0.258 V at slow_cold, 0.354 V at fast_hot | extracted, linearity deck of `make integrator`, 2026-12-26 |
| output step at release, the same every wake | -497 uV at tt, -348 uV at slow_cold, -638 uV at fast_hot | extracted, model bench's release run |
| reset switch's injection at release, settled by the samples | 77 uV at tt, 44 uV at slow_cold, 105 uV at fast_hot, decaying with 0.46 to 0.72 us | extracted, model bench's release run |
| output offset per wake, hold capacitors' kT/C | 18.5 uV rms at tt, 17.3 at slow_cold, 20.0 at fast_hot | model bench |

The transimpedance tracks the res_high_po sheet resistance, so the gain over corners is that of Rf. The output level at zero light follows vcm, which is PTAT, plus the follower's Vsg. The release step and the sampled offset are the same in the ambient and LED samples of one wake and cancel in their difference.

## Noise and per-pulse SNR

Rf's 4kT/R carries 75% of the noise power at tt. The model splits the rest between the OTA's flicker, its channel noise and the follower (doc/model.md).

![noise by term at tt](noise_terms_tt.png)

Over 10,000 pulses a corner, drawn from the noise model with 1 uA of ambient light and a 2 uA LED pulse sampled as the pulse bench samples it, the per-pulse SNR is 62.8 dB on average at tt, 66.7 dB at slow_cold and 60.1 dB at fast_hot, and all but 0.1% of pulses beat 52.5, 56.2 and 49.9 dB (visnel.record, as `make record` runs it, on the model parameters of the clean-clone sign-off run of 2026-12-26). The record assumes 10 mV peak of ripple on vdda and 100 mV on vddd, each at 217 Hz and 1.2 MHz, passes each through the supply's gain to out and the sampling network, and counts the photocurrent's shot noise and the 2 pF capacitor's kT/C. The OTA's channel noise, the follower and the sampling capacitor's kT/C take the largest shares. vdda reaches the sample at -55.8 dB or less, and vddd at -99.8 dB or less, up to 1.2 MHz, because every enable is buffered onto vdda and the switch on each held node is the track switch, which is off while the macro measures.

![per-pulse SNR](snr.png)

## Transimpedance

The transimpedance against frequency at 1 uA of ambient light and at the 3 uA full scale, from the ac bench on the extracted core (`make ac-plot`, 2026-12-25). The response is set by Rf Cf and does not peak at any corner.

![transimpedance against frequency](transimpedance.png)

## Area

| block | area (um^2) | source |
|---|---|---|
| visnel_tia, OTA with Rf, Cf and the reset path | 32,880 | drawn, lvs figure of `signoff run signoff/visnel_tia.toml` |
| bias block with its 22 pF vcm hold capacitor, the follower's boost sources, the detector sink and the supply ramp guard (1,040 um^2 of devices, its 2.05 pF MIM capacitor chiefly) | about 51,000 | estimate, not drawn |
| follower with its hold and compensation capacitors and boost diodes | about 59,000 | estimate, not drawn |
| enable buffers, five lines | about 130 | estimate, not drawn |
| sequencer | 2,563.40 (core 2,212.12, cells 963) | die of the stock OpenROAD flow's placed and routed block (seqflow bench of the clean-clone CI run, 2026-12-26) |
| whole macro | about 145,000 before top-level routing | sum of the above |

The estimates scale each block's gate, MIM and resistor area by the ratio that the drawn core reached (32,880 um^2 drawn over 8,890 um^2 of devices, 3.7).

## What is not drawn

The enable buffers, the bias block, the follower and the routing between the blocks are simulated from their schematics with estimated wire loads. The sequencer's placed and routed block is not joined to the analog blocks, and the whole-circuit benches simulate the project's own Yosys netlist with the kit's cell netlists. The flow synthesises its own netlist, whose clock gate drives the flip-flops from an and2_1 where the project's synthesis upsizes that gate to and2_4, so the flow's slack belongs to the flow's netlist. There is no top-level layout, so no figure here comes from an extracted whole macro.
