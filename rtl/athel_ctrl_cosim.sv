`timescale 1ns / 1ps

module athel_ctrl_cosim (
    input  [14:0] din,
    output [13:0] dout
);

  athel_ctrl ctrl (
      .clk(din[14]),
      .rst_n(din[13]),
      .strobe(din[12]),
      .y(din[11:0]),
      .ctl(dout[12:0]),
      .phase_clk(dout[13])
  );

endmodule
