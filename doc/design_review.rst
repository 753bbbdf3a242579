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
       after a completed wake (29.5 nA at tt, 42.2 nA at fast_hot,
       clean-clone sign-off run of 2026-12-27, extracted core, vddd from
       cell netlists).
   * - S3
     - A sequencer clocked through sleep draws about 0.7 uA from vddd,
       which the vdda-only power-down figure left out.
     - serious
     - The sequencer gates its own clock, which runs from the wake request
       until ready and again while the reference is down, and en low clears
       every flip-flop.
     - powerdown_na in the current bench is the sum of the macro's vdda and
       vddd currents, with the bench clock running. At tt 27.5 nA of the
       29.5 nA is vddd, where the running clock still toggles the clock
       gate's inputs. The vddd share comes from the kit's cell netlists,
       which carry no junction or wiring capacitance, so it is understated.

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
       wakes. Since the bias enable follows en directly (D2), its first
       wake comes 25 ns before a clock edge and the other two just after
       one, so both phases are judged. The pulse bench prints ready_us
       (7.98 us at every corner).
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

Review of the signed-off macro
------------------------------

The macro with every row of the specification met (extracted visnel_tia,
schematic bias block and follower) was read netlist by netlist, its drawn core
was measured from the GDS and the extracted netlist, and the short benches ran
at 42 crossings on the extracted core. D1, D2 and D7 are mended in the
circuit, the benches and the model. D3 to D6 belong to the drawn cells, which
are redrawn later, and stand in signoff/pending until then. Figures in the
last column are from the extracted core unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The switch on each held line's enable sat next to the held node and
       stayed on while the amplifier measured, so about 10 fF of channel
       coupled vddd onto nhold and ib_hold. vddd to out was -62.4 dB at
       1.2 MHz at tt, the largest error of the per-pulse SNR.
     - serious
     - In every held line the enable switch sits on the reference side and
       the track switch next to the held node. Every sequencer line that
       reaches an analog gate is buffered onto vdda inside visnel_core
       (spice/visnel_levels.spice), with l = 1 devices so that the buffers
       draw no static current when vddd is above or below vdda.
     - The project rows psrr_vddd_1k and psrr_vddd_1m (at most -80 dB at
       every corner, psrr bench). The planted fault
       levels_short_input_stage, a buffer input stage at minimum length,
       is caught by the levels row. The old switch order on one line alone
       is not caught by the vddd rows, because the buffers alone keep vddd
       near -100 dB at 1.2 MHz.
   * - D2
     - The held lines reached 3 mV of their levels 4.7 to 6.1 us after
       en_bias at slow_cold, against a release 7.0 us after it, and no bench
       checked them.
     - serious
     - en_bias and vcm_track follow en without the synchroniser, the
       follower's reference lines get boost branches of 10 and 5 uA into
       matched diodes while tracking, and the reset phase is 17 clocks with
       a settle phase of 12.
     - The wake bench takes each held line's level from an operating point
       of the held core and prints its distance at the release in every
       wake, the first with en 25 ns before a clock edge and the other two
       just after one. The project rows held_lines (at most 2 mV) and
       wake_worst_phase (at most 8 us) at every corner.
   * - D3
     - Cf's top plate line (iin) runs the cell's width 0.21 um inside its
       edge with nothing above Cf, so a top-level metal5 line adds about
       15 fF to the summing node.
     - serious
     - Planned: iin inside the cell under a vssa metal5 shield, ports on
       the boundary, a LEF with obstructions.
     - Not covered yet. The redraw of visnel_tia is later work and stands in
       signoff/pending (review_d3_summing_node).
   * - D4
     - The pair and Rf have no guard rings and the capacitor block has no
       substrate tie.
     - serious
     - Planned: double guard rings and ties around the capacitor arrays.
     - Not covered yet, in signoff/pending (review_d4_guard_rings).
   * - D5
     - signoff runs no antenna rules, Magic checks the tap distance at
       15 um only, and two capacitor units exceed the generator's 30 um.
     - moderate
     - Planned: Magic's antenna check as a command bench of each drawn cell,
       the tap distance printed by each layout script, units of 30 um or
       less.
     - Not covered yet, in signoff/pending (review_d5_antenna_taps).
   * - D6
     - The drawn core is 32,880 um^2 for 9,159 um^2 of devices.
     - moderate
     - Planned: capacitors beside the devices they serve, the mirror in two
       rows, local routing.
     - Not covered yet, in signoff/pending (review_d6_area).
   * - D7
     - The start-up from a slow supply ramp printed 0 us at every corner,
       the model left out the reset switch's injection at release, and the
       long record passed supply ripple to the sample without the sampling
       network.
     - moderate
     - The startup bench counts the ramp cases (100 us and 1 ms) from vdda
       crossing 1.7 V and prints how long before that crossing the reference
       was within 5% (lead_us). The model bench releases the reset switch
       as the sequencer does and carries its injection, settling with the
       measured loop time constant, and the record passes ripple through
       the measured sampling transfer.
     - The startup bench at every corner, the model bench (reset_injection_uv,
       release_tau_us) and ``make record``, with the tests of the model.

