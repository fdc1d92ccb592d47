// miclockin logic: the DAC code search on the strobe clock and the demodulation clocks on the master clock

module channel_logic (
    input  logic       clk,
    input  logic       clks,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       done,
    output logic       clki,
    output logic       clkq,
    output logic       reading,
    output logic       restart,
    output logic       hold
);

  sar_search search (
      .clk  (clks),
      .rst_n(rst_n),
      .cmp  (cmp),
      .code (code),
      .done (done)
  );

  quadrature clocks (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .clki   (clki),
      .clkq   (clkq),
      .reading(reading),
      .restart(restart),
      .hold   (hold)
  );

endmodule
