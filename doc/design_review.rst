Design review
=============

The plan was broken by concrete cases before any circuit was drawn, and again
by a second reading of the plan and the specification. Each finding below
names the failing case, its severity, the fix that was built, and the run
that covers it. Figures quoted here come from schematic runs at tt unless a
corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 MOhm and 50 pF vcm filter has its corner at 3.2 kHz, so 96% of
       its kT/C noise lies in band, 91 pA at the input at tt.
     - serious
     - vcm is sampled onto a MIM hold capacitor (22 pF since C5) through a
       switch closed only in the bias and reset phases. The held node keeps a
       fixed offset per wake.
     - The noise bench runs with the switch open (held). The model bench
       reads each hold capacitor and its gain to out and the output step at
       release, and the long records carry that offset in both samples of a
       wake (18.5 uV rms at tt, model). The planted fault
       vcm_hold_switch_on_enable, a hold switch that never opens, takes the
       noise row to 1136 pA at tt.
   * - R2
     - 22.5 pC onto 50 pF from a 2 uA branch takes 11 to 13 us, and the
       output is still 60 mV off at 20 us.
     - serious
     - A boost branch of ten times the reference current into a tenth of the
       vcm resistor drives vcm while tracking (25 uA). The switch stays
       open in sleep.
     - The wake bench wakes from discharged hold capacitors and after sleeps
       of 1.25 ms and 10 ms, and takes each final value 245 us after its
       enable edge.
   * - R3
     - A 3 to 6 kOhm reset switch alone puts a pole near 1.5 to 2 MHz and
       leaves 29 to 40 degrees in the reset phase.
     - serious
     - The reset path is an nfet_01v8 of W/L = 1/0.15 in series with
       50 kOhm of res_high_po.
     - The loop bench prints tia_pm_deg in the reset phase with the real
       switch at every corner (83.1 degrees or more over the three cases
       and corners, extracted core).
   * - R4
     - With a PMOS diode at the fold's drain the follower's loop gain is the
       mirror ratio, 1, so it never crosses 0 dB.
     - serious
     - The fold's drain has a PMOS current-source load and drives M2's gate
       directly (62 dB of loop gain at 100 Hz).
     - The loop bench counts the follower loop's 0 dB crossings, and the
       fvf_crossings row needs exactly one. fvf_pm_deg prints none when
       there is no crossover, which fails its row. The follower's output
       impedance is printed by its block bench.
   * - R5
     - Relative noise on the follower's current sources reaches the output
       as (dI/I)(I1/gm1), up to 109 pA at the input with small devices.
     - serious
     - The follower's sink, load and cascode lines are held on MIM
       capacitors, and its sink and load are 1000 um^2 or more.
     - make fvf-noise runs the follower's block .noise with per-device
       contributions, and the noise_terms bench splits the whole core's
       noise by block. The model bench takes the follower's term from the
       follower's own .noise run with its lines held.
   * - R6
     - pfet_01v8 needs Vsg near 1.05 V at slow_cold, so with an NMOS-diode
       vcm the follower's output rose above a 1.7 V supply.
     - serious
     - M1 is a pfet_01v8_lvt in its own well, and vcm is the PTAT current
       times a matched res_high_po (0.256 V at slow_cold, 0.299 V at tt,
       0.353 V at fast_hot, from the bias_op block deck).
     - The headroom bench, 10 mismatch samples at slow_cold, and the
       function row at slow_cold.
   * - R7
     - The plan's terms alone give 160 pA at tt, while R1 and R5 together
       put the transistors near 213 pA, a 2.5 dB gap against the 1.5 dB
       model row. Both figures are the review's hand estimates, since no
       model had been built.
     - moderate
     - The model takes the held vcm line and the follower from their own
       block .noise runs at the same corner, and the OTA's pair and mirror
       from replica runs on the core's operating point.
     - The model bench and its model_noise row: the model is within 0.06 dB
       of the transistors at every corner on the extracted core.
   * - R8
     - nfet_01v8 needs about five times the PMOS area for the same flicker,
       and the budget's first column did not add up.
     - moderate
     - The OTA's NMOS mirror is W/L = 24/12 in strong inversion, and the
       budget was recomputed.
     - The noise budget note compares each term with the noise_terms bench
       at tt.
   * - S1
     - The ac analysis starts from an operating point, so a bench must close
       the hold switches or force the held nodes. With the switches closed
       the held lines follow their references, and supply gain can pass
       there and fail in the held state that is used. A PMOS line held to
       vssa would see the whole ripple as Vsg.
     - serious
     - The psrr, ac, noise, loop and headroom benches run with the switches
       open and give each held node its DC level through a 1e9 H bench
       inductor to the node it tracks. The follower's PMOS line is held to
       vdda, its NMOS lines to vssa, and vcm to vssa with 5 fF of estimated
       coupling to vdda.
     - psrr_1k and psrr_1k_mismatch in the held state (-57.7 dB at tt,
       -56.6 dB at slow_cold, -57.4 dB in the worst of 10 mismatch samples
       at tt, extracted core).
   * - S2
     - Held follower lines isolated at their operating voltages in sleep
       would keep its branches drawing up to 25 uA for about a second.
     - serious
     - In sleep every follower line is clamped off (PMOS gates to vdda,
       NMOS gates to vssa) and is tracked again at every wake.
     - The current bench measures power-down 10 to 30 us after en falls,
       after a completed wake (28.1 nA at tt, 41.0 nA at fast_hot,
       extracted core).
   * - S3
     - A sequencer clocked through sleep draws about 0.7 uA from vddd,
       which the vdda-only power-down figure left out.
     - serious
     - The sequencer gates its own clock, which runs only from the wake
       request until ready, and en low clears every flip-flop.
     - powerdown_na in the current bench is the sum of the macro's vdda and
       vddd currents, with the bench clock running. At tt 27.6 nA of the
       28.1 nA is vddd (extracted core), where the running clock still
       toggles the clock gate's inputs.