Review of the second gain setting and the drawn macro
-----------------------------------------------------

The plan's sections on the 400 kOhm setting, the quiet enables, the held
lines and the drawn macro were reviewed by reading. P3 and P5 bear on the
work built now. P1, P2 and P4 are covered as the 400 kOhm setting and the
drawn macro are built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Drawn as plain metal in one flat extraction, the two loop-break
       straps become wire and the loop bench loses both break points.
     - serious
     - Planned: each strap drawn as a metal1 resistor of the schematic's
       size, extracted as res_generic_m1.
     - Not covered yet. The core is not assembled, and both straps stay
       schematic devices in spice/visnel.spice and spice/visnel_fvf.spice.
       In signoff/pending (review_p1_loop_straps).
   * - P2
     - A 400 kOhm wake and pulse at every corner and a whole-core extraction
       would take CI to about 54 minutes on 8 cores.
     - moderate
     - The wake deck steps at up to 10 us through the sleeps, and the bench
       clocks of the wake, pulse and current decks run 48 cycles a wake.
       The 400 kOhm setting shares the wake deck and runs its pulse at tt
       in CI, and the slowdown of a whole-core extraction is measured
       before it replaces the leaves.
     - CI's wall time on a clean clone, given in the README. The wake deck
       took 5 to 5.5 minutes a corner on the extracted core, down from 8.5
       to 10.
   * - P3
     - Held lines kept through sleep would leave the OTA's tail and load and
       the follower's sink on, at least 90 uA against 200 nA.
     - moderate
     - Struck from the plan. The clamps still turn every held branch off in
       sleep, and the wake is shortened by boosts, an unsynchronised bias
       enable and shorter counts.
     - powerdown_current at every corner (current bench).
   * - P4
     - signoff runs no antenna rules, so a pending antenna row could never
       be cleared and a violation would gate nothing.
     - moderate
     - Planned: Magic's antenna check as a command bench of each drawn
       cell's configuration with a row of zero violations, and a 'tool:'
       row in signoff/pending.
     - Not covered yet, in signoff/pending (review_p4_antenna_row).
   * - P5
     - The buffers' static current had no running test, since the CI
       corners have vdda equal to vddd.
     - moderate
     - The levels bench holds every input low and high with vddd at 1.7 and
       1.95 V at every corner.
     - The project rows levels_static_current (at every corner, vddd at
       1.7 and 1.95 V) and levels_static_current_low_vdda (fast_hot
       devices, vdda 1.7 V, vddd 1.95 V), at most 2 nA.

Review of the quiet enables and the shorter wake
------------------------------------------------

