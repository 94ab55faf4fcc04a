module magvane_logic (
  input  logic        \ref ,
  input  logic        rst_n,
  input  logic        early,
  input  logic        div,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic [10:0] fine,
  output logic [4:0]  band,
  output logic [4:0]  ratio,
  output logic        pd,
  output logic        div_rst,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  logic reset_n;

  reset_synchronizer reset_synchronizer (
    .clock         (\ref ),
    .async_reset_n (rst_n),
    .reset_n       (reset_n)
  );

  // registers
  logic        enable;
  logic [2:0]  start_gear;
  logic        hold;
  logic [1:0]  track_kp_shift;
  logic [1:0]  track_ki_shift;
  logic [5:0]  min_dwell;
  logic [5:0]  max_dwell;
  logic [4:0]  manual_band;
  logic [10:0] manual_fine;
  logic        restart;
  logic [2:0]  state;

  registers registers (
    .clock          (\ref ),
    .reset_n        (reset_n),
    .address        (reg_addr),
    .write_data     (reg_wdata),
    .write          (reg_write),
    .read_data      (reg_rdata),
    .lock           (lock),
    .lol            (lol),
    .cal_fail       (cal_fail),
    .state          (state),
    .fine_in_use    (fine),
    .band_in_use    (band),
    .count          (11'd0),
    .ratio          (ratio),
    .enable         (enable),
    .auto_relock    (),
    .manual         (),
    .start_gear     (start_gear),
    .hold           (hold),
    .track_kp_shift (track_kp_shift),
    .track_ki_shift (track_ki_shift),
    .min_dwell      (min_dwell),
    .max_dwell      (max_dwell),
    .window         (),
    .timeout        (),
    .manual_band    (manual_band),
    .manual_fine    (manual_fine),
    .cfg_error      (),
    .restart        (restart)
  );

  // sequencer
  logic start;
  logic running;
  logic tracking;

  sequencer sequencer (
    .clock       (\ref ),
    .reset_n     (reset_n),
    .enable      (enable),
    .restart     (restart),
    .manual_band (manual_band),
    .tracking    (tracking),
    .start       (start),
    .running     (running),
    .state       (state),
    .pd          (pd),
    .div_rst     (div_rst),
    .band        (band)
  );

  // detector and filter
  logic       decision;
  logic       decision_valid;

  decision_capture decision_capture (
    .clock          (\ref ),
    .reset_n        (reset_n),
    .early          (early),
    .armed          (!div_rst),
    .flush          (start),
    .decision       (decision),
    .decision_valid (decision_valid)
  );

  filter filter (
    .clock          (\ref ),
    .reset_n        (reset_n),
    .load           (start),
    .preset         (manual_fine),
    .update         (decision_valid && running),
    .early          (decision),
    .start_gear     (start_gear),
    .hold           (hold),
    .track_kp_shift (track_kp_shift),
    .track_ki_shift (track_ki_shift),
    .min_dwell      (min_dwell),
    .max_dwell      (max_dwell),
    .fine           (fine),
    .gear           (),
    .tracking       (tracking)
  );

  // calibration, lock and loss of lock are not built yet
  assign lock     = 1'b0;
  assign lol      = 1'b0;
  assign cal_fail = 1'b0;

endmodule
