module registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [2:0]  address,
  input  logic [15:0] write_data,
  input  logic        write,
  output logic [15:0] read_data,

  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic [2:0]  state,
  input  logic [2:0]  gear,
  input  logic [10:0] fine_in_use,
  input  logic [4:0]  band_in_use,
  input  logic [10:0] count,
  input  logic [5:0]  track_step,

  output logic [4:0]  ratio,
  output logic        enable,
  output logic        auto_relock,
  output logic        manual,
  output logic [2:0]  start_gear,
  output logic        hold,
  output logic [5:0]  min_dwell,
  output logic [5:0]  max_dwell,
  output logic [4:0]  window,
  output logic [4:0]  timeout,
  output logic [4:0]  bias_wait,
  output logic [4:0]  manual_band,
  output logic [10:0] manual_fine,
  output logic        adapt,
  output logic [1:0]  adapt_window,
  output logic [5:0]  step_min,
  output logic [5:0]  step_max,
  output logic        restart
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] GEARS   = 3'd1;
  localparam logic [2:0] TIMING  = 3'd2;
  localparam logic [2:0] CODE    = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;
  localparam logic [2:0] TRACK   = 3'd7;

  // reserved bits are refused when set, so they are not stored
  logic [7:0]  control;
  logic [11:0] gears;
  logic [14:0] timing;
  logic [15:0] code;
  logic [14:0] track;
  logic        cfg_error;

  // field checks
  logic [4:0] new_ratio;
  logic [2:0] new_start_gear;
  logic [3:0] new_min_dwell;
  logic [3:0] new_max_dwell;
  logic [4:0] new_window;
  logic [4:0] new_timeout;
  logic [4:0] new_bias_wait;
  logic [5:0] new_step_min;
  logic [5:0] new_step_max;
  logic       reserved_clear;
  logic       accepted;

  assign new_ratio      = write_data[4:0];
  assign new_start_gear = write_data[2:0];
  assign new_min_dwell  = write_data[11:8];
  assign new_max_dwell  = write_data[15:12];
  assign new_window     = write_data[4:0];
  assign new_timeout    = write_data[9:5];
  assign new_bias_wait  = write_data[14:10];
  assign new_step_min   = write_data[5:0];
  assign new_step_max   = write_data[11:6];

  always_comb
    case (address)
      CONTROL: reserved_clear = (write_data & 16'hff00) == 16'd0;
      GEARS:   reserved_clear = (write_data & 16'h00f0) == 16'd0;
      TIMING:  reserved_clear = (write_data & 16'h8000) == 16'd0;
      TRACK:   reserved_clear = (write_data & 16'h8000) == 16'd0;
      STATUS:  reserved_clear = (write_data & 16'hfff7) == 16'd0;
      default: reserved_clear = 1'b1;
    endcase

  always_comb
    case (address)
      CONTROL: accepted = reserved_clear && new_ratio >= 5'd10 && new_ratio <= 5'd16;
      GEARS:   accepted = reserved_clear && new_start_gear <= 3'd4 && new_min_dwell != 4'd0
                          && new_max_dwell != 4'd0;
      TIMING:  accepted = reserved_clear && new_window != 5'd0 && new_timeout != 5'd0
                          && new_bias_wait != 5'd0;
      CODE:    accepted = 1'b1;
      STATUS:  accepted = reserved_clear;
      TRACK:   accepted = reserved_clear && new_step_min != 6'd0 && new_step_min <= new_step_max;
      default: accepted = 1'b0;
    endcase

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      restart <= 1'b0;
    else
      restart <= write && accepted && address == CONTROL;

  // stored fields, clocked only on a write
  logic write_clock;

  clock_gate write_gate (
    .clock       (clock),
    .enable      (write),
    .gated_clock (write_clock)
  );

  always_ff @(posedge write_clock or negedge reset_n)
    if (!reset_n) begin
      control   <= 8'h10;
      gears     <= 12'hc40;
      timing    <= 15'h1608;
      code      <= 16'h8400;
      track     <= 15'h6a0c;
      cfg_error <= 1'b0;
    end else if (write && !accepted)
      cfg_error <= 1'b1;
    else if (write)
      case (address)
        CONTROL: control <= write_data[7:0];
        GEARS:   gears   <= {write_data[15:8], write_data[3:0]};
        TIMING:  timing  <= write_data[14:0];
        CODE:    code    <= write_data;
        TRACK:   track   <= write_data[14:0];
        default: if (write_data == 16'h0008) cfg_error <= 1'b0;
      endcase

  assign ratio          = control[4:0];
  assign enable         = control[5];
  assign auto_relock    = control[6];
  assign manual         = control[7];
  assign start_gear     = gears[2:0];
  assign hold           = gears[3];
  assign min_dwell      = {gears[7:4], 2'b00};
  assign max_dwell      = {gears[11:8], 2'b00};
  assign window         = timing[4:0];
  assign timeout        = timing[9:5];
  assign bias_wait      = timing[14:10];
  assign manual_band    = code[15:11];
  assign manual_fine    = code[10:0];
  assign step_min       = track[5:0];
  assign step_max       = track[11:6];
  assign adapt_window   = track[13:12];
  assign adapt          = track[14];

  always_comb
    case (address)
      CONTROL: read_data = {8'd0, control};
      GEARS:   read_data = {gears[11:4], 4'd0, gears[3:0]};
      TIMING:  read_data = {1'b0, timing};
      CODE:    read_data = code;
      STATUS:  read_data = {track_step, gear, state, cfg_error, cal_fail, lol, lock};
      3'd5:    read_data = {band_in_use, fine_in_use};
      3'd6:    read_data = {5'd0, count};
      default: read_data = {1'b0, track};
    endcase

endmodule
