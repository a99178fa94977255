.subckt averager out outref boot vss vdd hold clear fast

* RESISTOR
* 500 kOhm of res_high_po in four segments. The switch sits at the outref end,
* where the node stays near 0.3 V, so one nfet is enough and its charge goes
* mostly into the host's outref.
XR1 out res1 vss sky130_fd_pr__res_high_po W=0.35 L=124.4 $ 125 kOhm each, heads included
XR2 res1 res2 vss sky130_fd_pr__res_high_po W=0.35 L=124.4
XR3 res2 res3 vss sky130_fd_pr__res_high_po W=0.35 L=124.4
XR4 res3 res_end vss sky130_fd_pr__res_high_po W=0.35 L=124.4

* HOLD SWITCH
XS1 res_end hold_b outref vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kOhm at vgs 1.3 V, 0.2% of R
XS2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver
XS3 hold_b hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ driver

* CLEAR SWITCH
* Shorts the capacitor to outref in OFF and RESET, so each sequence settles from the zero.
XK1 out clear_on outref vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kOhm, clears 6.4 pF in tens of ns
XK2 clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ driver
XK3 clear_b clear vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ driver
XK4 clear_on clear_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ driver
XK5 clear_on clear_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ driver

* CAPACITOR
* Three of the four units sit on ctop. While fast is high they follow out through the boot buffer,
* so tau falls four times and the gain I*R stays, and they rejoin out at its own level.
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2 $ 1.6 pF each, 6.4 pF in all
XC2 ctop vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2
XC3 ctop vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2
XC4 ctop vss sky130_fd_pr__cap_mim_m3_1 W=28.2 L=28.2

* FAST SWITCHES
XFN1 out fast_b ctop vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: a standard T-gate of this kind is 1.3 MOhm at 0.86 V at ss, -40 C, 1.6 V
XFP1 out fast ctop vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt minimum L; 8 kOhm with XFN1 there; out and ctop alike while off
XFN2 boot fast ctop vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 12 kOhm at ss, -40 C; long: 0.26 nA off at ff, 125 C with boot clamped to vss
XFP2 boot fast_b ctop vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XFN2
XFD1 fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver
XFD2 fast_b fast vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ driver

.ends
