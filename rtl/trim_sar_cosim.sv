// trim_sar_cosim: trim_sar with one input vector and one output vector, for ngspice's
// d_cosim through Verilator (`make rtl` builds build/cosim/trim_sar_cosim.so with ngspice's
// vlnggen script). vlnggen reorders a module's ports, so the benches see only these two.
//
// Bit order (the benches depend on it):
//   din  = {cmp, fuse[3:0], trim_en, clk}      din[6] = cmp ... din[0] = clk
//   dout = {fail, done, det_en, code[3:0]}     dout[6] = fail ... dout[0] = code[0]
//
// d_cosim's Verilator shim maps the first node of an instance's input list to the vector's
// MSB (and the first node of the output list to dout[6]), so the nodes go MSB first:
//   a1 [cmp fuse3 fuse2 fuse1 fuse0 trim_en clk] [fail done det_en code3 code2 code1 code0] m
//
// The Verilated model is two-state and starts every flop at 0 (Verilator's default reset
// value), which is trim_sar's reset state: a deck that starts with TRIM_EN high or low sees
// the controller as just after a TRIM_EN-low reset. The bridges' first input values at
// t = 0 make the model evaluate, so code = FUSE from the start even with CLK stopped.
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [6:0] din,
    output logic [6:0] dout
);

  trim_sar #(
      .W(16),
      .S(8)
  ) u_sar (
      .clk    (din[0]),
      .trim_en(din[1]),
      .fuse   (din[5:2]),
      .cmp    (din[6]),
      .code   (dout[3:0]),
      .det_en (dout[4]),
      .done   (dout[5]),
      .fail   (dout[6])
  );

endmodule
