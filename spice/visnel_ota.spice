* visnel_ota: two-stage Miller OTA with a large PMOS input pair

.subckt visnel_ota vdda vssa inp inn out en track ib ib_hold

* BIAS
xref ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit cell for the 2.5 uA sunk at ib
xtail tail ib_hold vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6  $ 20 units, 50 uA, more pair gm for the white noise

* TRACK AND HOLD
* The tail and load gates are sampled from the reference diode while both
* track and en are high (the reset phase), so the beta multiplier's noise
* never reaches the tail during measurement. The en switch sits on the
* reference side because en stays high while the amplifier measures, and its
* channel would couple the enable's ripple onto ib_hold.
xtrk1 ib en ib_track vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small injection, opens with en so the held line keeps its level in sleep
xtrk2 ib_track track ib_hold vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtrk1, settles well within the reset phase, off and quiet while measuring
xhold ib_hold vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, bottom plate on vdda
xclamp_hold ib_hold en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so its leakage noise on the held line stays small

* INPUT PAIR
* The bulk is tied to the tail to avoid body effect, so Vsg stays near 1.07 V at slow_cold.
xinn mirror inn tail tail sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=92.8 as=92.8 pd=658.6 ps=658.6  $ gm/Id 17, 320 um2 for flicker
xinp first inp tail tail sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=92.8 as=92.8 pd=658.6 ps=658.6  $ matched to xinn

* MIRROR LOAD
xmirror_diode mirror mirror vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=12 nf=4 ad=6.96 as=6.96 pd=48.6 ps=48.6  $ gm/Id 6, long L for flicker, W/L of 2 keeps xmirror well in saturation at fs and 85 C
xmirror first mirror vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=12 nf=4 ad=6.96 as=6.96 pd=48.6 ps=48.6  $ matched to xmirror_diode

* SECOND STAGE
xdriver out first vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3  $ gm/Id 15, Vdsat 0.12 V below the lowest vcm
xload out ib_hold vdda vdda sky130_fd_pr__pfet_01v8 w=56 l=2 nf=14 ad=16.24 as=16.24 pd=120.1 ps=120.1  $ 14 units, 35 uA

* COMPENSATION
* The nulling resistor is three times 1/gm of xdriver, so its zero sits in the left half plane below the loop crossover.
xnull first comp vssa sky130_fd_pr__res_high_po_0p69 l=12  $ 6.2 kOhm
xcomp1 comp out sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF, two make Cc of 6.4 pF
xcomp2 comp out sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF

* ENABLE
xinv_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xinv_n enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter
xoff_ib ib en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 mV drop with the 2.5 uA still sunk
xoff_mirror mirror enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long L for low leakage when on
xoff_first first enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long L for low leakage when on
* The ambient photocurrent returns to vssa through xoff_out in sleep, never through vdda.
xoff_out out enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 mV at 1 uA

.ends visnel_ota
