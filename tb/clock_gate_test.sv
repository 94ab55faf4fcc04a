`timescale 1ns / 1ps

module clock_gate_test;

  logic clock = 1'b0;
  logic enable_flop = 1'b0;
  logic enable_driven = 1'b0;
  logic from_flop = 1'b1;
  logic enable;
  logic gated_clock;

  assign enable = from_flop ? enable_flop : enable_driven;

  clock_gate gate (
    .clock       (clock),
    .enable      (enable),
    .gated_clock (gated_clock)
  );

  always #10 clock = !clock;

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

  // a flop on the gated clock must take what a flop on the clock takes at the same edge
  logic [7:0] count = 8'd0;
  logic [7:0] sampled = 8'd0;
  logic [7:0] pattern = 8'b1011_0010;

  always_ff @(posedge clock) begin
    count       <= count + 8'd1;
    enable_flop <= pattern[count[2:0]];
  end

  always_ff @(posedge gated_clock)
    sampled <= count;

  // every high phase of the gated clock is whole
  int   gated_edges = 0;
  int   short_pulses = 0;
  int   stale_samples = 0;
  realtime risen;

  always @(posedge gated_clock) begin
    gated_edges++;
    risen = $realtime;
  end

  always @(negedge gated_clock) begin
    if ($realtime - risen != 10.0)
      short_pulses++;
    if (sampled !== 8'(count - 8'd1))
      stale_samples++;
  end

  int edges_before;

  initial begin
    // enable from a flop on the same clock, which changes at the gated edge itself
    // edges 2 to 64 see pattern bits 0 to 62, which hold 31 ones
    repeat (64) @(posedge clock);
    #1 check("flop enable: gated edges", gated_edges, 31);
    check("flop enable: samples", stale_samples, 0);
    check("flop enable: pulses", short_pulses, 0);

    // enable driven by hand across the phases of the clock
    @(negedge clock);
    from_flop     = 1'b0;
    enable_driven = 1'b0;
    @(posedge clock);
    edges_before = gated_edges;
    #5 enable_driven = 1'b1;
    #4 check("raised while high: no edge", gated_edges, edges_before);
    @(posedge clock);
    #1 check("raised while high: edge at the next", gated_edges, edges_before + 1);
    #4 enable_driven = 1'b0;
    @(negedge clock);
    #1 check("dropped while high: pulse whole", short_pulses, 0);
    edges_before = gated_edges;
    @(posedge clock);
    #1 check("dropped while high: no later edge", gated_edges, edges_before);
    @(negedge clock);
    #3 enable_driven = 1'b1;
    #3 enable_driven = 1'b0;
    @(posedge clock);
    #1 check("pulse while low: no edge", gated_edges, edges_before);

    check("driven enable: samples", stale_samples, 0);
    check("driven enable: pulses", short_pulses, 0);

    $display("clock_gate_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "clock gate test failed");
    $finish;
  end

endmodule
