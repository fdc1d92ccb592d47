// miclockin model bench: the channel bench's search and two readings, on the real-number model

`timescale 1ns/1ps

module channel_model;

  // Timing, all from the one excitation frequency, as in the channel bench (ns)
  real fexc = 150e3;
  real tper, trelease, tclocks, tread, treading, tsens, tstop, tswitch, tstart2, step;
  localparam real TEDGE = 5.0;
  localparam real TSTROBE = 30e3;
  localparam real TSTROBES = 50e3;
  // Cycles from the reference reading to the sensing reading, whose lead-in starts where the
  // reference reading ends
  localparam int GAP = 36;

  // LED driver: frequency error of its modulation, and 1 to restart it at every fall of RESTART
  real ferr = 0.0;
  int restarts = 1;
  real restarted;  // master-clock edge of the last restart (ns)
  bit started = 1'b0;

  // Photodiode
  real phase = 30.0;
  real ipd_dc = 5e-6;
  real amp = 0.4e-6;
  real ipd;

  // Noise added to the photodiode current, one sample every noise_step from time zero
  real noise[$];
  real noise_step;
  string noise_path;

  // Channel and the logic's clock sequencer
  logic clki, clkq, clks, rst_n;
  logic master, start, reading, restart, hold;
  real outi, outq;
  logic [3:0] code;
  logic cmp, done;

  miclockin dut (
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

  quadrature sequencer (
      .clk    (master),
      .rst_n  (rst_n),
      .start  (start),
      .clki   (clki),
      .clkq   (clkq),
      .reading(reading),
      .restart(restart),
      .hold   (hold)
  );

  // Segment pattern N N I I I I N N, four cycles each, with both clocks a tick late in the first,
  // fourth, fifth and last
  int pattern[8] = '{0, 0, 1, 1, 1, 1, 0, 0};
  int turned[8] = '{1, 0, 0, 1, 1, 0, 0, 1};
  localparam int SEGMENT = 4;

  function automatic real noise_at(input real t);
    real position;
    int index;
    if (noise.size() == 0) return 0.0;
    position = t / noise_step;
    index = $floor(position);
    if (index + 1 >= noise.size()) $fatal(1, "channel_model: the noise record ends at %g ns", t);
    return noise[index] + (position - index) * (noise[index+1] - noise[index]);
  endfunction

  // Modulation origin, the master-clock edge on which RESTART fell
  // The edge is taken from the tick grid, because $realtime carries the time unit's rounding.
  always @(negedge restart)
    if (restarts != 0 || !started) begin
      restarted = tper / 4 * $floor($realtime / (tper / 4) + 0.5);
      started = 1'b1;
    end

  // Light of the LED driver, at its mean while RESTART holds it
  function automatic real modulation(input real t, input real lag);
    bit running = started && (restarts == 0 || restart === 1'b0);
    if (!running) return 0.0;
    return amp * $sin(2.0 * 3.14159265358979 * fexc * (1.0 + ferr) * (t - restarted) * 1e-9 - lag);
  endfunction

  // The model has no reference or bias ripple for HOLD to keep out, so we only check its timing.
  always @(posedge reading)
    if (hold !== 1'b1) $fatal(1, "channel_model: a reading began at %g ns with HOLD low", $realtime);

  // Stimulus
  real now, lag, first, last;
  int handle, count;
  string window;
  initial begin
    void'($value$plusargs("fexc=%f", fexc));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("ipd=%f", ipd_dc));
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("ferr=%f", ferr));
    void'($value$plusargs("restarts=%d", restarts));
    if (fexc <= 0.0) $fatal(1, "channel_model: +fexc=%g is not a frequency", fexc);

    // The clocks start on the first cycle boundary after the search, and the sequencer counts
    // cycles from the release of reset, which falls just after the last boundary before 20 us.
    tper = 1e9 / fexc;
    trelease = $floor(20e-6 * fexc + 1e-6) * tper;
    tclocks = $ceil(240e-6 * fexc - 1e-6) * tper;
    tread = tclocks + 10 * tper;
    treading = 32 * tper;
    tsens = tread + GAP * tper;
    tstop = tsens + treading + tper;

    // The sensing reading's start, four cycles ahead for the lead-in, and its path's lag half a
    // cycle into the restart
    tstart2 = tsens - 4 * tper;
    tswitch = tsens - 2.5 * tper;

    // Steps from the period, 5 ns at 150 kHz
    step = 0.00075 * tper;
    dut.step_ns = step;

    if ($value$plusargs("noise=%s", noise_path)) read_noise(noise_path);

    // reading windows, as the channel bench writes them
    handle = $fopen("segments.txt", "w");
    $fdisplay(handle, "fexc %.15e", fexc);
    $fdisplay(handle, "qshift 0.25");
    for (int reading = 0; reading < 2; reading++)
      for (int segment = 0; segment < 8; segment++) begin
        first = (reading == 0 ? tread : tsens) / tper + segment * SEGMENT + 1;
        last = (reading == 0 ? tread : tsens) / tper + segment * SEGMENT + SEGMENT;
        window = reading == 0 ? "ref" : "sens";
        if (turned[segment]) window = {window, "_turned"};
        if (pattern[segment]) window = {window, "_inverted"};
        else window = {window, "_normal"};
        $fdisplay(handle, "cycles %s %0d %0d", window, $rtoi(first + 0.5), $rtoi(last + 0.5));
      end
    $fclose(handle);

    handle = $fopen("outputs.txt", "w");
    $fdisplay(handle, "time v(outi) v(outq)");
    rst_n = 1'b0;
    clks = 1'b0;
    start = 1'b0;
    ipd = 0.0;
    count = 0;
    while ($realtime < tstop + step) begin
      now = $realtime;
      rst_n = now >= trelease + TEDGE;
      start = (now >= tclocks - tper / 8 && now < tclocks + tper / 8) ||
              (now >= tstart2 - tper / 8 && now < tstart2 + tper / 8);
      clks = now >= TSTROBE && now < TSTROBE + 4 * TSTROBES + 1e3 &&
             (now - TSTROBE) - TSTROBES * $floor((now - TSTROBE) / TSTROBES) < 1e3;
      lag = now >= tswitch ? phase * 3.14159265358979 / 180.0 : 0.0;
      ipd = ipd_dc + modulation(now, lag) + noise_at(now);
      #(step);
    end
    #(step);
    $fclose(handle);
    $display("final_code = %0d", code);
    $display("search_done = %0d", done);
    $finish;
  end

  // Master clock at four times the excitation, each edge placed from time zero
  // Edges from accumulated half-tick delays would drift by the time unit's rounding.
  longint half_ticks;
  initial begin
    master = 1'b0;
    half_ticks = 0;
    forever begin
      half_ticks++;
      #(half_ticks * tper / 8 - $realtime);
      master = half_ticks % 2 == 0;
    end
  end

  // Outputs, half a step after each update of the model
  initial begin
    #1;
    #(step / 2);
    forever begin
      if (dut.then >= tread - tper) $fdisplay(handle, "%.15e %.15e %.15e", dut.then * 1e-9, outi, outq);
      #(step);
    end
  end

  task automatic read_noise(input string file);
    int file_handle, found;
    real value;
    file_handle = $fopen(file, "r");
    if (file_handle == 0) $fatal(1, "channel_model: can't open noise record %s", file);
    found = $fscanf(file_handle, "step %f\n", noise_step);
    if (found != 1 || noise_step <= 0.0) $fatal(1, "channel_model: %s has no 'step SECONDS' line", file);
    noise_step = noise_step * 1e9;
    while ($fscanf(file_handle, "%f\n", value) == 1) noise.push_back(value);
    if (!$feof(file_handle)) $fatal(1, "channel_model: %s has a line that is not a number", file);
    $fclose(file_handle);
  endtask

endmodule
