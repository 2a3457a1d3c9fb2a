// trim_sar: the gain-trim controller of skarn_lna, a 4-bit successive-approximation search
// on stage 2's feedback, MSB first from midcode, with a final compare that flags a target
// outside the range (FAIL). TRIM_EN low resets it asynchronously and applies FUSE; the
// sequence and its timing are in docs/design-notes.md (section "Trim controller").
`timescale 1ns / 1ps

module trim_sar #(
    parameter int W = 13,  // clock cycles from det_en rising to the first bit's S-count
    parameter int S = 5    // clock cycles from each code change to its cmp sample; cmp passes
                           // a two-flop synchroniser, so the analog path has S - 2 cycles
) (
    input  logic       clk,
    input  logic       trim_en,  // asynchronous: 0 = mission mode, controller reset
    input  logic [3:0] fuse,     // fused code, applied while TRIM_EN = 0
    input  logic       cmp,      // asynchronous: 1 = RF_OUT above REF
    output logic [3:0] code,     // to the stage-2 switches and the TRIM pins
    output logic       det_en,   // detectors and comparator on
    output logic       done,     // the search has ended (until TRIM_EN falls)
    output logic       fail      // with done: the target lies outside the trim range
);

  // Counter wide enough for W - 1 and S - 1.
  localparam int NMAX = (W > S) ? W : S;
  localparam int CW = (NMAX > 2) ? $clog2(NMAX) : 1;
  localparam logic [CW-1:0] W_LOAD = CW'(W - 1);
  localparam logic [CW-1:0] S_LOAD = CW'(S - 1);

  // S covers the cmp synchroniser's two cycles and at least one of settling.
  if (W < 1 || S < 3) begin : g_bad_params
    $error("trim_sar: needs W >= 1 and S >= 3");
  end

  // Reset synchroniser: asserts with TRIM_EN low, releases two edges after TRIM_EN rises.
  logic [1:0] en_sync;
  always_ff @(posedge clk or negedge trim_en) begin
    if (!trim_en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end
  logic rst_n;
  assign rst_n = en_sync[1];

  // Comparator synchroniser.
  logic [1:0] cmp_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sync <= 2'b00;
    else cmp_sync <= {cmp_sync[0], cmp};
  end
  logic cmp_s;
  assign cmp_s = cmp_sync[1];

  typedef enum logic [2:0] {
    IDLE   = 3'd0,  // reset state: waits one edge after release
    SETTLE = 3'd1,  // W cycles of detector start-up at code 1000
    STEP   = 3'd2,  // S cycles, then one bit decided
    CHECK  = 3'd3,  // S cycles, then the final code compared once more
    HOLD   = 3'd4   // done; code held
  } state_t;

  state_t        state;
  logic [CW-1:0] cnt;       // cycles left in the current wait
  logic [3:0]    code_q;    // search code
  logic [3:0]    bit_q;     // one-hot: the bit under trial
  logic          run_q;     // 1: code is the search code; 0: code is fuse
  logic          det_en_q;
  logic          done_q;
  logic          fail_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      cnt      <= '0;
      code_q   <= 4'b0000;
      bit_q    <= 4'b0000;
      run_q    <= 1'b0;
      det_en_q <= 1'b0;
      done_q   <= 1'b0;
      fail_q   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          run_q    <= 1'b1;
          det_en_q <= 1'b1;
          code_q   <= 4'b1000;
          bit_q    <= 4'b1000;
          cnt      <= W_LOAD;
          state    <= SETTLE;
        end
        SETTLE: begin
          if (cnt == '0) begin
            cnt   <= S_LOAD;
            state <= STEP;
          end else begin
            cnt <= cnt - 1'b1;
          end
        end
        STEP: begin
          if (cnt == '0) begin
            // Decide the bit under trial, then try the next lower one.
            code_q <= (cmp_s ? (code_q & ~bit_q) : code_q) | (bit_q >> 1);
            bit_q  <= bit_q >> 1;
            cnt    <= S_LOAD;
            if (bit_q == 4'b0001) state <= CHECK;
          end else begin
            cnt <= cnt - 1'b1;
          end
        end
        CHECK: begin
          if (cnt == '0) begin
            fail_q   <= ((code_q == 4'b0000) && cmp_s) || ((code_q == 4'b1111) && !cmp_s);
            done_q   <= 1'b1;
            det_en_q <= 1'b0;
            state    <= HOLD;
          end else begin
            cnt <= cnt - 1'b1;
          end
        end
        HOLD: ;
        default: state <= IDLE;  // unreachable codes restart the search
      endcase
    end
  end

  // TRIM_EN low also forces the outputs here, so they hold FUSE and 0 whatever the flops hold
  // (a TRIM_EN tied low from power-up never gives the flops' reset an edge in simulation).
  assign code   = (trim_en && run_q) ? code_q : fuse;
  assign det_en = trim_en && det_en_q;
  assign done   = trim_en && done_q;
  assign fail   = trim_en && fail_q;

endmodule
