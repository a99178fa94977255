hold: zero input and then a full-scale 1 MHz tone after READY, slopes of out, the six gates and both hold nodes over 49 us, then one REFRESH with a full-scale 10 MHz tone present, 220 us simulated
* Run through etaquad.hold, which builds the sequencer with a refresh 165.7 us after READY.
.include $ROOT/benches/harness.inc

* The slopes are taken with a 1 MHz tone because at 10 MHz the simulator's charge error on the
* floating gates shows as a drift of out: 45 uV/us at reltol 1e-4 and 21 uV/us at 1e-5 at tt (gear), against a
* leakage droop that does not depend on the tone's frequency. The refresh is taken with the 10 MHz
* tone, since out is held at its instantaneous level and the 2 MHz ripple of a 1 MHz tone is 20 mV.
.param flf=1e6

Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vtest test 0 0
Vamp_hf amp_hf 0 pwl(0 0 160u 0 160.01u 0.6)
Vamp_lf amp_lf 0 pwl(0 0 75u 0 75.01u 0.6 160u 0.6 160.01u 0)
Vdc_bus dc_bus 0 0
Bcm_pin cm_pin 0 V = v(vdd)/2
Bcm_bus cm_bus 0 V = v(vdd)/2

.control
set num_threads=1
save out outref xdut.hold xdut.precharge xdut.xcore.fg1 xdut.xcore.fg2 xdut.xcore.fgr xdut.xcore.fga xdut.xcore.fgb xdut.xcore.fgs xdut.xzero.a_gate xdut.xzero.b_gate
* The floating gates keep the Newton error of every step under a full-scale 10 MHz tone, and it
* grows with reltol, not with the step: trap at 3e-5 read a drift of 0.107% at ss_cold and 1e-5
* 0.061%. xtrtol 21 keeps the time steps of reltol 3e-5 (doc/accuracy.rst).
set xtrtol=21
option reltol=1e-5 method=trap
tran 1n 220u 0 10n
let vo = v(out) - v(outref)

* SLOPES AT ZERO INPUT AND FULL SCALE
meas tran zero_start avg vo from=25u to=26u
meas tran zero_end avg vo from=74u to=75u
meas tran fs_start avg vo from=110u to=111u
meas tran fs_end avg vo from=159u to=160u
let window_us = 49
print window_us

foreach gate fg1 fg2 fgr fga fgb fgs
  meas tran node_start avg v(xdut.xcore.$gate) from=25u to=26u
  meas tran node_end avg v(xdut.xcore.$gate) from=74u to=75u
  let node_mv = 1000*(node_end - node_start)
  echo "droop_mv_$gate = $&node_mv"
end
foreach node a_gate b_gate
  meas tran node_start avg v(xdut.xzero.$node) from=25u to=26u
  meas tran node_end avg v(xdut.xzero.$node) from=74u to=75u
  let node_mv = 1000*(node_end - node_start)
  echo "droop_mv_$node = $&node_mv"
end

* REFRESH ENTRY AND EXIT
* out is averaged over two periods of the tone
meas tran t_entry when v(xdut.hold)=0.9 rise=2
meas tran t_exit when v(xdut.precharge)=0.9 fall=1
let t_before = t_entry - 1u
meas tran o_before avg vo from=$&t_before to=$&t_entry
let t_a = t_exit
let t_end = t_exit + 20u
let step_worst_v = 0
while t_a lt t_end
  let t_b = t_a + 200n
  meas tran o_window avg vo from=$&t_a to=$&t_b
  if abs(o_window - o_before) gt abs(step_worst_v)
    let step_worst_v = o_window - o_before
  end
  let t_a = t_b
end
print step_worst_v
.endc
.end
