.subckt testbuf vdd vss out outref atout atref boot sel_test boot_en nbias

* ENABLE LOGIC
XL1 test_off sel_test vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XL2 test_off sel_test vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter
* The boot copy runs whenever en is high: its 80 um input gates sit on out, and switching it on at each
* PRECHARGE kicked the held out down by up to 11 mV and left it 2.2 mV low at tt.
XL3 boot_off boot_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XL4 boot_off boot_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter
XL7 boot_on boot_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XL8 boot_on boot_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter

* SHARED BIAS
* pb feeds the current sources of all three buffers, pcas and ncas their cascodes.
* These lines stay up while en is high, so a buffer starts within its own small nodes.
XB1 pb nbias pb1 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units in series, 0.63 uA
XB2 pb1 nbias pb2 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XB3 pb2 nbias pb3 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XB4 pb3 nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XB6 pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of every pfet source
XB8 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode puts the cascode sources about 0.25 V under vdd
XB9 pcas nbias vss vss sky130_fd_pr__nfet_01v8 L=16 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.35 uA
XB12 ncas ncas vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode leaves the sinks about 0.1 V over their saturation
XB13 ncas pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy of the pb diode

* ATOUT BUFFER
XIA1 fold_a1 atout deg_a1 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=80 nf=2 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ native, takes 0.3 V in and stays saturated at 1.2 V in, ss, -40 C
XIA2 fold_a2 out deg_a2 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=80 nf=2 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ matched to XIA1
XRA1 deg_a1 tail_a vss sky130_fd_pr__res_high_po w=0.35 l=98 $ 100 kOhm cuts the pair's gm by about three, so the Miller capacitor shrinks and the slew grows
XRA2 deg_a2 tail_a vss sky130_fd_pr__res_high_po w=0.35 l=98 $ matched to XRA1
XTA1 tail_a nbias tail_a1 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units in series, about 1.2 uA
XTA2 tail_a1 nbias tail_a2 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XTA3 tail_a2 sel_test vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XSA1 fold_a1 pb top_a1 vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.9 uA, long and strongly inverted so its mismatch counts a third of the pair's
XSA2 fold_a2 pb top_a2 vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XSA1
XEA1 top_a1 test_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XEA2 top_a2 test_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XCA1 casc_a pcas fold_a1 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XCA2 gp_a pcas fold_a2 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XFA1 mir_a vbp_a casc_a vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the class AB pair, keeps both branches alike
XFA2 casc_a vbn_a mir_a vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica
XFA3 gn_a vbp_a gp_a vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class AB control
XFA4 gp_a vbn_a gn_a vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class AB control
XNA1 mir_a ncas sink_a1 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNA2 gn_a ncas sink_a2 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNA3 sink_a1 mir_a vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ branch current, long for matching
XNA4 sink_a2 mir_a vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XNA3
XOA1 atout gp_a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ low threshold leaves room for the class AB pair at 1.6 V, ss, -40 C
XOA2 atout gn_a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ output sink
XKA1 atout gp_a sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ Miller, about 0.85 pF
XKA2 atout gn_a sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ Miller, about 0.85 pF
XQA1 qp_a qp_a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ replica of the output pfet at 1/9, sets the quiescent current
XQA2 vbp_a vbp_a qp_a vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ class AB pfet at its current density
XQA3 vbp_a nbias qs_a vss sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.7 uA
XQA4 qs_a sel_test vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XQA5 qn_a qn_a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ replica of the output nfet at 1/9
XQA6 vbn_a vbn_a qn_a vss sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ class AB nfet at its current density
XQA7 vbn_a pb qt_a vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pb diode, 0.6 uA
XQA8 qt_a test_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XPA1 gp_a sel_test vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output pfet
XPA2 gn_a test_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output nfet
XPA3 vbp_a sel_test vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the class AB pfets
XPA4 vbn_a test_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the class AB nfets
XPA5 mir_a test_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sinks off

