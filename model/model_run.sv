// model_run: the model bench's top: the model's figures at a corner, and trims around the controller
`timescale 1ns / 1ps

module model_run;

  localparam int MAX_EDGES = 200;  // DONE comes on edge 3 + W + 5 S of the controller

  logic       clk = 1'b0;
  logic       trim_en = 1'b0;
  logic [3:0] code;
  logic       det_en, done, fail, cmp;

  always #10.0 clk = ~clk;  // the controller's own clock, 50 MHz

  trim_sar sar (  // the controller's own counts W and S
      .clk(clk), .trim_en(trim_en), .fuse(4'b0000), .cmp(cmp),
      .code(code), .det_en(det_en), .done(done), .fail(fail));

  // The tester's trim: the macro at 27 C, 1.2 V and the corner's process
  skarn_lna_model tester (.code(code), .det_en(det_en), .cmp(cmp));
  // The part in use: the corner's temperature and supply, with the fused code
  skarn_lna_model part (.code(4'b0000), .det_en(1'b0), .cmp());

  string pfile, tfile, cfile;
  int fd, n, edges;
  real term, off_db, tester_db, slope;

  initial begin
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "model_run: +params=FILE is needed");
    part.load(pfile);
    for (int k = 0; k < 16; k++) $display("gain_model_code%0d_db = %.6f", k, part.gain_db(k));
    $display("nf_model_code0_db = %.6f", part.nf_db(0));
    $display("nf_model_code15_db = %.6f", part.nf_db(15));
    $display("supply_out_mv_per_v = %.6f", 1e3 * part.supply_out_v(1.0));
    if ($value$plusargs("tester=%s", tfile)) begin
      if (!$value$plusargs("conds=%s", cfile)) $fatal(1, "model_run: +conds=FILE is needed");
      tester.load(tfile);
      fd = $fopen(cfile, "r");
      if (fd == 0) $fatal(1, "model_run: cannot open %s", cfile);
      n = 0;
      // each line: REF termination's relative error, offset referred to gain (dB; positive:
      // RF_OUT must be higher to trip), the tester's REF-to-RF ratio error (dB)
      while ($fscanf(fd, "%f %f %f", term, off_db, tester_db) == 3) begin
        tester.term_error = term;
        tester.ref_in_dbm = -14.5 + tester_db;
        slope = tester.det_v_per_db(tester.ref_pin_v() * $pow(10.0, tester.ref_shift_db / 20.0));
        tester.det_offset_v = -off_db * slope;
        tester.cmp_offset_v = 0.0;
        ->tester.conditions_changed;
        @(negedge clk) trim_en = 1'b1;
        edges = 0;
        while (!done && edges < MAX_EDGES) begin
          @(posedge clk);
          edges++;
        end
        if (!done) $fatal(1, "model_run: trim %0d: no DONE within %0d clocks", n, MAX_EDGES);
        @(negedge clk);
        $display("trim %0d code %0d fail %0d gain %.6f", n, code, fail, part.gain_db(code));
        trim_en = 1'b0;
        repeat (4) @(negedge clk);
        n++;
      end
      $fclose(fd);
      $display("trims = %0d", n);
    end
    $finish;
  end

endmodule
