servo: replica servo loop broken at vb by double injection, reset-switch gates driven by the bench, .ac from 10 Hz to 1 GHz with the gates tied and released, op-amp tail voltage at the operating point, no transient

* THE LOOP
* The op-amp drives vbo and vz, iz inject at vb. Everything else is the detector's own wiring.
.subckt servo_loop vdd tied=1 av=0 ai=0
Iibias vdd ibias 10u
Voutref outref 0 0.3
Vlow low 0 0
Vcm cm 0 {vdd/2}
Rinp cm in_p 1k
Rinn cm in_n 1k
xcore vdd 0 in_p in_n vba vb rgb rga sa sb sr dpair dr fg_core
* The switch gates come from the bench: a bootstrap has no operating point. Tied copies get the boosted
* level that rstboost gives in transient (return + vdd). Released gates have no DC level of their own, so
* the released copies hold the switches 0.3 V above their returns, deep in subthreshold: their leakage then
* fixes each gate at its return, with a pole far below the loop's crossover.
Brgb rgb 0 V = v(vb) + {tied*vdd + (1 - tied)*0.3}
Brga rga 0 V = v(vba) + {tied*vdd + (1 - tied)*0.3}
xbias vdd 0 ibias vdd sa sb sr vba dref nbias bias
xservo vdd 0 dr dref vbo nbias servo_amp
xmirror vdd 0 dpair dr dref iout mirror
xzero vdd 0 iout out out vdd low low low vdd zero
xavg out outref out 0 vdd low low 0 averager
Vz vbo vb dc 0 ac {av}
Iz 0 vb dc 0 ac {ai}
.ends servo_loop

Vdd vdd 0 {vdd}
xtied_v vdd servo_loop tied=1 av=1
xtied_i vdd servo_loop tied=1 ai=1
xfree_v vdd servo_loop tied=0 av=1
xfree_i vdd servo_loop tied=0 ai=1

.control
save xtied_v.vb xtied_v.vbo xtied_v.dr xfree_v.vb xfree_v.vbo v.xtied_i.vz#branch v.xfree_i.vz#branch
+ xtied_v.xservo.tail
op
let dr_v = v(xtied_v.dr)
let vb_v = v(xtied_v.vb)
print dr_v vb_v

* TAIL VOLTAGE
* The op-amp's tail V_DS at the loop's own dr level. The extracted op-amp has no device names, so V_DSAT is
* not subtracted here.
let tail_mv = 1000*v(xtied_v.xservo.tail)
print tail_mv

* LOOP GAIN
* Middlebrook: the voltage injection gives Tv = A + r and the current injection (1 + A)/r, with r the ratio of the
* op-amp's output impedance to its load, so T = A/(1 + r).
ac dec 20 10 1g

* gates tied
let tv = -v(xtied_v.vbo)/v(xtied_v.vb)
let iv = v.xtied_i.vz#branch
let q = -iv/(iv + 1)
let r = (1 + tv)/(q + 1)
let t_tied = (tv - r)/(1 + r)
let mag = db(t_tied)
let phase = 180/pi*cph(t_tied)
meas ac ugf_tied_hz when mag=0 fall=1
meas ac phase_tied find phase when mag=0 fall=1
let pm_deg = 180 + phase_tied
let dc_gain_tied_db = mag[0]
print pm_deg dc_gain_tied_db

* gates free
let tv = -v(xfree_v.vbo)/v(xfree_v.vb)
let iv = v.xfree_i.vz#branch
let q = -iv/(iv + 1)
let r = (1 + tv)/(q + 1)
let t_free = (tv - r)/(1 + r)
let mag = db(t_free)
let phase = 180/pi*cph(t_free)
meas ac ugf_free_hz when mag=0 fall=1
meas ac phase_free find phase when mag=0 fall=1
let pm_deg = 180 + phase_free
let dc_gain_free_db = mag[0]
print pm_deg dc_gain_free_db
.endc
.end
