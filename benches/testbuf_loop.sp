testbuf_loop: each buffer copy of testbuf with its loop broken at the feedback gate by double injection, tester copies unloaded and on 20 pF with 10 MOhm, boot copy on 40 fF and 4.8 pF, inputs from 0.3 to 0.75 V, and the whole block closed on its heaviest loads, .ac from 10 Hz to 1 GHz, no transient

* THE LOOP
* One buffer copy on the block's own shared bias. vz and iz inject between the output and the
* feedback gate; the load goes on the output at the top level. The on and off lines stand for
* sel_test and test_off (or boot_on and boot_off), which are DC in every case here.
.subckt buffer_loop vdd in output av=0 ai=0
Iibias vdd ibias 10u
Vsink sink 0 0.5
Von on 0 {vdd}
Voff off 0 0
xbias vdd 0 ibias vdd sink sink sink vba sink nbias bias
xshared vdd 0 nbias pb pcas ncas testbuf_bias
xcopy vdd 0 in fb output on off pb pcas ncas nbias testbuf_copy
Vz output fb dc 0 ac {av}
Iz 0 fb dc 0 ac {ai}
.ends buffer_loop

Vdd vdd 0 {vdd}
Vlow low 0 0.3                  $ zero input, and outref always
Vmid mid 0 0.525
Vhigh high 0 0.75               $ a little over full scale

* ATOUT
* Unloaded, and on the tester's 20 pF with 10 MOhm, at three levels of out.
xatout_light_low_v vdd low atout_light_low_v buffer_loop av=1
xatout_light_low_i vdd low atout_light_low_i buffer_loop ai=1
xatout_light_mid_v vdd mid atout_light_mid_v buffer_loop av=1
xatout_light_mid_i vdd mid atout_light_mid_i buffer_loop ai=1
xatout_light_high_v vdd high atout_light_high_v buffer_loop av=1
xatout_light_high_i vdd high atout_light_high_i buffer_loop ai=1
xatout_heavy_low_v vdd low atout_heavy_low_v buffer_loop av=1
xatout_heavy_low_i vdd low atout_heavy_low_i buffer_loop ai=1
xatout_heavy_mid_v vdd mid atout_heavy_mid_v buffer_loop av=1
xatout_heavy_mid_i vdd mid atout_heavy_mid_i buffer_loop ai=1
xatout_heavy_high_v vdd high atout_heavy_high_v buffer_loop av=1
xatout_heavy_high_i vdd high atout_heavy_high_i buffer_loop ai=1
Cat_low_v atout_heavy_low_v 0 20p
Rat_low_v atout_heavy_low_v 0 10Meg
Cat_low_i atout_heavy_low_i 0 20p
Rat_low_i atout_heavy_low_i 0 10Meg
Cat_mid_v atout_heavy_mid_v 0 20p
Rat_mid_v atout_heavy_mid_v 0 10Meg
Cat_mid_i atout_heavy_mid_i 0 20p
Rat_mid_i atout_heavy_mid_i 0 10Meg
Cat_high_v atout_heavy_high_v 0 20p
Rat_high_v atout_heavy_high_v 0 10Meg
Cat_high_i atout_heavy_high_i 0 20p
Rat_high_i atout_heavy_high_i 0 10Meg

* ATREF
* The host holds outref at 0.3 V, so one level is enough.
xatref_light_low_v vdd low atref_light_low_v buffer_loop av=1
xatref_light_low_i vdd low atref_light_low_i buffer_loop ai=1
xatref_heavy_low_v vdd low atref_heavy_low_v buffer_loop av=1
xatref_heavy_low_i vdd low atref_heavy_low_i buffer_loop ai=1
Car_low_v atref_heavy_low_v 0 20p
Rar_low_v atref_heavy_low_v 0 10Meg
Car_low_i atref_heavy_low_i 0 20p
Rar_low_i atref_heavy_low_i 0 10Meg

