// ------------------------------------------------------------------------
// gustiq_cal_cosim.sv   gustiq_cal with vector ports for d_cosim
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module gustiq_cal_cosim (
  input  logic [2:0]  din,
  output logic [18:0] dout
);

  gustiq_cal cal (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .cmp      (din[2]),
    .code_i   (dout[5:0]),
    .code_q   (dout[11:6]),
    .det_en   (dout[12]),
    .samp_a   (dout[13]),
    .samp_b   (dout[14]),
    .az       (dout[15]),
    .latch    (dout[16]),
    .cal_done (dout[17]),
    .cal_fail (dout[18])
  );

endmodule