* ATREF BUFFER
XIR1 fold_r1 atref deg_r1 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=80 nf=2 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ native, takes 0.3 V in and stays saturated at 1.2 V in, ss, -40 C
XIR2 fold_r2 outref deg_r2 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=80 nf=2 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ matched to XIR1
XRR1 deg_r1 tail_r vss sky130_fd_pr__res_high_po w=0.35 l=98 $ 100 kOhm cuts the pair's gm by about three, so the Miller capacitor shrinks and the slew grows
XRR2 deg_r2 tail_r vss sky130_fd_pr__res_high_po w=0.35 l=98 $ matched to XRR1
XTR1 tail_r nbias tail_r1 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units in series, about 1.2 uA
XTR2 tail_r1 nbias tail_r2 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XTR3 tail_r2 sel_test vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XSR1 fold_r1 pb top_r1 vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.9 uA, long and strongly inverted so its mismatch counts a third of the pair's
XSR2 fold_r2 pb top_r2 vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XSR1
XER1 top_r1 test_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XER2 top_r2 test_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XCR1 casc_r pcas fold_r1 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XCR2 gp_r pcas fold_r2 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XFR1 mir_r vbp_r casc_r vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the class AB pair, keeps both branches alike
XFR2 casc_r vbn_r mir_r vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica
XFR3 gn_r vbp_r gp_r vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class AB control
XFR4 gp_r vbn_r gn_r vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class AB control
XNR1 mir_r ncas sink_r1 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNR2 gn_r ncas sink_r2 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNR3 sink_r1 mir_r vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ branch current, long for matching
XNR4 sink_r2 mir_r vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XNR3
XOR1 atref gp_r vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ low threshold leaves room for the class AB pair at 1.6 V, ss, -40 C
XOR2 atref gn_r vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ output sink
XKR1 atref gp_r sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ Miller, about 0.85 pF
XKR2 atref gn_r sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ Miller, about 0.85 pF
XQR1 qp_r qp_r vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ replica of the output pfet at 1/9, sets the quiescent current
XQR2 vbp_r vbp_r qp_r vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ class AB pfet at its current density
XQR3 vbp_r nbias qs_r vss sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.7 uA
XQR4 qs_r sel_test vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XQR5 qn_r qn_r vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ replica of the output nfet at 1/9
XQR6 vbn_r vbn_r qn_r vss sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ class AB nfet at its current density
XQR7 vbn_r pb qt_r vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pb diode, 0.6 uA
XQR8 qt_r test_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XPR1 gp_r sel_test vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output pfet
XPR2 gn_r test_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output nfet
XPR3 vbp_r sel_test vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the class AB pfets
XPR4 vbn_r test_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the class AB nfets
XPR5 mir_r test_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sinks off

* BOOT BUFFER
XIB1 fold_b1 boot deg_b1 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=80 nf=2 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ native, takes 0.3 V in and stays saturated at 1.2 V in, ss, -40 C
XIB2 fold_b2 out deg_b2 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=80 nf=2 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ matched to XIB1
XRB1 deg_b1 tail_b vss sky130_fd_pr__res_high_po w=0.35 l=98 $ 100 kOhm cuts the pair's gm by about three, so the Miller capacitor shrinks and the slew grows
XRB2 deg_b2 tail_b vss sky130_fd_pr__res_high_po w=0.35 l=98 $ matched to XRB1
XTB1 tail_b nbias tail_b1 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units in series, about 1.2 uA
XTB2 tail_b1 nbias tail_b2 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XTB3 tail_b2 boot_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XSB1 fold_b1 pb top_b1 vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.9 uA, long and strongly inverted so its mismatch counts a third of the pair's
XSB2 fold_b2 pb top_b2 vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XSB1
XEB1 top_b1 boot_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XEB2 top_b2 boot_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XCB1 casc_b pcas fold_b1 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XCB2 gp_b pcas fold_b2 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XFB1 mir_b vbp_b casc_b vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the class AB pair, keeps both branches alike
XFB2 casc_b vbn_b mir_b vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica
XFB3 gn_b vbp_b gp_b vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class AB control
XFB4 gp_b vbn_b gn_b vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class AB control
XNB1 mir_b ncas sink_b1 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNB2 gn_b ncas sink_b2 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNB3 sink_b1 mir_b vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ branch current, long for matching
XNB4 sink_b2 mir_b vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XNB3
XOB1 boot gp_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ low threshold leaves room for the class AB pair at 1.6 V, ss, -40 C
XOB2 boot gn_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ output sink
XKB1 boot gp_b sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ Miller, about 0.85 pF
XKB2 boot gn_b sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ Miller, about 0.85 pF
XQB1 qp_b qp_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ replica of the output pfet at 1/9, sets the quiescent current
XQB2 vbp_b vbp_b qp_b vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ class AB pfet at its current density
XQB3 vbp_b nbias qs_b vss sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.7 uA
XQB4 qs_b boot_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XQB5 qn_b qn_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ replica of the output nfet at 1/9
XQB6 vbn_b vbn_b qn_b vss sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ class AB nfet at its current density
XQB7 vbn_b pb qt_b vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pb diode, 0.6 uA
XQB8 qt_b boot_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XPB1 gp_b boot_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output pfet
XPB2 gn_b boot_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output nfet
XPB3 vbp_b boot_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the class AB pfets
XPB4 vbn_b boot_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the class AB nfets
XPB5 mir_b boot_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sinks off
* With en low the lvt output pfet leaks up to 70 nA at ff, 125 C, which would lift a floating boot
* towards vdd; the parked output is clamped to vss instead.
XPB6 boot boot_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, carries only leakage

