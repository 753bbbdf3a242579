* visnel_bias

.subckt visnel_bias vdda vssa en vcm_track vcm_hold ib_ota ib_fvfp ib_fvfn bias_ok

* ENABLE LOGIC
xinv_en_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_en_n en_b en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* BETA MULTIPLIER
* Weak-inversion NMOS pair with K = 11.5. I0 R1 is about n UT ln(K), 90 mV at 27 C.
xm1 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=3 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two units, gm/ID near 20 at 1.25 uA
xm2 pbias nbias rsrc vssa sky130_fd_pr__nfet_01v8 w=69 l=3 nf=23 ad=20.01 as=20.01 pd=138.6 ps=138.6 $ 23 units, K = 11.5, deep weak inversion
xm3 nbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit, gm/ID near 10 for matching
xm4 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit, gm/ID near 10 for matching
xr1a rsrc r1_1 vssa sky130_fd_pr__res_high_po w=1 l=35 $ R1 as six units, 11.8 kOhm each
xr1b r1_1 r1_2 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr1c r1_2 r1_3 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr1d r1_3 r1_4 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr1e r1_4 r1_5 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr1f r1_5 vssa vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit

* START-UP
* ydet starts at ground, so xst injects into nbias until the reference charges ydet through xdet.
* Once running, ydet sits near vdda and the start-up draws no current.
xsten sa en_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the start path when disabled
xst nbias ydet sa vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick well above the 1.25 uA core current
xdet ydet pbias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit, charges ydet in well under 1 us
xydis ydet en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets ydet while disabled
xcy ydet vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds ydet low through a slow supply ramp

* DETECTOR SINK
* Without it a stopped reference leaves ydet charged and the start-up off, a second DC state while en is high.
* The sink pulls ydet down whenever xdet's current falls below it, so the start-up fires again. It is sized
* at least four times under xdet's unit current and hundreds of times over xdet's leakage when stopped.
* Only the short switch sits on en, since the stack's 240 um^2 of gate would put 2 pF on that line.
xsink_a ydet vdda sink_1 vssa visnel_sink_stack $ 24 units in series: 142, 128, 159 nA at tt, slow_cold, fast_hot, 243 nA at ff, -20 C, 1.95 V
xsink_b sink_1 vdda sink_2 vssa visnel_sink_stack $ xdet: 1.31, 0.99, 2.01 uA and 1.00 uA there with high R, at most 0.25 nA stopped at ff, 85 C
xsink_c sink_2 vdda sink_3 vssa visnel_sink_stack $ leaves ydet 6 to 21 mV under vdda while running
xsinken sink_3 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ opens the sink in sleep

* SLEEP CLAMPS
* When xclp lifts pbias, a PMOS that turns off with its drain open leaves its channel charge on that drain,
* which then sits past vdda until its junction conducts, and ydet and steady falling kick nand_1 under vssa
* in the same way. Every node that sleep leaves between off devices (the boost drains, the guard's stack,
* nand_1) therefore has a switch to a rail while en is low.
xclp pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls every PMOS gate to vdda
xcln nbias en_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls every NMOS gate to vssa

* SUPPLY RAMP GUARD
* The held levels follow vdda (vcm by about 21 mV/V), so bias_ok waits until a supply ramp has ended. While
* vdda rises, Cr's current into the diode xsense is mirrored onto steady against the weak pull-up from pbias.
* Once vdda stops, the diode current decays as n UT Cr / t, and steady rises a few us later. A stopped
* reference gives no pull-up, so steady stays low. The keeper latches steady once bias_ok is high, so ripple
* on a settled vdda never drops bias_ok, and ydet falling (reference stopped) or sleep clears it.
xcr_a sense vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Cr as four units, 2.05 pF
xcr_b sense vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matched unit
xcr_c sense vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matched unit
xcr_d sense vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matched unit
xsense sense sense vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, small gate for a fast decay
xmirror steady sense vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three units, so a third of the pull-up trips it
xsteady_a steady pbias steady_1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four in series, a weak copy of xm4
xsteady_b steady_1 pbias steady_2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched unit
xsteady_c steady_2 pbias steady_3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched unit
xsteady_d steady_3 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched unit
xsteady_up1 steady_1 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the stack's inner nodes at vdda in sleep
xsteady_up2 steady_2 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l = 0.5, so turning off at the wake kicks the node little
xsteady_up3 steady_3 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched unit
xkeep steady bias_ok_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ microamps, far over the mirror at any ripple
xsteady_rst steady en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears steady in sleep

