// d_cosim wrapper for channel_logic with one vector each way

module channel_cosim (
    input  logic [4:0] in,
    output logic [9:0] out
);

  // in = {start, cmp, rst_n, clks, clk}, out = {restart, hold, reading, clkq, clki, done, code[3:0]}
  channel_logic logic_top (
      .clk    (in[0]),
      .clks   (in[1]),
      .rst_n  (in[2]),
      .cmp    (in[3]),
      .start  (in[4]),
      .code   (out[3:0]),
      .done   (out[4]),
      .clki   (out[5]),
      .clkq   (out[6]),
      .reading(out[7]),
      .hold   (out[8]),
      .restart(out[9])
  );

endmodule
