// tb_trim_sar: directed, self-checking test of rtl/trim_sar.sv (Icarus, iverilog -g2012).
`timescale 1ns / 1ps

module tb_trim_sar;

  // The controller's counts as rtl/trim_sar.sv declares them (checked against the DUT at time 0).
  localparam int W = 13;
  localparam int S = 5;
  localparam real T_CLK = 20.0;  // 50 MHz
  // The comparator model answers right only this long after det_en rises and after a code
  // change: 10 ns inside the windows that W, S and the two-flop cmp synchroniser leave.
  localparam real T_START = (W + S - 2) * T_CLK - 10.0;
  localparam real T_SETTLE = (S - 2) * T_CLK - 10.0;
  // DONE rises on this clock edge after TRIM_EN rises: 2 synchroniser edges, 1 start edge,
  // W, then 4 bits and the final compare at S each.
  localparam int DONE_EDGE = 3 + W + 5 * S;
  localparam int TIMEOUT_EDGES = 200;
  localparam logic [3:0] FUSE_A = 4'b0101;
  localparam logic [3:0] FUSE_B = 4'b0011;

  // Gain per code at the trim condition, dB: monotonic, steps 0.25 to 0.45 dB.
  real gain_db[16] = '{
      12.00, 12.35, 12.60, 13.00, 13.30, 13.75, 14.05, 14.40,
      14.70, 15.10, 15.45, 15.80, 16.15, 16.45, 16.90, 17.20
  };
  localparam real HALF_STEP_DB = 0.175;  // the decision's offset: half a 0.35 dB step

  // ---- DUT ----------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       trim_en;  // X until the first reset at 1 ns
  logic [3:0] fuse = FUSE_A;
  logic       cmp = 1'b0;
  logic [3:0] code;
  logic       det_en, done, fail;

  trim_sar dut (.*);  // the controller as built; every port on the bench's signal of its name

  always #(T_CLK / 2) clk = ~clk;  // rising edges at 10, 30, 50 ... ns

  // ---- Comparator model -----------------------------------------------------------------
  typedef enum int {
    M_GAIN,         // gain table against target_db
    M_REF_MISSING,  // REF_IN absent: RF_OUT always above
    M_RF_MISSING,   // RF_IN absent: RF_OUT never above
    M_STUCK0,       // cmp stuck at 0, whatever det_en
    M_STUCK1        // cmp stuck at 1, whatever det_en
  } mode_t;

  mode_t mode = M_GAIN;
  real   target_db = 15.5;
  real   t_det_on = 0.0;
  real   t_code = 0.0;

  always @(posedge det_en) t_det_on = $realtime;
  always @(code) t_code = $realtime;

  function automatic logic decision(input logic [3:0] c);
    case (mode)
      M_REF_MISSING: decision = 1'b1;
      M_RF_MISSING:  decision = 1'b0;
      default:       decision = (gain_db[c] > target_db + HALF_STEP_DB);
    endcase
  endfunction

  // cmp changes on a 1 ns grid offset from the clock: asynchronous to it.
  initial begin
    #0.5;
    forever begin
      if (mode == M_STUCK0) cmp = 1'b0;
      else if (mode == M_STUCK1) cmp = 1'b1;
      else if (det_en !== 1'b1) cmp = 1'b0;
      else if ($realtime - t_det_on < T_START || $realtime - t_code < T_SETTLE)
        cmp = ~decision(code);
      else cmp = decision(code);
      #1;
    end
  end

  // ---- Observers --------------------------------------------------------------------------
  int edges = 0;  // clock edges since TRIM_EN rose
  int done_edge = -1;
  int deten_edge = -1;
  int deten_low_in_search = 0;  // edges on which det_en was low between its rise and done
  logic [3:0] trace[$];  // codes seen while TRIM_EN is high

  always @(posedge clk) if (trim_en === 1'b1) edges++;
  always @(posedge done) done_edge = edges;
  always @(posedge det_en) deten_edge = edges;
  always @(code) if (trim_en === 1'b1) trace.push_back(code);
  always @(posedge clk)
    if (trim_en === 1'b1 && deten_edge >= 0 && done !== 1'b1 && det_en !== 1'b1)
      deten_low_in_search++;

  // No X or Z on any output once the first reset has been applied (at 1 ns).
  int xz_events = 0;
  bit xz_armed = 0;
  always @(code or det_en or done or fail or posedge clk or negedge clk)
    // (XOR reduction: Icarus 13.0's $isunknown returns 1 on a concatenation of known bits.)
    if (xz_armed && ((^{code, det_en, done, fail}) === 1'bx)) begin
      xz_events++;
      if (xz_events <= 5)
        $display("  X/Z on outputs at %0t ns: code=%b det_en=%b done=%b fail=%b", $time, code,
                 det_en, done, fail);
    end

  // ---- Case bookkeeping ------------------------------------------------------------------------
  int failures = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) $display("PASS %-22s %s", name, detail);
    else begin
      $display("FAIL %-22s %s", name, detail);
      failures++;
    end
  endtask

  function automatic string trace_str();
    string s = "";
    foreach (trace[i]) s = {s, (i ? " " : ""), $sformatf("%b", trace[i])};
    return s;
  endfunction

  // Highest code whose gain is at or below target + half a step (the table is monotonic).
  function automatic logic [3:0] floor_code(input real tgt);
    logic [3:0] r = 4'd0;
    for (int c = 0; c < 16; c++) if (gain_db[c] <= tgt + HALF_STEP_DB) r = 4'(c);
    return r;
  endfunction

  // Code whose gain is nearest the target.
  function automatic logic [3:0] nearest_code(input real tgt);
    logic [3:0] r = 4'd0;
    real best = 1.0e9;
    for (int c = 0; c < 16; c++)
      if ((gain_db[c] - tgt) * (gain_db[c] - tgt) < best) begin
        best = (gain_db[c] - tgt) * (gain_db[c] - tgt);
        r = 4'(c);
      end
    return r;
  endfunction

  // TRIM_EN low for a few clocks, then high between two edges; returns when DONE rises or
  // after TIMEOUT_EDGES edges.
  task automatic run_search(input logic [3:0] fuse_value);
    trim_en = 1'b0;
    fuse = fuse_value;
    repeat (4) @(posedge clk);
    #(T_CLK * 0.3);
    edges = 0;
    done_edge = -1;
    deten_edge = -1;
    deten_low_in_search = 0;
    trace.delete();
    trim_en = 1'b1;
    while (done !== 1'b1 && edges < TIMEOUT_EDGES) @(posedge clk);
    #1;
  endtask

  // A search case: the end state against what is expected, DONE's edge, det_en's behaviour,
  // and the code held for 30 clocks after DONE.
  task automatic search_case(input string name, input mode_t m, input real tgt,
                             input logic [3:0] exp_code, input logic exp_fail,
                             input string exp_trace);
    logic [3:0] end_code;
    logic end_fail, end_done;
    bit ok;
    bit held = 1;
    string why = "";
    mode = m;
    target_db = tgt;
    run_search(FUSE_A);
    end_code = code;
    end_fail = fail;
    end_done = done;
    repeat (30) begin
      @(negedge clk);
      if (code !== end_code || fail !== end_fail || done !== 1'b1 || det_en !== 1'b0) held = 0;
    end
    ok = (end_done === 1'b1) && (end_code === exp_code) && (end_fail === exp_fail);
    if (!ok) why = {why, " [end state]"};
    if (done_edge != DONE_EDGE) begin
      ok = 0;
      why = {why, " [DONE edge]"};
    end
    if (deten_edge != 3 || deten_low_in_search != 0) begin
      ok = 0;
      why = {why, " [det_en during search]"};
    end
    if (!held) begin
      ok = 0;
      why = {why, " [not held after DONE]"};
    end
    if (exp_trace != "" && trace_str() != exp_trace) begin
      ok = 0;
      why = {why, " [trace]"};
    end
    report(name, ok, $sformatf(
           "code=%b fail=%b done=%b DONE on edge %0d (expected code=%b fail=%b edge %0d) trace: %s%s",
           end_code, end_fail, end_done, done_edge, exp_code, exp_fail, DONE_EDGE, trace_str(),
           why));
  endtask

  // ---- The cases ---------------------------------------------------------------------------
  initial begin
    logic [3:0] fl, nr;
    bit ok;
    report("counts", dut.W == W && dut.S == S,
           $sformatf("the controller's W = %0d, S = %0d; the bench's %0d, %0d", dut.W, dut.S, W, S));

    // Power-up: TRIM_EN from X to 0 at 1 ns, before any clock edge.
    #1 trim_en = 1'b0;
    #1 xz_armed = 1;
    ok = (code === FUSE_A) && (det_en === 1'b0) && (done === 1'b0) && (fail === 1'b0);
    report("power_up_reset", ok, $sformatf(
           "before the first clock edge: code=%b (fuse %b) det_en=%b done=%b fail=%b", code,
           FUSE_A, det_en, done, fail));

    // Mission mode: code follows FUSE while TRIM_EN is low, clock running.
    repeat (3) @(posedge clk);
    fuse = FUSE_B;
    #1;
    ok = (code === FUSE_B);
    repeat (3) @(posedge clk);
    ok = ok && (code === FUSE_B) && !det_en && !done && !fail;
    report("mission_mode_fuse", ok, $sformatf("fuse %b -> code=%b det_en=%b done=%b fail=%b",
                                               FUSE_B, code, det_en, done, fail));

    // Normal searches on the stated table (target: 15.5 dB, the tester's pad).
    fl = floor_code(15.5);
    nr = nearest_code(15.5);
    $display("  table: target 15.5 dB, floor(target + %.3f) = %b, nearest = %b", HALF_STEP_DB, fl,
             nr);
    search_case("normal_15.5dB", M_GAIN, 15.5, 4'b1010, 1'b0, "1000 1100 1010 1011 1010");
    search_case("normal_12.1dB_code0", M_GAIN, 12.1, 4'b0000, 1'b0, "");
    search_case("normal_16.9dB_code14", M_GAIN, 16.9, 4'b1110, 1'b0, "");
    search_case("target_above_range", M_GAIN, 17.5, 4'b1111, 1'b1, "");
    search_case("target_below_range", M_GAIN, 11.5, 4'b0000, 1'b1, "");

    // Cases that cannot converge (R5).
    search_case("missing_ref", M_REF_MISSING, 15.5, 4'b0000, 1'b1,
                "1000 0100 0010 0001 0000");
    search_case("missing_rf", M_RF_MISSING, 15.5, 4'b1111, 1'b1, "1000 1100 1110 1111");
    search_case("cmp_stuck_0", M_STUCK0, 15.5, 4'b1111, 1'b1, "1000 1100 1110 1111");
    search_case("cmp_stuck_1", M_STUCK1, 15.5, 4'b0000, 1'b1, "1000 0100 0010 0001 0000");

    // TRIM_EN low after DONE with FAIL: everything clears at once, code = FUSE.
    trim_en = 1'b0;
    #1;
    ok = (code === FUSE_A) && (det_en === 1'b0) && (done === 1'b0) && (fail === 1'b0);
    report("reset_after_fail", ok, $sformatf(
           "1 ns after TRIM_EN fell: code=%b (fuse %b) det_en=%b done=%b fail=%b", code, FUSE_A,
           det_en, done, fail));

    // TRIM_EN low mid-search (asynchronous reset between clock edges).
    mode = M_GAIN;
    target_db = 15.5;
    trim_en = 1'b0;
    fuse = FUSE_A;
    repeat (4) @(posedge clk);
    #(T_CLK * 0.3);
    trim_en = 1'b1;
    repeat (3 + W + 3 * S) @(posedge clk);  // between the second and third bits
    #(T_CLK * 0.45);
    ok = (det_en === 1'b1) && (done === 1'b0) && (code !== FUSE_A);
    trim_en = 1'b0;
    #0.1;
    ok = ok && (code === FUSE_A) && (det_en === 1'b0) && (done === 1'b0) && (fail === 1'b0);
    report("trim_en_low_mid_search", ok, $sformatf(
           "0.1 ns after TRIM_EN fell (no clock edge): code=%b (fuse %b) det_en=%b done=%b fail=%b",
           code, FUSE_A, det_en, done, fail));
    // Held in reset with the clock running; FUSE still passes through.
    repeat (5) @(posedge clk);
    fuse = FUSE_B;
    repeat (5) @(posedge clk);
    #1;
    ok = (code === FUSE_B) && (det_en === 1'b0) && (done === 1'b0) && (fail === 1'b0);
    report("held_in_reset", ok, $sformatf("10 clocks later, fuse %b: code=%b det_en=%b done=%b fail=%b",
                                           FUSE_B, code, det_en, done, fail));
    // A full search after that reset.
    search_case("search_after_reset", M_GAIN, 15.5, 4'b1010, 1'b0, "1000 1100 1010 1011 1010");

    // Outputs never X or Z after the first reset (monitored throughout).
    report("no_x_or_z", xz_events == 0, $sformatf("%0d X/Z events on outputs after 1 ns",
                                                    xz_events));

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tb_trim_sar: %0d failing cases", failures);
    $finish;
  end

endmodule
