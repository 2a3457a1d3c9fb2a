// tb_trim_reset: unknown outputs of rtl/trim_sar.sv after reset and power-up (Icarus)
`timescale 1ns / 1ps

// One power-up of the controller, then the same sequence of resets, searches and input
// states. START: 0 TRIM_EN low, from X at 1 ns, clock stopped; 1 TRIM_EN tied low from time
// 0 (no edge), clock stopped; 2 TRIM_EN low from X at 1 ns, clock running from X; 3 TRIM_EN
// high from X at 1 ns, clock running, low at 501 ns; 4 TRIM_EN high from X at 1 ns, clock
// stopped, low at 201 ns.
//
// Rule of the count: from the moment the inputs are valid (1 ns; time 0 when tied) every output
// bit that is X or Z counts, sampled 0.1 ns after each input change, at each falling clock edge
// and 1 ps after every output change, with two exceptions that follow the inputs:
//  - FUSE X: FUSE is a fuse bank's static output, always a logic level in silicon; an X on it
//    in a simulation is an integration error, and code passes it through bit for bit in mission
//    mode so that the integrator sees it (a default code would hide it). Code is FUSE while
//    TRIM_EN is low and until the start edge (the third after TRIM_EN rises); the test checks
//    that code equals FUSE bit for bit there, with det_en, done and fail low and known; from
//    the start edge on, code must be known whatever FUSE is.
//  - cmp X or Z while TRIM_EN is high: the bit decided from it is unknown by right, so code
//    and fail are not counted from the first decision edge (27) that could sample it until
//    TRIM_EN falls; det_en and done still are. With TRIM_EN low (reset) cmp X counts nowhere.
// Power-up with TRIM_EN high has no reset: the flops start unknown (at random in silicon), and
// no logic without a reset input can make the outputs known, so the outputs are not counted
// until TRIM_EN first falls; the integration rule is TRIM_EN low at power-up (design notes,
// "Controller bench"). Their unknown samples before that fall are printed, not counted.
module trim_reset_case #(
    parameter int START = 0
) ();

  localparam real T_CLK = 20.0;
  localparam int W = 13;  // the controller's counts (checked against dut.W, dut.S below)
  localparam int S = 5;
  localparam int FIRST_DECISION = 3 + W + S;  // first edge that uses a sampled cmp
  localparam int DONE_EDGE = 3 + W + 5 * S;
  localparam int MAX_LINES = 10;  // printed unknowns per case

  logic clk = (START == 2 || START == 3) ? 1'bx : 1'b0;
  bit clk_run = (START == 2 || START == 3);
  logic trim_en = (START == 1) ? 1'b0 : 1'bx;
  logic [3:0] fuse = (START == 1) ? 4'b0101 : 4'bxxxx;
  logic cmp = (START == 1) ? 1'b0 : 1'bx;
  logic [3:0] code;
  logic det_en, done, fail;

  trim_sar dut (.*);  // every port on the bench's signal of its name

  initial begin
    #1;
    if (clk === 1'bx) clk = 1'b0;
    forever begin
      #(T_CLK / 2);
      if (clk_run) clk = ~clk;
    end
  end

  // ---- Counting ---------------------------------------------------------------------------------
  int unknown_outputs = 0;  // counted unknown output bits
  int failures = 0;  // wrong known values in mission mode
  int before_reset = 0;  // unknown output bits before the first TRIM_EN fall (START 3, 4)
  int samples_before = 0;
  int lines = 0;
  bit armed = 0;  // inputs valid
  bit counted = 0;  // outputs counted (after the first reset for START 3 and 4)
  bit cmp_taint = 0;  // cmp was X or Z while TRIM_EN was high, since it rose
  int edges = 0;  // rising edges since TRIM_EN rose
  bit finished = 0;

  function automatic bit unk(input logic b);
    return (b !== 1'b0) && (b !== 1'b1);
  endfunction

  always @(posedge clk) if (trim_en === 1'b1) edges++;
  always @(cmp or trim_en) if (trim_en === 1'b1 && unk(cmp)) cmp_taint = 1;

  task automatic probe(input string where);
    int n = 0;
    bit mission, skip_cf;
    string what = "";
    if (!armed) return;
    mission = (trim_en === 1'b0) || (trim_en === 1'b1 && edges < 3);  // code is FUSE
    skip_cf = cmp_taint && trim_en === 1'b1 && edges >= FIRST_DECISION;
    for (int i = 0; i < 4; i++)
      if (unk(code[i]) && !(mission && unk(fuse[i])) && !skip_cf) begin
        n++;
        what = {what, $sformatf(" code[%0d]", i)};
      end
    if (unk(det_en)) begin
      n++;
      what = {what, " det_en"};
    end
    if (unk(done)) begin
      n++;
      what = {what, " done"};
    end
    if (unk(fail) && !skip_cf) begin
      n++;
      what = {what, " fail"};
    end
    if (!counted) begin
      before_reset += n;
      samples_before++;
      return;
    end
    if (n > 0) begin
      unknown_outputs += n;
      if (lines++ < MAX_LINES)
        $display("UNKNOWN case %0d, %s at %0.1f ns:%s (code %b det_en %b done %b fail %b; TRIM_EN %b FUSE %b cmp %b)",
                 START, where, $realtime, what, code, det_en, done, fail, trim_en, fuse, cmp);
    end
    if (mission && (code !== fuse || det_en !== 1'b0 || done !== 1'b0 || fail !== 1'b0)) begin
      failures++;
      if (lines++ < MAX_LINES)
        $display("FAIL case %0d, %s at %0.1f ns: code should be FUSE: code %b (FUSE %b) det_en %b done %b fail %b",
                 START, where, $realtime, code, fuse, det_en, done, fail);
    end
  endtask

  // 1 ps after an output changes: the values that the time step settled to.
  always @(code or det_en or done or fail) #0.001 probe("output change");
  always @(negedge clk) probe("falling clock edge");

  task automatic set_inputs(input logic [3:0] f, input logic c);
    fuse = f;
    cmp = c;
    #0.1 probe("input change");
  endtask

  task automatic fall(input string where);
    trim_en = 1'b0;
    cmp_taint = 0;
    #0.1 probe(where);
  endtask

  task automatic rise();
    edges = 0;
    cmp_taint = unk(cmp);
    trim_en = 1'b1;
    #0.1 probe("TRIM_EN rose");
  endtask

  task automatic wait_edges(input int n);
    if (clk_run) while (edges < n) @(posedge clk);
    else #(n * T_CLK);
    #(T_CLK * 0.35);
  endtask

  // The four levels of a bit, and FUSE values: all codes, X, Z and a mix.
  logic lv[4] = '{1'b0, 1'b1, 1'bx, 1'bz};

  // Mission mode: every FUSE value with every cmp level, clock as it is.
  task automatic mission_sweep();
    for (int c = 0; c < 4; c++) begin
      for (int f = 0; f < 16; f++) begin
        set_inputs(4'(f), lv[c]);
        #(T_CLK * 1.3);
      end
      set_inputs(4'bxxxx, lv[c]);
      #(T_CLK * 1.3);
      set_inputs(4'bzzzz, lv[c]);
      #(T_CLK * 1.3);
      set_inputs(4'b1x0z, lv[c]);
      #(T_CLK * 1.3);
    end
    set_inputs(4'b0101, 1'b0);
  endtask

  initial begin
    if (dut.W != W || dut.S != S) begin
      $display("trim_reset_case: the controller's W = %0d, S = %0d; the bench's %0d, %0d", dut.W, dut.S, W, S);
      failures++;
    end
    // ---- Power-up
    if (START == 1) begin
      armed = 1;
      counted = 1;
      #0.1 probe("time 0, TRIM_EN tied low");
      #0.9;
    end else begin
      #1;
      if (START == 3 || START == 4) begin
        trim_en = 1'b1;
        fuse = 4'b0101;
        #0.1 armed = 1;
        probe("power-up, TRIM_EN high");
      end else begin
        trim_en = 1'b0;
        #0.1 armed = 1;
        counted = 1;
        probe("power-up, TRIM_EN low, cmp X, FUSE X");
        set_inputs(4'b0101, 1'bx);
      end
    end
    if (START == 3) begin
      #500 fall("first TRIM_EN fall, clock running");
      counted = 1;
      #0.1 probe("first TRIM_EN fall, clock running");
    end else if (START == 4) begin
      #200;
      counted = 1;
      fall("first TRIM_EN fall, no clock edge yet");
    end

    // ---- Mission mode with the clock stopped (cases 0, 1, 4) or running (2, 3), then running
    mission_sweep();
    clk_run = 1;
    mission_sweep();

    // ---- Searches with cmp at each level: outputs known through DONE and held; with cmp X or Z
    // known until the first decision, and known again at once when TRIM_EN falls.
    for (int c = 0; c < 4; c++) begin
      set_inputs(4'b0101, lv[c]);
      rise();
      wait_edges(DONE_EDGE + 5);
      fall($sformatf("TRIM_EN fell after DONE, cmp %b", lv[c]));
      wait_edges(3);
    end
    // TRIM_EN falling in each phase, cmp X (X in the flops when it falls after edge 27).
    for (int p = 0; p < 6; p++) begin
      set_inputs(4'b0110, 1'bx);
      rise();
      wait_edges(5 + p * (DONE_EDGE - 4) / 5);  // from start-up to after DONE
      fall($sformatf("TRIM_EN fell after edge %0d, cmp X", 5 + p * (DONE_EDGE - 4) / 5));
      set_inputs(4'b1001, 1'b0);
      wait_edges(2);
    end
    // FUSE X or Z during searches: code is the search's, known.
    for (int c = 0; c < 2; c++) begin
      set_inputs(4'bxxxx, lv[c]);
      rise();
      wait_edges(FIRST_DECISION + 3);
      set_inputs(4'bzzzz, lv[c]);
      wait_edges(DONE_EDGE + 3);
      fall($sformatf("TRIM_EN fell after a search with FUSE Z, cmp %b", lv[c]));
      wait_edges(2);
    end
    // cmp changing level during a search, to X and back.
    set_inputs(4'b0011, 1'b0);
    rise();
    wait_edges(FIRST_DECISION - 7);
    set_inputs(4'b0011, 1'b1);
    wait_edges(FIRST_DECISION + 5);
    set_inputs(4'b0011, 1'bx);
    wait_edges(DONE_EDGE + 2);
    fall("TRIM_EN fell after a search with cmp 0, 1, X");
    // The clock stopped with TRIM_EN high, then TRIM_EN low with no clock edge.
    set_inputs(4'b0101, 1'b1);
    rise();
    wait_edges(FIRST_DECISION + 6);
    clk_run = 0;
    #100 fall("TRIM_EN fell with the clock stopped mid-search");
    set_inputs(4'b1110, 1'bx);
    #50;
    clk_run = 1;
    wait_edges(3);
    finished = 1;
  end

endmodule

module tb_trim_reset;
  trim_reset_case #(.START(0)) case0 ();
  trim_reset_case #(.START(1)) case1 ();
  trim_reset_case #(.START(2)) case2 ();
  trim_reset_case #(.START(3)) case3 ();
  trim_reset_case #(.START(4)) case4 ();

  initial begin
    int unknown, failures;
    wait (case0.finished && case1.finished && case2.finished && case3.finished && case4.finished);
    unknown = case0.unknown_outputs + case1.unknown_outputs + case2.unknown_outputs
            + case3.unknown_outputs + case4.unknown_outputs;
    failures = case0.failures + case1.failures + case2.failures + case3.failures + case4.failures;
    $display("power-up with TRIM_EN high (no reset yet): %0d unknown output bits in %0d samples, clock running; %0d in %0d, clock stopped",
             case3.before_reset, case3.samples_before, case4.before_reset, case4.samples_before);
    $display("unknown_outputs = %0d", unknown);
    $display("reset_failures = %0d", failures);  // the figures carry the verdict
    $finish;
  end
endmodule
