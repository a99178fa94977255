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
XBIAS vdd vss nbias pb pcas ncas testbuf_bias

* BUFFERS
* Each copy closes its loop here, at its own output.
XATOUT vdd vss out atout atout sel_test test_off pb pcas ncas nbias testbuf_copy
XATREF vdd vss outref atref atref sel_test test_off pb pcas ncas nbias testbuf_copy
XBOOT vdd vss out boot boot boot_on boot_off pb pcas ncas nbias testbuf_copy
* With en low the lvt output pfet leaks up to 70 nA at ff, 125 C, which would lift a floating boot
* towards vdd; the parked output is clamped to vss instead.
XCLAMP boot boot_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, carries only leakage

* WIRE LOAD
Cw_test_off test_off vss 2f
Cw_boot_off boot_off vss 2f
Cw_boot_on boot_on vss 2f
.ends

.subckt testbuf_bias vdd vss nbias pb pcas ncas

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

* WIRE LOAD
Cw_pb pb vss 5f
Cw_pcas pcas vss 5f
Cw_ncas ncas vss 5f
Cw_pb1 pb1 vss 1f
Cw_pb2 pb2 vss 1f
Cw_pb3 pb3 vss 1f
.ends

.subckt testbuf_copy vdd vss inp inn output on off pb pcas ncas nbias

* The boot copy runs from boot_on and boot_off, the tester copies from sel_test and test_off.
XI1 fold1 inn deg1 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=80 nf=2 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ native, takes 0.3 V in and stays saturated at 1.2 V in, ss, -40 C
XI2 fold2 inp deg2 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=80 nf=2 ad=11.6 as=23.2 pd=81.16 ps=162.32 $ matched to XI1
XR1 deg1 tail vss sky130_fd_pr__res_high_po w=0.35 l=98 $ 100 kOhm cuts the pair's gm by about three, so the Miller capacitor shrinks and the slew grows
XR2 deg2 tail vss sky130_fd_pr__res_high_po w=0.35 l=98 $ matched to XR1
XT1 tail nbias tail1 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units in series, about 1.2 uA
XT2 tail1 nbias tail2 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XT3 tail2 on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XS1 fold1 pb top1 vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.9 uA, long and strongly inverted so its mismatch counts a third of the pair's
XS2 fold2 pb top2 vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XS1
XE1 top1 off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XE2 top2 off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XC1 casc pcas fold1 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XC2 gp pcas fold2 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XF1 mir vbp casc vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the class AB pair, keeps both branches alike
XF2 casc vbn mir vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica
XF3 gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class AB control
XF4 gp vbn gn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class AB control
XN1 mir ncas sink1 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XN2 gn ncas sink2 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XN3 sink1 mir vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ branch current, long for matching
XN4 sink2 mir vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XN3
XO1 output gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ low threshold leaves room for the class AB pair at 1.6 V, ss, -40 C
XO2 output gn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ output sink
XK1 output kp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ Miller, about 0.85 pF
XK2 output kn sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ Miller, about 0.85 pF
XZ1 kp gp vss sky130_fd_pr__res_high_po w=0.35 l=98 $ 100 kOhm puts a zero near 2 MHz with XK1, which gives back the phase of the output pole on 20 pF
XZ2 kn gn vss sky130_fd_pr__res_high_po w=0.35 l=98 $ matched to XZ1
XQ1 qp qp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ replica of the output pfet at 1/9, sets the quiescent current
XQ2 vbp vbp qp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ class AB pfet at its current density
XQ3 vbp nbias qs vss sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.7 uA
XQ4 qs on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XQ5 qn qn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ replica of the output nfet at 1/9
XQ6 vbn vbn qn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ class AB nfet at its current density
XQ7 vbn pb qt vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pb diode, 0.6 uA
XQ8 qt off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable
XP1 gp on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output pfet
XP2 gn off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output nfet
XP3 vbp on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the class AB pfets
XP4 vbn off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the class AB nfets
XP5 mir off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sinks off

* WIRE LOAD
Cw_deg1 deg1 vss 2f
Cw_deg2 deg2 vss 2f
Cw_tail tail vss 2f
Cw_fold1 fold1 vss 2f
Cw_fold2 fold2 vss 2f
Cw_casc casc vss 2f
Cw_gp gp vss 2f
Cw_gn gn vss 2f
Cw_kp kp vss 2f
Cw_kn kn vss 2f
Cw_mir mir vss 2f
Cw_vbp vbp vss 2f
Cw_vbn vbn vss 2f
Cw_tail1 tail1 vss 1f
Cw_tail2 tail2 vss 1f
Cw_top1 top1 vss 1f
Cw_top2 top2 vss 1f
Cw_sink1 sink1 vss 1f
Cw_sink2 sink2 vss 1f
Cw_qp qp vss 1f
Cw_qs qs vss 1f
Cw_qn qn vss 1f
Cw_qt qt vss 1f
.ends
