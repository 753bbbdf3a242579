# Crossings

The front end is closed in CI at tt, slow_cold and fast_hot. Those corners keep slow devices with the low supply, the cold end and high passives, and fast devices with the high supply, the hot end and low passives. The crossings join the ends that they keep apart, and put vddd at the other end of its range from vdda.

We run them by hand with `make crossings` (benches/crossings.toml), never in CI. Every corner runs the small-signal benches ac, noise, psrr, loop and headroom and the startup bench, with visnel_tia extracted and the other blocks from their schematics, and keeps its own run folder and verdicts. The rows judged are the specification's locked rows of those benches. The saturation row and psrr_1k_mismatch run their 10 mismatch samples at every crossing. The pulse bench is no longer run at the crossings.

## Corners

| Corner | Process | vdda (V) | vddd (V) | Temperature (C) | R and C |
|---|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.7 | 1.7 | -20 | low |
| ff_hot_low_supply | ff | 1.7 | 1.7 | 85 | low |
| ff_hot_high_rc | ff | 1.95 | 1.95 | 85 | high |
| ss_hot_low_rc | ss | 1.7 | 1.7 | 85 | low |
| ff_cold | ff | 1.95 | 1.95 | -20 | high |
| tt_vdda_low | tt | 1.7 | 1.95 | 27 | typical |
| tt_vddd_low | tt | 1.95 | 1.7 | 27 | typical |
| ss_cold_vdda_low_vddd_high | ss | 1.7 | 1.95 | -20 | low |
| ss_cold_vdda_high_vddd_low | ss | 1.95 | 1.7 | -20 | low |
| ss_hot_vdda_low_vddd_high | ss | 1.7 | 1.95 | 85 | low |
| ss_hot_vdda_high_vddd_low | ss | 1.95 | 1.7 | 85 | low |
| ff_cold_vdda_low_vddd_high | ff | 1.7 | 1.95 | -20 | low |
| ff_cold_vdda_high_vddd_low | ff | 1.95 | 1.7 | -20 | high |
| ff_hot_vdda_low_vddd_high | ff | 1.7 | 1.95 | 85 | low |
| ff_hot_vdda_high_vddd_low | ff | 1.95 | 1.7 | 85 | high |
| sf_cold_vdda_low_vddd_high | sf | 1.7 | 1.95 | -20 | low |
| sf_cold_vdda_high_vddd_low | sf | 1.95 | 1.7 | -20 | high |
| sf_hot_vdda_low_vddd_high | sf | 1.7 | 1.95 | 85 | low |

The run of 2026-12-26 (4 cores a corner, from 06:31 to 07:43 UTC, beside other simulations) finished these 18 corners. It was stopped before sf_hot_vdda_high_vddd_low and the four fs corners of benches/crossings.toml (fs at 1.7 and 1.95 V of vdda with vddd at the other end, at -20 and 85 C), so those five have no figures here.

## Worst figure of each row

| Row | Limit | Worst | Crossing |
|---|---|---|---|
| transimpedance at 1 kHz | 75 to 125 kOhm | 118.5 kOhm | ff_hot_high_rc |
| -3 dB bandwidth | at least 100 kHz | 201.0 kHz | ff_hot_high_rc |
| peaking | at most 1 dB | 0.0 dB | every crossing |
| input noise, 100 Hz to 100 kHz | at most 250 pA | 171.6 pA | ss_hot_low_rc, ss_hot_vdda_low_vddd_high |
| input noise, stretch | at most 170 pA | 171.6 pA, missed | ss_hot_low_rc, ss_hot_vdda_low_vddd_high (also 171.2 pA at ss_hot_vdda_high_vddd_low and 170.5 pA at sf_hot_vdda_low_vddd_high) |
| vdda to out at 1 kHz | at most -40 dB | -54.2 dB | sf_cold_vdda_low_vddd_high |
| vdda to out at 1 kHz, 10 mismatch samples | at most -40 dB | -54.0 dB | sf_cold_vdda_low_vddd_high, sample 6 |
| vdda to out at 1 MHz | at most -20 dB | -50.4 dB | sf_hot_vdda_low_vddd_high |
| saturation margin, 10 mismatch samples | at least 0 mV | 110.1 mV | ff_cold, sample 4 |
| transimpedance loop phase margin | at least 45 deg | 80.4 deg | sf_cold_vdda_low_vddd_high |
| follower loop phase margin | at least 45 deg | 52.5 deg | ff_cold_vdda_low_vddd_high |
| reference start-up from the enable edge | at most 10 us | 1.47 us | sf_cold_vdda_high_vddd_low |

Every binding row is met at every crossing that ran. The stretch noise row is missed at the hot crossings with slow NMOS devices and low passives, by up to 1.6 pA, and stands in signoff/pending. The benches also print figures that no locked row reads here: the restart from the stopped reference takes at most 4.66 us (ss_hot_low_rc), and vddd reaches out at -94.0 dB or less at 1.2 MHz (ff_cold) and -205.7 dB or less at 1 kHz. Every operating point is the running reference, including ff at 85 C with vdda at 1.95 V and vddd at 1.7 V, where the reference's stopped state used to be found.
