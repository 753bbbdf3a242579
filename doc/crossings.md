# Crossings

The Visnel front end is closed in CI at tt, slow_cold and fast_hot. Those corners keep slow devices with the low supply, the cold end and high resistors and capacitors, and fast devices with the high supply, the hot end and low passives. The crossings join the ends that they keep apart, so that each block's shortest bench also sees slow devices with low passives, fast devices hot at the low supply, and the two supplies apart at typical.

We run them by hand with `make crossings`, never in CI, because the pulse bench alone takes 10 to 25 minutes a corner. Each corner gets its own run folder (build/crossings/CORNER) and keeps its own verdict for every row. The target gathers the corners' tables from signoff into build/crossings/table.md, and fails if a corner's run or table is missing.

## Corners

The corners are those of benches/crossings.toml.

| Corner | Process | vdda (V) | vddd (V) | Temperature (C) | R and C |
|---|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.7 | 1.7 | -20 | low |
| ff_hot_low_supply | ff | 1.7 | 1.7 | 85 | low |
| ff_hot_high_rc | ff | 1.95 | 1.95 | 85 | high |
| ss_hot_low_rc | ss | 1.7 | 1.7 | 85 | low |
| ff_cold | ff | 1.95 | 1.95 | -20 | high |
| tt_vdda_low | tt | 1.7 | 1.95 | 27 | typical |
| tt_vddd_low | tt | 1.95 | 1.7 | 27 | typical |

## What is simulated

Every corner runs the benches ac, noise, psrr, loop, headroom, startup and pulse. The drawn core (visnel_tia) is simulated as extracted by Magic from build/layout/visnel_tia.gds. The bias block (visnel_bias) and the follower (visnel_fvf) have no layout and run from their schematics, as do the sequencer's gate netlist and the kit's standard cells in the pulse bench. signoff therefore marks every row "on the schematic", although the core in it is extracted.

The rows judged are those of the specification's limits file whose figure comes from these seven benches, 14 at each corner. `signoff sim --corner` puts the crossing in place of each row's own corners, so function_typical, which the specification holds at tt alone, runs at every crossing and reads the same pulse run as function.

Two rows have mismatch samples, saturation (headroom) and psrr_1k_mismatch (psrr), with 10 each. signoff sim ran both with their 10 samples at every crossing, with seeds 1 to 10 and the kit's mismatch switched on. The headroom bench therefore ran only as 10 mismatch samples, and its figure is the worst of them. The psrr bench ran once without mismatch for psrr_1k and psrr_1m and 10 more times for psrr_1k_mismatch. This makes 140 mismatch runs over the seven corners.

The run used 2 cores on 2026-12-25, from 14:35:03 to 16:21:26 UTC, with a wall time of 1 h 46 min 23 s. Other simulations shared the machine during the run. Every figure in the results table comes from that run (build/crossings) and was judged on the extracted core with the schematic bias block and follower.

## Results

The limits are the specification's. A stretch row is marked as such and gates nothing.

