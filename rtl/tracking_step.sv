module tracking_step (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [10:0] target,
  input  logic        seed_done,
  input  logic [11:0] quotient,
  input  logic        tracking,
  input  logic        update,
  input  logic        early,
  input  logic        adapt,
  input  logic [1:0]  adapt_window,
  input  logic [5:0]  step_min,
  input  logic [5:0]  step_max,
  input  logic [5:0]  step,
  output logic [21:0] seed_numerator,
  output logic        step_write,
  output logic [5:0]  step_next
);

  // decision statistic and its thresholds. a decision is long when it extends a run of equal
  // decisions beyond LONG_RUN. the thresholds are long decisions per 512, whatever the window.
  // in the loop model a share of 0.22 long decisions gave 4.2 to 4.4 MHz of noisy bandwidth at
  // every code and corner, so the dead band is 0.19 to 0.25 about it.
  localparam int LONG_RUN    = 8;
  localparam int RAISE_ABOVE = 128;
  localparam int LOWER_BELOW = 96;

  // target proportional phase step a reference cycle, and the reference period, in fs. the step
  // that the adaptation settles at lies 1.8 to 2.9 ps by the mid-band gain, and the seed sits low
  // in that range, since a step above its target is what costs the limit cycle.
  localparam longint TARGET_STEP_FS = 1900;
  localparam longint REFERENCE_FS   = 20_000_000;

  // the seed is s W N 4096 / (dC T_ref) sixteenths, with s 4096 / T_ref held to 8 fraction bits.
  // the target count N W / 4 gives the product W N.
  localparam int SEED_FRACTION = 8;
  localparam int SEED_GAIN =
    int'((TARGET_STEP_FS * 4096 * (64'd1 << SEED_FRACTION) + REFERENCE_FS / 2) / REFERENCE_FS);

  // the seed's numerator, divided by the gain in the fine solver, keeps one fraction bit, so the
  // quotient rounds on its last bit
  assign seed_numerator = 22'(((24'(target) * 24'(SEED_GAIN)) << 2) >> (SEED_FRACTION - 1));

  logic [5:0]  seed;
  logic [12:0] rounded;

  assign rounded = ({1'b0, quotient} + 13'd1) >> 1;

  logic seed_clock;

  clock_gate seed_gate (
    .clock       (clock),
    .enable      (seed_done),
    .gated_clock (seed_clock)
  );

  always_ff @(posedge seed_clock or negedge reset_n)
    if (!reset_n)
      seed <= 6'd16;
    else if (seed_done)
      seed <= rounded > 13'd63 ? 6'd63 : rounded[5:0];

  // runs and long decisions over the window. the long count saturates above RAISE_ABOVE, which
  // changes no comparison at any window length.
  localparam int RUN_WIDTH  = $clog2(LONG_RUN + 2);
  localparam int LONG_WIDTH = $clog2(RAISE_ABOVE + 2);
  localparam logic [LONG_WIDTH-1:0] LONG_FULL = LONG_WIDTH'(RAISE_ABOVE + 1);

  logic                  previous;
  logic [RUN_WIDTH-1:0]  run;
  logic [2:0]            decisions_low;
  logic [5:0]            decisions_high;
  logic [8:0]            decisions;
  logic [LONG_WIDTH-1:0] long_count;

  logic                  counting;
  logic [RUN_WIDTH-1:0]  run_next;
  logic                  long_decision;
  logic [LONG_WIDTH-1:0] long_next;
  logic                  window_end;
  logic [12:0]           per_512;

  assign decisions = {decisions_high, decisions_low};

  always_comb begin
    counting = tracking && update && adapt;
    if (run != '0 && early == previous)
      run_next = run == RUN_WIDTH'(LONG_RUN + 1) ? run : run + 1'b1;
    else
      run_next = RUN_WIDTH'(1);
    long_decision = run_next > RUN_WIDTH'(LONG_RUN);
    long_next     = long_decision && long_count != LONG_FULL ? long_count + 1'b1 : long_count;
    window_end    = decisions >= 9'((64 << adapt_window) - 1);
    per_512       = 13'(long_next) << (2'd3 - adapt_window);
  end

  // the run and the low bits of the count change with every decision in tracking, so they take
  // the reference itself. the high bits change once in eight decisions and the long count seldom.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      previous      <= 1'b0;
      run           <= '0;
      decisions_low <= '0;
    end else if (!tracking) begin
      run           <= '0;
      decisions_low <= '0;
    end else if (counting) begin
      previous      <= early;
      run           <= run_next;
      decisions_low <= window_end ? 3'd0 : decisions_low + 3'd1;
    end

  logic high_clock;
  logic long_clock;

  clock_gate high_gate (
    .clock       (clock),
    .enable      (tracking ? counting && (decisions_low == 3'd7 || window_end) : decisions_high != '0),
    .gated_clock (high_clock)
  );

  clock_gate long_gate (
    .clock       (clock),
    .enable      (tracking ? counting && (long_next != long_count || window_end) : long_count != '0),
    .gated_clock (long_clock)
  );

  always_ff @(posedge high_clock or negedge reset_n)
    if (!reset_n)
      decisions_high <= '0;
    else if (!tracking || window_end)
      decisions_high <= '0;
    else if (counting)
      decisions_high <= decisions_high + 6'd1;

  always_ff @(posedge long_clock or negedge reset_n)
    if (!reset_n)
      long_count <= '0;
    else if (!tracking || window_end)
      long_count <= '0;
    else if (counting)
      long_count <= long_next;

  // the step in use. outside tracking it follows the seed, so tracking starts from it.
  function automatic logic [5:0] bounded(input logic [6:0] value);
    if (value < {1'b0, step_min})
      return step_min;
    else if (value > {1'b0, step_max})
      return step_max;
    else
      return value[5:0];
  endfunction

  logic [6:0] adapted;

  always_comb begin
    if (!tracking)
      adapted = {1'b0, seed};
    else if (per_512 > 13'(RAISE_ABOVE))
      adapted = {1'b0, step} + 7'd1;
    else if (per_512 < 13'(LOWER_BELOW) && step != 6'd0)
      adapted = {1'b0, step} - 7'd1;
    else
      adapted = {1'b0, step};

    step_next  = bounded(adapted);
    step_write = tracking ? counting && window_end : step != step_next;
  end

endmodule
