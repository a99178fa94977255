testbuf on the tester load, parked pins, and the averager's fast mode through the boot copy, 60 us transient
* PARAMETERS
.param ifs=0.9u                $ mean full-scale current into out
.param settle_start=2u         $ start of SETTLE in the fast-mode runs
.param fast_end=8u             $ fast falls after 60 cycles
.param ready=12u               $ READY, 100 cycles after the start of SETTLE
.param edge=200p

* SUPPLY AND HOST
* testbuf draws from its own source so that its current can be read.
Vdd vdd 0 {vdd}
Vddt vdd_tb 0 {vdd}
Voutref outref 0 0.3
Ibias vdd ibias 10u
Ven en 0 {vdd}
Vsink sink 0 0.5

* BIAS
Xbias vdd 0 ibias en sink sink sink vba sink nbias bias

* TESTER LOAD AND STEPS
* Mid-level DC to 5 us, then 0.3 V steps up at 7 us and down at 10 us.
* sel_test rises at 2 us; from 13 us the test copies park and the boot copy
* runs alone at 0.75, 1.2 and 0.3 V of out.
Vout out 0 PWL(0 0.525 5u 0.525 {5u+edge} 0.3 7u 0.3 {7u+edge} 0.6 10u 0.6 {10u+edge} 0.3
+ 13u 0.3 {13u+edge} 0.75 16u 0.75 {16u+edge} 1.2 19u 1.2 {19u+edge} 0.3 22u 0.3)
Vsel sel_test 0 PWL(0 0 2u 0 {2u+edge} {vdd} 13u {vdd} {13u+edge} 0)
Vboot_en boot_en 0 PWL(0 0 13u 0 {13u+edge} {vdd})
Xtb vdd_tb 0 out outref atout atref boot sel_test boot_en nbias testbuf
Cload_out atout 0 20p
Rload_out atout 0 10Meg
Cload_ref atref 0 20p
Rload_ref atref 0 10Meg
Cboot boot 0 4.8p

* PARKED PINS
* The tester holds atout at 0 V, then at vdd, while every copy is off.
Vpin pin 0 PWL(0 0 8u 0 {8u+edge} {vdd})
Xpark vdd 0 out outref pin atref_park boot_park 0 0 nbias testbuf
Cpark_ref atref_park 0 20p
Rpark_ref atref_park 0 10Meg
Cpark_boot boot_park 0 1p

* FAST MODE
* The averager is cleared until SETTLE starts, then the full-scale mean enters out
* with the 20 MHz ripple of a 10 MHz tone. fast falls after 6 us. The reference copy
* keeps fast high for 4 us more, so the difference of the two outputs across the
* fall of fast is the rejoin step alone.
Vclear clear 0 PWL(0 {vdd} {settle_start} {vdd} {settle_start+edge} 0)
Vfast_run fast_run 0 PWL(0 0 {settle_start} 0 {settle_start+edge} {vdd} {fast_end} {vdd} {fast_end+edge} 0)
Vfast_ref fast_ref 0 PWL(0 0 {settle_start} 0 {settle_start+edge} {vdd} {ready} {vdd} {ready+edge} 0)
Bin_run 0 out_run I = time > {settle_start} ? {ifs}*(1 - cos(2*pi*20e6*(time - {settle_start}))) : 0
Bin_ref 0 out_ref I = time > {settle_start} ? {ifs}*(1 - cos(2*pi*20e6*(time - {settle_start}))) : 0
Xavg_run out_run outref boot_run 0 vdd 0 clear fast_run averager
Xtb_run vdd 0 out_run outref at_run ar_run boot_run 0 vdd nbias testbuf
Xavg_ref out_ref outref boot_ref 0 vdd 0 clear fast_ref averager
Xtb_ref vdd 0 out_ref outref at_ref ar_ref boot_ref 0 vdd nbias testbuf
Cat_run at_run 0 20p
Car_run ar_run 0 20p
Cat_ref at_ref 0 20p
Car_ref ar_ref 0 20p

