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
     - vcm is sampled onto an 11 pF MIM hold capacitor through a switch
       closed only in the bias and reset phases. The held node keeps a
       fixed offset per wake.
     - The noise bench runs with the switch open (held). The model's
       per-wake offset term is not built yet and stands in signoff/pending.
   * - R2
     - 22.5 pC onto 50 pF from a 2 uA branch takes 11 to 13 us, and the
       output is still 60 mV off at 20 us.
     - serious
     - A boost branch of ten times the reference current into a tenth of the
       vcm resistor drives vcm while tracking (25 uA, 1.65 us to 1 mV at tt
       from a discharged capacitor). The switch stays open in sleep.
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
       switch at every corner (79.3 degrees or more over the three cases
       and corners).
   * - R4
     - With a PMOS diode at the fold's drain the follower's loop gain is the
       mirror ratio, 1, so it never crosses 0 dB.
     - serious
     - The fold's drain has a PMOS current-source load and drives M2's gate
       directly (62 dB of loop gain at 100 Hz).
     - The loop bench's fvf_pm_deg prints no figure when there is no
       crossover. The follower's output impedance is printed by its block
       bench.
   * - R5
     - Relative noise on the follower's current sources reaches the output
       as (dI/I)(I1/gm1), up to 109 pA at the input with small devices.
     - serious
     - The follower's sink, load and cascode lines are held on MIM
       capacitors, and its sink and load are 1000 um^2 or more.
     - make fvf-noise runs the follower's block .noise with per-device
       contributions, and the noise_terms bench splits the whole core's
       noise by block.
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
     - A model built from the plan's terms alone missed the transistors by
       2.5 dB.
     - moderate
     - The model is to take the held-bias and follower lines from block
       runs at the same corner.
     - Not built yet. The model and its model_noise row stand in
       signoff/pending.
   * - R8
     - nfet_01v8 needs about five times the PMOS area for the same flicker,
       and the budget's first column did not add up.
     - moderate
     - The OTA's NMOS mirror is W/L = 12/12 in strong inversion, and the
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
     - psrr_1k and psrr_1k_mismatch in the held state (-54.9 dB at tt,
       -53.8 dB at slow_cold, -54.5 dB in the worst of 10 mismatch samples
       at tt).
   * - S2
     - Held follower lines isolated at their operating voltages in sleep
       would keep its branches drawing up to 25 uA for about a second.
     - serious
     - In sleep every follower line is clamped off (PMOS gates to vdda,
       NMOS gates to vssa) and is tracked again at every wake.
     - The current bench measures power-down 10 to 30 us after en falls,
       after a completed wake (28.1 nA at tt, 40.8 nA at fast_hot).
   * - S3
     - A sequencer clocked through sleep draws about 0.7 uA from vddd,
       which the vdda-only power-down figure left out.
     - serious
     - The sequencer gates its own clock, which runs only from the wake
       request until ready, and en low clears every flip-flop.
     - powerdown_na in the current bench is the sum of the macro's vdda and
       vddd currents, with the bench clock running. At tt 27.6 nA of the
       28.1 nA is vddd, where the running clock still toggles the clock
       gate's inputs.
