# Noise budget

The budget is fixed here before layout. Every term is referred to the photodiode input and integrated from 100 Hz to 100 kHz, with the 10 pF photodiode, Cf of 5.9 pF and the OTA's input capacitance making Ctot of about 22 pF. The feedback resistor's 4kT/Rf sets the floor, and the design aims to keep it above 60% of the noise power at every corner.

## Hand estimate from the gm/ID tables

The estimates use the tt tables that `make gmid` writes into build/gmid (pfet_01v8 at L = 1 um, nfet_01v8 at L = 8 um as the nearest to the mirror's 12 um).

- **Rf.** 4kT/Rf over the band is (1.66e-20 / 1e5) x 99.9 kHz, which gives 129 pA.
- **OTA white.** The pair runs at gm/ID = 17.2 with 17.5 uA a side, so gm1 = 0.30 mS. The mirror runs at gm/ID = 6, so gm3/gm1 = 0.35. The input voltage noise is 8kT(2/3)(1 + gm3/gm1)/gm1, about 10 nV/rtHz. Integrated as en^2 (1/Rf^2 + (2 pi f Ctot)^2), this gives 40 pA.
- **OTA flicker.** The tables give 2.2e-13 V^2 um^2/Hz at 1 kHz for the pair (320 um^2 a device) and 1.3e-12 for the mirror (144 um^2 a device, referred to the input by (gm3/gm1)^2). Together this is about 61 nV/rtHz at 1 kHz, and integrated with the same shaping it gives 54 pA.
- **FVF.** Its own noise reaches the input divided by Rf only. The plan allowed 35 pA (40 pA at fast_hot).
- **Held references.** vcm and the follower's lines are held, so the plan allowed 5 pA for switch and capacitor leakage.

## Transistor figures by term

The noise_terms bench runs .noise on the whole core in the held amplify state with 1 uA of ambient light and groups each device's input-referred contribution by block (scripts/noise_terms.py). The table gives its figures from the schematic, next to the plan's.

| term | plan tt (pA) | hand estimate tt (pA) | noise_terms tt (pA) | slow_cold (pA) | fast_hot (pA) |
|---|---|---|---|---|---|
| Rf, 4kT/R | 129 | 129 | 128.8 | 112.9 | 148.6 |
| OTA thermal | 32 | 40 | 45.6 | 42.4 | 49.0 |
| OTA flicker | 80 | 54 | 57.3 | 52.8 | 61.1 |
| FVF, all devices | 35 | | 42.0 | 38.5 | 46.3 |
| bias and held lines | 5 | | 45.4 | 37.9 | 49.5 |
| photodiode shunt | 5 | 1.3 | 1.3 | 1.2 | 1.4 |
| total | 159 | | 160.5 | 142.3 | 181.2 |
| Rf share of the noise power | 66% | | 64.3% | 62.9% | 67.3% |

Rf dominates at every corner, with 63 to 67% of the noise power. The total meets the 250 pA limit with 69 pA to spare at fast_hot and meets the 170 pA stretch at tt and slow_cold but not at fast_hot (181.2 pA).

## Where the transistors differ from the plan

- **Bias and held lines, 45 pA against 5 pA.** The plan counted only the held nodes. The OTA's own reference line (ib_ota) is not held, and noise of the beta multiplier's core devices reaches the output through the OTA's tail and second-stage load. The largest single devices are the multiplier's diode xm1 (39 pA) and the OTA mirror output xota (18 pA). Holding the OTA's bias line like the follower's, or filtering it, is the first step toward the stretch at fast_hot.
- **OTA thermal, 46 pA against 32 pA.** The mirror adds 35% to the pair's channel noise, where the plan assumed 8 nV/rtHz for the whole OTA.
- **OTA flicker, 57 pA against 80 pA.** The pair and mirror are larger than the plan's estimate needed.
- **FVF, 42 pA against 35 pA.** The sink's channel noise dominates the follower. Its block run gives 41 pA at tt with ideal references (make fvf-noise).
- **Photodiode shunt.** The bench's 1 GOhm adds about 1.3 pA. The photocurrent's shot noise is not in the figure, because the bench source is noiseless.

The sampled kT/C of the hold capacitors is a fixed offset per wake and is outside .noise. With 11 pF it is 19 uV at vcm, which the ambient and LED samples of one wake share.
