* visnel_fvf: folded PMOS flipped-voltage follower

.subckt visnel_fvf vdda vssa in out en track ibp ibn

* FOLLOWER AND SHUNT
* M1 sits in its own n-well tied to out, so it has no body effect.
xm1 fold in out out sky130_fd_pr__pfet_01v8_lvt w=500 l=2 nf=50 ad=145 as=145 pd=1000.6 ps=1000.6 $ 1000 um^2 for flicker, near weak inversion for gm/ID
xm2 out drive vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ low Vdsat, 0.3 V left across it at full scale
* The loop testbench breaks the loop across this strap.
rstrap gate drive sky130_fd_pr__res_generic_m1 w=0.5 l=2 $ plain metal link

* FOLD
xmc gate cas fold vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ lvt keeps cas low enough for an NMOS track switch
xmsink fold nhold vssa vssa sky130_fd_pr__nfet_01v8 w=70 l=20 nf=7 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ seven units, 17.5 uA, 1400 um^2
xmload gate phold vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ one unit, 2.5 uA, 1000 um^2

* COMPENSATION
* The cap returns to vdda, so the fold's drain follows the supply and M2 sees no ripple.
xccomp vdda gate sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ dominant pole, keeps the margin above 50 degrees with the 2 pF load

* REFERENCE DIODES
xmrefp ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ PMOS unit, 2.5 uA
xmrefn ibn ibn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ NMOS unit, 2.5 uA

* BOOST DIODES
* The bias block's boost adds 10 uA to ibn and 5 uA to ibp while the lines track. Each boost diode is
* joined only while track is high, so a reference line outside tracking sits at its unit's level.
* Every unit added to a line brings a unit's gate area with it, so four and two units were taken.
xmrefn_boost nboost ibn vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=20 nf=4 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ four NMOS units for the 10 uA boost, so ibn keeps its level
xswn_boost ibn track nboost vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ drain side, its drop leaves the diode saturated
xmrefp_boost pboost ibp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=20 nf=2 ad=29 as=29 pd=200.6 ps=200.6 $ two PMOS units for the 5 uA boost, so ibp keeps its level
xswp_boost ibp track pboost vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ NMOS, since ibp stays below 0.8 V at every corner

* CASCODE BIAS
xmcasp casref phold vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ PMOS unit, 2.5 uA
xmcasn casref casref vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=10 ad=0.44 as=0.44 pd=3.6 ps=3.6 $ strong inversion, puts the fold near 0.3 V

* TRACK AND HOLD
* Each line passes two NMOS in series, so it is tracked only while both track and en are high.
* The en switch sits on the reference side, since en stays high while the amplifier measures
* and its channel would couple the enable's ripple onto the held node.
xtrkp1 ibp en ptrack vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ small injection, tracks within the wake
xtrkp2 ptrack track phold vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same
xtrkn1 ibn en ntrack vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same
xtrkn2 ntrack track nhold vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same
xtrkc1 casref en ctrack vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same
xtrkc2 ctrack track cas vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same
xholdp vdda phold sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ PMOS line held to vdda, 3.2 pF
xholdn nhold vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ NMOS line held to vssa, 3.2 pF
* cas is held as well, because the small cascode diode has strong flicker.
xholdc cas vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ NMOS line held to vssa, 1.8 pF

* CHARGE CANCELLATION ON CAS
* The track switch leaves its channel charge on cas as it opens, about 2 mV on the small cascode
* hold at fast_hot. A half-size dummy on the held side turns on as track falls and takes it back.
xinv_track_p track_b track vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l = 1, pA of leakage in sleep
xinv_track_n track_b track vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same
xdummy_cas cas track_b cas vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xtrkc2, source and drain on cas

* SLEEP CLAMPS
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
xclampp phold en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its leakage noise on the held line stays small
xclampg gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its leakage noise on the held line stays small
xclampn nhold enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same
xclampc cas enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same

.ends visnel_fvf
