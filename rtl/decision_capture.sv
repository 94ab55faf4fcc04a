module decision_capture (
  input  logic clock,
  input  logic reset_n,
  input  logic early,
  input  logic armed,
  input  logic flush,
  output logic decision,
  output logic decision_valid
);

  logic early_falling;
  logic sample_valid;

  // taken on the falling edge, half a cycle after the saff resolves
  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n)
      early_falling <= 1'b0;
    else
      early_falling <= early;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      sample_valid   <= 1'b0;
      decision       <= 1'b0;
      decision_valid <= 1'b0;
    end else begin
      sample_valid   <= armed && !flush;
      decision       <= early_falling;
      decision_valid <= sample_valid && !flush;
    end

endmodule