| Corner | Row | Figure | Limit | Value | Status |
|---|---|---|---|---|---|
| ss_cold_low_rc | transimpedance | ac.zt_1k_kohm | at least 75, at most 125 | 81.484 kOhm | met |
| ss_cold_low_rc | bandwidth | ac.f3db_khz | at least 100 | 373.26 kHz | met |
| ss_cold_low_rc | peaking | ac.peaking_db | at most 1 | 0 dB | met |
| ss_cold_low_rc | noise | noise.in_rms_pa | at most 250 | 151.4 pA | met |
| ss_cold_low_rc | psrr_1k | psrr.gain_1k_db | at most -40 | -54.894 dB | met |
| ss_cold_low_rc | psrr_1m | psrr.gain_1m_db | at most -20 | -54.078 dB | met |
| ss_cold_low_rc | noise_stretch | noise.in_rms_pa | at most 170 | 151.4 pA | met (stretch) |
| ss_cold_low_rc | function_typical | pulse.gain_kohm | at least 75, at most 125 | 81.541 kOhm | met |
| ss_cold_low_rc | function | pulse.gain_kohm | at least 75, at most 125 | 81.541 kOhm | met |
| ss_cold_low_rc | saturation | headroom.margin_mv | at least 0 | 119.38 mV | met |
| ss_cold_low_rc | psrr_1k_mismatch | psrr.gain_1k_db | at most -40 | -54.68 dB | met |
| ss_cold_low_rc | tia_phase_margin | loop.tia_pm_deg | at least 45 | 80.599 deg | met |
| ss_cold_low_rc | fvf_phase_margin | loop.fvf_pm_deg | at least 45 | 58.744 deg | met |
| ss_cold_low_rc | bias_startup | startup.start_us | at most 10 | 0.77568 us | met |
| ff_hot_low_supply | transimpedance | ac.zt_1k_kohm | at least 75, at most 125 | 88.476 kOhm | met |
| ff_hot_low_supply | bandwidth | ac.f3db_khz | at least 100 | 342.33 kHz | met |
| ff_hot_low_supply | peaking | ac.peaking_db | at most 1 | 0 dB | met |
| ff_hot_low_supply | noise | noise.in_rms_pa | at most 250 | 169.5 pA | met |
| ff_hot_low_supply | psrr_1k | psrr.gain_1k_db | at most -40 | -57.18 dB | met |
| ff_hot_low_supply | psrr_1m | psrr.gain_1m_db | at most -20 | -50.961 dB | met |
| ff_hot_low_supply | noise_stretch | noise.in_rms_pa | at most 170 | 169.5 pA | met (stretch) |
| ff_hot_low_supply | function_typical | pulse.gain_kohm | at least 75, at most 125 | 88.734 kOhm | met |
| ff_hot_low_supply | function | pulse.gain_kohm | at least 75, at most 125 | 88.734 kOhm | met |
| ff_hot_low_supply | saturation | headroom.margin_mv | at least 0 | 121.01 mV | met |
| ff_hot_low_supply | psrr_1k_mismatch | psrr.gain_1k_db | at most -40 | -57.002 dB | met |
| ff_hot_low_supply | tia_phase_margin | loop.tia_pm_deg | at least 45 | 81.959 deg | met |
| ff_hot_low_supply | fvf_phase_margin | loop.fvf_pm_deg | at least 45 | 53.825 deg | met |
| ff_hot_low_supply | bias_startup | startup.start_us | at most 10 | 0.71301 us | met |
| ff_hot_high_rc | transimpedance | ac.zt_1k_kohm | at least 75, at most 125 | 118.52 kOhm | met |
| ff_hot_high_rc | bandwidth | ac.f3db_khz | at least 100 | 201 kHz | met |
| ff_hot_high_rc | peaking | ac.peaking_db | at most 1 | 0 dB | met |
| ff_hot_high_rc | noise | noise.in_rms_pa | at most 250 | 147.5 pA | met |
| ff_hot_high_rc | psrr_1k | psrr.gain_1k_db | at most -40 | -59.954 dB | met |
| ff_hot_high_rc | psrr_1m | psrr.gain_1m_db | at most -20 | -56.213 dB | met |
| ff_hot_high_rc | noise_stretch | noise.in_rms_pa | at most 170 | 147.5 pA | met (stretch) |
| ff_hot_high_rc | function_typical | pulse.gain_kohm | at least 75, at most 125 | 118.52 kOhm | met |
| ff_hot_high_rc | function | pulse.gain_kohm | at least 75, at most 125 | 118.52 kOhm | met |
| ff_hot_high_rc | saturation | headroom.margin_mv | at least 0 | 138.89 mV | met |
| ff_hot_high_rc | psrr_1k_mismatch | psrr.gain_1k_db | at most -40 | -59.632 dB | met |
| ff_hot_high_rc | tia_phase_margin | loop.tia_pm_deg | at least 45 | 94.178 deg | met |
| ff_hot_high_rc | fvf_phase_margin | loop.fvf_pm_deg | at least 45 | 58.349 deg | met |
| ff_hot_high_rc | bias_startup | startup.start_us | at most 10 | 0.98048 us | met |
| ss_hot_low_rc | transimpedance | ac.zt_1k_kohm | at least 75, at most 125 | 85.967 kOhm | met |
| ss_hot_low_rc | bandwidth | ac.f3db_khz | at least 100 | 353.25 kHz | met |
| ss_hot_low_rc | peaking | ac.peaking_db | at most 1 | 0 dB | met |
| ss_hot_low_rc | noise | noise.in_rms_pa | at most 250 | 171.6 pA | met |
| ss_hot_low_rc | psrr_1k | psrr.gain_1k_db | at most -40 | -57.401 dB | met |
| ss_hot_low_rc | psrr_1m | psrr.gain_1m_db | at most -20 | -49.17 dB | met |
| ss_hot_low_rc | noise_stretch | noise.in_rms_pa | at most 170 | 171.6 pA | missed (stretch) |
| ss_hot_low_rc | function_typical | pulse.gain_kohm | at least 75, at most 125 | 86.066 kOhm | met |
| ss_hot_low_rc | function | pulse.gain_kohm | at least 75, at most 125 | 86.066 kOhm | met |
| ss_hot_low_rc | saturation | headroom.margin_mv | at least 0 | 163.65 mV | met |
| ss_hot_low_rc | psrr_1k_mismatch | psrr.gain_1k_db | at most -40 | -57.248 dB | met |
| ss_hot_low_rc | tia_phase_margin | loop.tia_pm_deg | at least 45 | 80.91 deg | met |
| ss_hot_low_rc | fvf_phase_margin | loop.fvf_pm_deg | at least 45 | 58.855 deg | met |
| ss_hot_low_rc | bias_startup | startup.start_us | at most 10 | 0.65152 us | met |
| ff_cold | transimpedance | ac.zt_1k_kohm | at least 75, at most 125 | 112.28 kOhm | met |
| ff_cold | bandwidth | ac.f3db_khz | at least 100 | 212.38 kHz | met |
| ff_cold | peaking | ac.peaking_db | at most 1 | 0 dB | met |
| ff_cold | noise | noise.in_rms_pa | at most 250 | 129.9 pA | met |
| ff_cold | psrr_1k | psrr.gain_1k_db | at most -40 | -57.427 dB | met |
| ff_cold | psrr_1m | psrr.gain_1m_db | at most -20 | -53.857 dB | met |
| ff_cold | noise_stretch | noise.in_rms_pa | at most 170 | 129.9 pA | met (stretch) |
| ff_cold | function_typical | pulse.gain_kohm | at least 75, at most 125 | 112.33 kOhm | met |
| ff_cold | function | pulse.gain_kohm | at least 75, at most 125 | 112.33 kOhm | met |
| ff_cold | saturation | headroom.margin_mv | at least 0 | 107.66 mV | met |
| ff_cold | psrr_1k_mismatch | psrr.gain_1k_db | at most -40 | -57 dB | met |
| ff_cold | tia_phase_margin | loop.tia_pm_deg | at least 45 | 93.701 deg | met |
| ff_cold | fvf_phase_margin | loop.fvf_pm_deg | at least 45 | 57.181 deg | met |
| ff_cold | bias_startup | startup.start_us | at most 10 | 1.0512 us | met |
| tt_vdda_low | transimpedance | ac.zt_1k_kohm | at least 75, at most 125 | 99.135 kOhm | met |
| tt_vdda_low | bandwidth | ac.f3db_khz | at least 100 | 270.75 kHz | met |
| tt_vdda_low | peaking | ac.peaking_db | at most 1 | 0 dB | met |
| tt_vdda_low | noise | noise.in_rms_pa | at most 250 | 148.7 pA | met |
| tt_vdda_low | psrr_1k | psrr.gain_1k_db | at most -40 | -57.063 dB | met |
| tt_vdda_low | psrr_1m | psrr.gain_1m_db | at most -20 | -56.947 dB | met |
| tt_vdda_low | noise_stretch | noise.in_rms_pa | at most 170 | 148.7 pA | met (stretch) |
| tt_vdda_low | function_typical | pulse.gain_kohm | at least 75, at most 125 | 99.233 kOhm | met |
| tt_vdda_low | function | pulse.gain_kohm | at least 75, at most 125 | 99.233 kOhm | met |
| tt_vdda_low | saturation | headroom.margin_mv | at least 0 | 125.24 mV | met |
| tt_vdda_low | psrr_1k_mismatch | psrr.gain_1k_db | at most -40 | -56.779 dB | met |
| tt_vdda_low | tia_phase_margin | loop.tia_pm_deg | at least 45 | 87.031 deg | met |
| tt_vdda_low | fvf_phase_margin | loop.fvf_pm_deg | at least 45 | 56.649 deg | met |
| tt_vdda_low | bias_startup | startup.start_us | at most 10 | 0.88783 us | met |
| tt_vddd_low | transimpedance | ac.zt_1k_kohm | at least 75, at most 125 | 99.135 kOhm | met |
| tt_vddd_low | bandwidth | ac.f3db_khz | at least 100 | 270.25 kHz | met |
| tt_vddd_low | peaking | ac.peaking_db | at most 1 | 0 dB | met |
| tt_vddd_low | noise | noise.in_rms_pa | at most 250 | 148.3 pA | met |
| tt_vddd_low | psrr_1k | psrr.gain_1k_db | at most -40 | -58.232 dB | met |
| tt_vddd_low | psrr_1m | psrr.gain_1m_db | at most -20 | -58.634 dB | met |
| tt_vddd_low | noise_stretch | noise.in_rms_pa | at most 170 | 148.3 pA | met (stretch) |
| tt_vddd_low | function_typical | pulse.gain_kohm | at least 75, at most 125 | 99.221 kOhm | met |
| tt_vddd_low | function | pulse.gain_kohm | at least 75, at most 125 | 99.221 kOhm | met |
| tt_vddd_low | saturation | headroom.margin_mv | at least 0 | 132.36 mV | met |
| tt_vddd_low | psrr_1k_mismatch | psrr.gain_1k_db | at most -40 | -57.904 dB | met |
| tt_vddd_low | tia_phase_margin | loop.tia_pm_deg | at least 45 | 87.855 deg | met |
| tt_vddd_low | fvf_phase_margin | loop.fvf_pm_deg | at least 45 | 59.497 deg | met |
| tt_vddd_low | bias_startup | startup.start_us | at most 10 | 0.90977 us | met |

