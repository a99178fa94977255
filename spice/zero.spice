.subckt zero vdd vss iout out boot rst az hold_zero precharge en

* LOCAL BIAS
* A long nfet stack with its gates on en sets about 0.9 uA in the pMOS diode.
* The value is loose on purpose: both copies store whatever I0 turns out to be.
* With en low the stack is off and XBU lifts bias to vdd, so every source here stops.
XBD1 bias_mid bias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six times the I0 device
XBD2 bias bias bias_mid vdd sky130_fd_pr__pfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ upper, 8x the lower's W/L
XBU bias en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down pull-up
XBR1 bias en limit1 vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, current limit
XBR2 limit1 en limit2 vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked
XBR3 limit2 en limit3 vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked
XBR4 limit3 en limit4 vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked
XBR5 limit4 en limit5 vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked
XBR6 limit5 en limit6 vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked
XBR7 limit6 en limit7 vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked
XBR8 limit7 en vss vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked, 120 um of channel in all

* CASCODE BIAS
* A replica of a copy at I0 sets the cascode gate, so each copy's drain sits
* near 0.15 V in every phase and a held gate sees no swing of iout.
XJ1 cas_mid bias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of the bias diode
XJ2 cas_bias bias cas_mid vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-cascode upper device
XK1 cas_low cas_bias vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of a copy device
XK2 cas_bias cas_bias cas_low vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of a copy's cascode, so the cascode passes several times I0 after a power-up surge

* REPLICA DIODE
* Three copies and their cascodes carrying 3*I0 as a diode. Its gate level is
* where each hold node ends at zero residual, so both start there while rst is
* high, and the twin tracks it. 3*I0 charges the two hold capacitors within
* 3 us from nothing.
XI1 i0_mid bias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the bias diode, so I0 stays near 0.1 uA at ss_hot
XI2 rep bias i0_mid vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ self-cascode upper device
XN1 rep_low rep vss vss sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three copy devices
XN2 rep cas_bias rep_low vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three copy cascodes

* FIRST COPY
* Sinks I0 plus the residual from iout.
XA1 a_low a_gate vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near moderate inversion at I0 = 0.17 uA (tt)
XA2 iout cas_bias a_low vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, weak inversion for 0.15 V of headroom, small gate so cas_bias starts fast
XAC a_gate vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 $ 1.2 pF, tau near 0.3 us at tt
XAS1 iout track a_gate vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sample switch, small for low charge
XAS2 a_gate track_b a_gate vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, half the switch
XAP a_gate rst_on rep vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge switch

* TWIN COPY
* Holds I0 alone behind the same switch, dummy and capacitor, and its
* current returns to iout through the pMOS mirror as the standing current.
* A common droop of the two hold nodes then moves both currents alike.
XB1 b_low b_gate vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XA1
XB2 b_drain cas_bias b_low vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XA2
XBC b_gate vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 $ same as XAC
XBS1 rep track b_gate vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XAS1
XBS2 b_gate track_b b_gate vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XAS2
XBP b_gate rst_on rep vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XAP

* STANDING CURRENT
XPD1 pd_mid b_drain vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, long for matching
XPD2 b_drain b_drain pd_mid vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-cascode upper device
XPO1 po_mid b_drain vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy into iout
XPO2 iout b_drain po_mid vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-cascode, saturated to within 0.3 V of vdd

* TRACK CONTROL
* The logic here uses L = 0.5 um, since a minimum-length pfet leaks about
* 0.2 uA at ff, 125 C and would break the standby budget with en low.
* Both copies track while az is high. pass_off gates the rising edge, so
* tracking starts only after both halves of the pass switch have opened: with
* pass_b, a step ahead of pass, the nfet half was still on when tracking began.
XT1 track_b az vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nand pull-up
XT2 track_b pass_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nand pull-up
XT3 track_b az nand_low vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down
XT4 nand_low pass_off vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down
XT5 track track_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XT6 track track_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter

* PRECHARGE CONTROL
XR1 rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XR2 rst_b rst vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XR3 rst_on rst_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XR4 rst_on rst_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter

* PASS CONTROL
* The pass switch closes a few ns after hold_zero falls, so both copies are
* frozen first (az and hold_zero fall on the same edge). It opens at once
* when hold_zero rises.
XD1 pass_slow hold_zero vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the delay
XD2 pass_slow hold_zero vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down
XDC pass_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 53 fF delay load
XD3 pass_b pass_slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XD4 pass_b pass_slow vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XD5 pass pass_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XD6 pass pass_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XD7 pass_off pass vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, high once the nfet half is off
XD8 pass_off pass vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter

* PASS SWITCH
XP1 iout pass out vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries under 8 uA, size for charge, not resistance
XP2 iout pass_b out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts near the top of the out range

* BOOT SWITCH
* Brings iout to V(out) while precharge is high, so closing the pass switch
* shares no charge with the averager. precharge rises on the edge where az
* falls, so the NOR closes the switch only once track is low, and the held
* gate never sees iout jump. It opens before the pass switch closes.
XG1 pre_b precharge vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XG2 pre_b precharge vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XG3 nor_mid pre_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor series pull-up
XG4 pre_on track nor_mid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor series pull-up
XG5 pre_on pre_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor pull-down
XG6 pre_on track vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor pull-down
XG7 pre_off pre_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XG8 pre_off pre_on vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XG9 boot pre_on iout vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of kOhm is enough against 1 us of PRECHARGE
XG10 boot pre_off iout vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts near the top of the out range

.ends
