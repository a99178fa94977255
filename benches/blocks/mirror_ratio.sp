mirror block bench: output current at 0.9 V at zero input and with the pair 2 uA higher

* SUPPLY
Vdd vdd 0 {vdd}

* PAIR, REPLICA AND REFERENCE
Ipair dpair 0 160n              $ 2*Ith, zero input
Ireplica dr 0 160n
Ireference dref 0 160n

* OUTPUT
Xmirror vdd 0 dpair dr dref iout mirror
Vout iout 0 0.9

.control
dc Ipair 160n 2.16u 2u

* FIGURES
let iout = i(Vout)
let izero_na = 1e9*iout[0]
let ratio = (iout[1] - iout[0])/2u
print izero_na
print ratio
.endc
.end
