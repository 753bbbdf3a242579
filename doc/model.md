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
- benches/model/core.sp holds the whole analog core in the held amplify phase with 1 uA of ambient light, as the noise bench does. It gives the operating point, the transistors' input-referred .noise, and the gains from vdda and vddd to out.
- benches/model/blocks.sp holds the block runs. The pair and mirror devices are copied from spice/visnel_ota.spice by the bench onto the core's terminal voltages, and a controlled source turns each drain current into a node voltage, so .noise reads S_id and the gain from the gate reads gm. The core with iin and tia_out forced to their operating points gives Rf and Cf from the current that a step on tia_out drives into iin. The closed core with a source on the held vcm node gives Y as the ratio of the gain from vcm to the gain from the photocurrent, which refers a voltage at the OTA input to iin with the loop closed. The follower alone, with its held lines floating above a few Hz and the ADC's input as load, gives its input-referred noise and its gain. The bias block with vcm held gives the held node's noise. The same deck reads each held node's capacitance and its gain to out.
- benches/model/release.sp drops vcm_track on the held core through the kit buffer and reads the step at out, which is the track switches' injection at release.

Ctot is 16.35 pF at tt, below the 22 pF of the plan. With the loop closed, the pair's tail follows both gates, so little of the pair's gate capacitance loads iin.

## Agreement with the transistors

Model bench on the extracted core, `signoff sim signoff/visnel.toml model`, 2026-12-25. The terms are integrated from 100 Hz to 100 kHz.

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
- Supply ripple is a sine of random phase for each pulse, passed through the measured supply gain at its frequency. The record assumes 10 mV peak on vdda and 100 mV peak on vddd, each at 217 Hz and at 1.2 MHz. A ripple with a whole number of cycles in 22 us cancels between the samples.
- The per-wake offset is the release step plus the kT/C of each hold capacitor times its gain to out. It is the same in both samples of a wake, so it cancels in the difference.

Run of `make record`, 2026-12-25, extracted core:

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| LED step at out (mV) | 198.3 | 217.5 | 177.0 |
| per-pulse SNR, mean (dB) | 61.0 | 63.7 | 58.6 |
| per-pulse SNR beaten by all but 0.1% of pulses (dB) | 51.3 | 54.5 | 48.7 |
| largest errors, share of the error power | vddd ripple at 1.2 MHz 33%, OTA thermal 20%, ADC kT/C 13%, follower 12%, shot noise 16% | vddd ripple 46%, ADC kT/C 17%, shot noise 21% | vddd ripple 28%, OTA thermal 25%, follower 18%, ADC kT/C 11% |
| gain vdda to out at 217 Hz and 1.2 MHz (dB) | -57.7, -56.8 | -56.6, -53.4 | -58.2, -52.6 |
| gain vddd to out at 217 Hz and 1.2 MHz (dB) | -65.1, -62.4 | -64.5, -62.9 | -65.7, -61.7 |
| output step at release (uV) | -260 | -215 | -467 |
| output offset per wake from the hold capacitors' kT/C, rms (uV) | 18.5 | 17.3 | 20.0 |

The worst corner is fast_hot. Most of the sampled noise lies above the 100 kHz band of the noise row, because the loop's noise gain rises to about 2.6 at 1 MHz and the sampling switch passes up to several MHz. The vddd ripple reaches out through the enable lines, which are driven from vddd and sit on the gates of the track switches beside the held lines. An integrator who expects more than a few tens of mV on vddd at MHz should filter the enables' supply or the ADC's input.

![per-pulse SNR](snr.png)

## What the model leaves out

- The OTA's tail, second stage and held bias line, the reset path (off while measuring) and the wiring of the top level have no noise term. Together they make the 0.05 dB gap.
- The noise of the clocked circuit is an estimate from .noise in the held amplify phase. ngspice has no periodic noise analysis, and the sequencer's clock is stopped while the amplifier measures.
- The release step is taken with the reset switch already open, so the reset path's own injection, which decays with Rf Cf, is not part of it.
- Ripple is taken at the two frequencies named above, and nothing in the record is nonlinear.
