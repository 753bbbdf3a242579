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
| sf_hot_vdda_high_vddd_low | sf | 1.95 | 1.7 | 85 | high |
| fs_cold_vdda_low_vddd_high | fs | 1.7 | 1.95 | -20 | low |
| fs_cold_vdda_high_vddd_low | fs | 1.95 | 1.7 | -20 | high |
| fs_hot_vdda_low_vddd_high | fs | 1.7 | 1.95 | 85 | low |
| fs_hot_vdda_high_vddd_low | fs | 1.95 | 1.7 | 85 | high |

The small-signal benches come from two runs of 2026-12-26. The first (4 cores a corner, 06:31 to 07:43 UTC) covered the first 18 corners and was stopped before the last five. The second (3 cores a corner, 12:58 to 13:20 UTC) ran every bench at those five, with the bias block's supply ramp guard in place. The guard adds only gates and a 2 pF capacitor from vdda to a diode, which the small-signal benches see as load on pbias and ydet. The startup bench ran again at all 23 corners with the guard (13:20 to 14:05 UTC), and its figures below are from that run.

## Worst figure of each row

| Row | Limit | Worst | Crossing |
|---|---|---|---|
| transimpedance at 1 kHz | 75 to 125 kOhm | 118.5 kOhm | ff_hot_high_rc |
| -3 dB bandwidth | at least 100 kHz | 201.0 kHz | ff_hot_high_rc |
| peaking | at most 1 dB | 0.0 dB | every crossing |
| input noise, 100 Hz to 100 kHz | at most 250 pA | 171.6 pA | ss_hot_low_rc, ss_hot_vdda_low_vddd_high |
| input noise, stretch | at most 170 pA | 171.6 pA, missed | ss_hot_low_rc, ss_hot_vdda_low_vddd_high (also 171.2 pA at ss_hot_vdda_high_vddd_low, 170.6 pA at fs_hot_vdda_low_vddd_high, 170.5 pA at sf_hot_vdda_low_vddd_high and 170.2 pA at fs_hot_vdda_high_vddd_low) |
| vdda to out at 1 kHz | at most -40 dB | -54.2 dB | sf_cold_vdda_low_vddd_high |
| vdda to out at 1 kHz, 10 mismatch samples | at most -40 dB | -54.0 dB | sf_cold_vdda_low_vddd_high, sample 6 |
| vdda to out at 1 MHz | at most -20 dB | -50.4 dB | sf_hot_vdda_low_vddd_high |
| saturation margin, 10 mismatch samples | at least 0 mV | 40.4 mV | fs_hot_vdda_high_vddd_low |
| transimpedance loop phase margin | at least 45 deg | 80.4 deg | sf_cold_vdda_low_vddd_high |
| follower loop phase margin | at least 45 deg | 51.5 deg | fs_hot_vdda_low_vddd_high |
| reference start-up from the enable edge | at most 10 us | 1.47 us | sf_cold_vdda_high_vddd_low |

Every binding row is met at every crossing. The stretch noise row is missed at the hot crossings with slow NMOS devices and low passives, and at fs with 85 C, by up to 1.6 pA, and stands in signoff/pending. The benches also print figures that no locked row reads here: the restart from the stopped reference takes at most 4.82 us (ss_hot_low_rc), bias_ok rises at most 0.99 us after en, the ramp guard holds bias_ok low for 3.4 to 10.0 us after the end of the 100 us ramp (longest at sf_hot_vdda_high_vddd_low), and on the 1 ms ramp, too slow for the guard, bias_ok rises at vdda of 0.92 to 1.22 V. vddd reaches out at -94.0 dB or less at 1.2 MHz (ff_cold) and -205.7 dB or less at 1 kHz. Every operating point is the running reference, including ff at 85 C with vdda at 1.95 V and vddd at 1.7 V, where the reference's stopped state used to be found.
