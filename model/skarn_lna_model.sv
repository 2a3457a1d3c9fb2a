// skarn_lna_model: real-number model of skarn_lna at 5.8 GHz (equations: docs/design-notes.md, "Real-number model")
`timescale 1ns / 1ps

module skarn_lna_model (
    input  logic [3:0] code,    // stage 2's trim code (TRIM3..TRIM0)
    input  logic       det_en,  // detectors and comparator on
    input  logic       clk,     // the comparator's clock (the controller's): it decides on the falling edge
    output logic       cmp      // 1: RF_OUT's detector above REF_IN's
);

  localparam real Z0 = 50.0;               // ports and the tester's sources (ohm)
  localparam real W0 = 2.0 * 3.14159265358979 * 5.8e9;

  // ---- Parameters, fitted from block runs at one corner (load()); complex ones as re/im
  real a1_re, a1_im;       // stage 1: open-circuit voltage at c1 per source EMF (50 ohm source)
  real z1_re, z1_im;       // stage 1 with L1: Thevenin impedance at c1 (ohm)
  real y2_re[16], y2_im[16];  // stage 2 at code k: input admittance at c1 (S), RF_OUT in 50 ohm
  real t2_re[16], t2_im[16];  // stage 2 at code k: v(RF_OUT) / v(c1)
  real f1;                 // stage 1: noise factor from 50 ohm
  real ga1;                // stage 1: available power gain into stage 2
  real f2[16];             // stage 2 at code k: noise factor from stage 1's output impedance
  real hs_re, hs_im;       // supply coupling: v(RF_OUT) / v(VDD pin) at the ripple frequency
  real det_v0;             // detector output at no signal (V)
  real det_k;              // detector: output per squared input amplitude (V/V^2)
  real det_asat;           // detector: amplitude where the square law has halved (V)
  real ref_shift_db;       // the REF side's shunt: the REF detector sees its pin times this (dB; negative)
  real r_term;             // REF_IN termination (ohm)
  real c_ref;              // REF_IN pin's capacitance besides the termination (F)
  real det_settle_ns;      // detector outputs' settling after a code change or det_en
  real cmp_preamp_ns;      // comparator: its preamp's settling once its inputs have settled
  real cmp_latch_ns;       // comparator: from clk's falling edge to the decision at cmp
  real rf_trim_db;         // RF_OUT's level in the trim (detectors on, -30 dBm) against gain_db

  // ---- Conditions set by a bench
  real rf_in_dbm  = -30.0;   // tone available at RF_IN
  real ref_in_dbm = -14.5;   // tone available at REF_IN
  real term_error = 0.0;     // relative error of r_term (0.1 = +10 %)
  real det_offset_v = 0.0;   // signed offset of the pair, referred to DET_A's output (V)
  real cmp_offset_v = 0.0;   // signed offset of the comparator, at its inputs (V)
  event conditions_changed;  // a bench triggers it after changing any of the above

  // ---- Complex arithmetic
  function automatic real cabs(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  // ---- Gain: stage 1's Thevenin source into stage 2's input, stage 2 into 50 ohm.
  // S21(k) = 2 * A1 * T2(k) / (1 + Z1 * Y2(k))
  function automatic real gain_db(input int k);
    real d_re, d_im, n_re, n_im;
    d_re = 1.0 + z1_re * y2_re[k] - z1_im * y2_im[k];
    d_im = z1_re * y2_im[k] + z1_im * y2_re[k];
    n_re = 2.0 * (a1_re * t2_re[k] - a1_im * t2_im[k]);
    n_im = 2.0 * (a1_re * t2_im[k] + a1_im * t2_re[k]);
    return 20.0 * $log10(cabs(n_re, n_im) / cabs(d_re, d_im));
  endfunction

  // ---- Noise as an equivalent input noise (Friis): F = F1 + (F2(k) - 1) / Ga1
  function automatic real nf_db(input int k);
    return 10.0 * $log10(f1 + (f2[k] - 1.0) / ga1);
  endfunction

  // ---- Supply coupling: RF_OUT's ripple for a ripple at the VDD pin (V peak)
  function automatic real supply_out_v(input real vdd_ripple_v);
    return cabs(hs_re, hs_im) * vdd_ripple_v;
  endfunction

  // ---- Tester tones: EMF amplitude of a 50 ohm source giving p_dbm into 50 ohm
  function automatic real emf_v(input real p_dbm);
    return 2.0 * $sqrt(2.0 * Z0 * 1e-3 * $pow(10.0, p_dbm / 10.0));
  endfunction

  // RF_OUT's amplitude into 50 ohm at code k
  function automatic real rf_out_v(input int k);
    return 0.5 * emf_v(rf_in_dbm) * $pow(10.0, gain_db(k) / 20.0);
  endfunction

  // REF_IN's amplitude: the EMF over 50 ohm into the termination beside c_ref
  function automatic real ref_pin_v();
    real g, b;  // the pin's admittance to ground
    g = 1.0 / (r_term * (1.0 + term_error));
    b = W0 * c_ref;
    return emf_v(ref_in_dbm) / cabs(1.0 + Z0 * g, Z0 * b);
  endfunction

  // ---- Detector: square law that softens above det_asat
  function automatic real det_v(input real a);
    return det_v0 + det_k * a * a / (1.0 + (a / det_asat) * (a / det_asat));
  endfunction

  // The detector's slope at amplitude a (V per dB of amplitude), for offsets given in dB
  function automatic real det_v_per_db(input real a);
    return (det_v(a * $pow(10.0, 0.05 / 20.0)) - det_v(a * $pow(10.0, -0.05 / 20.0))) / 0.1;
  endfunction

  // The comparator's input difference: DET_A (RF_OUT in the trim) minus DET_B (REF_IN, after the shift)
  function automatic real det_diff_v(input int k);
    return det_v(rf_out_v(k) * $pow(10.0, rf_trim_db / 20.0)) + det_offset_v
         - det_v(ref_pin_v() * $pow(10.0, ref_shift_db / 20.0)) + cmp_offset_v;
  endfunction

  // ---- Decision: the preamp's output follows det_diff det_settle_ns + cmp_preamp_ns after
  // each change; the latch takes it on clk's falling edge and cmp shows it cmp_latch_ns later;
  // cmp is 0 while det_en is low (the comparator's tail off)
  logic pre = 1'b0;
  always @(code or det_en or conditions_changed) begin
    pre <= #(det_settle_ns + cmp_preamp_ns) (det_en === 1'b1) && (det_diff_v(code) > 0.0);
  end
  always @(negedge clk) begin
    if (det_en === 1'b1) cmp <= #(cmp_latch_ns) pre;
  end
  always @(det_en) begin
    if (det_en !== 1'b1) cmp <= 1'b0;
  end

  // Marks every parameter unloaded (NaN) before a file is read
  task automatic clear();
    real nan;
    nan = $sqrt(-1.0);
    a1_re = nan; a1_im = nan; z1_re = nan; z1_im = nan;
    f1 = nan; ga1 = nan; hs_re = nan; hs_im = nan;
    det_v0 = nan; det_k = nan; det_asat = nan; ref_shift_db = nan;
    r_term = nan; c_ref = nan; det_settle_ns = nan; rf_trim_db = nan;
    cmp_preamp_ns = nan; cmp_latch_ns = nan;
    for (int k = 0; k < 16; k++) begin
      y2_re[k] = nan; y2_im[k] = nan; t2_re[k] = nan; t2_im[k] = nan; f2[k] = nan;
    end
  endtask

  // ---- Parameters from a file of "name = value" lines ('#' opens a comment line); an
  // unknown, repeated or missing name, or an unreadable line, is fatal
  localparam int NPARAM = 18 + 5 * 16;  // 18 scalars and 5 for each code
  int nread;
  task automatic load(input string path);
    int fd, k, n;
    string line, name;
    real v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "skarn_lna_model: cannot open %s", path);
    clear();
    nread = 0;
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s = %f", name, v);
      if (n != 2) $fatal(1, "skarn_lna_model: %s: unreadable line: %s", path, line);
      nread++;
      if ($sscanf(name, "y2_re_code%d", k) == 1) y2_re[k] = v;
      else if ($sscanf(name, "y2_im_code%d", k) == 1) y2_im[k] = v;
      else if ($sscanf(name, "t2_re_code%d", k) == 1) t2_re[k] = v;
      else if ($sscanf(name, "t2_im_code%d", k) == 1) t2_im[k] = v;
      else if ($sscanf(name, "f2_code%d", k) == 1) f2[k] = v;
      else if (name == "a1_re") a1_re = v;
      else if (name == "a1_im") a1_im = v;
      else if (name == "z1_re") z1_re = v;
      else if (name == "z1_im") z1_im = v;
      else if (name == "f1") f1 = v;
      else if (name == "ga1") ga1 = v;
      else if (name == "hs_re") hs_re = v;
      else if (name == "hs_im") hs_im = v;
      else if (name == "det_v0") det_v0 = v;
      else if (name == "det_k") det_k = v;
      else if (name == "det_asat") det_asat = v;
      else if (name == "ref_shift_db") ref_shift_db = v;
      else if (name == "r_term") r_term = v;
      else if (name == "c_ref") c_ref = v;
      else if (name == "det_settle_ns") det_settle_ns = v;
      else if (name == "rf_trim_db") rf_trim_db = v;
      else if (name == "cmp_preamp_ns") cmp_preamp_ns = v;
      else if (name == "cmp_latch_ns") cmp_latch_ns = v;
      else $fatal(1, "skarn_lna_model: %s: unknown parameter %s", path, name);
    end
    $fclose(fd);
    if (nread != NPARAM)
      $fatal(1, "skarn_lna_model: %s: %0d parameters read, %0d expected", path, nread, NPARAM);
    if (!loaded()) $fatal(1, "skarn_lna_model: %s: a parameter is repeated or missing", path);
  endtask

  // Every parameter set (a NaN marks one never loaded)
  function automatic bit loaded();
    bit ok;
    ok = (a1_re == a1_re) && (a1_im == a1_im) && (z1_re == z1_re) && (z1_im == z1_im)
      && (f1 == f1) && (ga1 == ga1) && (hs_re == hs_re) && (hs_im == hs_im)
      && (det_v0 == det_v0) && (det_k == det_k) && (det_asat == det_asat)
      && (ref_shift_db == ref_shift_db) && (r_term == r_term) && (c_ref == c_ref)
      && (det_settle_ns == det_settle_ns) && (rf_trim_db == rf_trim_db)
      && (cmp_preamp_ns == cmp_preamp_ns) && (cmp_latch_ns == cmp_latch_ns);
    for (int k = 0; k < 16; k++)
      ok = ok && (y2_re[k] == y2_re[k]) && (y2_im[k] == y2_im[k]) && (t2_re[k] == t2_re[k])
        && (t2_im[k] == t2_im[k]) && (f2[k] == f2[k]);
    return ok;
  endfunction

endmodule
