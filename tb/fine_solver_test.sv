`timescale 1ns / 1ps

module fine_solver_test;

  logic               clock = 1'b0;
  logic               reset_n = 1'b0;
  logic               start = 1'b0;
  logic [10:0]        target;
  logic [10:0]        low_count;
  logic [10:0]        high_count;
  logic               done;
  logic               no_gain;
  logic signed [13:0] code;

  fine_solver solver (
    .clock          (clock),
    .reset_n        (reset_n),
    .start          (start),
    .target         (target),
    .low_count      (low_count),
    .high_count     (high_count),
    .seed_numerator (22'd0),
    .done           (done),
    .no_gain        (no_gain),
    .code           (code),
    .seed_done      (),
    .quotient       ()
  );

  always #10 clock = !clock;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input integer value, input integer expected);
    if (value === expected)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d, expected %0d", name, value, expected);
    end
  endtask

  // one division, with the cycles from start to done
  int cycles;

  task automatic run_division(input int goal, input int below, input int above);
    @(negedge clock);
    target     = 11'(goal);
    low_count  = 11'(below);
    high_count = 11'(above);
    start      = 1'b1;
    @(negedge clock);
    start  = 1'b0;
    cycles = 1;
    while (!done && cycles < 40) begin
      @(negedge clock);
      cycles++;
    end
  endtask

  initial begin
    repeat (2) @(negedge clock);
    reset_n = 1'b1;

    run_division(128, 120, 136);
    check("half way: code", code, 1024);
    check("half way: cycles", cycles, 13);
    check("half way: gain", no_gain, 0);
    run_division(128, 121, 136);
    check("rounded down", code, 512 + 478);
    run_division(129, 127, 130);
    check("rounded up", code, 512 + 683);
    run_division(126, 130, 146);
    check("below the low count", code, 512 - 256);
    run_division(146, 130, 146);
    check("at the high count", code, 1536);
    run_division(80, 120, 136);
    check("far below", code, 512 - 2560);
    run_division(1000, 100, 101);
    check("saturated high", code, 512 + 4095);
    check("saturated after one cycle", cycles, 1);
    run_division(100, 1000, 1001);
    check("saturated low", code, 512 - 4095);
    run_division(128, 120, 120);
    check("flat: no gain", no_gain, 1);
    run_division(128, 130, 120);
    check("falling: no gain", no_gain, 1);
    run_division(2047, 0, 2047);
    check("full scale", code, 1536);

    $display("fine_solver_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "fine solver test failed");
    $finish;
  end

endmodule
