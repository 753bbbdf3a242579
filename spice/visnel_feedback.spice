* visnel_feedback: feedback resistor, feedback capacitor and reset path

.subckt visnel_feedback iin tia_out fb_short vssa

* RF
xrf1 iin rf1 vssa sky130_fd_pr__res_high_po_0p69 l=52  $ 25 kOhm at tt, four make Rf
xrf2 rf1 rf2 vssa sky130_fd_pr__res_high_po_0p69 l=52  $ 25 kOhm
xrf3 rf2 rf3 vssa sky130_fd_pr__res_high_po_0p69 l=52  $ 25 kOhm
xrf4 rf3 tia_out vssa sky130_fd_pr__res_high_po_0p69 l=52  $ 25 kOhm

* CF
xcf1 iin tia_out sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ 1.47 pF, four make Cf of 5.9 pF
xcf2 iin tia_out sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ 1.47 pF
xcf3 iin tia_out sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ 1.47 pF
xcf4 iin tia_out sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ 1.47 pF

* RESET PATH
* A bare switch of a few kOhm would put a pole near the loop crossover. The 50 kOhm in series
* keeps the pole and zero of the reset phase below it.
xrs1 iin rs1 vssa sky130_fd_pr__res_high_po_0p69 l=52  $ 25 kOhm
xrs2 rs1 rs2 vssa sky130_fd_pr__res_high_po_0p69 l=52  $ 25 kOhm
xreset rs2 fb_short tia_out vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1.1 kOhm on, small beside 50 kOhm

.ends visnel_feedback
