// litaf_cal behind one input and one output vector for ngspice's d_cosim, whose node lists
// fill each vector from its most significant bit.
`timescale 1ns / 1ps

module litaf_cal_cosim (
    input  wire [3:0] in,
    output wire [7:0] out
);

  litaf_cal sequencer (
      .clk(in[3]),
      .rst_n(in[2]),
      .cal(in[1]),
      .cmp(in[0]),
      .trim(out[7:2]),
      .half(out[1]),
      .done(out[0])
  );

endmodule
