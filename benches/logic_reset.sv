// Reset test: sar_search alone and in the channel model, and the clock sequencer, from unknown inputs, with a seeded random comparator and random starts

`timescale 1ns/1ps

module logic_reset #(
    parameter int SEARCHES = 120,
    parameter int SEED = 7
);

  // Strobes closer than the channel's, since nothing here depends on the model's settling (ns)
  localparam real TPULSE = 1e3;
  localparam real SPACING = 10e3;
  localparam real TSETTLE = 100.0;
  localparam real TICK = 250.0;

  // Inputs, left unknown until reset is asserted
  logic clk, rst_n, cmp;
  logic clki, clkq;
  logic master, start;
  real ipd = 0.0;

  logic [3:0] code, model_code;
  logic done, model_done, model_cmp;
  real outi, outq;

  sar_search alone (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .code (code),
      .done (done)
  );

  miclockin #(
      .STEP_NS(50.0)
  ) model (
      .ipd  (ipd),
      .clki (clki),
      .clkq (clkq),
      .clks (clk),
      .rst_n(rst_n),
      .outi (outi),
      .outq (outq),
      .code (model_code),
      .cmp  (model_cmp),
      .done (model_done)
  );

  logic quad_clki, quad_clkq, quad_reading, quad_restart, quad_hold;

  quadrature clocks (
      .clk    (master),
      .rst_n  (rst_n),
      .start  (start),
      .clki   (quad_clki),
      .clkq   (quad_clkq),
      .reading(quad_reading),
      .restart(quad_restart),
      .hold   (quad_hold)
  );

  integer seed = SEED;
  integer start_seed = SEED + 1;
  int unknowns = 0;
  int checks = 0;

  // Every output bit that is not 0 or 1 counts
  task automatic check(input string where);
    logic [14:0] bits = {code, done, model_code, model_done, quad_clki, quad_clkq, quad_reading,
                         quad_restart, quad_hold};
    int found = 0;
    foreach (bits[index]) if (bits[index] !== 1'b0 && bits[index] !== 1'b1) found++;
    if (found > 0)
      $display({"UNKNOWN at %.3f us, %s: code %b done %b, model code %b done %b, ",
                "clki %b clkq %b reading %b restart %b hold %b"}, $realtime / 1e3, where, code, done,
               model_code, model_done, quad_clki, quad_clkq, quad_reading, quad_restart, quad_hold);
    unknowns += found;
    checks++;
  endtask

  function automatic logic coin();
    return 1'($random(seed));
  endfunction

  // One strobe, the comparator's answer set before it rises and changed while it is high
  task automatic strobe();
    cmp = coin();
    #(TSETTLE);
    clk = 1'b1;
    #(TPULSE / 2.0);
    check("strobe high");
    cmp = coin();
    #(TPULSE / 2.0);
    clk = 1'b0;
    #(TSETTLE);
    check("after the falling edge");
    #(SPACING - TPULSE - 2.0 * TSETTLE);
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    #(TSETTLE);
    check("reset asserted");
    strobe();
    check("strobe in reset");
    ipd = 0.5e-6 * ($unsigned($random(seed)) % 16) + 0.1e-6;
    rst_n = 1'b1;
    #(TSETTLE);
    check("reset released");
  endtask

  // Master clock and random starts, from the moment the clock is known
  // start toggles on one tick in twenty, at random, so a start comes about every 40 ticks.
  bit ticking = 1'b0;

  always begin
    wait (ticking);
    #(TICK / 2.0);
    master = 1'b1;
    #(TICK / 2.0);
    master = 1'b0;
    check("master clock low");
    if ($unsigned($random(start_seed)) % 20 == 0) start = ~start;
  end

  initial begin
    int strobes;

    // Unknown inputs, then reset with the clock still unknown
    clk = 1'bx;
    rst_n = 1'bx;
    cmp = 1'bx;
    clki = 1'bx;
    clkq = 1'bx;
    master = 1'bx;
    start = 1'bx;
    #(SPACING);
    rst_n = 1'b0;
    #(TSETTLE);
    check("reset asserted, clock unknown");
    clk = 1'b0;
    clki = 1'b0;
    clkq = 1'b0;
    master = 1'b0;
    #(TSETTLE);
    check("clock low in reset, comparator unknown");
    start = 1'b0;
    ticking = 1'b1;
    reset_pulse();

    // Searches, some cut short by reset and some with strobes after done
    repeat (SEARCHES) begin
      strobes = $unsigned($random(seed)) % 10;
      repeat (strobes == 0 ? 5 : strobes) strobe();
      check("end of search");
      reset_pulse();
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
