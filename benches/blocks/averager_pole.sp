averager pole, .ac of the impedance at out with the hold switch closed
Vdd vdd 0 {vdd}
Voutref outref 0 0.3
Vhold hold 0 0
Vclear clear 0 0
Vfast fast 0 0
Vboot boot 0 0.6
Iac 0 out dc 0.6u ac 1

Xaverager out outref boot 0 vdd hold clear fast averager

.control
ac dec 50 100 10meg

* FIGURES
let z = abs(v(out) - v(outref))
meas ac z_low find z at=100
let r_kohm = z_low/1000
meas ac f3db when z=0.7071*z_low fall=1
let pole_khz = f3db/1000
print r_kohm pole_khz
.endc
.end
