// miclockin model bench: the channel bench's search and two readings, on the real-number model

`timescale 1ns/1ps

module channel_model;

  // Timing, all from the one excitation frequency, as in the channel bench
  real fexc = 150e3;
  real tper, tclocks, tread, treading, tsens, tstop, tswitch;
  real tstart2;
  localparam real TEDGE = 5.0;  // ns
  localparam real TSTROBE = 30e3;  // ns
  localparam real TSTROBES = 50e3;  // ns
  localparam real STEP = 5.0;  // ns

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
  logic master, start, reading;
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
      .reading(reading)
  );

  // Segment pattern N I I N I N N I, four cycles each
  int pattern[8] = '{0, 1, 1, 0, 1, 0, 0, 1};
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

  // Stimulus
  real now, selected, lag, first, last;
  int handle, count;
  string window;
  initial begin
    void'($value$plusargs("fexc=%f", fexc));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("ipd=%f", ipd_dc));
    void'($value$plusargs("amp=%f", amp));
    tper = 1e9 / fexc;
    tclocks = 36 * tper;
    tread = 46 * tper;
    treading = 32 * tper;
    tswitch = tper / 8;
    tsens = tread + 36 * tper;
    tstop = tsens + treading + tper;
    tstart2 = tsens;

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
    while ($realtime < tstop + STEP) begin
      now = $realtime;
      rst_n = now >= 20e3 + TEDGE;
      start = (now >= tclocks - tper / 8 && now < tclocks + tper / 8) ||
              (now >= tstart2 - tper / 8 && now < tstart2 + tper / 8);
      clks = now >= TSTROBE && now < TSTROBE + 4 * TSTROBES + 1e3 &&
             (now - TSTROBE) - TSTROBES * $floor((now - TSTROBE) / TSTROBES) < 1e3;
      selected = now >= tread + treading + tper + tswitch;
      lag = selected ? phase * 3.14159265358979 / 180.0 : 0.0;
      ipd = ipd_dc + amp * $sin(2.0 * 3.14159265358979 * fexc * now * 1e-9 - lag) + noise_at(now);
      #(STEP);
    end
    #(STEP);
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
    #(1 + STEP / 2);
    forever begin
      if (dut.then >= tread - tper) $fdisplay(handle, "%.15e %.15e %.15e", dut.then * 1e-9, outi, outq);
      #(STEP);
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
