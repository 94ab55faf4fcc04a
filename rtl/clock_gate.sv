module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  logic enable_latched;

  // the latch is open only while the clock is low, so an enable that changes after a
  // rising edge reaches the gated clock at the next one and never cuts a high phase
  always_latch
    if (!clock)
      enable_latched = enable;

  assign gated_clock = clock && enable_latched;

endmodule
