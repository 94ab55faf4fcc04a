module lock_detector (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        begin_run,
  input  logic        watching,
  input  logic        tracking,
  input  logic [3:0]  cycle_edges,
  input  logic [10:0] fine,
  input  logic [6:0]  window_cycles,
  output logic        lock,
  output logic        lol,
  output logic        loss
);

  // cycle_edges lags its cycle by two edges, so the first three edges of a watch may still
  // count cycles from before the divider was released
  logic [1:0] filled;
  logic [7:0] clean;

  logic       slip;
  logic       railed;
  logic [7:0] clean_next;
  logic       loss_now;

  always_comb begin
    slip       = watching && filled == 2'd3 && cycle_edges != 4'd1;
    railed     = fine == 11'd0 || fine == 11'd2047;
    if (!watching || slip || (tracking && railed))
      clean_next = 8'd0;
    else if (filled != 2'd3 || clean == 8'hff)
      clean_next = clean;
    else
      clean_next = clean + 8'd1;
    loss_now   = tracking && !begin_run && (slip || railed);
  end

  // slip-free cycles, counted through the last gears and tracking
  logic watch_clock;

  clock_gate watch_gate (
    .clock       (clock),
    .enable      (watching || filled != 2'd0 || clean != 8'd0 || begin_run),
    .gated_clock (watch_clock)
  );

  always_ff @(posedge watch_clock or negedge reset_n)
    if (!reset_n) begin
      filled <= 2'd0;
      clean  <= 8'd0;
    end else if (begin_run || !watching) begin
      filled <= 2'd0;
      clean  <= 8'd0;
    end else begin
      filled <= filled == 2'd3 ? filled : filled + 2'd1;
      clean  <= clean_next;
    end

  // lock after two windows without a slip, in tracking only
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      lock <= 1'b0;
      lol  <= 1'b0;
      loss <= 1'b0;
    end else begin
      loss <= loss_now;
      if (!enable) begin
        lock <= 1'b0;
        lol  <= 1'b0;
      end else if (begin_run) begin
        lock <= 1'b0;
        lol  <= lol || lock;
      end else if (loss_now) begin
        lock <= 1'b0;
        lol  <= 1'b1;
      end else if (tracking && clean_next >= {window_cycles, 1'b0}) begin
        lock <= 1'b1;
        lol  <= 1'b0;
      end
    end

endmodule
