module lock_detector (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        begin_run,
  input  logic        tracking,
  input  logic        update,
  input  logic        early,
  input  logic [10:0] fine,
  input  logic        count_done,
  input  logic [10:0] count_total,
  input  logic [6:0]  window_cycles,
  output logic        entering,
  output logic        lock,
  output logic        lol,
  output logic        loss
);

  logic       was_tracking;
  logic       previous;
  logic       have_previous;
  logic [4:0] run;
  logic [4:0] decisions;
  logic [2:0] changes;
  logic       long_run;
  logic [3:0] railed;
  logic       count_armed;
  logic       decisions_ok;
  logic       count_ok;

  assign entering = tracking && !was_tracking;

  // decisions in the lock window, a run that began before it counted whole
  logic       sign_change;
  logic [4:0] run_next;
  logic [4:0] decisions_base;
  logic [2:0] changes_base;
  logic       long_base;
  logic [3:0] railed_base;
  logic [2:0] changes_next;
  logic       long_next;
  logic       window_end;
  logic [3:0] railed_next;
  logic       count_near;

  always_comb begin
    sign_change    = have_previous && early != previous;
    run_next       = (sign_change || !have_previous) ? 5'd1 : (run == 5'd31 ? run : run + 5'd1);
    decisions_base = entering ? 5'd0 : decisions;
    changes_base   = entering ? 3'd0 : changes;
    long_base      = entering ? 1'b0 : long_run;
    railed_base    = entering ? 4'd0 : railed;
    changes_next   = (sign_change && changes_base != 3'd4) ? changes_base + 3'd1 : changes_base;
    long_next      = long_base || run_next > 5'd8;
    window_end     = decisions_base == 5'd31;
    if (fine == 11'd0 || fine == 11'd2047)
      railed_next = railed_base == 4'd8 ? railed_base : railed_base + 4'd1;
    else
      railed_next = 4'd0;
    count_near = count_total <= 11'(window_cycles) + 11'd1
                 && count_total + 11'd1 >= 11'(window_cycles);
  end

  // loss of lock, armed only in tracking
  logic loss_now;

  assign loss_now = tracking && !begin_run
                    && ((update && (run_next == 5'd16 || railed_next == 4'd8))
                        || (count_done && count_armed && !count_near));

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      was_tracking  <= 1'b0;
      previous      <= 1'b0;
      have_previous <= 1'b0;
      run           <= 5'd0;
      lock          <= 1'b0;
      lol           <= 1'b0;
      loss          <= 1'b0;
    end else begin
      was_tracking <= tracking && !begin_run;
      loss         <= loss_now;

      if (begin_run) begin
        have_previous <= 1'b0;
        run           <= 5'd0;
      end else if (update) begin
        previous      <= early;
        have_previous <= 1'b1;
        run           <= run_next;
      end

      if (!enable) begin
        lock <= 1'b0;
        lol  <= 1'b0;
      end else if (begin_run) begin
        lock <= 1'b0;
        lol  <= lol || lock;
      end else if (loss_now) begin
        lock <= 1'b0;
        lol  <= 1'b1;
      end else if (tracking && decisions_ok && count_ok) begin
        lock <= 1'b1;
        lol  <= 1'b0;
      end
    end

  // the windows are cleared on the first edge out of tracking, or on the new run that
  // ends it, and stay clear until tracking starts again, so their clock stops outside it
  logic window_clock;

  clock_gate window_gate (
    .clock       (clock),
    .enable      (tracking || was_tracking),
    .gated_clock (window_clock)
  );

  always_ff @(posedge window_clock or negedge reset_n)
    if (!reset_n) begin
      decisions    <= 5'd0;
      changes      <= 3'd0;
      long_run     <= 1'b0;
      railed       <= 4'd0;
      count_armed  <= 1'b0;
      decisions_ok <= 1'b0;
      count_ok     <= 1'b0;
    end else if (!tracking || begin_run || loss_now) begin
      decisions    <= 5'd0;
      changes      <= 3'd0;
      long_run     <= 1'b0;
      railed       <= 4'd0;
      decisions_ok <= 1'b0;
      count_ok     <= 1'b0;
      count_armed  <= count_armed && tracking && !begin_run;
    end else begin
      if (entering) begin
        decisions    <= 5'd0;
        changes      <= 3'd0;
        long_run     <= 1'b0;
        railed       <= 4'd0;
        decisions_ok <= 1'b0;
        count_ok     <= 1'b0;
        count_armed  <= 1'b1;
      end
      if (update) begin
        railed <= railed_next;
        if (window_end) begin
          decisions_ok <= changes_next >= 3'd4 && !long_next;
          decisions    <= 5'd0;
          changes      <= 3'd0;
          long_run     <= 1'b0;
        end else begin
          decisions <= decisions_base + 5'd1;
          changes   <= changes_next;
          long_run  <= long_next;
        end
      end
      if (count_done && count_armed && !entering)
        count_ok <= count_near;
    end

endmodule
