# Noise model

The model (visnel/model.py) writes the input-referred noise of the front end as a sum of terms, each a density in A^2/Hz at the photodiode input. Its parameters are taken at each corner from block runs that the model bench makes itself (visnel/model_bench.py, bench `model` of signoff/visnel.toml), on the extracted netlist of visnel_tia and the schematics of the bias block and the follower. The model's integrated noise is held to the transistors' .noise at the same corner by the model_noise row, and the same parameters drive the long records of LED pulses (visnel/record.py), which CI cannot simulate.

## Terms

With the feedback network Zf = Rf || Cf and the admittance from iin to ground Y,

    |Y|^2 = (1/Rf + gd)^2 + (2 pi f Ctot)^2        |Zf|^2 = Rf^2 / (1 + (2 pi f Rf Cf)^2)

| term | density at the input | parameters and where they come from |
|---|---|---|
| Rf | 4kT / Rf | Rf from the feedback admittance |
| OTA channel thermal | (sum of the four devices' white S_id) / gm1^2 x abs(Y)^2 | each device's white drain noise and gm1 from replica runs |
| OTA flicker | (sum of K_i / f^a_i) / gm1^2 x abs(Y)^2 | K and a fitted to each replica's drain noise |
| follower and its held lines | vn_fvf^2 / abs(Zf)^2 | the follower's own .noise run, input-referred |
| held vcm | vn_vcm^2 x abs(Y)^2 | the bias block's .noise run with vcm held |
| photodiode shunt | 4kT gd | the photodiode's conductance from its own ac run |

The OTA's devices are the input pair and the NMOS mirror. Their drain-current noise is referred to the OTA input by the pair's gm, since the mirror passes its own noise to the first stage's output at unity. The tail is common mode, and the second stage and the OTA's held bias line reach the input only through the first stage's gain (47.5 dB at tt), so neither has a term.

## Block runs

The bench runs three ngspice decks in its run folder, each with the corner's models and cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
- benches/model/core.sp holds the whole analog core in the held amplify phase with 1 uA of ambient light, as the noise bench does. It gives the operating point, the transistors' input-referred .noise, and the complex gains from vdda and vddd to out.
- benches/model/blocks.sp holds the block runs. The pair and mirror devices are copied from spice/visnel_ota.spice by the bench onto the core's terminal voltages, and a controlled source turns each drain current into a node voltage, so .noise reads S_id and the gain from the gate reads gm. The core with iin and tia_out forced to their operating points gives Rf and Cf from the current that a step on tia_out drives into iin. The closed core with a source on the held vcm node gives Y as the ratio of the gain from vcm to the gain from the photocurrent, which refers a voltage at the OTA input to iin with the loop closed. The follower alone, with its held lines floating above a few Hz and the ADC's input as load, gives its input-referred noise and its gain. The bias block with vcm held gives the held node's noise. The same deck reads each held node's capacitance and its gain to out.
- benches/model/release.sp releases four held cores on one edge at 4 us, each control line through its kit buffer. In the first, vcm_track falls with the reset switch already open and 1 uA of ambient light, and the step at out is the track switches' injection at release. The other three fall as the sequencer releases them, with fb_short and vcm_track on the same edge, since the RESET and SETTLE phases of rtl/visnel_seq.sv differ in exactly those two flags.
- The loop's settling comes from a core released from the reset phase with 1 uA of light, whose output starts about 70 mV below the amplify level. Its distance from the first core is read 1, 2 and 3 us after the edge, and the slower of the two time constants is kept (0.585 us at tt, against 0.617 us for Rf Cf).
- The reset switch's injection comes from two cores without light, one released from the reset phase and one with the reset switch open throughout. Without photocurrent both phases share one output level, apart from the photodiode shunt's current (about 20 uV), which is read before the edge and taken off. Their distance at 0.5 us and at 1 us is taken back to the edge with the loop's time constant, and the bench stops if the two readings differ by more than half, since the injection would then not settle as the loop does. At tt they agree within 0.1 uV on 179 uV, close to the 0.2 mV that the switch's channel charge over Cf gives by hand.

Ctot is 16.35 pF at tt, below the 22 pF of the plan. With the loop closed, the pair's tail follows both gates, so little of the pair's gate capacitance loads iin.

## Agreement with the transistors

Model bench on the extracted core, the model bench of signoff/visnel.toml at the three corners in the clean-clone sign-off run of 2026-12-26 (`make model` runs the same bench). The terms are integrated from 100 Hz to 100 kHz.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| model total (pA) | 147.6 | 131.0 | 168.1 |
| transistors' .noise (pA) | 148.5 | 131.9 | 169.1 |
| model.noise_error_db (at most 1.5) | 0.051 | 0.057 | 0.048 |
| Rf (pA) | 128.6 | 112.8 | 148.5 |
| OTA channel thermal (pA) | 37.9 | 35.4 | 40.6 |
| OTA flicker (pA) | 45.1 | 41.3 | 49.0 |
| follower and its held lines (pA) | 42.1 | 38.7 | 46.4 |
| held vcm (pA) | 0.018 | 0.014 | 0.024 |
| photodiode shunt (pA) | 1.3 | 1.2 | 1.4 |
| Rf (kOhm), Cf (pF), Ctot (pF) | 100.07, 6.17, 16.35 | 109.78, 6.89, 17.07 | 89.56, 5.49, 15.68 |
| pair gm (uS) | 430 | 385 | 501 |

The model sits 0.05 dB under the transistors at every corner. The difference is of the order of the terms that the model leaves out. The split by term agrees with the noise_terms bench on the schematic (doc/noise_budget.md) to within 1.4 pA on every term at tt.

![noise model by term at tt](noise_terms_tt.png)

## Long records

`make record` runs the model bench at the three corners and then draws 10,000 LED pulses a corner (seed 1). Each pulse is one wake with 1 uA of ambient light and a 2 uA LED pulse, and its ambient and LED samples are taken at 34 us and 56 us, as the pulse bench takes them. The pulse's figure is their difference.
- Each term's noise reaches the ADC's sampling capacitor through its own measured transfer: a current at iin through the closed loop's transimpedance, a voltage at the OTA input through the loop's gain from vcm, and the follower's own noise through the follower. The sampling switch and 2 pF then filter all of them. The spectra run from 10 Hz to 1 GHz, and each sample pair is drawn from its variance and its covariance 22 us apart.
- The photocurrent's shot noise (2qI) enters like Rf's noise, the ambient part in both samples and the LED part in the LED sample alone.
- The sampling capacitor's own kT/C (2 pF, the ADC's) is drawn for each sample.
- Supply ripple is a sine of random phase for each pulse. It reaches the sample through the measured complex gain from its rail to out and then through the sampling network's measured transfer at its frequency, magnitude and phase. The phase moves both samples of a pulse alike. At slow_cold the ADC's switch is weak at the output's level, so the sampling network passes 0.59 of a 1.2 MHz ripple at -54 degrees, against 0.99 at tt. The record assumes 10 mV peak on vdda and 100 mV peak on vddd, each at 217 Hz and at 1.2 MHz. A ripple with a whole number of cycles in 22 us cancels between the samples.
- The per-wake offset is the release step plus the kT/C of each hold capacitor times its gain to out. It is the same in both samples of a wake, so it cancels in the difference.
- The reset switch's injection is the same in every wake but settles from the release edge with the loop's measured time constant, so each sample carries what is left of it at its own time. The record takes the release 4.98 us after the enable edge at 5.02 us, as the sequencer's counts give it in the pulse bench, which puts the samples 24 us and 46 us after the release. RELEASE_DELAY in visnel/record.py holds this value, and `--release-delay-us` overrides it for a run. Less than 1e-18 V of the injection is left at the ambient sample at any corner.

