// Demodulation clocks and reading sequence from one master clock at four times the excitation.
// A tick counter from reset marks the excitation cycles, and a start begins, at the next cycle
// boundary, ten inverted cycles of pre-roll when the clocks are stopped or a four-cycle lead-in when
// they idle, then a reading of eight four-cycle segments, N N I I I I N N with I inverting both
// clocks, in which the first, fourth, fifth and last segments turn both clocks a tick later, so that
// CLKI takes CLKQ's timing and CLKQ that of inverted CLKI. CLKQ is always CLKI one tick later, and
// after a reading the clocks stay inverted and unturned. RESTART is high while stopped and for the
// one cycle that ends two cycles before every reading. HOLD is high through a pre-roll or lead-in, the
// reading and one cycle after it, but low in each restart cycle, so the references are sampled afresh
// before every reading, always at a cycle boundary, and stay held through its last Q window.

module quadrature (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic clki,
    output logic clkq,
    output logic reading,
    output logic restart,
    output logic hold
);

  typedef enum logic [1:0] {
    STOPPED = 2'd0,
    PREROLL = 2'd1,
    READ    = 2'd2,
    IDLE    = 2'd3
  } mode_t;

  localparam int PREROLL_CYCLES = 10;
  localparam int LEAD_IN_CYCLES = 4;
  localparam int RESTART_LEAD = 2;
  localparam int READING_CYCLES = 32;

  // Segments of a reading from bit 0: inverted N N I I I I N N, turned in the first, fourth, fifth
  // and last
  localparam logic [7:0] INVERTED = 8'b0011_1100;
  localparam logic [7:0] TURNED = 8'b1001_1001;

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
  logic boundary, rising, waiting, accepted;
  logic inverted_next, turned_next, running_next;
  logic [1:0] phase_next;
  logic high_next;

  // Start edge and cycle boundary
  // The tick that moves the counter from 3 to 0 opens a cycle, and the outputs take that
  // cycle's values on the same tick, so a start seen on a boundary tick begins at once.
  always_comb begin
    tick_next = tick + 2'd1;
    boundary  = tick == 2'd3;
    rising    = start && !start_seen;
  end

  // Mode and cycle count of the coming tick without a start
  always_comb begin
    mode_next  = mode;
    cycle_next = cycle;
    if (boundary) begin
      case (mode)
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
        STOPPED, IDLE: ;
      endcase
    end

    // Start taken at the boundary
    // A start counts when the coming tick would be stopped or idle, so one seen on the tick
    // where a reading ends begins a lead-in at once. Bench timing puts the next reading's
    // start there, four cycles before it. The lead-in is the pre-roll's last four cycles.
    waiting      = mode_next == STOPPED || mode_next == IDLE;
    accepted     = boundary && waiting && (rising || pending);
    pending_next = !boundary && waiting && (rising || pending);
    if (accepted) begin
      cycle_next = mode_next == STOPPED ? 5'd0 : 5'(PREROLL_CYCLES - LEAD_IN_CYCLES);
      mode_next  = PREROLL;
    end
  end

  // Clock level of the coming tick, high for the first two ticks of a normal cycle
  // A turned segment takes the level of the tick before, so its cycles run a quarter period late.
  assign segment_next = cycle_next[4:2];

  always_comb begin
    running_next  = mode_next != STOPPED;
    inverted_next = mode_next == PREROLL || mode_next == IDLE ||
                    (mode_next == READ && INVERTED[segment_next]);
    turned_next   = mode_next == READ && TURNED[segment_next];
    phase_next    = tick_next - {1'b0, turned_next};
    high_next     = phase_next < 2'd2;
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
      restart    <= 1'b1;
      hold       <= 1'b0;
    end else begin
      tick       <= tick_next;
      cycle      <= cycle_next;
      mode       <= mode_next;
      pending    <= pending_next;
      start_seen <= start;
      clki       <= running_next && (high_next != inverted_next);
      clkq       <= clki;
      reading    <= mode_next == READ;
      restart    <= mode_next == STOPPED ||
                    (mode_next == PREROLL && cycle_next == 5'(PREROLL_CYCLES - RESTART_LEAD - 1));
      if (boundary)
        hold <= mode_next == READ || mode == READ ||
                (mode_next == PREROLL && cycle_next != 5'(PREROLL_CYCLES - RESTART_LEAD - 1));
    end
  end

endmodule
