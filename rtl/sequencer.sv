module sequencer (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               enable,
  input  logic               manual,
  input  logic               begin_run,
  input  logic [4:0]         ratio,
  input  logic [4:0]         window,
  input  logic [4:0]         timeout,
  input  logic [4:0]         bias_wait,
  input  logic [4:0]         manual_band,
  input  logic [10:0]        manual_fine,
  input  logic [2:0]         start_gear,
  input  logic               hold,
  input  logic               tracking,
  input  logic [3:0]         edges,
  input  logic               count_done,
  input  logic [10:0]        count_total,
  input  logic               solver_done,
  input  logic               solver_no_gain,
  input  logic signed [13:0] solver_code,
  output logic               load,
  output logic [10:0]        preset,
  output logic [2:0]         load_gear,
  output logic               load_hold,
  output logic               count_start,
  output logic               count_settle,
  output logic               count_continuous,
  output logic               count_short,
  output logic               solver_start,
  output logic [10:0]        target,
  output logic [10:0]        low_count,
  output logic               running,
  output logic [2:0]         state,
  output logic               pd,
  output logic               div_rst,
  output logic [4:0]         ratio_out,
  output logic [4:0]         band,
  output logic               cal_fail
);

  typedef enum logic [2:0] {
    IDLE,
    PRESET,
    RUN,
    WAIT,
    SEARCH,
    GAIN,
    SOLVE,
    FAILED
  } phase_t;

  phase_t phase;

  logic [7:0]  elapsed;
  logic [1:0]  seen;
  logic [2:0]  trial_bit;
  logic [4:0]  best;
  logic [4:0]  first_band;
  logic [10:0] first_count;
  logic        second_gain;
  logic        moved;

  // target count N W / 4 with W in units of 4
  assign target = 11'(ratio * window);

  // band search
  logic       keep;
  logic [4:0] kept;
  logic [4:0] neighbour;
  logic [4:0] chosen;
  logic [11:0] first_error;
  logic [11:0] second_error;

  function automatic logic [11:0] distance(input logic [10:0] a, input logic [10:0] b);
    return a > b ? 12'(a - b) : 12'(b - a);
  endfunction

  // the first three bits step 16, 8 and 4 bands, so their windows are half as long. a wrong
  // decision there needs the target within a count of the trial band, and the neighbour's full
  // window then takes the nearer band.
  logic        short_done;
  logic [11:0] scaled_total;

  assign short_done   = phase == SEARCH && trial_bit >= 3'd2 && trial_bit <= 3'd4;
  assign scaled_total = short_done ? {count_total, 1'b0} : {1'b0, count_total};

  always_comb begin
    keep         = scaled_total >= {1'b0, target};
    kept         = keep ? band : best;
    first_error  = distance(first_count, target);
    second_error = distance(count_total, target);
    if (keep)
      neighbour = band == 5'd31 ? band : band + 5'd1;
    else
      neighbour = band - 5'd1;
    if (second_error < first_error || (second_error == first_error && band < first_band))
      chosen = band;
    else
      chosen = first_band;
  end

  // fine code from the gain
  logic        centred;
  logic        in_reach;
  logic        end_band;
  logic        move;
  logic        miss;
  logic [10:0] solved;

  always_comb begin
    centred  = solver_code >= 14'sd512 && solver_code <= 14'sd1535;
    // at ratio 10 the gain windows differ by about eight counts at the slowest band, so a count
    // either way moves the solved code by up to about 230 lsb. an end band keeps a code that far
    // outside the range, clamped, and the top gear takes up the rest.
    in_reach = solver_code >= -14'sd256 && solver_code <= 14'sd2303;
    end_band = band == 5'd0 || band == 5'd31;
    move     = !centred && !end_band && !moved;
    miss     = solver_no_gain || (!move && !in_reach && end_band);
  end

  assign solved = solver_code < 14'sd0 ? 11'd0 : solver_code > 14'sd2047 ? 11'd2047 : 11'(solver_code);

  // control of the filter, counter and solver
  logic wait_over;
  logic timed_out;

  always_comb begin
    wait_over = elapsed >= {bias_wait, 3'd0} && seen == 2'd2;
    timed_out = elapsed >= {timeout, 3'd0} && seen != 2'd2;

    load      = 1'b0;
    preset    = 11'd1024;
    load_gear = 3'd0;
    load_hold = 1'b0;
    if (begin_run) begin
      load = 1'b1;
      if (manual) begin
        preset    = manual_fine;
        load_gear = start_gear;
        load_hold = hold;
      end
    end else if (phase == SEARCH && count_done && trial_bit == 3'd7) begin
      load   = 1'b1;
      preset = 11'd512;
    end else if (phase == GAIN && count_done && !second_gain) begin
      load   = 1'b1;
      preset = 11'd1536;
    end else if (phase == SOLVE && solver_done && !miss) begin
      load   = 1'b1;
      preset = move ? 11'd512 : solved;
    end

    count_start      = 1'b0;
    count_settle     = 1'b1;
    count_continuous = phase == RUN || phase == PRESET;
    if (begin_run)
      count_start = 1'b0;
    else if (phase == WAIT && wait_over)
      count_start = 1'b1;
    else if (phase == SEARCH && count_done)
      count_start = 1'b1;
    else if (phase == GAIN && count_done && !second_gain)
      count_start = 1'b1;
    else if (phase == SOLVE && solver_done && move && !miss)
      count_start = 1'b1;
    else if (phase == PRESET) begin
      count_start  = 1'b1;
      count_settle = 1'b0;
    end

    solver_start = phase == GAIN && count_done && second_gain;
    count_short  = phase == WAIT || (phase == SEARCH && (trial_bit == 3'd4 || trial_bit == 3'd3));
  end

  // in acquisition and tracking, and after a failed calibration, only a new run or a
  // disable changes the sequencer, so its clock stops there
  logic sequencer_clock;

  clock_gate sequencer_gate (
    .clock       (clock),
    .enable      (begin_run || !enable || !(phase == RUN || phase == FAILED)),
    .gated_clock (sequencer_clock)
  );

  always_ff @(posedge sequencer_clock or negedge reset_n)
    if (!reset_n) begin
      phase       <= IDLE;
      pd          <= 1'b1;
      div_rst     <= 1'b1;
      ratio_out   <= 5'd16;
      band        <= 5'd16;
      cal_fail    <= 1'b0;
      elapsed     <= 8'd0;
      seen        <= 2'd0;
      trial_bit   <= 3'd4;
      best        <= 5'd0;
      first_band  <= 5'd0;
      first_count <= 11'd0;
      low_count   <= 11'd0;
      second_gain <= 1'b0;
      moved       <= 1'b0;
    end else if (begin_run) begin
      pd       <= 1'b0;
      div_rst  <= 1'b1;
      cal_fail <= 1'b0;
      elapsed  <= 8'd0;
      seen     <= 2'd0;
      moved    <= 1'b0;
      if (manual) begin
        phase     <= PRESET;
        ratio_out <= ratio;
        band      <= manual_band;
      end else begin
        phase     <= WAIT;
        ratio_out <= 5'd4;
        band      <= 5'd16;
      end
    end else if (!enable) begin
      phase     <= IDLE;
      pd        <= 1'b1;
      div_rst   <= 1'b1;
      ratio_out <= ratio;
    end else
      case (phase)
        IDLE:
          ratio_out <= ratio;

        PRESET: begin
          // divider released on a reference edge to start with a small phase error
          phase   <= RUN;
          div_rst <= 1'b0;
        end

        WAIT: begin
          div_rst <= 1'b0;
          if (elapsed != 8'hff)
            elapsed <= elapsed + 8'd1;
          // edges from before the divider was held still cross for three cycles
          if (elapsed >= 8'd3 && edges != 4'd0)
            seen <= (seen == 2'd0 && edges == 4'd1) ? 2'd1 : 2'd2;
          if (wait_over) begin
            phase     <= SEARCH;
            trial_bit <= 3'd4;
            best      <= 5'd0;
          end else if (timed_out) begin
            phase    <= FAILED;
            cal_fail <= 1'b1;
          end
        end

        SEARCH:
          if (count_done) begin
            if (trial_bit == 3'd7) begin
              band        <= chosen;
              second_gain <= 1'b0;
              phase       <= GAIN;
            end else if (trial_bit == 3'd0) begin
              first_band  <= band;
              first_count <= count_total;
              band        <= neighbour;
              trial_bit   <= 3'd7;
            end else begin
              best      <= kept;
              band      <= kept | (5'd1 << (trial_bit - 3'd1));
              trial_bit <= trial_bit - 3'd1;
            end
          end

        GAIN:
          if (count_done) begin
            if (second_gain)
              phase <= SOLVE;
            else begin
              low_count   <= count_total;
              second_gain <= 1'b1;
            end
          end

        SOLVE:
          if (solver_done) begin
            if (miss) begin
              phase    <= FAILED;
              cal_fail <= 1'b1;
            end else if (move) begin
              band        <= solver_code > 14'sd1535 ? band - 5'd1 : band + 5'd1;
              moved       <= 1'b1;
              second_gain <= 1'b0;
              phase       <= GAIN;
            end else begin
              phase     <= PRESET;
              div_rst   <= 1'b1;
              ratio_out <= ratio;
            end
          end

        default: ;
      endcase

  assign running = phase == RUN;

  always_comb
    case (phase)
      IDLE:    state = 3'd0;
      PRESET:  state = 3'd1;
      RUN:     state = tracking ? 3'd3 : 3'd2;
      WAIT:    state = 3'd4;
      SEARCH:  state = 3'd5;
      GAIN,
      SOLVE:   state = 3'd6;
      default: state = 3'd7;
    endcase

endmodule
