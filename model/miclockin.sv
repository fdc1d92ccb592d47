// Timed real-number model of the miclockin receive channel, with the search logic itself.
// The photodiode current less the DAC's current reaches the TIA output through the transimpedance and
// two closed-loop poles, and sar_search sets the code from the comparator's decisions on the filtered
// output. Each hold-type mixer follows the TIA output through R_m onto C_m while its clock is high and
// holds while it is low, and a follower drives each output. Every state is advanced to each clock edge
// and code step, and at least every step_ns in between, which a bench may set at time zero. The TIA is
// advanced exactly for a target that moves linearly over the step, and the comparator's two RC sections
// and the mixers exactly for their input held at the TIA's mean over the step.

`timescale 1ns/1ps

module miclockin #(
    parameter real STEP_NS = 5.0
) (
    input  real        ipd,     // photodiode current (A), pulled out of IIN
    input  logic       clki,
    input  logic       clkq,
    input  logic       clks,
    input  logic       rst_n,
    output real        outi,
    output real        outq,
    output logic [3:0] code,
    output logic       cmp,
    output logic       done
);

  // Block figures, read from the file named by +params=FILE
  real tout_code[16];  // TIA output with no photodiode current at each code (V): model_frontend.sp, op
  real rf;             // transimpedance at DC (V/A): model_frontend.sp, op at two photodiode currents
  real tia_fn;         // closed-loop natural frequency (Hz): model_frontend.sp, ac
  real tia_zeta;       // closed-loop damping: model_frontend.sp, ac
  real vmid;           // comparator reference (V): model_frontend.sp, op
  real filter_rc;      // R_c C_c of each comparator input section (s): model_frontend.sp, ac
  real cmp_offset;     // comparator input offset, INP minus INN at the switch point (V): comparator.sp
  real mixer_tau_i;    // (R_m + R_on) C_m of the I mixer while its clock is high (s): model_mixer.sp
  real mixer_tau_q;    // the same for the Q mixer (s): model_mixer.sp
  real mixer_offset;   // mixer output less input, clocked at the excitation frequency (V): model_mixer.sp
  real follower_gain;  // follower output against input near VMID: model_follower.sp
  real follower_offset;  // follower output at an input of VMID, less VMID (V): model_follower.sp

  // Time step between updates (ns), STEP_NS unless the bench sets it at time zero
  real step_ns = STEP_NS;

  // States
  real tout, tout_rate;  // TIA output and its slope
  real filter1, filter2;  // comparator input sections
  real hold_i, hold_q;  // mixer capacitors
  real ipd_then;  // photodiode current at the last update
  logic [3:0] code_used;  // code, mixer clocks and time of the last update
  logic conduct_i, conduct_q;
  realtime then;
  bit ready = 1'b0;

  sar_search search (
      .clk  (clks),
      .rst_n(rst_n),
      .cmp  (cmp),
      .code (code),
      .done (done)
  );

  // Parameter file
  localparam int COUNT = 27;
  string names[COUNT] = '{
      "tout_code0", "tout_code1", "tout_code2", "tout_code3", "tout_code4", "tout_code5",
      "tout_code6", "tout_code7", "tout_code8", "tout_code9", "tout_code10", "tout_code11",
      "tout_code12", "tout_code13", "tout_code14", "tout_code15", "rf", "tia_fn", "tia_zeta",
      "vmid", "filter_rc", "cmp_offset", "mixer_tau_i", "mixer_tau_q", "mixer_offset",
      "follower_gain", "follower_offset"
  };
  real values[COUNT];
  bit seen[COUNT];

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no parameter file, give +params=FILE");
    read_parameters(path);
    foreach (tout_code[index]) tout_code[index] = values[index];
    rf = values[16];
    tia_fn = values[17];
    tia_zeta = values[18];
    vmid = values[19];
    filter_rc = values[20];
    cmp_offset = values[21];
    mixer_tau_i = values[22];
    mixer_tau_q = values[23];
    mixer_offset = values[24];
    follower_gain = values[25];
    follower_offset = values[26];
    if (rf <= 0.0 || tia_fn <= 0.0 || tia_zeta <= 0.0 || filter_rc <= 0.0 || mixer_tau_i <= 0.0 ||
        mixer_tau_q <= 0.0 || follower_gain <= 0.0)
      $fatal(1, "model: %s gives a gain, frequency or time constant that is not positive", path);

    tout = tout_code[0];
    tout_rate = 0.0;
    filter1 = vmid;
    filter2 = vmid;
    hold_i = vmid;
    hold_q = vmid;
    ipd_then = 0.0;
    code_used = 4'd0;
    conduct_i = 1'b0;
    conduct_q = 1'b0;
    then = 0.0;
    cmp = 1'b0;
    ready = 1'b1;
  end

  // Lines of 'name value'; a line starting with # is a comment
  task automatic read_parameters(input string file);
    integer handle, count, line, found;
    reg [8*400-1:0] buffer;
    string text, name, extra;
    real value;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "model: can't open parameter file %s", file);
    line = 0;
    while (!$feof(handle)) begin
      buffer = 0;
      if ($fgets(buffer, handle) == 0) break;
      line = line + 1;
      text = buffer;
      name = "";
      extra = "";
      count = $sscanf(text, "%s %f %s", name, value, extra);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "model: %s line %0d is not 'name value': %s", file, line, text);
      found = -1;
      foreach (names[index]) if (names[index] == name) found = index;
      if (found < 0) $fatal(1, "model: %s line %0d names an unknown parameter %s", file, line, name);
      if (seen[found]) $fatal(1, "model: %s line %0d repeats %s", file, line, name);
      if (value != value) $fatal(1, "model: %s line %0d gives %s no number", file, line, name);
      seen[found] = 1'b1;
      values[found] = value;
    end
    $fclose(handle);
    foreach (names[index]) if (!seen[index]) $fatal(1, "model: %s has no value for %s", file, names[index]);
  endtask

  // TIA: tout'' = wn^2 (target - tout) - 2 zeta wn tout', target = tout_code[code] + rf ipd
  // A target moving at slope s has the particular solution target(t - 2 zeta/wn). The deviation from
  // it obeys the homogeneous equation, whose exact 2x2 exponential we apply over the whole step, so the
  // step may be long against 1/wn. Integrating the homogeneous equation once gives the mean exactly.
  task automatic settle_tia(input real target0, input real target1, input real dt, output real mean);
    real wn, damping, slope, delay, error, error_rate, start_error, start_rate;
    real squared, frequency, cosine, sine, decay;
    wn = 2.0 * 3.14159265358979 * tia_fn;
    damping = tia_zeta * wn;
    slope = (target1 - target0) / dt;
    delay = 2.0 * tia_zeta / wn;
    start_error = tout - (target0 - slope * delay);
    start_rate = tout_rate - slope;

    // cos(wd dt) and sin(wd dt)/wd, or their hyperbolic forms when overdamped
    squared = wn * wn * (1.0 - tia_zeta * tia_zeta);
    if (squared > 1e-9 * wn * wn) begin
      frequency = $sqrt(squared);
      cosine = $cos(frequency * dt);
      sine = $sin(frequency * dt) / frequency;
    end else if (squared < -1e-9 * wn * wn) begin
      frequency = $sqrt(-squared);
      cosine = $cosh(frequency * dt);
      sine = $sinh(frequency * dt) / frequency;
    end else begin
      cosine = 1.0;
      sine = dt;
    end

    decay = $exp(-damping * dt);
    error = decay * (start_error * cosine + (start_rate + damping * start_error) * sine);
    error_rate = decay * (start_rate * cosine - (wn * wn * start_error + damping * start_rate) * sine);
    tout = target1 - slope * delay + error;
    tout_rate = slope + error_rate;
    mean = 0.5 * (target0 + target1) - slope * delay -
           (error_rate - start_rate + 2.0 * damping * (error - start_error)) / (wn * wn * dt);
  endtask

  // Comparator sections: x1' = (a - 2 x1 + x2)/RC, x2' = (x1 - x2)/RC, settling to [a, a]
  // Over a step with a held the deviation from [a, a] moves by exp(M dt/RC), M = [-2 1; 1 -1],
  // whose eigenvalues are (-3 +- sqrt 5)/2; Sylvester's formula gives the exponential.
  localparam real ROOT5 = 2.23606797749979;
  localparam real SLOW = (-3.0 + ROOT5) / 2.0;
  localparam real FAST = (-3.0 - ROOT5) / 2.0;

  task automatic settle_filter(input real a, input real dt);
    real d1, d2, slow_decay, fast_decay;
    d1 = filter1 - a;
    d2 = filter2 - a;
    slow_decay = $exp(SLOW * dt / filter_rc) / ROOT5;
    fast_decay = $exp(FAST * dt / filter_rc) / ROOT5;
    filter1 = a + slow_decay * ((-2.0 - FAST) * d1 + d2) - fast_decay * ((-2.0 - SLOW) * d1 + d2);
    filter2 = a + slow_decay * (d1 + (-1.0 - FAST) * d2) - fast_decay * (d1 + (-1.0 - SLOW) * d2);
  endtask

  // Advance every state from the last update to now
  task automatic advance();
    real dt, ipd_now, a, decay;
    dt = ($realtime - then) * 1e-9;
    ipd_now = ipd;
    if (!ready) return;
    if (dt > 0.0) begin
      settle_tia(tout_code[code_used] + rf * ipd_then, tout_code[code_used] + rf * ipd_now, dt, a);

      // comparator sections, driven by the mean TIA output over the step
      settle_filter(a, dt);

      // mixers track while their clock is high
      if (conduct_i) begin
        decay = $exp(-dt / mixer_tau_i);
        hold_i = a + (hold_i - a) * decay;
      end
      if (conduct_q) begin
        decay = $exp(-dt / mixer_tau_q);
        hold_q = a + (hold_q - a) * decay;
      end
    end
    ipd_then = ipd_now;
    code_used = code;
    conduct_i = clki;
    conduct_q = clkq;
    then = $realtime;
    outi = vmid + follower_offset + follower_gain * (hold_i + mixer_offset - vmid);
    outq = vmid + follower_offset + follower_gain * (hold_q + mixer_offset - vmid);
  endtask

  // Time steps, taken after the bench has set the photodiode current for this instant
  // The first delay waits a delta, so that a bench setting step_ns at time zero wins the race.
  initial begin
    #0;
    forever begin
      #(step_ns);
      #0 advance();
    end
  end

  // Clock edges and code steps
  always @(clki or clkq or code) advance();

  always @(posedge clks) begin
    advance();
    cmp <= (filter2 - vmid - cmp_offset) > 0.0;
  end

endmodule
