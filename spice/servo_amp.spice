.subckt servo_amp vdd vss inp inn out nbias

* INPUT STAGE
* Four tail units and degenerated inputs: the same gm as one unit, four times the slew into the Miller
* capacitor, so vb reaches its level within the reset window from power-down.
XMT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of the bias mirror, four make 10 uA
XMT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMT3 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMT4 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XRD1 source1 tail vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kOhm cuts the pair's gm by four, 0.1 V of drop
XRD2 source2 tail vss sky130_fd_pr__res_high_po w=0.35 l=19 $ matched to XRD1
XM1 mirror inn source1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold near weak inversion keeps common-mode margin at ss, -40 C, 1.6 V
XM2 stage1 inp source2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM1
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA at the output pfets' current density
XM4 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XM3

* OUTPUT STAGE
* The output pfets run at the current density of the load pfets, so the first stage stays balanced.
XM5 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four give 10 uA and the gm that holds the output pole near 2 MHz with 9 pF
XM6 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy
XM7 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy
XM8 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy
XM9 out nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, four sink 10 uA
XM10 out nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XM11 out nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XM12 out nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit

* MILLER COMPENSATION
XRZ stage1 zero_node vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 31 kOhm, left-half-plane zero near the output pole
XCC zero_node out sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.2 pF, crossover 0.3 to 0.7 MHz with the gates tied, below the pole of the mirror diode on dr

* POWER-DOWN
* While nbias is held at vss the output is pulled to vss and the second stage is cut off, so vb never floats.
XMDN down nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, sinks up to 2.5 uA when enabled
XMDP1 down vss weak vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two long devices in series source under 0.5 uA at every corner
XMDP2 weak vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMDP1
XMIN up down vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter, gates only
XMIP up down vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
XMOFF out down vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, discharges vb in a few us
XMCUT stage1 up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the output pfets off
.ends
