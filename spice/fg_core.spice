.subckt fg_core vdd vss in_p in_n vba vb rgb rga sa sb sr dpair dr

* ATTENUATOR FOLLOWERS
XMA vdd fga sa vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ VGS near 0.8 V at 20 uA keeps vba near 1.1 V, pole far above 60 MHz
XMB vdd fgb sb vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ copy of MA
XCAS fga in_p sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ 1.12 pF, equal to the vba side for a ratio of 1/2
XCAB fga vba sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ same total as a pair gate so all six gates droop alike
XCBS fgb in_n sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ as XCAS
XCBB fgb vba sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ as XCAB

* REPLICA FOLLOWER
* A floating-gate copy of MA with both capacitors on vba, so sr droops with sa and sb.
XMS vdd fgs sr vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ copy of MA
XCSS fgs vba sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ as XCAS, returned to vba
XCSB fgs vba sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ as XCAB

* CLASS-B PAIR
XM1 dpair fg1 sb vss sky130_fd_pr__nfet_01v8 L=6 W=2.4 nf=2 ad=0.696 as=0.696 pd=5.96 ps=5.96 $ beta near 87 uA/V2 gives 2 uA mean at 300 mV peak overdrive, W*L 14.4 um2 for matching
XM2 dpair fg2 sa vss sky130_fd_pr__nfet_01v8 L=6 W=2.4 nf=2 ad=0.696 as=0.696 pd=5.96 ps=5.96 $ matched to XM1
XC1S fg1 in_p sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ ks near 0.48 with the gate and wire load, close to the follower's n*a
XC1B fg1 vb sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ kb equal to ks
XC2S fg2 in_n sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ as XC1S
XC2B fg2 vb sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ as XC1B

* REPLICA
XMR1 dr fgr sr vss sky130_fd_pr__nfet_01v8 L=6 W=2.4 nf=2 ad=0.696 as=0.696 pd=5.96 ps=5.96 $ unit copy of XM1, carries Ith
XMR2 dr fgr sr vss sky130_fd_pr__nfet_01v8 L=6 W=2.4 nf=2 ad=0.696 as=0.696 pd=5.96 ps=5.96 $ second unit copy, own instance for its own mismatch
XCRS fgr vba sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ same capacitors as a pair gate, so the droop rate matches
XCRB fgr vb sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ as XC1B

* RESET SWITCHES
* The switches sit in the p-substrate, so the gate-side junction stays reverse-biased over the whole swing.
XS1 fg1 rgb vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, least charge injection, a few kOhm when boosted
XS2 fg2 rgb vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1
XSR fgr rgb vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1
XSA fga rga vba vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1
XSB fgb rga vba vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1
XSS fgs rga vba vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1

.ends
