module reset_synchronizer (
  input  logic clock,
  input  logic async_reset_n,
  output logic reset_n
);

  logic first_stage;

  always_ff @(posedge clock or negedge async_reset_n)
    if (!async_reset_n) begin
      first_stage <= 1'b0;
      reset_n     <= 1'b0;
    end else begin
      first_stage <= 1'b1;
      reset_n     <= first_stage;
    end

endmodule
