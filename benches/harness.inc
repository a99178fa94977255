* Etaquad with its host: supplies, 10 uA bias while en is high, outref, 10 MHz clock with 200 ps edges, every
* input through 1 kOhm, and the tester's load on atout and atref. A bench drives en, test, the
* envelopes amp_hf and amp_lf (V peak differential), dc_bus (V differential on the test bus) and
* the common modes cm_pin and cm_bus, which follow the vdd ramp.
.include $ROOT/spice/etaquad.spice

.param fhf=10e6 flf=100e3 tramp=0.5u

* SUPPLY AND HOST
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
* The host removes ibias while en is low.
Bibias vdd ibias I = 10u*min(max(v(en)/{vdd}, 0), 1)
Voutref outref 0 0.3
Vclk clk 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
Vrst_n rst_n 0 pwl(0 0 200n 0 200.2n {vdd})
Cready ready 0 1p

* TESTER
Catout atout 0 20p
Ratout atout 0 10meg
Catref atref 0 20p
Ratref atref 0 10meg

* INPUTS
Bsrcp srcp 0 V = v(cm_pin) + 0.5*(v(amp_hf)*sin(2*pi*fhf*time) + v(amp_lf)*sin(2*pi*flf*time))
Bsrcn srcn 0 V = v(cm_pin) - 0.5*(v(amp_hf)*sin(2*pi*fhf*time) + v(amp_lf)*sin(2*pi*flf*time))
Batp srcatp 0 V = v(cm_bus) + 0.5*v(dc_bus)
Batn srcatn 0 V = v(cm_bus) - 0.5*v(dc_bus)
Rinp srcp inp 1k
Rinn srcn inn 1k
Ratbp srcatp atbp 1k
Ratbn srcatn atbn 1k

xdut vdd 0 inp inn atbp atbn ibias out outref atout atref clk rst_n en test ready etaquad
