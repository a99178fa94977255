servo_amp_loop: servo_amp alone as a unity-gain follower on 9 pF, loop broken at the inverting input, inputs at the dref level, .ac from 10 Hz to 100 MHz, no transient

* SUPPLY AND BIAS
* One mirror unit at 2.5 uA gives the four tail units 10 uA, as the bias block does.
Vdd vdd 0 {vdd}
Ibias vdd nbias 2.5u
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* COMMON MODE
* The dref diode at 2.5 uA / 12, the reference that the servo holds dr to.
Iref dref 0 208n
XMref dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNITY-GAIN LOOP
* Full feedback (beta = 1) stands in for the servo's return from vb to dr through the replica and its diode.
* The inductor closes the loop for the operating point only, the source drives the inverting input.
Xamp vdd 0 dref fb out nbias servo_amp
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=67 l=67 $ 9 pF
Lbreak out fb 1G
Cbreak fb inject 1
Vinject inject 0 dc 0 ac 1

.save v(out) v(fb) v(dref)

.control
op
let dref_v = v(dref)
print dref_v

* LOOP GAIN
ac dec 40 10 100meg
let gain = -v(out)/v(fb)
let mag = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let dc_gain_db = mag[0]
print dc_gain_db ugf_mhz pm_deg
.endc
.end
