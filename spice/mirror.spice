.subckt mirror vdd vss dpair dr dref iout

* Every pMOS here is one unit or a pair of units of the same self-cascode: a
* lower device (W=20 L=4) under an upper device (W=20 L=1.4), both gates on
* the diode node. The lower device sets the copy and the upper one acts as its
* cascode, so the output stays saturated to within about 0.2 V of vdd with no
* bias branch. Diodes are two units and copies one unit, so k = 0.5.

* PAIR DIODE
XPD1 pair_mid dpair vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt for headroom at ss, -40 C (0.85 V at an 8 uA peak); long, so the diodes still drop 0.13 V at 0.2 uA at ff, 125 C and the servo sees its error at start-up
XPD2 pair_mid dpair vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit
XPD3 dpair dpair pair_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1.4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ upper, 2.9x the lower's W/L
XPD4 dpair dpair pair_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1.4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit

* SIGNAL OUTPUT
XPO1 out_mid dpair vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit, k = 0.5
XPO2 iout dpair out_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1.4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output cascode

* REPLICA DIODE
XRD1 rep_mid dr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the pair diode, so dr sits where dpair does
XRD2 rep_mid dr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit
XRD3 dr dr rep_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1.4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ upper
XRD4 dr dr rep_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1.4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit

* REPLICA COPY
XRO1 sub_mid dr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit, k = 0.5
XRO2 sub dr sub_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1.4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode

* SUBTRACTION SINK
* The nMOS 1:1 mirror turns the replica copy into a sink on iout. It is a
* self-cascode too, so it holds its current down to iout = 0.25 V.
XSD1 sub_low sub vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long lower device for matching and output resistance
XSD2 sub sub sub_low vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ upper, 16x the lower's W/L, long against DIBL
XSO1 sink_low sub vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XSD1
XSO2 iout sub sink_low vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of XSD2

* REFERENCE DIODE
XFD1 ref_mid dref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the replica diode
XFD2 ref_mid dref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit
XFD3 dref dref ref_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1.4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ upper
XFD4 dref dref ref_mid vdd sky130_fd_pr__pfet_01v8_lvt L=1.4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second unit
.ends
