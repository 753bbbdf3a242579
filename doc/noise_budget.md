# Noise budget

The budget is fixed here before layout. Every term is referred to the photodiode input and integrated from 100 Hz to 100 kHz, with the 10 pF photodiode, Cf of 5.9 pF and the OTA's input capacitance making Ctot of about 22 pF. The feedback resistor's 4kT/Rf sets the floor, and the design aims to keep it above 60% of the noise power at every corner.

## Hand estimate from the gm/ID tables

The estimates use the tt tables that `make gmid` writes into build/gmid (pfet_01v8 at L = 1 um, nfet_01v8 at L = 8 um as the nearest to the mirror's 12 um). The operating points (gm/ID of 17.1 for the pair and 5.9 for the mirror, 25 uA a side) are those of the held core at tt on the schematic.

- **Rf.** 4kT/Rf over the band is (1.66e-20 / 1e5) x 99.9 kHz, which gives 129 pA.
- **OTA white.** The pair runs at gm/ID = 17.1 with 25 uA a side, so gm1 = 0.43 mS. The mirror runs at gm/ID = 5.9, so gm3/gm1 = 0.35. The input voltage noise is 8kT(2/3)(1 + gm3/gm1)/gm1, about 8.3 nV/rtHz. Integrated as en^2 (1/Rf^2 + (2 pi f Ctot)^2), this gives 34 pA.
- **OTA flicker.** The tables give 2.2e-13 V^2 um^2/Hz at 1 kHz for the pair (320 um^2 a device) and 1.3e-12 for the mirror (288 um^2 a device, referred to the input by (gm3/gm1)^2). Together this is about 49 nV/rtHz at 1 kHz, and integrated with the same shaping it gives about 44 pA.
- **FVF.** Its own noise reaches the input divided by Rf only. The plan allowed 35 pA (40 pA at fast_hot).
- **Held references.** vcm and the follower's lines are held, so the plan allowed 5 pA for switch and capacitor leakage.

## Transistor figures by term

The noise_terms bench runs .noise on the whole core in the held amplify state with 1 uA of ambient light and groups each device's input-referred contribution by block (scripts/noise_terms.py). The split needs named devices, so it runs on the schematic (`make noise-terms`, which passes --schematic). The noise row itself is judged by the noise bench, which integrates the same spectrum from 100 Hz to 100 kHz with visnel/noise.py. The two benches give the same total on the schematic to within 0.1 pA. The last line of the table is the noise bench on the extracted core.

| term | plan tt (pA) | hand estimate tt (pA) | noise_terms tt (pA) | slow_cold (pA) | fast_hot (pA) |
|---|---|---|---|---|---|
| Rf, 4kT/R | 129 | 129 | 128.8 | 112.9 | 148.6 |
| OTA thermal | 32 | 34 | 39.2 | 36.6 | 42.2 |
| OTA flicker | 80 | 44 | 46.5 | 42.5 | 50.7 |
| FVF, all devices | 35 | | 42.0 | 38.5 | 46.3 |
| bias and held lines | 5 | | 0.03 | 0.02 | 0.03 |
| photodiode shunt | 5 | 1.3 | 1.3 | 1.2 | 1.4 |
| total, noise_terms bench, schematic | 159 | | 148.5 | 131.9 | 169.1 |
| Rf share of the noise power | 66% | | 75.2% | 73.4% | 77.3% |
| total, noise bench, extracted core | | | 148.5 | 131.9 | 169.1 |

Rf dominates at every corner, with 73 to 77% of the noise power. The total meets the 250 pA limit with 81 pA to spare at fast_hot and meets the 170 pA stretch at every corner, by 0.9 pA at fast_hot.

## Where the transistors differ from the plan

- **Bias and held lines, under 0.1 pA against 5 pA.** The OTA's tail and second-stage load now sit on a held line (ib_hold) that tracks the reference diode through the reset phase, as the follower's lines do. Before that, the beta multiplier's noise reached the output through the OTA's tail and load and this term was 45 pA at tt and 50 pA at fast_hot (see the design failures note).
- **OTA thermal, 39 pA against 32 pA.** The tail current was raised from 35 to 50 uA to cut this term, and the mirror was later widened to W/L = 24/12 for its headroom at fs, which raised gm3/gm1 from 0.24 to 0.35. The rest of the gap to the hand estimate is the pair's input capacitance in Ctot, which the estimate takes as 22 pF.
- **OTA flicker, 47 pA against 80 pA in the plan and 44 pA in the hand estimate.** The pair and mirror are larger than the plan needed. The hand estimate counts the pair and the mirror alone, and the gap to the transistors was not split further.
- **FVF, 42 pA against 35 pA.** The sink's channel noise dominates the follower. Its block run gives 41 pA at tt with ideal references (make fvf-noise).
- **Photodiode shunt.** The bench's 1 GOhm adds about 1.3 pA. The photocurrent's shot noise is not in the figure, because the bench source is noiseless.

The sampled kT/C of the hold capacitors is a fixed offset per wake and is outside .noise. With 22 pF it is 14 uV rms at vcm, which the ambient and LED samples of one wake share.

The runs: `signoff sim signoff/visnel.toml noise_terms --corner CORNER --schematic` and `signoff sim signoff/visnel.toml noise --corner CORNER` (extracted core), on 2026-12-25.
