// trim_sar_cosim: trim_sar behind one input and one output vector, for ngspice's d_cosim
// (vlnggen reorders ports). Bit order and start-up: docs/design-notes.md, "Trim controller".
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [6:0] din,   // {cmp, fuse[3:0], trim_en, clk}; a deck lists the nodes MSB first
    output logic [6:0] dout   // {fail, done, det_en, code[3:0]}
);

  trim_sar u_sar (  // the counts W and S as the controller declares them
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
