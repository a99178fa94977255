zero alone through one refresh's zero, iout 50 nA above I0, step of each hold node when tracking ends
* PARAMETERS
.param residual=50n            $ about 3 sigma of the pair error at iout, positive
.param t_rst=1u                $ end of EQUALIZE, shortened from the sequencer's 5 us of RESET and EQUALIZE
.param t_az={t_rst+4.5u}       $ end of ZERO after HOLD (10 cycles) and ZERO (35 cycles)
.param t_pre={t_az+5u}         $ end of PRECHARGE (50 cycles), where the pass switch closes

* SUPPLY AND HOST
* out and boot sit at outref, where out rests at zero input.
Vdd vdd 0 {vdd}
Vout out 0 0.3
Vboot boot 0 0.3

* SEQUENCE
* A refresh from its RESET at 10 MHz: en and hold_zero high throughout, az and rst
* high from the start (both hold nodes at the replica's level), rst low at the end of
* EQUALIZE, az low and precharge high at the end of ZERO, hold_zero low at the end of PRECHARGE.
Ven en 0 {vdd}
Vrst rst 0 PWL(0 {vdd} {t_rst} {vdd} {t_rst+0.2n} 0)
Vaz az 0 PWL(0 {vdd} {t_az} {vdd} {t_az+0.2n} 0)
Vpre precharge 0 PWL(0 0 {t_az} 0 {t_az+0.2n} {vdd} {t_pre} {vdd} {t_pre+0.2n} 0)
Vhz hold_zero 0 PWL(0 {vdd} {t_pre} {vdd} {t_pre+0.2n} 0)

* RESIDUAL
* The pair's error flows into iout; the twin's standing current adds I0 there, so the
* first copy tracks I0 plus the residual.
Iresidual 0 iout {residual}
Ciout iout 0 10f

Xzero vdd 0 iout out boot rst az hold_zero precharge en zero

.control
set num_threads=1
save v(xzero.a_gate) v(xzero.b_gate)
tran 10n 11u 0 10n

* STEP AT THE END OF TRACKING
* From 10 ns before az falls to 300 ns after, which holds the sample switch's
* opening and the boot switch's closing.
meas tran a_before find v(xzero.a_gate) at=5.49u
meas tran a_after find v(xzero.a_gate) at=5.8u
meas tran b_before find v(xzero.b_gate) at=5.49u
meas tran b_after find v(xzero.b_gate) at=5.8u
let a_step_mv = 1000*(a_after - a_before)
let b_step_mv = 1000*(b_after - b_before)
let hold_mv = a_step_mv - b_step_mv
print a_step_mv b_step_mv hold_mv
.endc
.end
