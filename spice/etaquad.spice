.subckt etaquad vdd vss inp inn atbp atbn ibias out outref atout atref clk rst_n en test ready

* SIGNAL PATH
xinmux vdd vss inp inn atbp atbn in_p in_n sel_norm sel_test eq inmux
xcore vdd vss in_p in_n vba vb rgb rga sa sb sr dpair dr fg_core
xboost vdd vss rst vb vba rgb rga rstboost
xbias vdd vss ibias en sa sb sr vba dref nbias bias
xservo vdd vss dr dref vb nbias servo_amp
xmirror vdd vss dpair dr dref iout mirror
xzero vdd vss iout out boot rst az hold_zero precharge en zero
xavg out outref boot vss vdd hold clear fast averager
xtbuf vdd vss out outref atout atref boot sel_test en nbias testbuf

* SEQUENCER
* The logic runs in Icarus through d_cosim; build/etaquad_seq.vvp comes from make.
aseq_in [clk rst_n en test] [clk_d rst_n_d en_d test_d] etaquad_seq_in
.model etaquad_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
aseq [clk_d rst_n_d en_d test_d] [rst_d eq_d az_d hold_d hold_zero_d clear_d fast_d precharge_d sel_norm_d sel_test_d ready_d] etaquad_seq_logic
.model etaquad_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/etaquad_seq.vvp"]
aseq_out [rst_d eq_d az_d hold_d hold_zero_d clear_d fast_d precharge_d sel_norm_d sel_test_d ready_d] [rst eq az hold hold_zero clear fast precharge sel_norm sel_test ready] etaquad_seq_out
.model etaquad_seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.ends etaquad