Every bench ran at every corner and printed all its figures. The loop bench found exactly one 0 dB crossing in each of its 35 cases (three of the transimpedance loop and two of the follower's at each corner). In the headroom bench the least margin was the follower's sink (xmsink) at full scale in 57 of the 70 samples, the follower's M1 at zero input in 11, and the OTA's tail copy at zero input in 2 samples at ss_hot_low_rc. Four headroom samples (ff_cold samples 3, 4 and 7, ss_cold_low_rc sample 9) reached their operating point only after ngspice fell back from dynamic to true gmin stepping, and then gave figures in line with the other samples.

## Misses

- **noise_stretch at ss_hot_low_rc, 171.6 pA against 170 (stretch).** The binding noise row is met there with 78 pA to spare. The low resistor corner leaves Rf near 86 kOhm (ac.zt_1k_kohm of 85.97), and at 85 C its 4kT/R alone gives about 151 pA over the band. To meet 170 pA the other terms may then add no more than 78 pA in power, and at ss they add 81 pA. A noise_terms run at this corner on the schematic (build/crossings_probe, total 171.5 pA) splits the total into Rf 151.0 pA (77.5% of the power), OTA flicker 52.0 pA, OTA thermal 42.8 pA and the follower 45.6 pA, of which the follower's sink gives 35.4 pA. The follower's term is also larger than at tt because its output noise is divided by the lower transimpedance. The same row is met at ff_hot_low_supply with 0.5 pA to spare.

The miss is listed in signoff/pending. The stretch row gates nothing, and the three attempts that the noise stretch allows were spent at fast_hot (design failures note, OTA and feedback). Two candidate fixes were tried on copies during this run and not taken: a larger follower sink with more compensation (169.97 pA at this corner, met by 0.03 pA) and a longer OTA mirror (169.0 pA, with 1 MHz supply rejection falling from -59.6 to -42.1 dB and the loop's margin from 81 to 68 degrees, schematic).

No bench failed to run.

The pulse deck was changed during the run. ss_cold_low_rc and ff_hot_low_supply ran it with a free-running bench clock and the default solver, and the other five corners with the clock stopped 7 us after ready and the KLU solver. At tt on the extracted core the two versions give the same gain (99.227 kOhm) and ready time (12.23 us).

## Not covered

- The wake and current benches are not in the crossings set, so the rows wake, wake_stretch, active_current and powerdown_current were not judged at any crossing.
- The model and sequencer rows have no bench here.
- The project's own rows of signoff/visnel.toml (tia_crossings, fvf_crossings and bias_startup_cold_high_supply) are not in benches/crossings.toml. The loop bench still printed the crossing counts, which are given above. ff_cold runs the process, supply and temperature of the last row, with high passives where that row has low ones.