* BOOT
* Lightest: iout of the zero block and its wiring in PRECHARGE. Heaviest: the averager's three
* switched units in fast mode, taken without their switches' resistance, whose zero would add phase.
xboot_light_low_v vdd low boot_light_low_v buffer_loop av=1
xboot_light_low_i vdd low boot_light_low_i buffer_loop ai=1
xboot_light_mid_v vdd mid boot_light_mid_v buffer_loop av=1
xboot_light_mid_i vdd mid boot_light_mid_i buffer_loop ai=1
xboot_light_high_v vdd high boot_light_high_v buffer_loop av=1
xboot_light_high_i vdd high boot_light_high_i buffer_loop ai=1
xboot_heavy_low_v vdd low boot_heavy_low_v buffer_loop av=1
xboot_heavy_low_i vdd low boot_heavy_low_i buffer_loop ai=1
xboot_heavy_mid_v vdd mid boot_heavy_mid_v buffer_loop av=1
xboot_heavy_mid_i vdd mid boot_heavy_mid_i buffer_loop ai=1
xboot_heavy_high_v vdd high boot_heavy_high_v buffer_loop av=1
xboot_heavy_high_i vdd high boot_heavy_high_i buffer_loop ai=1
Cbl_low_v boot_light_low_v 0 40f
Cbl_low_i boot_light_low_i 0 40f
Cbl_mid_v boot_light_mid_v 0 40f
Cbl_mid_i boot_light_mid_i 0 40f
Cbl_high_v boot_light_high_v 0 40f
Cbl_high_i boot_light_high_i 0 40f
Cbh_low_v boot_heavy_low_v 0 4.8p
Cbh_low_i boot_heavy_low_i 0 4.8p
Cbh_mid_v boot_heavy_mid_v 0 4.8p
Cbh_mid_i boot_heavy_mid_i 0 4.8p
Cbh_high_v boot_heavy_high_v 0 4.8p
Cbh_high_i boot_heavy_high_i 0 4.8p

* CLOSED LOOP
* The whole block in test mode with the boot copy on, for the peaking that the margins imply.
Iibias vdd ibias 10u
Vsink sink 0 0.5
Vout out 0 dc 0.525 ac 1
Voutref outref 0 dc 0.3 ac 1
xbias vdd 0 ibias vdd sink sink sink vba sink nbias bias
xtb vdd 0 out outref atout atref boot vdd vdd nbias testbuf
Catout atout 0 20p
Ratout atout 0 10Meg
Catref atref 0 20p
Ratref atref 0 10Meg
Cboot boot 0 4.8p

.control
ac dec 40 10 1g

* LOOP GAIN
* Middlebrook: the voltage injection gives Tv and the current injection Ti, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2). A later crossing, if any, is read too.
* ngspice does not expand {$name} in an if condition, so each test goes through plain vectors.
foreach loop atout_light_low atout_light_mid atout_light_high atout_heavy_low atout_heavy_mid atout_heavy_high atref_light_low atref_heavy_low boot_light_low boot_light_mid boot_light_high boot_heavy_low boot_heavy_mid boot_heavy_high
  let tv = -v({$loop}_v)/v(x{$loop}_v.fb)
  let iv = v.x{$loop}_i.vz#branch
  let ti = -iv/(iv + 1)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(t)
  let phase = 180/pi*cph(t)
  meas ac ugf_{$loop} when mag=0 fall=1
  meas ac phase_first_{$loop} find phase when mag=0 fall=1
  meas ac phase_last_{$loop} find phase when mag=0 fall=last
  let first = phase_first_{$loop}
  let last = phase_last_{$loop}
  let pm = 180 + first
  if last < first
    let pm = 180 + last
  end
  let pm_{$loop} = pm
end

* WORST OF THE INPUT LEVELS
foreach case atout_light atout_heavy boot_light boot_heavy
  let worst = pm_{$case}_low
  let ugf = ugf_{$case}_low
  foreach level mid high
    let pm = pm_{$case}_{$level}
    if pm < worst
      let worst = pm
      let ugf = ugf_{$case}_{$level}
    end
  end
  let pm_{$case}_deg = worst
  let ugf_{$case}_hz = ugf
end
let pm_atref_light_deg = pm_atref_light_low
let ugf_atref_light_hz = ugf_atref_light_low
let pm_atref_heavy_deg = pm_atref_heavy_low
let ugf_atref_heavy_hz = ugf_atref_heavy_low

let pm_deg = pm_atout_light_deg
foreach case atout_heavy atref_light atref_heavy boot_light boot_heavy
  let pm = pm_{$case}_deg
  if pm < pm_deg
    let pm_deg = pm
  end
end
print pm_atout_light_deg pm_atout_heavy_deg pm_atref_light_deg pm_atref_heavy_deg pm_boot_light_deg pm_boot_heavy_deg
print ugf_atout_light_hz ugf_atout_heavy_hz ugf_atref_light_hz ugf_atref_heavy_hz ugf_boot_light_hz ugf_boot_heavy_hz
print pm_deg

* PEAKING
let peak_atout_db = vecmax(db(v(atout)))
let peak_atref_db = vecmax(db(v(atref)))
let peak_boot_db = vecmax(db(v(boot)))
print peak_atout_db peak_atref_db peak_boot_db
.endc
.end
