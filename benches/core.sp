core: the function run around the drawn fg_core, 10 MHz tones of 150 then 600 mV peak, 80 us simulated
* Only fg_core is a cell of this configuration, so the other blocks come in as schematics.
.include $ROOT/spice/inmux.spice
.include $ROOT/spice/rstboost.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/servo_amp.spice
.include $ROOT/spice/mirror.spice
.include $ROOT/spice/zero.spice
.include $ROOT/spice/averager.spice
.include $ROOT/spice/testbuf.spice
.include $ROOT/benches/function.inc
.end
