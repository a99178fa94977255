model block run: averager driven by a 1 uA current step, 40 us simulated
Vdd vdd 0 {vdd}
Voutref outref 0 0.3
Iout 0 out pwl(0 0 2u 0 2.0002u 1u)
Xaverager out outref out 0 vdd 0 0 0 averager

.control
set num_threads=1
save v(out) v(outref)
tran 2n 40u 0 10n
let vo = v(out) - v(outref)
wrdata averager.dat vo
.endc
.end
