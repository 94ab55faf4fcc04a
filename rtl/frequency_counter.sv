module frequency_counter (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        div,
  input  logic        start,
  input  logic        settle,
  input  logic        continuous,
  input  logic [6:0]  length,
  output logic [3:0]  edges,
  output logic [3:0]  cycle_edges,
  output logic        done,
  output logic [10:0] total,
  output logic [10:0] count
);

  // divided-clock domain: a 4-bit gray count of rising edges of div, incremented
  // through its binary value. the divider is held in reset while reset_n is low, so
  // the release of reset_n sees no edge of div.
  logic [3:0] gray;
  logic [3:0] binary_next;

  assign binary_next = (gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3)) + 4'd1;

  always_ff @(posedge div or negedge reset_n)
    if (!reset_n)
      gray <= 4'd0;
    else
      gray <= binary_next ^ (binary_next >> 1);

  // two-flop synchronizer into the ref domain. a gray count changes one bit
  // an edge, so a sample taken during a change reads the old or the new count.
  logic [3:0] gray_meta;
  logic [3:0] gray_sync;
  logic [3:0] position;
  logic [3:0] previous;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= 4'd0;
      gray_sync <= 4'd0;
      previous  <= 4'd0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      previous  <= position;
    end

  assign position = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);

  // edges in one reference cycle, two cycles back; at most 15 a cycle
  assign edges = position - previous;

  // the same count between falling edges of ref. in lock every divided edge lies near a rising
  // edge, so a locked loop counts exactly one a cycle and any other count is a slip.
  logic [3:0] gray_falling;
  logic [3:0] gray_held;
  logic [3:0] position_falling;
  logic [3:0] previous_falling;

  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n)
      gray_falling <= 4'd0;
    else
      gray_falling <= gray;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      gray_held        <= 4'd0;
      previous_falling <= 4'd0;
    end else begin
      gray_held        <= gray_falling;
      previous_falling <= position_falling;
    end

  assign position_falling = gray_held ^ (gray_held >> 1) ^ (gray_held >> 2) ^ (gray_held >> 3);
  assign cycle_edges      = position_falling - previous_falling;

  // window of length cycles, after a gap of three cycles when settle is set
  logic [1:0]  gap;
  logic [6:0]  remaining;
  logic [10:0] accumulated;
  logic [11:0] sum;

  assign sum   = {1'b0, accumulated} + {8'd0, edges};
  assign total = sum[11] ? 11'd2047 : sum[10:0];
  assign done  = gap == 2'd0 && remaining == 7'd1;

  // last count, clocked once a window
  logic count_clock;

  clock_gate count_gate (
    .clock       (clock),
    .enable      (done),
    .gated_clock (count_clock)
  );

  always_ff @(posedge count_clock or negedge reset_n)
    if (!reset_n)
      count <= 11'd0;
    else if (done)
      count <= total;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      gap         <= 2'd0;
      remaining   <= 7'd0;
      accumulated <= 11'd0;
    end else begin
      if (start) begin
        gap         <= settle ? 2'd3 : 2'd0;
        remaining   <= length;
        accumulated <= 11'd0;
      end else if (gap != 2'd0)
        gap <= gap - 2'd1;
      else if (done) begin
        accumulated <= 11'd0;
        remaining   <= continuous ? length : 7'd0;
      end else if (remaining != 7'd0) begin
        accumulated <= total;
        remaining   <= remaining - 7'd1;
      end
    end

endmodule
