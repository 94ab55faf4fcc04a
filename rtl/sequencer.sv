module sequencer (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       restart,
  input  logic [4:0] manual_band,
  input  logic       tracking,
  output logic       start,
  output logic       running,
  output logic [2:0] state,
  output logic       pd,
  output logic       div_rst,
  output logic [4:0] band
);

  typedef enum logic [1:0] {
    IDLE,
    PRESET,
    RUN
  } phase_t;

  phase_t phase;

  assign start = restart && enable;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase   <= IDLE;
      pd      <= 1'b1;
      div_rst <= 1'b1;
      band    <= 5'd16;
    end else begin
      pd <= 1'b0;
      if (start) begin
        phase   <= PRESET;
        div_rst <= 1'b1;
        band    <= manual_band;
      end else if (!enable) begin
        phase   <= IDLE;
        div_rst <= 1'b1;
      end else if (phase == PRESET) begin
        // divider released on a reference edge to start with a small phase error
        phase   <= RUN;
        div_rst <= 1'b0;
      end
    end

  assign running = phase == RUN;

  always_comb
    case (phase)
      IDLE:    state = 3'd0;
      PRESET:  state = 3'd1;
      default: state = tracking ? 3'd3 : 3'd2;
    endcase

endmodule
