// Start-up, zero, refresh and routing sequencer of the Etaquad detector.
`timescale 1ns / 1ps

module etaquad_seq #(
    parameter int RESET_CYCLES     = 40,
    parameter int EQUALIZE_CYCLES  = 10,
    parameter int HOLD_CYCLES      = 10,
    parameter int ZERO_CYCLES      = 35,   // the first copy settles from its precharge in HOLD and ZERO; 20 left 1.65% at 125 C
    parameter int SETTLE_CYCLES    = 85,   // 60 of them fast; READY stays 18.3 us after en
    parameter int FAST_CYCLES      = 60,
    parameter int PRECHARGE_CYCLES = 50,  // iout settles to the boot copy of V(out) before the pass switch closes
    parameter int REFRESH_PERIOD   = 2000   // cycles in READY between refreshes, normal mode only
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic test,
    output logic rst,
    output logic eq,
    output logic az,
    output logic hold,
    output logic hold_zero,  // hold, and also high while OFF so that the copiers park
    output logic clear,      // averager shorted to outref, so that every sequence settles from the zero
    output logic fast,
    output logic precharge,
    output logic sel_norm,
    output logic sel_test,
    output logic ready
);

  typedef enum logic [2:0] {
    OFF,
    RESET,      // inputs stay on their source while bias and servo start, since vb and vba would drag floating inputs
    EQUALIZE,   // inputs cut and shorted at their common mode, gates still tied
    HOLD,
    ZERO,
    SETTLE,
    READY,
    PRECHARGE   // end of a refresh: iout driven to V(out) before the pass switch closes, inputs routed again
  } state_t;

  state_t state;
  logic [7:0] count;
  logic [$clog2(REFRESH_PERIOD + 1)-1:0] period_count;
  logic refreshing;  // RESET to ZERO run as a refresh: out held, ready kept high
  logic [1:0] en_sync, test_sync;
  logic mode;  // test level that the current sequence routes

  // ENABLE
  // en low clears the synchroniser at once, so a dropout shorter than a clock still reaches OFF.
  // Its rise is taken through two flops, so the sequence leaves OFF synchronously.
  wire en_clear_n = rst_n & en;

  always_ff @(posedge clk or negedge en_clear_n) begin
    if (!en_clear_n) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end

  wire run_n = en_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) test_sync <= 2'b00;
    else test_sync <= {test_sync[0], test};
  end

  wire test_level = test_sync[1];

  function automatic logic [7:0] last_cycle(state_t s);
    case (s)
      RESET:     return 8'(RESET_CYCLES - 1);
      EQUALIZE:  return 8'(EQUALIZE_CYCLES - 1);
      HOLD:      return 8'(HOLD_CYCLES - 1);
      ZERO:      return 8'(ZERO_CYCLES - 1);
      SETTLE:    return 8'(SETTLE_CYCLES - 1);
      PRECHARGE: return 8'(PRECHARGE_CYCLES - 1);
      default:   return 8'd0;
    endcase
  endfunction

  function automatic state_t next_state(state_t s, logic refresh);
    case (s)
      RESET:     return EQUALIZE;
      EQUALIZE:  return HOLD;
      HOLD:      return ZERO;
      ZERO:      if (refresh) return PRECHARGE;
                 else return SETTLE;
      default:   return READY;
    endcase
  endfunction

  // STATE MACHINE
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state        <= OFF;
      count        <= '0;
      period_count <= '0;
      refreshing   <= 1'b0;
      mode         <= 1'b0;
    end else if (state == OFF || test_level != mode) begin
      state        <= RESET;
      count        <= '0;
      period_count <= '0;
      refreshing   <= 1'b0;
      mode         <= test_level;
    end else if (state == READY) begin
      if (!mode && period_count == REFRESH_PERIOD - 1) begin
        state        <= RESET;
        period_count <= '0;
        refreshing   <= 1'b1;
      end else if (!mode) begin
        period_count <= period_count + 1'b1;
      end
    end else if (count == last_cycle(state)) begin
      state      <= next_state(state, refreshing);
      count      <= '0;
      refreshing <= refreshing && state != PRECHARGE;
    end else begin
      count <= count + 1'b1;
    end
  end

  // OUTPUTS
  // The inputs return in PRECHARGE, so the pair's current is flowing again when the pass switch closes.
  // A refresh cuts them from its first RESET cycle: a tone routed through RESET pulled the first copy's
  // hold node 45 mV above its zero, more than HOLD and ZERO recover at 125 C.
  wire cut = (state == EQUALIZE) || (state == HOLD) || (state == ZERO) || (state == RESET && refreshing);
  wire zeroing = (state == RESET) || cut || (state == PRECHARGE);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      rst       <= 1'b1;
      eq        <= 1'b0;
      az        <= 1'b0;
      hold      <= 1'b0;
      hold_zero <= 1'b1;
      clear     <= 1'b1;
      fast      <= 1'b0;
      precharge <= 1'b0;
      ready     <= 1'b0;
    end else begin
      // rst drops for the first RESET cycle so that rstboost recharges its bootstrap capacitors,
      // which leak while OFF holds rst high
      rst       <= (state == OFF) || ((state == RESET) && (count != 0)) || (state == EQUALIZE);
      eq        <= cut;
      az        <= zeroing && (state != PRECHARGE);
      hold      <= zeroing;
      hold_zero <= (state == OFF) || zeroing;
      clear     <= (state == OFF) || ((state == RESET) && !refreshing);
      fast      <= (state == SETTLE) && (count < FAST_CYCLES);
      precharge <= (state == PRECHARGE);
      ready     <= (state == READY) || refreshing;
    end
  end

  // ROUTING
  // OFF routes by the test pin, so the inputs never float from both sources.
  wire route_test = (state == OFF) ? test_level : mode;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_norm <= 1'b0;
      sel_test <= 1'b0;
    end else begin
      sel_norm <= !cut && !route_test;
      sel_test <= !cut && route_test;
    end
  end

endmodule