* BIAS_OK
* bias_ok is ydet and steady. Every gate is l = 1, as in the enable buffers, since ydet sits up to 21 mV
* under vdda and steady moves slowly.
xnand_p1 bias_ok_b ydet vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 3.5 fF on ydet against its 0.2 pF
xnand_p2 bias_ok_b steady vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, so the pull-up charges steady quickly
xnand_n1 bias_ok_b ydet nand_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width at l = 1
xnand_n2 nand_1 steady vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width at l = 1
xnand_rst nand_1 en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds nand_1 at vssa in sleep, short for little charge at the wake
xout_p bias_ok bias_ok_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 60 fF of route and the bias_ok buffer
xout_n bias_ok bias_ok_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width for a similar fall time

* OUTPUT MIRRORS
xota ib_ota nbias vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four units, 2.5 uA
xfvfp ib_fvfp nbias vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four units, 2.5 uA
xfvfn ib_fvfn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=3 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two units, 2.5 uA

* VCM
* vcm = 2 I0 R2 is a fixed multiple of I0 R1, so it is PTAT and does not depend on the sheet resistance.
xvcm vcm pbias vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=3 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two units, 2.5 uA
xr2a vcm r2_1 vssa sky130_fd_pr__res_high_po w=1 l=35 $ R2 as ten units of R1's size
xr2b r2_1 r2_2 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr2c r2_2 r2_3 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr2d r2_3 r2_4 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr2e r2_4 r2_5 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr2f r2_5 r2_6 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr2g r2_6 r2_7 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr2h r2_7 r2_8 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr2i r2_8 r2_9 vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit
xr2j r2_9 vssa vssa sky130_fd_pr__res_high_po w=1 l=35 $ matched unit

* BOOST
* Ten times the current into one unit gives the same open-circuit voltage at a tenth of the source
* resistance. It joins vcm, not vcm_hold, so its off switch never leaks charge from the hold capacitor.
* Every boost switch is an NMOS, because a PMOS passing these low lines drops half a volt, and the
* mirror's ratio then falls short by 0.5% (vcm 1.7 mV under its level at fast_hot).
xbst bdrain pbias vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=3 nf=20 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ twenty units, 25 uA
xbsw bdrain vcm_track vboost vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain side, 8 mV drop, so xbst keeps the Vsd of xvcm
xbdis bdrain en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ empties bdrain in sleep
xrb vboost vssa vssa sky130_fd_pr__res_high_po w=1 l=35 $ one unit, R2 / 10
xbjoin vboost vcm_track vcm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron near 1 kOhm against 12 kOhm

* FOLLOWER BOOST
* While vcm_track is high, the follower's two reference lines carry extra current into diodes of the same
* multiples in the follower, so each line slews faster and still settles where its unit diode sets it.
xbstn bndrain pbias vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=3 nf=8 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ eight units, 10 uA, four times xfvfn
xbswn bndrain vcm_track ib_fvfn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain side, as xbsw
xbndis bndrain en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ empties bndrain in sleep, as xbdis
xbstp bpdrain nbias vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=3 nf=8 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ eight units, 5 uA, twice xfvfp
xbswp ib_fvfp vcm_track bpdrain vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain side, as xbsw

* HOLD
xhsw vcm vcm_track vcm_hold vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fC of channel charge, L = 0.5 for low leakage
xch vcm_hold vssa sky130_fd_pr__cap_mim_m3_1 w=105 l=105 $ about 22 pF, so the pair couples less tail noise onto the held node

.ends visnel_bias

* Eight long devices in series, one third of the detector sink
.subckt visnel_sink_stack top gate bottom body
x1 top gate n1 body sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
x2 n1 gate n2 body sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
x3 n2 gate n3 body sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
x4 n3 gate n4 body sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
x5 n4 gate n5 body sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
x6 n5 gate n6 body sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
x7 n6 gate n7 body sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
x8 n7 gate bottom body sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends visnel_sink_stack
