// Reset testbench of etaquad_seq: no output may be unknown at any sampled cycle.
`timescale 1ns / 1ps

module etaquad_seq_reset_tb;

  localparam int READY_LIMIT = 250;  // cycles from en to READY; the sequence takes 184

  logic clk = 1'b0;
  logic rst_n, en, test;
  logic rst, eq, az, hold, hold_zero, clear, fast, precharge, sel_norm, sel_test, ready;
  int failures = 0;
  int samples = 0;

  etaquad_seq dut (.*);

  always #50 clk = ~clk;

  // SAMPLING
  // Outputs are read on the falling edge, half a clock after the registers load.
  wire [10:0] outputs = {rst, eq, az, hold, hold_zero, clear, fast, precharge, sel_norm, sel_test, ready};

  always @(negedge clk) begin
    samples++;
    if ($isunknown(outputs)) begin
      failures++;
      if (failures <= 10)
        $display("%0t ns: unknown output rst eq az hold hold_zero clear fast precharge sel_norm sel_test ready = %b",
                 $time, outputs);
    end
    if (rst_n === 1'b0 && outputs !== 11'b10001100000) begin
      failures++;
      if (failures <= 10) $display("%0t ns: outputs %b in reset, OFF gives 10001100000", $time, outputs);
    end
  end

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #25;
  endtask

  task automatic await_ready(string what);
    int waited = 0;
    while (ready !== 1'b1 && waited < READY_LIMIT) begin
      cycles(1);
      waited++;
    end
    if (ready !== 1'b1) begin
      failures++;
      $display("%0t ns: no READY within %0d cycles of %s", $time, READY_LIMIT, what);
    end
  endtask

  initial begin
    // RESET WITH EACH INPUT STATE
    rst_n = 1'b0;
    en = 1'b0;
    test = 1'b0;
    for (int pattern = 0; pattern < 4; pattern++) begin
      {en, test} = 2'(pattern);
      cycles(5);
    end

    // RELEASE, THEN ENABLE
    en = 1'b0;
    test = 1'b0;
    rst_n = 1'b1;
    cycles(5);
    en = 1'b1;
    await_ready("enable");

    // RESET IN THE MIDDLE OF A SEQUENCE
    test = 1'b1;
    cycles(100);
    rst_n = 1'b0;
    cycles(5);
    rst_n = 1'b1;
    await_ready("release of rst_n in test mode");

    // RESET RELEASED WITH en HIGH, THEN A DROPOUT
    rst_n = 1'b0;
    test = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    await_ready("release of rst_n with en high");
    #10 en = 1'b0;
    #50 en = 1'b1;
    await_ready("a 50 ns dropout");
    cycles(5);

    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
