// Self-checking logic bench: sar_search inside the channel model, one full search at every photodiode level

`timescale 1ns/1ps

module logic_model #(
    // The comparator filter's slow pole is 11.8 us (two loaded 4.5 us sections), so at the channel's
    // 50 us a trial step still leaves about 2% of itself at the next strobe, several mV against the
    // 1.25 mV that our levels keep from a threshold. We space the strobes 100 us apart, where the
    // tail is about 0.1 mV, so that the check is of the logic and not of the filter's settling.
    parameter real SPACING = 100e3,  // ns
    parameter real STEP_NS = 50.0
);

  // Search timing, from the start of each case, as in the channel bench (ns)
  localparam real TRELEASE = 20e3;
  localparam real TSTROBE = 30e3;
  localparam real TPULSE = 1e3;
  localparam real TSETTLE = 100.0;

  // Levels, offset by half a step so that none sits on a threshold at (k - 0.5) LSB
  localparam real LSB = 0.5e-6;
  localparam real FULL_SCALE = 7.5e-6;
  localparam real LEVEL_STEP = 0.025e-6;
  localparam int LEVELS = 301;

  real ipd = 0.0;
  logic clks = 1'b0, rst_n;
  logic clki = 1'b0, clkq = 1'b0;
  real outi, outq;
  logic [3:0] code;
  logic cmp, done;

  miclockin #(
      .STEP_NS(STEP_NS)
  ) dut (
      .ipd  (ipd),
      .clki (clki),
      .clkq (clkq),
      .clks (clks),
      .rst_n(rst_n),
      .outi (outi),
      .outq (outq),
      .code (code),
      .cmp  (cmp),
      .done (done)
  );

  real interrupted[3] = '{1.3e-6, 3.6e-6, 6.1e-6};
  real held[3] = '{0.6e-6, 4.4e-6, 7.2e-6};

  int failures = 0;
  int cases = 0;

  // Code whose DAC current is nearest the level, from the LSB alone
  function automatic logic [3:0] rounded(input real level);
    real steps = $floor(level / LSB + 0.5);
    if (steps < 0.0) steps = 0.0;
    if (steps > 15.0) steps = 15.0;
    return 4'($rtoi(steps));
  endfunction

  function automatic real level_at(input int index);
    return index == LEVELS - 1 ? FULL_SCALE : (index + 0.5) * LEVEL_STEP;
  endfunction

  task automatic check(input bit ok, input string what, input real level);
    if (!ok) begin
      failures++;
      $display("FAIL at %.1f us, %.4f uA: %s (code %b, done %b)", $realtime / 1e3, level * 1e6, what,
               code, done);
    end
  endtask

  // One strobe of CLKS, then low until the next one is due
  task automatic strobe();
    clks = 1'b1;
    #(TPULSE);
    clks = 1'b0;
    #(TSETTLE);
  endtask

  task automatic gap();
    #(SPACING - TPULSE - TSETTLE);
  endtask

  // Reset with the level applied, release, and wait for the first strobe
  task automatic start(input real level);
    ipd = level;
    rst_n = 1'b0;
    #(TSETTLE);
    check(code === 4'd0 && done === 1'b0, "code and done not clear in reset", level);
    #(TRELEASE - TSETTLE);
    rst_n = 1'b1;
    #(TSTROBE - TRELEASE);
  endtask

  // The four trials and the fifth edge, ending just after it
  task automatic search(input real level);
    for (int edge_count = 1; edge_count <= 5; edge_count++) begin
      strobe();
      if (edge_count < 5) begin
        check(done === 1'b0, $sformatf("done asserted after falling edge %0d", edge_count), level);
        gap();
      end
    end
    check(done === 1'b1, "done not asserted after the fifth falling edge", level);
    check(code === rounded(level), $sformatf("code is not the rounded %0d", rounded(level)), level);
  endtask

  initial begin
    real level;

    // Every level, each a full search from reset
    for (int index = 0; index < LEVELS; index++) begin
      level = level_at(index);
      start(level);
      search(level);
      cases++;
    end

    // Reset halfway between strobes, after each of the first four falling edges, with a strobe
    // while it is asserted; the next search is at another level, so a stale code can't pass
    for (int stop = 1; stop <= 4; stop++)
      foreach (interrupted[pick]) begin
        level = interrupted[pick];
        start(level);
        for (int edge_count = 1; edge_count <= stop; edge_count++) begin
          strobe();
          if (edge_count < stop) gap();
        end
        #(SPACING / 2.0);
        level = FULL_SCALE - level;
        ipd = level;
        rst_n = 1'b0;
        #(TSETTLE);
        check(code === 4'd0 && done === 1'b0, $sformatf("reset after edge %0d: not clear", stop),
              level);
        #(TRELEASE / 2.0);
        strobe();
        check(code === 4'd0 && done === 1'b0,
              $sformatf("reset after edge %0d: not clear after a strobe in reset", stop), level);
        #(TRELEASE / 2.0 - TPULSE - 2.0 * TSETTLE);
        rst_n = 1'b1;
        #(TSTROBE - TRELEASE);
        search(level);
        cases++;
      end

    // Code held after done while strobes go on and the level moves across thresholds
    foreach (held[pick]) begin
      level = held[pick];
      start(level);
      search(level);
      ipd = FULL_SCALE - level;
      for (int extra = 1; extra <= 4; extra++) begin
        gap();
        strobe();
        check(code === rounded(level) && done === 1'b1,
              $sformatf("code or done moved at strobe %0d after done", extra), level);
      end
      cases++;
    end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
