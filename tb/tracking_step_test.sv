`timescale 1ns / 1ps

module tracking_step_test;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic [10:0] low_count = '0;
  logic [10:0] high_count = '0;
  logic [10:0] target = '0;
  logic [21:0] seed_numerator;
  logic        seed_done;
  logic [11:0] quotient;
  logic        done;
  logic        tracking = 1'b0;
  logic        update = 1'b0;
  logic        early = 1'b0;
  logic        adapt = 1'b1;
  logic [1:0]  adapt_window = 2'd0;
  logic [5:0]  step_min = 6'd1;
  logic [5:0]  step_max = 6'd63;
  logic [5:0]  step;
  logic        step_write;
  logic [5:0]  step_next;

  // the seed is divided in the fine solver, after its code
  fine_solver solver (
    .clock          (clock),
    .reset_n        (reset_n),
    .start          (start),
    .target         (target),
    .low_count      (low_count),
    .high_count     (high_count),
    .seed_numerator (seed_numerator),
    .done           (done),
    .no_gain        (),
    .code           (),
    .seed_done      (seed_done),
    .quotient       (quotient)
  );

  tracking_step dut (
    .clock          (clock),
    .reset_n        (reset_n),
    .target         (target),
    .seed_done      (seed_done),
    .quotient       (quotient),
    .tracking       (tracking),
    .update         (update),
    .early          (early),
    .adapt          (adapt),
    .adapt_window   (adapt_window),
    .step_min       (step_min),
    .step_max       (step_max),
    .step           (step),
    .seed_numerator (seed_numerator),
    .step_write     (step_write),
    .step_next      (step_next)
  );

  // the step register, as in magvane_logic
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      step <= 6'd16;
    else if (step_write)
      step <= step_next;

  always #10 clock = !clock;

  // the design's constants, pinned so that a change to them fails here. the thresholds count long
  // decisions per 512.
  localparam int TARGET_STEP_FS = 1900;
  localparam int LONG_RUN       = 8;
  localparam int RAISE_ABOVE    = 128;
  localparam int LOWER_BELOW    = 96;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input integer value, input integer expected);
    if (value === expected)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d, expected %0d at %0t", name, value, expected, $time);
    end
  endtask

  // seed from counts taken over W cycles at ratio N, read through the bounds 1 to 63. the counts
  // change after the start, as the count in progress does, and the target holds.
  int seed_cycles;
  int code_cycles;

  task automatic seed_from(input int window_cycles, input int ratio, input int low, input int high);
    @(negedge clock);
    target     = 11'(ratio * window_cycles / 4);
    low_count  = 11'(low);
    high_count = 11'(high);
    start      = 1'b1;
    @(negedge clock);
    start      = 1'b0;
    high_count = 11'd3;
    seed_cycles = 1;
    code_cycles = -1;
    while (!seed_done && seed_cycles < 40) begin
      if (done)
        code_cycles = seed_cycles;
      @(negedge clock);
      seed_cycles++;
    end
    repeat (2) @(negedge clock);
  endtask

  task automatic check_seed(input string name, input int window_cycles, input int ratio, input int gain,
                            input int expected);
    int low;
    low = ratio * window_cycles / 4 - gain / 2;
    if (low < 0)
      low = 0;
    seed_from(window_cycles, ratio, low, low + gain);
    check({name, ": seed"}, step, expected);
  endtask

  // decisions in tracking, one a cycle, driven after the falling edge
  task automatic decide(input logic value);
    @(negedge clock);
    update = 1'b1;
    early  = value;
    @(posedge clock);
    #1 update = 1'b0;
  endtask

  task automatic enter_tracking;
    @(negedge clock);
    tracking = 1'b1;
  endtask

  task automatic leave_tracking;
    @(negedge clock);
    tracking = 1'b0;
    repeat (2) @(negedge clock);
  endtask

  // runs of the given length, alternating in sign, for count decisions
  logic level = 1'b0;

  task automatic runs(input int length, input int count);
    for (int k = 0; k < count; k++) begin
      if (k % length == 0)
        level = !level;
      decide(level);
    end
  endtask

  // count decisions holding exactly long_decisions long decisions: a run of LONG_RUN +
  // long_decisions, then alternation
  task automatic decisions_with(input int count, input int long_decisions);
    int length;
    length = LONG_RUN + long_decisions;
    level = !level;
    for (int k = 0; k < count; k++) begin
      if (k >= length)
        level = !level;
      decide(level);
    end
  endtask

  task automatic window_with(input int long_decisions);
    decisions_with(512, long_decisions);
  endtask

  // a window of 64 decisions with the fewest long decisions that raise the step
  int raising_64;

  task automatic raising_window;
    decisions_with(64, raising_64);
  endtask

  int first_change;
  int held_step;

  initial begin
    raising_64 = RAISE_ABOVE / 8 + 1;
    repeat (2) @(posedge clock);
    #3 reset_n = 1'b1;
    repeat (2) @(posedge clock);
    check("reset step", step, 16);

    // seeds against s W N 4096 / (dC T_ref) at s = 1.9 ps, rounded half up
    check("target step", int'(dut.TARGET_STEP_FS), TARGET_STEP_FS);
    check_seed("W 32, N 16, dC 12", 32, 16, 12, 17);
    check("code first, after 13 cycles", code_cycles, 13);
    check("seed 13 cycles after the code", seed_cycles, 26);
    check_seed("W 32, N 16, dC 13", 32, 16, 13, 15);
    check_seed("W 32, N 16, dC 11", 32, 16, 11, 18);
    check_seed("W 32, N 10, dC 7", 32, 10, 7, 18);
    check_seed("W 124, N 16, dC 100", 124, 16, 100, 8);
    check_seed("W 64, N 16, dC 24", 64, 16, 24, 17);
    check_seed("10.53 rounds up", 32, 16, 19, 11);
    check_seed("8.47 rounds down", 48, 14, 31, 8);
    check_seed("1.5 rounds up", 48, 16, 200, 2);
    check_seed("6.48 rounds down", 32, 14, 27, 6);

    // saturation, and no seed without gain
    check_seed("262 saturates", 32, 16, 1, 63);
    check_seed("W 32, N 16, dC 17", 32, 16, 17, 12);
    seed_from(32, 16, 600, 600);
    check("no gain keeps the seed", step, 12);
    seed_from(32, 16, 600, 580);
    check("negative gain keeps the seed", step, 12);

    // clamping to the bounds
    check_seed("0.04 rounds to zero, at step_min 1", 16, 10, 2047, 1);
    step_min = 6'd8;
    @(negedge clock);
    @(negedge clock);
    check("zero clamped to step_min", step, 8);
    check_seed("262 clamped to step_max", 32, 16, 1, 63);
    step_max = 6'd48;
    @(negedge clock);
    @(negedge clock);
    check("63 clamped to step_max", step, 48);
    check_seed("29 within the bounds", 32, 16, 7, 29);

    // entry to tracking: the step is already the seed and stays there until a window ends
    enter_tracking();
    runs(1, 63);
    check("no change before the window ends", step, 29);
    runs(1, 1);
    check("alternation lowers the step at 64 decisions", step, 28);

    // alternation lowers a step a window down to step_min, and no further
    runs(1, 64 * 19);
    check("alternation to step_min", step, 9);
    runs(1, 64);
    check("step_min reached", step, 8);
    runs(1, 64 * 3);
    check("held at step_min", step, 8);

    // long runs raise it a step a window up to step_max
    repeat (20)
      raising_window();
    check("long runs raise the step", step, 28);
    repeat (20)
      raising_window();
    check("long runs up to step_max", step, 48);
    repeat (4)
      raising_window();
    check("held at step_max", step, 48);

    // leaving tracking returns the step to the seed and clears the window
    leave_tracking();
    check("the seed outside tracking", step, 29);
    enter_tracking();
    decisions_with(63, raising_64);
    check("a new window after the entry", step, 29);
    runs(1, 1);
    check("window counted from the entry", step, 30);

    // adapt clear holds the step
    adapt = 1'b0;
    runs(40, 40 * 16);
    check("held with adapt clear", step, 30);
    adapt = 1'b1;

    // cycles without a decision count nothing
    held_step = step;
    for (int k = 0; k < 63; k++) begin
      decide(k % 2);
      @(negedge clock);
    end
    check("idle cycles in a window", step, held_step);

    // window lengths of 64 << adapt_window decisions
    leave_tracking();
    for (int w = 0; w < 4; w++) begin
      adapt_window = 2'(w);
      enter_tracking();
      held_step = step;
      first_change = -1;
      for (int k = 0; k < 600 && first_change < 0; k++) begin
        decide(k % 2);
        if (step != held_step)
          first_change = k + 1;
      end
      check($sformatf("window %0d decisions", 64 << w), first_change, 64 << w);
      leave_tracking();
    end

    // runs of exactly LONG_RUN are not long, and a run of one more holds one long decision: after
    // a run holding RAISE_ABOVE long decisions, it decides whether the window raises the step
    adapt_window = 2'd3;
    enter_tracking();
    runs(LONG_RUN, 512);
    check("runs of LONG_RUN lower", step, 28);
    runs(LONG_RUN + RAISE_ABOVE, LONG_RUN + RAISE_ABOVE);
    runs(LONG_RUN, LONG_RUN);
    runs(1, 512 - 2 * LONG_RUN - RAISE_ABOVE);
    check("RAISE_ABOVE and a run of LONG_RUN hold", step, 28);
    runs(LONG_RUN + RAISE_ABOVE, LONG_RUN + RAISE_ABOVE);
    runs(LONG_RUN + 1, LONG_RUN + 1);
    runs(1, 512 - 2 * LONG_RUN - RAISE_ABOVE - 1);
    check("RAISE_ABOVE and a run of LONG_RUN + 1 raise", step, 29);

    // thresholds over a window of 512: above RAISE_ABOVE raises, below LOWER_BELOW lowers
    leave_tracking();
    enter_tracking();
    window_with(RAISE_ABOVE + 1);
    check("RAISE_ABOVE + 1 raises", step, 30);
    window_with(RAISE_ABOVE);
    check("RAISE_ABOVE holds", step, 30);
    window_with(LOWER_BELOW);
    check("LOWER_BELOW holds", step, 30);
    window_with(LOWER_BELOW - 1);
    check("LOWER_BELOW - 1 lowers", step, 29);
    window_with((LOWER_BELOW + RAISE_ABOVE) / 2);
    check("between the thresholds holds", step, 29);
    runs(512, 511);
    check("long count saturated", dut.long_count, RAISE_ABOVE + 1);
    decide(level);
    check("a saturated long count raises", step, 30);

    // the same counts in a window of 64 are eight times as many per 512
    leave_tracking();
    adapt_window = 2'd0;
    enter_tracking();
    level = !level;
    for (int k = 0; k < 64; k++) begin
      if (k >= LONG_RUN + RAISE_ABOVE / 8 + 1)
        level = !level;
      decide(level);
    end
    check("window of 64 scaled to 512", step, 30);

    // bounds written below the step take it down at the next window end
    step_max = 6'd20;
    runs(1, 64);
    check("step_max below the step", step, 20);
    step_min = 6'd25;
    step_max = 6'd40;
    runs(1, 64);
    check("step_min above the step", step, 25);
    leave_tracking();

    $display("tracking_step_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "tracking step test failed");
    $finish;
  end

endmodule
