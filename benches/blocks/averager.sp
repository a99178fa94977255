averager step, hold and release with a current source on out, 60 us transient
* SUPPLY AND HOST
Vdd vdd 0 {vdd}
Voutref outref 0 0.3

* OUTPUT CURRENT
* 1 uA from 2 us (the mean full-scale iout), then hold from 40 to 45 us with
* the source cut, then released with no current.
Iout 0 out PWL(0 0 2u 0 2.0002u 1u 40u 1u 40.0002u 0)
Vhold hold 0 PWL(0 0 40u 0 40.0002u {vdd} 45u {vdd} 45.0002u 0)

Xaverager out outref out 0 vdd hold 0 0 averager

.save v(out) v(outref)

.control
tran 2n 60u 0 5n

* FIGURES
let vo = v(out) - v(outref)
meas tran zero_v avg vo from=1u to=2u
meas tran fs_v avg vo from=39u to=40u
let r_kohm = fs_v/1u/1000
print r_kohm
meas tran t63 when vo=0.632*fs_v rise=1
let tau_us = 1e6*(t63 - 2u)
let pole_khz = 1e-3/(2*pi*tau_us*1e-6)
print tau_us pole_khz
meas tran held_start find vo at=40.1u
meas tran held_end find vo at=44.9u
let droop_mv = 1000*(held_start - held_end)
let hold_step_mv = 1000*(fs_v - held_start)
print droop_mv hold_step_mv
meas tran release_v find vo at=60u
.endc
.end
