module filter #(
  parameter int INTEGRATOR_WIDTH = 16
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        load,
  input  logic [10:0] preset,
  input  logic [2:0]  load_gear,
  input  logic        load_hold,
  input  logic        update,
  input  logic        early,
  input  logic [5:0]  track_step,
  input  logic [5:0]  min_dwell,
  input  logic [5:0]  max_dwell,
  output logic [10:0] fine /*verilator public_flat_rw*/,
  output logic [2:0]  gear /*verilator public_flat_rw*/,
  output logic signed [INTEGRATOR_WIDTH-1:0] integral /*verilator public_flat_rw*/,
  output logic        tracking
);

  localparam logic [2:0] TRACK_GEAR = 3'd4;
  localparam logic [4:0] GEAR3_RUN_LIMIT = 5'd16;
  localparam int WIDE = (INTEGRATOR_WIDTH > 14 ? INTEGRATOR_WIDTH : 14) + 2;
  localparam logic signed [WIDE-1:0] INTEGRATOR_MAX = WIDE'((1 << (INTEGRATOR_WIDTH - 1)) - 1);
  localparam logic signed [WIDE-1:0] INTEGRATOR_MIN = -WIDE'(1 << (INTEGRATOR_WIDTH - 1));
  localparam logic signed [WIDE-1:0] FINE_MAX = WIDE'(2047);

  logic [10:0] base /*verilator public_flat_rw*/;
  logic [5:0]  dwell;
  logic [4:0]  run;
  logic [1:0]  changes;
  logic        previous;
  logic        have_previous;
  logic        hold_active;
  logic [6:0]  residue;
  logic [3:0]  integral_low;

  // gains as powers of two, the integral step in eighths of an lsb
  logic [2:0] kp_exponent;
  logic [2:0] ki_exponent;

  always_comb begin
    case (gear)
      3'd0:    kp_exponent = 3'd7;
      3'd1:    kp_exponent = 3'd5;
      3'd2:    kp_exponent = 3'd3;
      3'd3:    kp_exponent = 3'd1;
      default: kp_exponent = 3'd0;
    endcase
    ki_exponent = kp_exponent;
  end

  // proportional and integral paths. below tracking the integrator is in eighths of an lsb. in
  // tracking Kp is track_step sixteenths and Ki an eighth of it, so the integrator gains four
  // bits below its eighths, and the sum is taken in 1/128 lsb.
  localparam int FINE_WIDE = WIDE + 4;

  logic signed [WIDE-1:0]      proportional;
  logic signed [WIDE-1:0]      integral_step;
  logic signed [WIDE-1:0]      integral_sum;
  logic signed [WIDE-1:0]      integral_next;
  logic signed [FINE_WIDE-1:0] track_integral;
  logic signed [FINE_WIDE-1:0] track_sum;
  logic signed [FINE_WIDE-1:0] track_integral_next;
  logic signed [FINE_WIDE-1:0] shaped;
  logic signed [WIDE-1:0]      code_sum;
  logic                        clamped;
  logic [10:0]                 code_next;

  localparam logic signed [FINE_WIDE-1:0] TRACK_MAX = FINE_WIDE'((1 << (INTEGRATOR_WIDTH + 3)) - 1);
  localparam logic signed [FINE_WIDE-1:0] TRACK_MIN = -FINE_WIDE'(1 << (INTEGRATOR_WIDTH + 3));

  always_comb begin
    proportional  = WIDE'(1) <<< kp_exponent;
    integral_step = WIDE'(1) <<< ki_exponent;
    if (early) begin
      proportional  = -proportional;
      integral_step = -integral_step;
    end

    integral_sum = WIDE'(integral) + integral_step;
    if (integral_sum > INTEGRATOR_MAX)
      integral_next = INTEGRATOR_MAX;
    else if (integral_sum < INTEGRATOR_MIN)
      integral_next = INTEGRATOR_MIN;
    else
      integral_next = integral_sum;

    track_integral = $signed({{(FINE_WIDE - INTEGRATOR_WIDTH - 4){integral[INTEGRATOR_WIDTH-1]}}, integral, integral_low});
    track_sum      = early ? track_integral - FINE_WIDE'(track_step) : track_integral + FINE_WIDE'(track_step);
    if (track_sum > TRACK_MAX)
      track_integral_next = TRACK_MAX;
    else if (track_sum < TRACK_MIN)
      track_integral_next = TRACK_MIN;
    else
      track_integral_next = track_sum;

    // in tracking the fraction below the code is carried from cycle to cycle, so the mean code
    // follows the integrator and the fractional proportional step
    if (gear == TRACK_GEAR) begin
      shaped   = track_integral_next + (early ? -(FINE_WIDE'(track_step) <<< 3) : FINE_WIDE'(track_step) <<< 3)
                 + $signed({{(FINE_WIDE - 7){1'b0}}, residue});
      code_sum = $signed({{(WIDE - 11){1'b0}}, base}) + WIDE'(shaped >>> 7);
    end else begin
      shaped   = '0;
      code_sum = $signed({{(WIDE - 11){1'b0}}, base}) + (integral_next >>> 3) + proportional;
    end
    clamped = code_sum < 0 || code_sum > FINE_MAX;
  end

  assign code_next = code_sum < 0 ? 11'd0 : clamped ? 11'd2047 : code_sum[10:0];

  // limit cycle detection
  logic       sign_change;
  logic [4:0] run_next;
  logic [4:0] run_limit;
  logic [1:0] changes_next;
  logic [5:0] dwell_next;
  logic       shift;

  always_comb begin
    sign_change = have_previous && early != previous;
    if (sign_change || !have_previous)
      run_next = 5'd1;
    else
      run_next = run == 5'd31 ? run : run + 5'd1;

    // a long run after a sign change means the gear is slewing again. at Kp = 2 the ring's own
    // drift is as large as the step, and noise alone gives runs over eight in about half the runs.
    run_limit = gear == 3'd3 ? GEAR3_RUN_LIMIT : 5'd8;
    if (sign_change)
      changes_next = changes == 2'd3 ? changes : changes + 2'd1;
    else if (run_next > run_limit)
      changes_next = 2'd0;
    else
      changes_next = changes;

    dwell_next = dwell == 6'd63 ? dwell : dwell + 6'd1;
    if (gear == TRACK_GEAR)
      shift = 1'b0;
    else if (hold_active)
      shift = dwell_next >= max_dwell;
    else
      shift = changes_next == 2'd3 && dwell_next >= min_dwell;
  end

  // the loaded code changes only on a load, and the gear and limit-cycle counters only
  // below the tracking gear. run and the previous decision feed nothing but the shift,
  // and the tracking gear is left only by a load, which clears them, so they may stand
  // still in tracking.
  logic load_clock;
  logic shift_clock;

  clock_gate load_gate (
    .clock       (clock),
    .enable      (load),
    .gated_clock (load_clock)
  );

  clock_gate shift_gate (
    .clock       (clock),
    .enable      (load || (update && gear != TRACK_GEAR)),
    .gated_clock (shift_clock)
  );

  // loaded code
  always_ff @(posedge load_clock or negedge reset_n)
    if (!reset_n)
      base <= 11'd1024;
    else if (load)
      base <= preset;

  // code and integrator
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      fine     <= 11'd1024;
      integral     <= '0;
      integral_low <= 4'd0;
      residue      <= 7'd0;
    end else if (load) begin
      fine         <= preset;
      integral     <= '0;
      integral_low <= 4'd0;
      residue      <= 7'd0;
    end else if (update) begin
      fine <= code_next;

      // integrator holds while clamped
      if (!clamped) begin
        if (gear == TRACK_GEAR) begin
          integral     <= track_integral_next[INTEGRATOR_WIDTH+3:4];
          integral_low <= track_integral_next[3:0];
          residue      <= shaped[6:0];
        end else
          integral <= integral_next[INTEGRATOR_WIDTH-1:0];
      end
    end

  // gear and limit cycle
  always_ff @(posedge shift_clock or negedge reset_n)
    if (!reset_n) begin
      gear          <= 3'd0;
      dwell         <= 6'd0;
      run           <= 5'd0;
      changes       <= 2'd0;
      previous      <= 1'b0;
      have_previous <= 1'b0;
      hold_active   <= 1'b0;
    end else if (load) begin
      gear          <= load_gear;
      dwell         <= 6'd0;
      run           <= 5'd0;
      changes       <= 2'd0;
      have_previous <= 1'b0;
      hold_active   <= load_hold && load_gear != TRACK_GEAR;
    end else if (update) begin
      previous      <= early;
      have_previous <= 1'b1;
      run           <= run_next;

      if (shift) begin
        gear        <= gear + 3'd1;
        dwell       <= 6'd0;
        changes     <= 2'd0;
        hold_active <= 1'b0;
      end else if (gear != TRACK_GEAR) begin
        dwell   <= dwell_next;
        changes <= hold_active ? 2'd0 : changes_next;
      end
    end

  assign tracking = gear == TRACK_GEAR;

endmodule
