mirror into zero and averager with the pair as current sources, 46 us transient
* PARAMETERS
.param ith2=160n               $ pair and replica current at zero input
.param mismatch=-8n            $ replica error, about 5% of 2*Ith
.param tone_on=23u

* SUPPLY AND HOST
Vdd vdd 0 {vdd}
Voutref outref 0 0.3

* SEQUENCE
* Hold and az fall together at 3 us, at the end of ZERO.
Vhold hold 0 PWL(0 {vdd} 3u {vdd} 3.0002u 0)
Vaz az 0 PWL(0 0 1u 0 1.0002u {vdd} 3u {vdd} 3.0002u 0)

* PAIR, REPLICA AND REFERENCE
* Full scale is 4 uA*sin^2 at 10 MHz on top of 2*Ith, a 2 uA mean at 20 MHz.
Bpair dpair 0 I = {ith2} + (time > {tone_on} ? 4u*pow(sin(2*pi*10e6*(time-{tone_on})), 2) : 0)
Ireplica dr 0 {ith2+mismatch}
Ireference dref 0 {ith2}
Cpair dpair 0 50f              $ drains of M1 and M2
Creplica dr 0 50f              $ drain of MR and the servo input

* BLOCKS
Xmirror vdd 0 dpair dr dref iout_mirror mirror
Vsense iout_mirror iout 0
Xzero vdd 0 iout out out 0 az hold 0 vdd zero
Xaverager out outref out 0 vdd hold 0 0 averager
Ciout iout 0 10f

* TOP OF THE OUTPUT RANGE
* A second mirror drives a source held at vdd - 0.35 V, the highest out level
* the output cascode must take at full scale.
Bpair_top dpair_top 0 I = {ith2} + (time > {tone_on} ? 4u*pow(sin(2*pi*10e6*(time-{tone_on})), 2) : 0)
Ireplica_top dr_top 0 {ith2}
Ireference_top dref_top 0 {ith2}
Xmirror_top vdd 0 dpair_top dr_top dref_top iout_top mirror
Vtop iout_top 0 {vdd-0.35}

.ic v(out)=0.3
.save v(out) v(outref) v(dpair) v(dr) i(Vsense) i(Vtop) v(xmirror.out_mid) v(iout) v(xmirror_top.out_mid) v(iout_top)

.control
tran 1n 46u 0 1n

* FIGURES
let vo = v(out) - v(outref)
meas tran zero_v avg vo from=22u to=23u
meas tran fs_v avg vo from=45u to=46u
meas tran iout_zero avg i(Vsense) from=22u to=23u
meas tran iout_fs avg i(Vsense) from=45u to=46u
let ratio = (iout_fs - iout_zero)/2u
print ratio
let itop = i(Vtop)
meas tran itop_zero avg itop from=22u to=23u
meas tran itop_fs avg itop from=45u to=46u
let ratio_top = (itop_fs - itop_zero)/2u
print ratio_top
* The output cascode's V_SD; the extracted mirror has no device names, so ratio_top shows whether it holds.
let vsd = v(xmirror.out_mid) - v(iout)
meas tran vsd_fs avg vsd from=45u to=46u
let vsd_mv = 1000*vsd_fs
print vsd_mv
let vsd_top = v(xmirror_top.out_mid) - v(iout_top)
meas tran vsd_top_fs avg vsd_top from=45u to=46u
let vsd_top_mv = 1000*vsd_top_fs
print vsd_top_mv
meas tran dpair_min min v(dpair) from=45u to=46u
meas tran dr_zero avg v(dr) from=22u to=23u
.endc
.end
