zero_skew_high: whole detector with the pair's current 50 nA high (25 nA at iout, about 3 sigma), both hold nodes at the end of the first ZERO against 40 us, zero input and full scale, 60 us simulated
.param skew=50n
.include $ROOT/benches/zero_skew.inc
.end