The table gives the record of the circuit as built: visnel.record, as `make record` runs it, on the model parameters that the model bench of the clean-clone sign-off run of 2026-12-26 wrote at each corner, extracted core, 10,000 pulses a corner, seed 1.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| LED step at out (mV) | 198.3 | 217.5 | 177.0 |
| per-pulse SNR, mean (dB) | 62.8 | 66.7 | 60.1 |
| per-pulse SNR beaten by all but 0.1% of pulses (dB) | 52.5 | 56.2 | 49.9 |
| largest errors, share of the error power | OTA thermal 31%, ADC kT/C 20%, follower 18%, shot noise 24%, vddd ripple 0.01% | ADC kT/C 34%, shot noise 41%, OTA thermal 11%, vddd ripple under 0.01% | OTA thermal 35%, follower 25%, ADC kT/C 16%, shot noise 17%, vddd ripple under 0.01% |
| gain vdda to the sample at 217 Hz and 1.2 MHz (dB) | -57.7, -59.0 | -56.4, -58.5 | -58.3, -55.8 |
| gain vddd to the sample at 217 Hz and 1.2 MHz (dB) | -224.1, -99.8 | -226.4, -109.5 | -225.5, -102.4 |
| output step at release (uV) | -497 | -348 | -638 |
| reset injection at release and loop time constant | 77 uV, 0.59 us | 44 uV, 0.72 us | 105 uV, 0.46 us |
| output offset per wake from the hold capacitors' kT/C, rms (uV) | 18.5 | 17.3 | 20.0 |

The worst corner is fast_hot. Most of the sampled noise lies above the 100 kHz band of the noise row, because the loop's noise gain rises to about 2.6 at 1 MHz and the sampling switch passes up to several MHz. The enables reach the analog gates through buffers on vdda, and the switch next to each held node is the track switch, which is off while the macro measures, so 100 mV of vddd ripple at 1.2 MHz adds about 1 uV at out. The release step comes mostly from the track switches' channel charge on the held nodes. It is the same in both samples of a wake and cancels in their difference.

![per-pulse SNR](snr.png)

## What the model leaves out

- The OTA's tail, second stage and held bias line, the reset path (off while measuring) and the wiring of the top level have no noise term. Together they make the 0.05 dB gap.
- The noise of the clocked circuit is an estimate from .noise in the held amplify phase. ngspice has no periodic noise analysis, and the sequencer's clock is stopped while the amplifier measures.
- The photocurrent's own settling from the reset phase's level (about 70 mV below the amplify level with 1 uA of ambient light) has no term. It settles with the same time constant as the reset injection, and is as far below the other errors at the samples.
- The reset switch's injection is taken without light. With 1 uA its channel sits about 34 mV higher, which changes its charge by a few percent. The kT/C that the reset switch leaves on Cf has no term, and it settles in the same way.
- The injection is read at out and reaches the sample without the sampling network. Its time constant (0.18 us at slow_cold, from the phase of its transfer at 1.2 MHz) would raise what is left at the samples by about a third at that corner, which changes nothing against the 1e-17 V left.
- Ripple is taken at the two frequencies named above, and nothing in the record is nonlinear.