.save v(out) v(outref) v(atout) v(atref) v(boot) i(vddt) i(vpin) v(out_run) v(out_ref) v(boot_run)

.control
tran 1n 60u 0 5n

* CURRENTS
meas tran idd_off avg i(vddt) from=1u to=2u
meas tran idd_test avg i(vddt) from=9u to=10u
meas tran idd_boot avg i(vddt) from=15u to=16u
let idd_off_na = -1e9*idd_off
let idd_on_ua = -1e6*idd_test/2
let idd_boot_ua = -1e6*idd_boot
print idd_off_na idd_on_ua idd_boot_ua
meas tran ipark_low avg i(vpin) from=7u to=8u
meas tran ipark_high avg i(vpin) from=15u to=16u
let ipark_na = 1e9*abs(ipark_low)
if 1e9*abs(ipark_high) > ipark_na
  let ipark_na = 1e9*abs(ipark_high)
end
print ipark_na

* OFFSET
* At the mid-level the two copies sit at different levels, so atout - atref
* shows what does not cancel.
meas tran mid_out avg v(out) from=4.5u to=5u
meas tran mid_atout avg v(atout) from=4.5u to=5u
meas tran mid_atref avg v(atref) from=4.5u to=5u
let offset_mv = 1000*((mid_atout - mid_atref) - (mid_out - 0.3))
let offset_out_mv = 1000*(mid_atout - mid_out)
print offset_mv offset_out_mv

* SETTLING
* The last time atout leaves a 1 mV band round its final value after each step.
meas tran high_final avg v(atout) from=9.8u to=10u
meas tran low_final avg v(atout) from=12.8u to=13u
let err_rise = abs(v(atout) - high_final)
let err_fall = abs(v(atout) - low_final)
meas tran rise_done when err_rise=1m fall=last from=7u to=10u
meas tran fall_done when err_fall=1m fall=last from=10u to=13u
let settle_rise_ns = 1e9*(rise_done - 7u)
let settle_fall_ns = 1e9*(fall_done - 10u)
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_ns
  let settle_ns = settle_fall_ns
end
print settle_rise_ns settle_fall_ns settle_ns
meas tran peak_rise max v(atout) from=7u to=10u
let overshoot_mv = 1000*(peak_rise - high_final)
print overshoot_mv

* BOOT COPY
meas tran boot_mid avg v(boot) from=15.5u to=16u
meas tran boot_high avg v(boot) from=18.5u to=19u
meas tran boot_low avg v(boot) from=21.5u to=22u
let boot_offset_mv = 1000*(boot_mid - 0.75)
let boot_offset_low_mv = 1000*(boot_low - 0.3)
let boot_offset_high_mv = 1000*(boot_high - 1.2)
print boot_offset_mv boot_offset_low_mv boot_offset_high_mv

* FAST MODE
* Means over whole ripple periods of 50 ns. SETTLE starts at 2 us, fast falls
* at 8 us and READY comes at 12 us.
meas tran settled avg v(out_run) from=59u to=60u
let fs_v = settled - 0.3
print fs_v
meas tran run_ready avg v(out_run) from=11.9u to=12u
let fast_settle_pct = 100*(run_ready - settled)/fs_v
print fast_settle_pct
meas tran run_before avg v(out_run) from=7.9u to=8u
meas tran ref_before avg v(out_ref) from=7.9u to=8u
meas tran run_after avg v(out_run) from=8.2u to=8.3u
meas tran ref_after avg v(out_ref) from=8.2u to=8.3u
let rejoin_step_pct = 100*((run_after - ref_after) - (run_before - ref_before))/fs_v
print rejoin_step_pct
meas tran boot_track avg v(boot_run) from=7.9u to=8u
let track_mv = 1000*(boot_track - run_before)
print track_mv
.endc
.end
