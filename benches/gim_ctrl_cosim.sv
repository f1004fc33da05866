// gim_ctrl with its pins gathered into one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module gim_ctrl_cosim (
    input  logic [3:0] in_vec,   // {clk8k, rst_n, csb, sdi}
    output logic [6:0] out_vec   // {trim[4:0], chop_en, servo_en}
);

  gim_ctrl ctrl (
      .clk8k   (in_vec[3]),
      .rst_n   (in_vec[2]),
      .csb     (in_vec[1]),
      .sdi     (in_vec[0]),
      .trim    (out_vec[6:2]),
      .chop_en (out_vec[1]),
      .servo_en(out_vec[0])
  );

endmodule
