function: whole detector with the sequencer, 10 MHz tones of 150 then 600 mV peak, test bus parked at 0 V, 80 us simulated
.include $ROOT/benches/function.inc
.end
