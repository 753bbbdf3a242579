# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs at the corner named.

## Bias reference

- **Reference current 50% high and vcm at 0.445 V (tt).** The first sizing had K = 10 and R1 of four units. The drop I0 R1 came out near 89 mV, 1.4 to 1.5 times UT ln K, because the slope factor does not cancel in weak inversion. R1 was raised to six units and K to 11.5, which gives 2.55 uA outputs and vcm = 0.299 V.
- **vcm sigma of 15 mV (tt, mismatch).** Matched units of W = 2, L = 2 um were too small. Units of W = 4, L = 4 um cut the spread but slowed start and tracking to 2.43 us, so W = 3, L = 3 um was kept (10.5 mV sigma at slow_cold).
- **False droop on the held vcm in the block bench.** A 1e6 H DC-setting inductor on vcm_hold discharged it by 0.031 mV at fast_hot. It was raised to 1e9 H, which resonates with the hold capacitor near 1.5 Hz.

## OTA and feedback

- **Reset-phase margin of 56.7 degrees at fast_hot.** A 3.2 kOhm nulling resistor sat close to 1/gm of the second-stage driver, so its zero added no phase. It was raised to 6.2 kOhm, which puts a left-half-plane zero below crossover and gives 68.6 degrees in the block bench.

## Folded FVF

- **Netlist refused by ngspice.** The kit's MOS devices are subcircuits and need `x` names, and their models stop at L = 20 um. Every long device uses L = 20 um.
- **Loop gain flat at -19.5 dB.** A return-ratio run that cancelled M2's gm with a bench source disagreed with a probe in the loop, and its cause was not found. It was replaced by a Tian probe across a metal strap between the fold's drain and M2's gate, checked against a copy of the block with the probe inside it (both 7.281 MHz and -156.86 degrees).
- **23 degrees of margin in the first sizing.** The output pole, gm1 over 2 pF plus M1's gate capacitance, sat near crossover. The compensation at the fold's drain went from 1.8 to 7.2 pF and M1 from W/L = 250/4 to 500/2, which gives 58 degrees at tt.
- **55 pA of FVF noise at the input in the first sizing.** The sink's thermal noise dominated. Current was moved into M1 (10 to 14.8 uA) and out of the fold (5 to 2.5 uA), and the cascode line was held as well, which gives 41 pA at tt.
- **Clamp leakage noise of 5.5 pA at fast_hot.** The off NMOS clamp on the held sink line leaked into the hold capacitor. The clamps were lengthened to L = 4 um, which cuts it to 1.4 pA.
- **Follower dead after release in the first whole-circuit run (pulse gain 27.7 kOhm at tt).** The follower was enabled with en_amp, so its lines tracked only through the 4 us reset phase. The PMOS line slews from vdda on a 2.5 uA reference, the cascode reference follows it, and the cascode line was held at 0.19 V before its reference had settled. The fold then sat at ground and M2 was off. The follower is now enabled with en_bias, so its lines track through the bias and reset phases (7 us), and the pulse gain is 99.2 kOhm at tt.

## Sequencer

- **Skipped counts at transistor level.** The gate netlist, simulated with the kit's cell netlists at ngspice's default tolerances, changed flip-flop outputs between coarse time points and skipped states, while the same netlist passed in Icarus. Tightening reltol or trtol alone did not cure it. The whole-circuit decks set reltol=1e-4 and trtol=1 together, after which the transistor-level run follows the RTL edge for edge.
- **Weak clock driver.** ABC drove the gated clock of every flip-flop from an and2_0. The synthesis script upsizes that gate to and2_4.
- **en_amp and fb_short pulsed when ready rose.** The outputs were decoded from a binary state, and three state bits changed on one edge. Each phase is now encoded as the set of outputs it drives, so every output comes straight from a flip-flop.
- **A stopped clock in sleep would have skipped the next wake-up.** en falling only gated the outputs, and the state returned to IDLE a few clocks later. With the clock stopped first, the next wake found the state still READY and released the amplifier at once. en low now clears every flip-flop asynchronously.