* WIRE LOAD
Cw_test_off test_off vss 2f
Cw_boot_off boot_off vss 2f
Cw_boot_on boot_on vss 2f
Cw_pb pb vss 5f
Cw_pcas pcas vss 5f
Cw_ncas ncas vss 5f
Cw_pb1 pb1 vss 1f
Cw_pb2 pb2 vss 1f
Cw_pb3 pb3 vss 1f
Cw_deg_a1 deg_a1 vss 2f
Cw_deg_a2 deg_a2 vss 2f
Cw_tail_a tail_a vss 2f
Cw_fold_a1 fold_a1 vss 2f
Cw_fold_a2 fold_a2 vss 2f
Cw_casc_a casc_a vss 2f
Cw_gp_a gp_a vss 2f
Cw_gn_a gn_a vss 2f
Cw_mir_a mir_a vss 2f
Cw_vbp_a vbp_a vss 2f
Cw_vbn_a vbn_a vss 2f
Cw_tail_a1 tail_a1 vss 1f
Cw_tail_a2 tail_a2 vss 1f
Cw_top_a1 top_a1 vss 1f
Cw_top_a2 top_a2 vss 1f
Cw_sink_a1 sink_a1 vss 1f
Cw_sink_a2 sink_a2 vss 1f
Cw_qp_a qp_a vss 1f
Cw_qs_a qs_a vss 1f
Cw_qn_a qn_a vss 1f
Cw_qt_a qt_a vss 1f
Cw_deg_r1 deg_r1 vss 2f
Cw_deg_r2 deg_r2 vss 2f
Cw_tail_r tail_r vss 2f
Cw_fold_r1 fold_r1 vss 2f
Cw_fold_r2 fold_r2 vss 2f
Cw_casc_r casc_r vss 2f
Cw_gp_r gp_r vss 2f
Cw_gn_r gn_r vss 2f
Cw_mir_r mir_r vss 2f
Cw_vbp_r vbp_r vss 2f
Cw_vbn_r vbn_r vss 2f
Cw_tail_r1 tail_r1 vss 1f
Cw_tail_r2 tail_r2 vss 1f
Cw_top_r1 top_r1 vss 1f
Cw_top_r2 top_r2 vss 1f
Cw_sink_r1 sink_r1 vss 1f
Cw_sink_r2 sink_r2 vss 1f
Cw_qp_r qp_r vss 1f
Cw_qs_r qs_r vss 1f
Cw_qn_r qn_r vss 1f
Cw_qt_r qt_r vss 1f
Cw_deg_b1 deg_b1 vss 2f
Cw_deg_b2 deg_b2 vss 2f
Cw_tail_b tail_b vss 2f
Cw_fold_b1 fold_b1 vss 2f
Cw_fold_b2 fold_b2 vss 2f
Cw_casc_b casc_b vss 2f
Cw_gp_b gp_b vss 2f
Cw_gn_b gn_b vss 2f
Cw_mir_b mir_b vss 2f
Cw_vbp_b vbp_b vss 2f
Cw_vbn_b vbn_b vss 2f
Cw_tail_b1 tail_b1 vss 1f
Cw_tail_b2 tail_b2 vss 1f
Cw_top_b1 top_b1 vss 1f
Cw_top_b2 top_b2 vss 1f
Cw_sink_b1 sink_b1 vss 1f
Cw_sink_b2 sink_b2 vss 1f
Cw_qp_b qp_b vss 1f
Cw_qs_b qs_b vss 1f
Cw_qn_b qn_b vss 1f
Cw_qt_b qt_b vss 1f
.ends
