model block run: input switches, fg_core, rstboost, bias, servo and mirror, DC staircase of V1 - V2 after the gates are released, 24.5 us simulated
.param tramp=0.5u

* SUPPLY AND HOST
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ibias vdd ibias 10u
Ven en 0 pwl(0 0 {tramp} {vdd})

* CONTROLS
* rst low for the first microsecond so that rstboost charges its capacitors, then high until 4 us.
Vrst rst 0 pwl(0 0 1u 0 1.0002u {vdd} 4u {vdd} 4.0002u 0)
Vsel_norm sel_norm 0 pwl(0 0 {tramp} {vdd})
Vsel_test sel_test 0 0
Veq eq 0 0

* INPUT STAIRCASE
* 1 us a level from 5 us, each read over its last 0.4 us; the levels are listed in etaquad.model.
Vdiff diff 0 pwl(0 0 5u 0 5.02u 0.05 6u 0.05 6.02u -0.05 7u -0.05 7.02u 0.1 8u 0.1 8.02u -0.1 9u -0.1 9.02u 0.15
+ 10u 0.15 10.02u -0.15 11u -0.15 11.02u 0.2 12u 0.2 12.02u -0.2 13u -0.2 13.02u 0.25 14u 0.25 14.02u -0.25
+ 15u -0.25 15.02u 0.3 16u 0.3 16.02u -0.3 17u -0.3 17.02u 0.4 18u 0.4 18.02u -0.4 19u -0.4 19.02u 0.5
+ 20u 0.5 20.02u -0.5 21u -0.5 21.02u 0.6 22u 0.6 22.02u -0.6 23u -0.6 23.02u 0 25u 0)
Bsrcp srcp 0 V = v(vdd)/2 + 0.5*v(diff)
Bsrcn srcn 0 V = v(vdd)/2 - 0.5*v(diff)
Rinp srcp inp 1k
Rinn srcn inn 1k
Ratbp atbp 0 1k
Ratbn atbn 0 1k

* BLOCKS
* The drains reach the mirror through ammeters; iout is held near the middle of the output range.
xinmux vdd 0 inp inn atbp atbn in_p in_n sel_norm sel_test eq inmux
xcore vdd 0 in_p in_n vba vb rgb rga sa sb sr dpair_core dr_core fg_core
xboost vdd 0 rst vb vba rgb rga rstboost
xbias vdd 0 ibias en sa sb sr vba dref nbias bias
xservo vdd 0 dr dref vb nbias servo_amp
xmirror vdd 0 dpair dr dref iout mirror
Vpair dpair dpair_core 0
Vreplica dr dr_core 0
Viout iout 0 0.5

.control
set num_threads=1
save v(diff) i(Vpair) i(Vreplica) i(Viout) v(sa) v(sb) v(xcore.fg1) v(xcore.fg2)
tran 2n 24.5u 0 10n
wrdata pair.dat v(diff) i(Vpair) i(Vreplica) i(Viout) v(sa) v(sb) v(xcore.fg1) v(xcore.fg2)
.endc
.end
