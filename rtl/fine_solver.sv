module fine_solver (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               start,
  input  logic [10:0]        target,
  input  logic [10:0]        low_count,
  input  logic [10:0]        high_count,
  input  logic [21:0]        seed_numerator,
  output logic               done,
  output logic               no_gain,
  output logic signed [13:0] code,
  output logic               seed_done,
  output logic [11:0]        quotient
);

  // fine = 512 + 1024 (target - low_count) / (high_count - low_count), rounded,
  // by restoring division on magnitudes, one quotient bit a cycle
  logic signed [11:0] error;
  logic signed [11:0] gain;
  logic [10:0]        magnitude;
  logic [21:0]        numerator;

  assign error     = $signed({1'b0, target}) - $signed({1'b0, low_count});
  assign gain      = $signed({1'b0, high_count}) - $signed({1'b0, low_count});
  assign magnitude = error < 0 ? 11'(-error) : 11'(error);
  assign numerator = {1'b0, magnitude, 10'd0} + 22'(gain[10:1]);

  // the partial remainder stays below the divisor, so it needs the divisor's
  // 11 bits, and the quotient bits shift in behind the numerator's low bits
  logic [10:0] partial;
  logic [11:0] shifter;
  logic [10:0] divisor;
  logic [3:0]  steps;
  logic        negative;
  logic        busy;
  logic        seeding;
  logic [11:0] shifted;
  logic        subtract;
  logic        seed_overflow;

  assign shifted       = {partial, shifter[11]};
  assign subtract      = shifted >= {1'b0, divisor};
  assign seed_overflow = {1'b0, seed_numerator[21:12]} >= divisor;

  // once the code is out, the same gain divides the tracking step's seed numerator. the code is
  // read only on done, so that division reuses the registers. clocked from a start until done or
  // seed_done has fallen again.
  logic solver_clock;

  clock_gate solver_gate (
    .clock       (clock),
    .enable      (start || busy || done || seed_done),
    .gated_clock (solver_clock)
  );

  always_ff @(posedge solver_clock or negedge reset_n)
    if (!reset_n) begin
      partial   <= '0;
      shifter   <= '0;
      divisor   <= '0;
      steps     <= '0;
      negative  <= 1'b0;
      busy      <= 1'b0;
      seeding   <= 1'b0;
      no_gain   <= 1'b0;
      done      <= 1'b0;
      seed_done <= 1'b0;
    end else begin
      done      <= 1'b0;
      seed_done <= 1'b0;
      if (start) begin
        seeding  <= 1'b0;
        no_gain  <= gain <= 0;
        negative <= error < 0;
        divisor  <= gain[10:0];
        partial  <= {1'b0, numerator[21:12]};
        shifter  <= numerator[11:0];
        steps    <= 4'd0;
        // a quotient beyond 12 bits saturates
        if (gain <= 0 || {2'b00, numerator[21:12]} >= 12'(gain)) begin
          shifter <= 12'hfff;
          busy    <= 1'b0;
          done    <= 1'b1;
        end else
          busy <= 1'b1;
      end else if (done && !no_gain) begin
        partial <= {1'b0, seed_numerator[21:12]};
        shifter <= seed_numerator[11:0];
        steps   <= 4'd0;
        if (seed_overflow) begin
          shifter   <= 12'hfff;
          seed_done <= 1'b1;
        end else begin
          busy    <= 1'b1;
          seeding <= 1'b1;
        end
      end else if (busy) begin
        partial <= subtract ? 11'(shifted - {1'b0, divisor}) : shifted[10:0];
        shifter <= {shifter[10:0], subtract};
        if (steps == 4'd11) begin
          busy      <= 1'b0;
          seeding   <= 1'b0;
          done      <= !seeding;
          seed_done <= seeding;
        end else
          steps <= steps + 4'd1;
      end
    end

  assign quotient = shifter;

  assign code = negative ? 14'sd512 - $signed({2'b00, shifter}) : 14'sd512 + $signed({2'b00, shifter});

endmodule
