// tb_trim_model: self-checking bench of rtl/trim_sar.sv around the real-number model (Icarus)
`timescale 1ns / 1ps

module tb_trim_model;

  // ---- Fixed figures --------------------------------------------------------------------------
  localparam real T_CLK = 20.0;  // 50 MHz
  // The controller's counts as rtl/trim_sar.sv declares them (checked against the DUT at time 0).
  localparam int W = 13;
  localparam int S = 5;
  // DONE rises on this clock edge counted from the first edge after TRIM_EN rises: 2 edges of
  // reset synchroniser, 1 start edge, W, then four bits and the final compare at S each.
  localparam int DONE_EDGE = 3 + W + 5 * S;
  localparam int DETEN_EDGE = 3;  // det_en rises on the start edge
  localparam int TIMEOUT_EDGES = 120;
  localparam int HOLD_EDGES = 20;  // clocks after DONE over which the outputs must hold
  localparam real RF0_DBM = -30.0;  // the tester's RF_IN tone; REF_IN moves the target
  localparam real NEAR_DB = 0.01;  // "at a code": the trip this far above or below its gain
  localparam real CHATTER_V = 0.2e-3;  // chatter band on |det_diff| (the comparator's 0.2 mV)
  localparam real ABSENT_DBM = -200.0;  // a tone that is missing
  localparam logic [3:0] FUSE_A = 4'b0101;
  localparam logic [3:0] FUSE_B = 4'b1010;

  // ---- Controller and model ---------------------------------------------------------------------
  logic clk = 1'b0;
  bit clk_run = 1'b1;  // 0 stops the clock at its present level
  logic trim_en;  // X until the first reset
  logic [3:0] fuse = FUSE_A;
  logic cmp_model;  // the model's comparator
  logic cmp_ovr = 1'b0;  // the bench's comparator, for overridden modes
  logic cmp;  // into the controller
  logic [3:0] code;
  logic det_en, done, fail;

  trim_sar dut (.*);  // every port on the bench's signal of its name

  skarn_lna_model model (
      .code(code),
      .det_en(det_en),
      .clk(clk),
      .cmp(cmp_model)
  );

  initial forever begin  // rising edges at 10, 30, 50 ... ns while running
    #(T_CLK / 2);
    if (clk_run) clk = ~clk;
  end

  // ---- Comparator modes ----------------------------------------------------------------------
  typedef enum int {
    C_MODEL,    // the model's cmp
    C_STUCK0,   // stuck at 0, whatever det_en
    C_STUCK1,   // stuck at 1, whatever det_en
    C_CHATTER   // the model's cmp, but random while |det_diff| < CHATTER_V with det_en high
  } cmode_t;
  cmode_t cmode = C_MODEL;
  int seed = 1;  // fixed seed of the chatter
  int chatter_toggles = 0;

  assign cmp = (cmode == C_MODEL) ? cmp_model : cmp_ovr;

  function automatic real det_diff(input logic [3:0] k);
    return model.det_diff_v(int'(k));
  endfunction

  // On a 1 ns grid offset from the clock: asynchronous to it.
  initial begin
    logic r;
    #0.37;
    forever begin
      case (cmode)
        C_STUCK0: cmp_ovr = 1'b0;
        C_STUCK1: cmp_ovr = 1'b1;
        C_CHATTER:
        if (det_en === 1'b1 && (^code) !== 1'bx && det_diff(code) < CHATTER_V
            && det_diff(code) > -CHATTER_V) begin
          r = 1'($random(seed));
          if (r !== cmp_ovr) chatter_toggles++;
          cmp_ovr = r;
        end else cmp_ovr = cmp_model;
        default: cmp_ovr = cmp_model;
      endcase
      #1;
    end
  end

  // ---- Observers --------------------------------------------------------------------------------
  int edges = 0;  // rising clock edges since TRIM_EN rose
  int done_edge = -1, fail_edge = -1, deten_edge = -1, deten_fall_edge = -1;
  real t_edge = 0.0, t_done = -1.0;
  bit done_on_edge = 0;  // DONE rose in the same time step as a counted clock edge
  logic [3:0] trace[$];  // codes seen while TRIM_EN is high
  logic [3:0] exp_path[$];  // the path that a search must take

  always @(posedge clk)
    if (trim_en === 1'b1) begin
      edges++;
      t_edge = $realtime;
    end
  always @(posedge done) begin
    done_edge = edges;
    t_done = $realtime;
    done_on_edge = (t_done == t_edge);
  end
  always @(posedge fail) fail_edge = edges;
  always @(posedge det_en) deten_edge = edges;
  always @(negedge det_en) deten_fall_edge = edges;
  always @(code) if (trim_en === 1'b1) trace.push_back(code);

  // ---- Bookkeeping --------------------------------------------------------------------------------
  int failures = 0;
  int searches = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // (Two functions: Icarus 13.0 mishandles a queue as a function argument.)
  function automatic string trace_str();
    string s = "";
    foreach (trace[i]) s = {s, (i ? " " : ""), $sformatf("%b", trace[i])};
    return s;
  endfunction

  function automatic string exp_path_str();
    string s = "";
    foreach (exp_path[i]) s = {s, (i ? " " : ""), $sformatf("%b", exp_path[i])};
    return s;
  endfunction

  // ---- The model's own decision and trip ------------------------------------------------------------
  // Target rule. The target T is the gain at which the model's det_diff crosses zero for the
  // bench's tones (its trip, found by bisection on the model's det_diff_v). The model's cmp is
  // det_diff > 0, and the controller keeps a bit when cmp = 0, so a search must return
  // r = the highest code whose det_diff is at or below zero (code 0 when none is), with FAIL
  // when det_diff > 0 at r = 0000 or det_diff <= 0 at r = 1111; the codes it visits are the SAR
  // path of those decisions. Both are checked exactly. Also checked: gain(r) <= T < gain(r + 1),
  // so r is the code nearest T when T lies in the lower half of r's step and the next-nearest
  // (one below the nearest) in the upper half; a trip exactly halfway goes to the lower code.
  // The search is a floor of the trip: delta + e was sized to put the trip half a step above the
  // tester's target so that the floor is the code nearest the target (on the drawn top it lies
  // just under the target at tt, ss_hot and ff_cold: design notes, Trim controller); this bench
  // places the trip itself and does not check where a given pad puts it.
  function automatic bit decide(input logic [3:0] k);
    return det_diff(k) > 0.0;
  endfunction

  function automatic logic [3:0] floor_code();
    logic [3:0] r = 4'd0;
    for (int k = 0; k < 16; k++) if (!decide(4'(k))) r = 4'(k);
    return r;
  endfunction

  // The SAR path of the model's decisions (into exp_path: codes in the order they appear), the
  // end code and FAIL.
  task automatic sar_path(output logic [3:0] c, output logic f);
    logic [3:0] b = 4'b1000;
    exp_path.delete();
    c = 4'b1000;
    exp_path.push_back(c);
    for (int i = 0; i < 4; i++) begin
      logic [3:0] n;
      n = (decide(c) ? (c & ~b) : c) | (b >> 1);
      if (n != c) exp_path.push_back(n);
      c = n;
      b = b >> 1;
    end
    f = ((c == 4'b0000) && decide(c)) || ((c == 4'b1111) && !decide(c));
  endtask

  // The trip in dB of gain at the present RF_IN level: the RF_IN level at which code 0 trips,
  // moved by code 0's gain (bounded by the search's range, -80 to +20 dBm).
  function automatic real trip_gain_db();
    real lo = -80.0, hi = 20.0, mid, saved;
    saved = model.rf_in_dbm;
    for (int i = 0; i < 80; i++) begin
      mid = 0.5 * (lo + hi);
      model.rf_in_dbm = mid;
      if (model.det_diff_v(0) > 0.0) hi = mid;
      else lo = mid;
    end
    model.rf_in_dbm = saved;
    return model.gain_db(0) + 0.5 * (lo + hi) - saved;
  endfunction

  // Tones: RF_IN at RF0_DBM, REF_IN set so that the model's trip lies at tgt_db of gain.
  task automatic place_target(input real tgt_db);
    real lo = -80.0, hi = 20.0, mid;
    model.rf_in_dbm = RF0_DBM + tgt_db - model.gain_db(0);  // code 0 then sits at the target
    for (int i = 0; i < 80; i++) begin
      mid = 0.5 * (lo + hi);
      model.ref_in_dbm = mid;
      if (model.det_diff_v(0) > 0.0) lo = mid;
      else hi = mid;
    end
    model.ref_in_dbm = 0.5 * (lo + hi);
    model.rf_in_dbm = RF0_DBM;
    ->model.conditions_changed;
  endtask

  task automatic set_tones(input real rf_dbm, input real ref_dbm);
    model.rf_in_dbm = rf_dbm;
    model.ref_in_dbm = ref_dbm;
    ->model.conditions_changed;
  endtask

  // ---- Running a search ---------------------------------------------------------------------------------
  // TRIM_EN low for a few clocks, then high between two edges.
  task automatic release_trim();
    trim_en = 1'b0;
    repeat (3) @(posedge clk);
    #(T_CLK * 0.3);
    edges = 0;
    done_edge = -1;
    fail_edge = -1;
    deten_edge = -1;
    deten_fall_edge = -1;
    t_done = -1.0;
    done_on_edge = 0;
    trace.delete();
    trim_en = 1'b1;
  endtask

  task automatic wait_done();
    while (done !== 1'b1 && edges < TIMEOUT_EDGES) @(posedge clk);
    #1;
  endtask

  // The end of a search: DONE on time and with its edge, det_en high from the start edge to
  // DONE, FAIL only with DONE, the end state, the path, and the outputs held after DONE.
  task automatic check_end(input string name, input logic [3:0] exp_code, input logic exp_fail,
                           input bit check_path);
    logic [3:0] end_code;
    logic end_fail;
    bit held = 1;
    searches++;
    check(done === 1'b1 && done_edge == DONE_EDGE && done_on_edge, $sformatf(
          "%s: DONE on edge %0d (expected %0d; rose at %0.2f ns, %0s)", name, done_edge,
          DONE_EDGE, t_done, done_on_edge ? "on that edge" : "not on a clock edge"));
    check(deten_edge == DETEN_EDGE && deten_fall_edge == done_edge && det_en === 1'b0,
          $sformatf("%s: det_en rose on edge %0d and fell on edge %0d (expected %0d and DONE's %0d)",
                    name, deten_edge, deten_fall_edge, DETEN_EDGE, done_edge));
    check(fail === exp_fail && (!exp_fail || fail_edge == done_edge), $sformatf(
          "%s: FAIL %b, rose on edge %0d (expected %b with DONE)", name, fail, fail_edge,
          exp_fail));
    check(code === exp_code, $sformatf("%s: code %b (expected %b)", name, code, exp_code));
    if (check_path)
      check(trace_str() == exp_path_str(), $sformatf(
            "%s: path %s (expected %s)", name, trace_str(), exp_path_str()));
    end_code = code;
    end_fail = fail;
    repeat (HOLD_EDGES) begin
      @(negedge clk);
      if (code !== end_code || fail !== end_fail || done !== 1'b1 || det_en !== 1'b0) held = 0;
    end
    check(held, $sformatf("%s: outputs did not hold for %0d clocks after DONE", name,
                          HOLD_EDGES));
  endtask

  // A search with the model's comparator against its own decision, trip and nearest code.
  task automatic model_case(input string name);
    logic [3:0] c;
    logic f;
    real t;
    sar_path(c, f);
    check(c == floor_code(), $sformatf(
          "%s: the SAR path of the model's decisions ends at %b, its floor is %b", name, c,
          floor_code()));
    t = trip_gain_db();
    if (!f) begin
      check(model.gain_db(int'(c)) <= t && (c == 4'b1111 || t < model.gain_db(int'(c) + 1)),
            $sformatf("%s: trip %0.3f dB not in code %b's step (%0.3f dB)", name, t, c,
                      model.gain_db(int'(c))));
    end else begin
      check(t < model.gain_db(0) || t >= model.gain_db(15), $sformatf(
            "%s: FAIL expected with the trip at %0.3f dB, inside %0.3f to %0.3f dB", name, t,
            model.gain_db(0), model.gain_db(15)));
    end
    release_trim();
    wait_done();
    check_end(name, c, f, 1'b1);
  endtask

  // A search with the target placed at tgt_db.
  task automatic target_case(input string name, input real tgt_db);
    real t;
    place_target(tgt_db);
    t = trip_gain_db();
    check(t > tgt_db - 1e-6 && t < tgt_db + 1e-6, $sformatf(
          "%s: the tones put the trip at %0.6f dB, not %0.6f", name, t, tgt_db));
    model_case(name);
  endtask

  // A search with the comparator overridden to a fixed level.
  task automatic stuck_case(input string name, input cmode_t m, input logic [3:0] exp_code);
    cmode = m;
    release_trim();
    wait_done();
    check_end(name, exp_code, 1'b1, 1'b1);
    cmode = C_MODEL;
  endtask

  // ---- Mission-mode and reset helpers ------------------------------------------------------------------
  task automatic check_mission(input string name);
    check(code === fuse && det_en === 1'b0 && done === 1'b0 && fail === 1'b0, $sformatf(
          "%s: code %b (FUSE %b) det_en %b done %b fail %b", name, code, fuse, det_en, done,
          fail));
  endtask

  // ---- The cases --------------------------------------------------------------------------------------
  string params;
  initial begin
    int fd;
    real g[16];
    logic [3:0] ref_code, c, lo_code;
    logic ref_fail, f;
    int ends_lo, ends_hi;

    // The model's parameter file: a missing plusarg or file is a failure, not a pass.
    if (!$value$plusargs("params=%s", params)) begin
      $display("FAIL no +params=FILE given for the model");
      $display("failures = 1");
      $fatal(1, "tb_trim_model: no parameter file");
    end
    fd = $fopen(params, "r");
    if (fd == 0) begin
      $display("FAIL cannot open the model's parameter file %s", params);
      $display("failures = 1");
      $fatal(1, "tb_trim_model: no parameter file");
    end
    $fclose(fd);
    model.load(params);  // fatal on an unreadable file
    check(dut.W == W && dut.S == S, $sformatf("the controller's W = %0d, S = %0d; the bench's %0d, %0d",
                                              dut.W, dut.S, W, S));
    set_tones(RF0_DBM, -14.5);
    #0.5 trim_en = 1'b0;  // from X, as at power-up

    // The model's gain must rise with code for a floor to be a nearest code.
    for (int k = 0; k < 16; k++) g[k] = model.gain_db(k);
    for (int k = 1; k < 16; k++)
      check(g[k] > g[k-1], $sformatf("model: gain at code %0d (%0.3f dB) not above code %0d's",
                                     k, g[k], k - 1));
    $display("model: %s, gain %0.3f dB at code 0 to %0.3f dB at code 15", params, g[0], g[15]);

    // Power-up in mission mode, then FUSE changing with the clock running: code follows FUSE
    // at once, no search starts.
    #1;
    check_mission("power-up, TRIM_EN low");
    for (int v = 0; v < 16; v++) begin
      @(posedge clk);
      #((v % 4) * 4.0 + 0.5);  // changes at 0.5, 4.5, 8.5 and 12.5 ns after an edge
      fuse = 4'(v ^ 4'b0110);
      #0.1;
      check_mission($sformatf("mission mode, FUSE changed to %b", fuse));
      repeat (2) @(negedge clk);
      check_mission($sformatf("mission mode, 2 clocks after FUSE %b", fuse));
    end
    check(deten_edge == -1 && trace.size() == 0, "mission mode: det_en rose or a search ran");
    // ... and with the clock stopped.
    clk_run = 0;
    for (int v = 15; v >= 0; v--) begin
      #7.3 fuse = 4'(v);
      #0.1;
      check_mission($sformatf("mission mode, clock stopped, FUSE %b", fuse));
    end
    clk_run = 1;
    fuse = FUSE_A;

    // The tester's own condition (-30 and -14.5 dBm).
    model_case("tester condition");
    $display("tester condition: trip %0.3f dB of gain, code %b, FAIL %b", trip_gain_db(), code,
             fail);

    // Targets across the whole range: just above and just below every code, and at a quarter,
    // half and three quarters of every step. Just below code 0 and just above code 15 the
    // trip is outside the range: FAIL.
    for (int k = 0; k < 16; k++) begin
      target_case($sformatf("trip %0.2f dB above code %0d", NEAR_DB, k), g[k] + NEAR_DB);
      target_case($sformatf("trip %0.2f dB below code %0d", NEAR_DB, k), g[k] - NEAR_DB);
      if (k < 15)
        for (int q = 1; q < 4; q++)
          target_case($sformatf("trip %0d/4 of the step above code %0d", q, k),
                      g[k] + 0.25 * q * (g[k+1] - g[k]));
    end
    // Outside the range at both ends.
    target_case("trip 0.3 dB below code 0", g[0] - 0.3);
    target_case("trip 3 dB below code 0", g[0] - 3.0);
    target_case("trip 0.3 dB above code 15", g[15] + 0.3);
    target_case("trip 3 dB above code 15", g[15] + 3.0);

    // Searches that cannot converge (R5).
    set_tones(RF0_DBM, ABSENT_DBM);
    for (int k = 0; k < 16; k++)
      check(decide(4'(k)), $sformatf("missing REF: model's cmp 0 at code %0d", k));
    model_case("missing REF (cmp 1 throughout)");
    check(code === 4'b0000 && fail === 1'b1, "missing REF: not 0000 with FAIL");
    set_tones(ABSENT_DBM, -14.5);
    for (int k = 0; k < 16; k++)
      check(!decide(4'(k)), $sformatf("missing RF: model's cmp 1 at code %0d", k));
    model_case("missing RF (cmp 0 throughout)");
    check(code === 4'b1111 && fail === 1'b1, "missing RF: not 1111 with FAIL");
    set_tones(RF0_DBM, -14.5);
    exp_path = '{4'b1000, 4'b1100, 4'b1110, 4'b1111};
    stuck_case("cmp stuck at 0", C_STUCK0, 4'b1111);
    exp_path = '{4'b1000, 4'b0100, 4'b0010, 4'b0001, 4'b0000};
    stuck_case("cmp stuck at 1", C_STUCK1, 4'b0000);
    trim_en = 1'b0;
    #0.1;
    check_mission("TRIM_EN fell after DONE with FAIL");

    // TRIM_EN falling mid-search: on the clock edge's far side at points in SETTLE, in each bit,
    // in CHECK and after DONE; the outputs clear at once (no clock edge), code follows FUSE
    // while low, and a fresh search gives the reference result.
    place_target(g[6] + 0.5 * (g[7] - g[6]));
    sar_path(ref_code, ref_fail);  // exp_path holds its path from here to the chatter cases
    for (int n = 0; n < 8; n++) begin
      int stop_at;
      stop_at = (n == 7) ? DONE_EDGE + 5 : 10 + 7 * n;  // 10 17 24 31 38 45 52 (CHECK), after DONE
      fuse = FUSE_A;
      release_trim();
      while (edges < stop_at) @(posedge clk);
      #(T_CLK * 0.45);
      trim_en = 1'b0;
      #0.1;
      check_mission($sformatf("TRIM_EN fell after edge %0d", stop_at));
      repeat (3) @(posedge clk);
      #2 fuse = FUSE_B;
      #0.1;
      check_mission($sformatf("TRIM_EN low after edge %0d, FUSE changed", stop_at));
      repeat (5) @(negedge clk);
      check_mission($sformatf("TRIM_EN low after edge %0d, 5 clocks on", stop_at));
      release_trim();
      wait_done();
      check_end($sformatf("fresh search after TRIM_EN fell at edge %0d", stop_at), ref_code,
                ref_fail, 1'b1);
    end

    // The clock stopping mid-search, high and low, for 2 us (longer than a whole search):
    // nothing changes while it is stopped, and the search ends right and on its edge count.
    for (int n = 0; n < 8; n++) begin
      int stop_at;
      logic [3:0] c0;
      logic d0, e0, f0;
      bit still;
      still = 1;
      stop_at = (n < 4) ? 10 + 15 * n : 5 + 15 * (n - 4);  // in SETTLE, bits and CHECK
      release_trim();
      while (edges < stop_at) @(posedge clk);
      if (n >= 4) @(negedge clk);  // stop low after this edge's high half
      #1 clk_run = 0;
      #1;
      c0 = code;
      d0 = done;
      e0 = det_en;
      f0 = fail;
      repeat (200) begin
        #10;
        if (code !== c0 || done !== d0 || det_en !== e0 || fail !== f0) still = 0;
      end
      check(still, $sformatf("clock stopped %s after edge %0d: outputs changed",
                             (n >= 4) ? "low" : "high", stop_at));
      clk_run = 1;
      wait_done();
      check_end($sformatf("clock stopped %s after edge %0d for 2 us", (n >= 4) ? "low" : "high",
                          stop_at), ref_code, ref_fail, 1'b1);
    end

    // A comparator that chatters near the trip: the trip at each code k from 1 to 14, cmp random
    // while |det_diff| < CHATTER_V. The result must be k or k - 1 (the codes on each side of
    // the trip), FAIL low, DONE on its edge; both ends must occur over the cases.
    ends_lo = 0;
    ends_hi = 0;
    for (int k = 1; k < 15; k++)
      for (int rep = 0; rep < 2; rep++) begin
        string name;
        int inband;
        name = $sformatf("chatter, trip at code %0d, run %0d", k, rep);
        place_target(g[k]);
        inband = 0;
        for (int j = 0; j < 16; j++)
          if (det_diff(4'(j)) < CHATTER_V && det_diff(4'(j)) > -CHATTER_V) begin
            inband++;
            check(j == k, $sformatf("%s: code %0d also lies in the chatter band", name, j));
          end
        check(inband == 1, $sformatf("%s: %0d codes in the chatter band", name, inband));
        cmode = C_CHATTER;
        chatter_toggles = 0;
        release_trim();
        wait_done();
        lo_code = 4'(k - 1);
        c = code;
        f = 1'b0;
        check(c === 4'(k) || c === lo_code, $sformatf("%s: code %b (expected %b or %b)", name,
                                                     c, 4'(k), lo_code));
        if (c === lo_code) ends_lo++;
        if (c === 4'(k)) ends_hi++;
        check(chatter_toggles > 0, $sformatf("%s: cmp never chattered", name));
        check_end(name, c, f, 1'b0);
        cmode = C_MODEL;
      end
    check(ends_lo > 0 && ends_hi > 0, $sformatf(
          "chatter: ends below the trip %0d times and at it %0d times (both expected)", ends_lo,
          ends_hi));
    $display("chatter: %0d searches ended at the code below the trip, %0d at the trip's code",
             ends_lo, ends_hi);

    // TRIM_EN low once more: everything clears.
    trim_en = 1'b0;
    #0.1;
    check_mission("TRIM_EN low at the end");

    $display("searches: %0d", searches);
    $display("failures = %0d", failures);  // the figure carries the verdict; exit 0 once printed
    $finish;
  end

endmodule