Review of the first circuit
---------------------------

The first circuit was read netlist by netlist and its benches were run one
corner at a time on the schematic, with a probe of the short benches at 42
corners. No serious circuit fault was found. The cases below are faults of
the benches and of the margins. The figures in the last column are from the
extracted core unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff, 1.95 V, -20 C the startup bench read 41.1 us against 10 us,
       because trapezoidal integration made the settled probe current ring
       by 20% from step to step while the bias nodes were flat.
     - serious
     - The startup deck integrates with Gear. A reference that never starts
       prints none, which fails the row.
     - bias_startup at the three corners (1.07 us at worst, slow_cold),
       and the project row bias_startup_cold_high_supply at fast_hot
       devices, 1.95 V and -20 C (0.83 us).
   * - C2
     - In the pulse and wake benches en rose exactly on a rising clock edge,
       so mismatch decided which edge caught it, and the wake figure was not
       taken at its worst phase.
     - moderate
     - In the pulse, wake and current benches en rises 20 ns after a rising
       clock edge, once that edge has passed the clock gate, so the
       synchroniser waits a whole clock. Wake figures count from the
       measured enable edge.
     - The wake bench prints settle_us and ready_us for each of its three
       wakes, and the pulse bench prints ready_us (12.23 us at every
       corner). The stretch wake row is now missed at slow_cold, 10.08 us
       against 10, and stands in signoff/pending.
   * - C3
     - The headroom bench read the input pair, the tail and five follower
       devices at full scale only.
     - moderate
     - It reads every device of the OTA and the follower at zero and at full
       scale, and the row takes the least. The extracted core renames its
       devices, so each OTA device is read on a kit copy of the same size
       whose terminals follow the real nets.
     - The saturation row at slow_cold over 10 mismatch samples (107.2 mV
       at least, the follower's sink at full scale).
   * - C4
     - The loop bench took the first 0 dB crossing only, so a second
       crossing or a thin gain margin would pass unseen.
     - moderate
     - It counts every 0 dB crossing from 10 Hz to 1 GHz, takes the least
       phase margin over them, and prints each loop's gain margin.
     - The project rows tia_crossings and fvf_crossings (exactly one
       crossing at every corner), tia_gain_margin and fvf_gain_margin (at
       least 10 dB, with 35.7 dB and 12.6 dB at worst).
   * - C5
     - The beta multiplier's noise reached the input through the OTA's tail
       and the held vcm node, and the stretch noise row read 181.1 pA at
       fast_hot against 170.
     - moderate
     - The OTA's tail and load sit on a held line (ib_hold) tracked in the
       reset phase and clamped off in sleep, the tail carries 50 uA, and
       the vcm hold capacitor is 22 pF. The three attempts are in the
       design failures note.
     - noise_stretch at the three corners (169.1 pA at fast_hot, met by
       0.9 pA).
   * - C6
     - The follower had 53.1 degrees at fast_hot and 50.05 degrees at fs,
       1.95 V, 85 C, low R and C with mismatch, on the schematic.
     - moderate
     - Rechecked after extraction. Its least margin stays above 50 degrees,
       so no margin was added.
     - fvf_phase_margin at the three corners, and ``make follower-margin``,
       10 mismatch samples at fs, 1.95 V, 85 C, low R and C (least 50.6
       degrees, 2026-12-25).
   * - C7
     - Twenty decks named the kit's path on one machine, and the Makefile
       did not export PDK_ROOT.
     - moderate
     - Every deck takes the kit from $PDK_ROOT, and the Makefile stops with
       an error if it is unset and exports it otherwise.
     - CI, which runs every deck through make with PDK_ROOT from its
       environment.
