// Self-checking bench of the demodulation clock sequencer, every output checked after every tick

`timescale 1ns/1ps

module logic_quadrature #(
    parameter int EVENTS = 300,
    parameter int SEED = 11
);

  // A tick every 40 ns; nothing in the sequencer depends on the period
  localparam real TICK = 40.0;

  localparam int PREROLL_CYCLES = 10;
  localparam int LEAD_IN_CYCLES = 4;
  localparam int RESTART_LEAD = 2;
  localparam int READING_CYCLES = 32;
  localparam int SEGMENT_CYCLES = 4;

  typedef enum {
    STOPPED,
    PREROLL,
    LEAD_IN,
    READ,
    IDLE
  } mode_t;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
  logic clki, clkq, reading, restart, hold;

  quadrature dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .clki   (clki),
      .clkq   (clkq),
      .reading(reading),
      .restart(restart),
      .hold   (hold)
  );

  // Segments of a reading, N as they are and I with both clocks inverted, and T where both clocks
  // run a tick late
  // String variables, since Icarus reads no characters out of a string localparam.
  string pattern = "NNIIIINN";
  string turns = "T..TT..T";

  // Expected sequence, kept as the cycles where each reading and the pre-roll or lead-in before it begin
  // Tick n after the reset's release begins interval n, of cycle n / 4 and phase n % 4.
  int ticks = 0;
  logic start_seen = 1'b1;
  int leads[$];
  int readings[$];
  logic last_clki = 1'b0;
  bit in_reset = 1'b0;

  // Restart fall and reading rise as the outputs show them, for the three-cycle spacing
  logic last_restart = 1'b1;
  logic last_reading = 1'b0;
  int restart_fall = -1;

  int failures = 0;
  int cases = 0;
  int checks = 0;
  int accepted = 0;
  int ignored = 0;
  string scenario = "";

  function automatic mode_t mode_of(input int interval);
    int cycle = interval / 4;
    if (leads.size() == 0 || cycle < leads[0]) return STOPPED;
    foreach (readings[index]) begin
      if (cycle >= readings[index] && cycle < readings[index] + READING_CYCLES) return READ;
      if (cycle >= leads[index] && cycle < readings[index]) return index == 0 ? PREROLL : LEAD_IN;
    end
    return IDLE;
  endfunction

  // RESTART is high while stopped and in the one cycle that ends two cycles before each reading
  function automatic logic restart_of(input int interval);
    int cycle = interval / 4;
    if (mode_of(interval) == STOPPED) return 1'b1;
    foreach (readings[index])
      if (cycle == readings[index] - RESTART_LEAD - 1) return 1'b1;
    return 1'b0;
  endfunction

  // HOLD is high from the start of each pre-roll or lead-in until one cycle after its reading, but
  // low in the restart cycle
  function automatic logic hold_of(input int interval);
    int cycle = interval / 4;
    foreach (readings[index])
      if (cycle >= leads[index] && cycle <= readings[index] + READING_CYCLES &&
          cycle != readings[index] - RESTART_LEAD - 1)
        return 1'b1;
    return 1'b0;
  endfunction

  // Segment of a reading interval, from the last reading begun at or before it
  function automatic int segment_of(input int interval);
    int cycle = interval / 4;
    int first = readings[0];
    foreach (readings[index]) if (readings[index] <= cycle) first = readings[index];
    return (cycle - first) / SEGMENT_CYCLES;
  endfunction

  // A start seen on tick n takes effect at the first cycle boundary at or after it
  // It counts when interval n would be stopped or idle without it, so a start seen on the tick
  // where a reading ends begins a lead-in at once, and one on the tick where a reading begins
  // is ignored.
  task automatic plan_start();
    int boundary;
    mode_t coming;
    boundary = (ticks + 3) / 4;
    coming = mode_of(ticks);
    if (coming == STOPPED) begin
      if (leads.size() == 0) begin
        leads.push_back(boundary);
        readings.push_back(boundary + PREROLL_CYCLES);
      end
      accepted++;
    end else if (coming == IDLE) begin
      if (leads[$] != boundary) begin
        leads.push_back(boundary);
        readings.push_back(boundary + LEAD_IN_CYCLES);
      end
      accepted++;
    end else begin
      ignored++;
    end
  endtask

  task automatic miss(input string what, input logic seen, input logic wanted);
    failures++;
    if (failures <= 40)
      $display("FAIL %s, tick %0d (cycle %0d, phase %0d): %s is %b, expected %b", scenario, ticks,
               ticks / 4, ticks % 4, what, seen, wanted);
  endtask

  // Outputs of the current interval against the expected sequence
  task automatic check_outputs();
    int segment, phase;
    mode_t mode;
    logic want_clki, want_reading, want_restart, want_hold;
    if (in_reset) begin
      want_clki = 1'b0;
      want_reading = 1'b0;
      want_restart = 1'b1;
      want_hold = 1'b0;
      if (clkq !== 1'b0) miss("CLKQ in reset", clkq, 1'b0);
    end else begin
      mode = mode_of(ticks);
      phase = ticks % 4;
      if (mode == READ) begin
        segment = segment_of(ticks);
        if (turns.substr(segment, segment) == "T") phase = (ticks + 3) % 4;
      end
      if (mode == STOPPED) want_clki = 1'b0;
      else want_clki = (phase < 2) ^ !(mode == READ && pattern.substr(segment, segment) == "N");
      want_reading = mode == READ;
      want_restart = restart_of(ticks);
      want_hold = hold_of(ticks);
      if (clkq !== last_clki) miss("CLKQ against CLKI a tick earlier", clkq, last_clki);
      check_spacing();
    end
    if (clki !== want_clki) miss("CLKI", clki, want_clki);
    if (reading !== want_reading) miss("reading", reading, want_reading);
    if (restart !== want_restart) miss("RESTART", restart, want_restart);
    if (hold !== want_hold) miss("HOLD", hold, want_hold);
    last_clki = clki;
    last_restart = restart;
    last_reading = reading;
    checks++;
  endtask

  // RESTART falls only on a boundary tick, and every reading begins two cycles after it fell
  // This reads the outputs alone, apart from the expected sequence above.
  task automatic check_spacing();
    if (last_restart === 1'b1 && restart === 1'b0) begin
      if (ticks % 4 != 0) miss("RESTART falling off a boundary", restart, 1'b1);
      restart_fall = ticks;
    end
    if (last_reading === 1'b0 && reading === 1'b1 &&
        (restart_fall < 0 || ticks - restart_fall != 4 * RESTART_LEAD))
      miss("reading two cycles after RESTART fell", reading, 1'b0);
  endtask

  // One tick, with start set a quarter tick before it and the outputs checked a quarter tick after
  task automatic tick();
    #(TICK / 4.0);
    clk = 1'b1;
    if (!in_reset) begin
      ticks++;
      if (start && !start_seen) plan_start();
      start_seen = start;
    end
    #(TICK / 4.0);
    check_outputs();
    clk = 1'b0;
    #(TICK / 2.0);
  endtask

  task automatic run(input int count);
    repeat (count) tick();
  endtask

  task automatic run_cycles(input int count);
    run(4 * count);
  endtask

  // Run until the next tick is of the given phase, so that a start set now is seen on it
  task automatic align(input int phase);
    while ((ticks + 1) % 4 != phase) tick();
  endtask

  task automatic pulse(input int width);
    start = 1'b1;
    run(width);
    start = 1'b0;
  endtask

  // Asynchronous reset in the middle of an interval, held for some ticks
  task automatic reset(input int held);
    #(TICK / 8.0);
    rst_n = 1'b0;
    in_reset = 1'b1;
    #(TICK / 8.0);
    check_outputs();
    run(held);
    #(TICK / 8.0);
    rst_n = 1'b1;
    in_reset = 1'b0;
    ticks = 0;
    start_seen = 1'b1;
    leads.delete();
    readings.delete();
    last_clki = 1'b0;
    last_restart = 1'b1;
    last_reading = 1'b0;
    restart_fall = -1;
    #(TICK / 8.0);
    check_outputs();
  endtask

  task automatic begin_case(input string name);
    scenario = name;
    cases++;
  endtask

  // Cycles until the last start taken has run its reading and the clocks idle
  // A start seen before its boundary leaves the clocks stopped or idle until that boundary,
  // so the wait covers the planned lead too.
  task automatic run_to_idle();
    while ((leads.size() > 0 && ticks < 4 * leads[$]) ||
           (mode_of(ticks) != STOPPED && mode_of(ticks) != IDLE))
      tick();
    run_cycles(2);
  endtask

  task automatic run_into(input mode_t wanted, input int cycles_in);
    while (mode_of(ticks) != wanted) tick();
    run_cycles(cycles_in);
  endtask

  integer seed = SEED;

  initial begin
    int wait_ticks, width;

    // Stopped after reset, start low
    begin_case("stopped after reset");
    reset(3);
    run_cycles(12);

    // A start held high through reset is not a start until a tick has seen it low
    begin_case("start held through reset");
    start = 1'b1;
    reset(2);
    run_cycles(8);
    start = 1'b0;
    run(3);
    pulse(2);
    run_to_idle();

    // Start while stopped, seen on a tick of each phase
    for (int phase = 0; phase < 4; phase++) begin
      begin_case($sformatf("start while stopped at phase %0d", phase));
      reset(2);
      run_cycles(3);
      align(phase);
      pulse(1 + phase);
      run_to_idle();
    end

    // Start while idle, seen on a tick of each phase, then once right after a reading ends
    for (int phase = 0; phase < 4; phase++) begin
      begin_case($sformatf("start while idle at phase %0d", phase));
      run_cycles(phase + 1);
      align(phase);
      pulse(2);
      run_to_idle();
    end
    begin_case("start on the first tick after a reading");
    align(0);
    pulse(1);
    run_into(READ, 0);
    while (mode_of(ticks) == READ) tick();
    start = 1'b1;
    run(1);
    start = 1'b0;
    run_to_idle();

    // Starts ignored during the pre-roll and the reading, the last tick of each included
    begin_case("start during the pre-roll");
    reset(2);
    run_cycles(1);
    align(0);
    pulse(1);
    run_cycles(3);
    align(2);
    pulse(2);
    run_cycles(2);
    align(0);
    pulse(1);
    run_to_idle();
    begin_case("start on the tick where the reading begins");
    reset(2);
    align(0);
    pulse(1);
    run_into(PREROLL, PREROLL_CYCLES - 1);
    align(0);
    start = 1'b1;
    run(1);
    start = 1'b0;
    run_to_idle();
    begin_case("start during a reading");
    align(0);
    pulse(1);
    run_into(READ, 9);
    align(1);
    pulse(3);
    run_cycles(6);
    align(0);
    pulse(1);
    run_to_idle();
    begin_case("start on the last tick of a reading");
    align(0);
    pulse(1);
    run_into(READ, READING_CYCLES - 1);
    align(3);
    pulse(1);
    run_to_idle();

    // A start on the tick where a reading ends begins a lead-in at once
    begin_case("start on the tick where the reading ends");
    align(0);
    pulse(1);
    run_into(READ, READING_CYCLES - 1);
    align(0);
    start = 1'b1;
    run(1);
    start = 1'b0;
    run_cycles(40);
    begin_case("readings 36 cycles apart, each started where the last ends");
    align(0);
    pulse(1);
    repeat (3) begin
      run_into(READ, READING_CYCLES - 1);
      align(0);
      pulse(1);
    end
    run_to_idle();

    // Starts ignored during a lead-in, at each of its cycles and on its last tick
    begin_case("start during a lead-in");
    align(0);
    pulse(1);
    align(2);
    pulse(1);
    align(0);
    pulse(2);
    align(3);
    pulse(1);
    align(1);
    pulse(1);
    align(0);
    pulse(1);
    align(3);
    pulse(1);
    run_to_idle();
    begin_case("start on the tick where a lead-in ends");
    align(0);
    pulse(1);
    run_cycles(3);
    align(0);
    pulse(1);
    run_to_idle();

    // A long start pulse begins one reading only
    begin_case("start held for 50 cycles");
    align(1);
    start = 1'b1;
    run_cycles(50);
    start = 1'b0;
    run_to_idle();

    // Reset in the middle of each mode, and between a start and its boundary
    begin_case("reset in the pre-roll");
    reset(2);
    align(0);
    pulse(1);
    run_into(PREROLL, 4);
    reset(5);
    run_cycles(12);
    begin_case("reset in a reading");
    align(0);
    pulse(1);
    run_into(READ, 13);
    reset(3);
    run_cycles(12);
    begin_case("reset in a lead-in");
    align(0);
    pulse(1);
    run_to_idle();
    align(0);
    pulse(1);
    run(9);
    reset(2);
    run_cycles(12);
    begin_case("reset while idle");
    align(0);
    pulse(1);
    run_to_idle();
    run_cycles(3);
    reset(1);
    run_cycles(12);
    begin_case("reset between a start and its boundary");
    align(1);
    pulse(1);
    reset(1);
    run_cycles(12);

    // Seeded random starts and resets, every start pulse a case
    reset(2);
    for (int event_count = 0; event_count < EVENTS; event_count++) begin
      begin_case($sformatf("random event %0d", event_count));
      wait_ticks = $unsigned($random(seed)) % 240;
      width = 1 + $unsigned($random(seed)) % 8;
      run(wait_ticks);
      if ($unsigned($random(seed)) % 10 == 0) reset(width);
      else pulse(width);
    end
    run_to_idle();

    $display("quadrature_checks = %0d", checks);
    $display("quadrature_starts accepted %0d ignored %0d", accepted, ignored);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
