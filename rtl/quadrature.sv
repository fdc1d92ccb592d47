// Demodulation clocks and reading sequence from one master clock at four times the excitation.
// A tick counter running from reset marks the excitation cycles, and a start seen on a tick begins,
// at the next cycle boundary, ten inverted cycles of pre-roll and a reading, or only a reading once
// the clocks run. A reading is eight segments of four cycles, N I I N I N N I with I inverting both
// clocks, after which the clocks stay inverted, and CLKQ is always CLKI one tick later.

module quadrature (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic clki,
    output logic clkq,
    output logic reading
);

  typedef enum logic [1:0] {
    STOPPED = 2'd0,
    PREROLL = 2'd1,
    READ    = 2'd2,
    IDLE    = 2'd3
  } mode_t;

  localparam int PREROLL_CYCLES = 10;
  localparam int READING_CYCLES = 32;

  // Inverted segments of a reading, N I I N I N N I from bit 0
  localparam logic [7:0] INVERTED = 8'b1001_0110;

  logic [1:0] tick;
  logic [4:0] cycle;
  mode_t mode;
  logic pending;
  logic start_seen;

  logic [1:0] tick_next;
  logic [4:0] cycle_next;
  mode_t mode_next;
  logic pending_next;
  logic [2:0] segment_next;
  logic boundary, rising, accepted;
  logic inverted_next, running_next;

  // Start edge and cycle boundary
  // The tick that moves the counter from 3 to 0 opens a cycle, and the outputs take that
  // cycle's values on the same tick, so a start seen on a boundary tick begins at once.
  always_comb begin
    tick_next = tick + 2'd1;
    boundary  = tick == 2'd3;
    rising    = start && !start_seen;
    accepted  = (rising || pending) && (mode == STOPPED || mode == IDLE);
  end

  // Mode and cycle count, changed only at boundaries
  always_comb begin
    mode_next    = mode;
    cycle_next   = cycle;
    pending_next = pending || (rising && (mode == STOPPED || mode == IDLE));
    if (boundary) begin
      pending_next = 1'b0;
      case (mode)
        STOPPED:
        if (accepted) begin
          mode_next  = PREROLL;
          cycle_next = '0;
        end
        IDLE:
        if (accepted) begin
          mode_next  = READ;
          cycle_next = '0;
        end
        PREROLL:
        if (cycle == 5'(PREROLL_CYCLES - 1)) begin
          mode_next  = READ;
          cycle_next = '0;
        end else begin
          cycle_next = cycle + 5'd1;
        end
        READ:
        if (cycle == 5'(READING_CYCLES - 1)) begin
          mode_next  = IDLE;
          cycle_next = '0;
        end else begin
          cycle_next = cycle + 5'd1;
        end
        default: mode_next = STOPPED;
      endcase
    end
  end

  // Clock level of the coming tick, high for the first two ticks of a normal cycle
  assign segment_next = cycle_next[4:2];

  always_comb begin
    running_next  = mode_next != STOPPED;
    inverted_next = mode_next == PREROLL || mode_next == IDLE ||
                    (mode_next == READ && INVERTED[segment_next]);
  end

  // State and outputs
  // CLKQ copies CLKI, so it follows every inversion exactly one tick later. Both are flops
  // with nothing behind them, which leaves only the flops and the wires to the skew.
  // The cycle in which reset ends counts as tick 0, so release reset within the first tick after
  // an excitation cycle starts. A start held high through reset does not count until a tick has
  // seen it low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick       <= 2'd0;
      cycle      <= '0;
      mode       <= STOPPED;
      pending    <= 1'b0;
      start_seen <= 1'b1;
      clki       <= 1'b0;
      clkq       <= 1'b0;
      reading    <= 1'b0;
    end else begin
      tick       <= tick_next;
      cycle      <= cycle_next;
      mode       <= mode_next;
      pending    <= pending_next;
      start_seen <= start;
      clki       <= running_next && ((tick_next[1] == 1'b0) != inverted_next);
      clkq       <= clki;
      reading    <= mode_next == READ;
    end
  end

endmodule