The change that buffered the enables onto vdda, reordered the held-line
switches, added the follower's boost branches and shortened the wake was
reviewed by reading its netlists, RTL and benches and by decks of the
review's own. Three serious faults passed every row. The start-up, power-on
and held-line plans that answer them were reviewed again by reading (S1, S2).
Figures in the last column are from the sign-off run named in the README,
with visnel_tia extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The wake deck took the release from fb_short on vddd, 3 to 4 ns
       before the buffered vcm_track opens the track switches, and compared
       each line with its level with track high and the boosts on, so it saw
       settling alone. Read after the release at fast_hot, cas was 2.55 mV
       and vcm_hold 2.06 mV from their levels.
     - serious
     - The wake deck reads every held line 1 us after vcm_track_analog falls
       through mid-rail and compares it with an operating point of the held
       core in the amplify phase. The boost switches of the bias block are
       NMOS, so each boost mirror keeps its ratio, and a half-size dummy on
       cas takes back the track switch's channel charge.
     - held_lines (at most 2 mV, every corner, both enable phases):
       0.87 mV at tt and 0.85 mV at slow_cold (ib_ota_hold), 1.01 mV at fast_hot (vcm_hold), against 1.77, 1.70 and 2.50 mV before the two mends (wake bench on the extracted core, runs made while designing and not kept). The planted fault follower_pline_tracks_on_enable (the
       follower's PMOS line and its boost diodes left on en) is caught by
       held_lines. A line whose reference settles within the microsecond
       cannot be caught by this figure, because a line left tracking sits at
       its reference's level, so the noise row keeps catching
       vcm_hold_switch_on_enable.
   * - Q2
     - With en and rst_n high while both supplies ramp in 100 us, the
       sequencer counted from vddd of 0.7 V, released the lines at vdda of
       0.70 V (tt), and ready rose over an output near -0.05 V with the
       clock gated off, so nothing repeated the wake.
     - serious
     - The start-up detector's state, ANDed with a supply ramp guard that
       holds it low while vdda rises and for 4.7 to 6.8 us after, is
       buffered onto vddd as bias_ok. Its synchronised copy gates the step
       from RESET to SETTLE, its loss in SETTLE or READY returns the phase to
       IDLE, and ready is gated by it. The datasheet requires rst_n low until
       both supplies are in range.
     - The power-on benches (poweron_rst_late, poweron_rst_high,
       poweron_forced_ready, at most 3 mV), now run by ``make poweron``
       outside CI because each case takes 25 to 80 minutes a corner. In a
       clean-clone run stopped after 85 minutes: 0.34 and 1.11 mV with rst_n
       released late, 1.03 mV with rst_n tied high and 0.54 and 1.58 mV with
       the flip-flops held in READY (tt, slow_cold). With rst_n tied high at
       slow_cold the bench's final wake lost ready (364.5 mV) and a rerun read
       3.5 mV. fast_hot did not finish. The rows stand in signoff/pending
       with their three attempts in doc/failures.md. The sequencer testbench
       drives bias_ok in every phase.
   * - Q3
     - The detector ydet was pulled down only while disabled, so the
       reference's stopped state was a DC solution while en was high, and
       ngspice's operating point landed in it at ff, 85 C with vddd 1.7 V
       and vdda 1.95 V.
     - serious
     - A weak sink of 24 long NMOS devices in series (128 to 243 nA, against
       xdet's 0.99 to 2.0 uA) pulls ydet down whenever the reference current
       falls, and opens in sleep.
     - bias_restart and bias_restart_cold_high_supply (at most 10 us from
       the stopped state): 4.13 us at tt, 5.40 us at slow_cold, 3.14 us at
       fast_hot and 2.64 us at fast_hot devices with 1.95 V and -20 C
       (startup bench with the supply ramp guard, schematic bias block,
       2026-12-27), and at most 4.82 us at the 23 crossings. The planted
       fault bias_no_detector_sink is caught by bias_restart. ``make
       crossings`` runs the small-signal and start-up benches at 16 of its
       crossings with vddd at the other end of its range from vdda.
   * - Q4
     - fb_short = ~(clear_n & released) gives a pulse far shorter than a
       clock when en falls just after the edge that sets released, and the
       RTL's comment said the outputs could not glitch.
     - moderate
     - Not removed. Any line that a clock edge moves and that en's fall must
       move back at once pulses for as long as en leaves it, and only a
       delayed shutdown or a clock after en falls would change that. The
       RTL's comment now says so.
     - The sequencer testbench flags every output pulse shorter than a
       clock, with en falling at six offsets after the edges of every phase.
       The pulses that en's own fall ends are listed as misses (short_pulses,
       36 in the sign-off run, 19 on the RTL and 17 on the gate netlist, the gate netlist's ready runts after a bias_ok low across an edge included) and stand in signoff/pending
       (review_q4_short_pulses); any other short pulse is a failure.
   * - Q5
     - The levels deck loaded vcm_track with 5.7 um^2 of gate, about 3 um^2
       short of the boost switches it drives.
     - moderate
     - Each line is loaded with the gate area of every device it drives in
       the bias block, the OTA, the feedback and the follower, the drawn
       core's wiring and the route estimate, and the bias_ok buffer with a
       synchroniser flip-flop.
     - levels_static_current and levels_static_current_low_vdda, with the
       slowest edge printed (edge_ns).
   * - Q6
     - Document figures that no run of the circuit as built gave: the vddd
       margin, held-line and start-up figures, the sequencer's area, hold
       slacks quoted as the slack, older runs in the failure notes and in
       this review, and crossings and plots from before the circuit.
     - moderate
     - Every figure in README.md and doc/ names its run. The crossings and
       the plots whose circuit changed were run again.
     - The README's results table and its runs, doc/crossings.md.
   * - Q7
     - The datasheet gave no logic levels, clock range, wake formula, en
       timing, rst_n rule, droop, supply order, vddd current, output range,
       overload behaviour or output state in sleep.
     - moderate
     - The datasheet has a section for the integrator with each of these.
     - ``make integrator`` (linearity, overload, droop, pin loads) and the
       current and power-on benches.
   * - S1
     - The clock was gated off in READY, so a synchronised bias_ok could not
       act there, and a power-up whose phase flip-flops came up in READY
       would never track a line.
     - serious
     - The clock runs in READY while bias_ok, or either stage of its
       synchroniser, is low, and a low synchronised bias_ok in SETTLE or
       READY returns the phase to IDLE.
     - The sequencer testbench drops bias_ok in READY, briefly and for
       good, and the planted logic fault seq_bias_ok_ignored_in_ready is
       caught by sequencer_bench. poweron_forced_ready holds the phase
       flip-flops in READY until vddd reaches 0.9 V.
   * - S2
     - Counting the wake from bias_ok would start it 3 or 4 clocks later and
       push the slow_cold wake to about 8.1 to 8.3 us.
     - serious
     - The count starts from en, and bias_ok gates only the step from RESET
       to SETTLE, by which time the reference has run for 4.75 us.
     - wake_worst_phase (at most 8 us): 6.84 us at tt, 7.34 us at slow_cold and 6.40 us at fast_hot, with bias_ok high about 1.1 us after en at slow_cold.
   * - Q8
     - In sleep the boost drains floated over vdda, 2.1 to 2.4 V across xbsw
       and xbswn.
     - serious
     - A rail switch in sleep on both drains, the guard stack's inner
       nodes and nand_1.
     - device_rating and device_rating_high_supply (stress bench).
   * - Q9
     - vddd figures came from cell netlists without junction or wiring
       capacitance, unmarked, and the awake one with the clock stopped at
       the pin.
     - moderate
     - Each vddd figure says so.
     - Not measured: no bench runs extracted cells.
