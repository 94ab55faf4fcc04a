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
  logic [4:0]  control_ratio;
  logic        enable;
  logic        auto_relock;
  logic        manual;
  logic [2:0]  start_gear;
  logic        hold;
  logic [5:0]  min_dwell;
  logic [5:0]  max_dwell;
  logic [4:0]  window;
  logic [4:0]  timeout;
  logic [4:0]  bias_wait;
  logic [4:0]  manual_band;
  logic [10:0] manual_fine;
  logic        adapt;
  logic [1:0]  adapt_window;
  logic [5:0]  step_min;
  logic [5:0]  step_max;
  logic        restart;
  logic [2:0]  state;
  logic [2:0]  gear;
  logic [10:0] count;

  // tracking step in use, in sixteenths of an lsb, public so that a model can read and set it
  logic [5:0] track_step /*verilator public_flat_rw*/;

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
    .gear           (gear),
    .fine_in_use    (fine),
    .band_in_use    (band),
    .count          (count),
    .track_step     (track_step),
    .ratio          (control_ratio),
    .enable         (enable),
    .auto_relock    (auto_relock),
    .manual         (manual),
    .start_gear     (start_gear),
    .hold           (hold),
    .min_dwell      (min_dwell),
    .max_dwell      (max_dwell),
    .window         (window),
    .timeout        (timeout),
    .bias_wait      (bias_wait),
    .manual_band    (manual_band),
    .manual_fine    (manual_fine),
    .adapt          (adapt),
    .adapt_window   (adapt_window),
    .step_min       (step_min),
    .step_max       (step_max),
    .restart        (restart)
  );

  // a run starts on an accepted control write, or on loss of lock with auto_relock
  logic loss;
  logic begin_run;

  assign begin_run = enable && (restart || (loss && auto_relock));

  // frequency count
  logic [6:0]  window_cycles;
  logic        count_short;
  logic        count_start;
  logic        count_settle;
  logic        count_continuous;
  logic [3:0]  edges;
  logic [3:0]  cycle_edges;
  logic        count_done;
  logic [10:0] count_total;
  logic        sequence_start;
  logic        sequence_settle;

  assign window_cycles = {window, 2'b00};
  assign count_start   = sequence_start;
  assign count_settle  = sequence_settle;

  frequency_counter frequency_counter (
    .clock       (\ref ),
    .reset_n     (reset_n),
    .div         (div),
    .start       (count_start),
    .settle      (count_settle),
    .continuous  (count_continuous),
    .length      (count_short ? {1'b0, window, 1'b0} : window_cycles),
    .edges       (edges),
    .cycle_edges (cycle_edges),
    .done        (count_done),
    .total       (count_total),
    .count       (count)
  );

  // sequencer and calibration
  logic               load;
  logic [10:0]        preset;
  logic [2:0]         load_gear;
  logic               load_hold;
  logic               solver_start;
  logic               solver_done;
  logic               solver_no_gain;
  logic signed [13:0] solver_code;
  logic [21:0]        seed_numerator;
  logic               seed_done;
  logic [11:0]        seed_quotient;
  logic [10:0]        target;
  logic [10:0]        low_count;
  logic               running;
  logic               filter_tracking;
  logic               tracking;

  assign tracking = filter_tracking && running;

  sequencer sequencer (
    .clock            (\ref ),
    .reset_n          (reset_n),
    .enable           (enable),
    .manual           (manual),
    .begin_run        (begin_run),
    .ratio            (control_ratio),
    .window           (window),
    .timeout          (timeout),
    .bias_wait        (bias_wait),
    .manual_band      (manual_band),
    .manual_fine      (manual_fine),
    .start_gear       (start_gear),
    .hold             (hold),
    .tracking         (filter_tracking),
    .edges            (edges),
    .count_done       (count_done),
    .count_total      (count_total),
    .solver_done      (solver_done),
    .solver_no_gain   (solver_no_gain),
    .solver_code      (solver_code),
    .load             (load),
    .preset           (preset),
    .load_gear        (load_gear),
    .load_hold        (load_hold),
    .count_start      (sequence_start),
    .count_settle     (sequence_settle),
    .count_continuous (count_continuous),
    .count_short      (count_short),
    .solver_start     (solver_start),
    .target           (target),
    .low_count        (low_count),
    .running          (running),
    .state            (state),
    .pd               (pd),
    .div_rst          (div_rst),
    .ratio_out        (ratio),
    .band             (band),
    .cal_fail         (cal_fail)
  );

  fine_solver fine_solver (
    .clock          (\ref ),
    .reset_n        (reset_n),
    .start          (solver_start),
    .target         (target),
    .low_count      (low_count),
    .high_count     (count_total),
    .seed_numerator (seed_numerator),
    .done           (solver_done),
    .no_gain        (solver_no_gain),
    .code           (solver_code),
    .seed_done      (seed_done),
    .quotient       (seed_quotient)
  );

  // detector and filter
  logic decision;
  logic decision_valid;
  logic update;

  assign update = decision_valid && running;

  decision_capture decision_capture (
    .clock          (\ref ),
    .reset_n        (reset_n),
    .early          (early),
    .armed          (!div_rst),
    .flush          (load),
    .decision       (decision),
    .decision_valid (decision_valid)
  );

  filter filter (
    .clock          (\ref ),
    .reset_n        (reset_n),
    .load           (load),
    .preset         (preset),
    .load_gear      (load_gear),
    .load_hold      (load_hold),
    .update         (update),
    .early          (decision),
    .track_step     (track_step),
    .min_dwell      (min_dwell),
    .max_dwell      (max_dwell),
    .fine           (fine),
    .gear           (gear),
    .integral       (),
    .tracking       (filter_tracking)
  );

  // tracking step, seeded from the calibration's gain windows and adapted in tracking
  logic       step_write;
  logic [5:0] step_next;

  tracking_step tracking_step (
    .clock          (\ref ),
    .reset_n        (reset_n),
    .target         (target),
    .seed_done      (seed_done),
    .quotient       (seed_quotient),
    .tracking       (tracking),
    .update         (update),
    .early          (decision),
    .adapt          (adapt),
    .adapt_window   (adapt_window),
    .step_min       (step_min),
    .step_max       (step_max),
    .step           (track_step),
    .seed_numerator (seed_numerator),
    .step_write     (step_write),
    .step_next      (step_next)
  );

  logic step_clock;

  clock_gate step_gate (
    .clock       (\ref ),
    .enable      (step_write),
    .gated_clock (step_clock)
  );

  always_ff @(posedge step_clock or negedge reset_n)
    if (!reset_n)
      track_step <= 6'd16;
    else if (step_write)
      track_step <= step_next;

  // lock and loss of lock, watched from the last gears on
  localparam logic [2:0] WATCH_GEAR = 3'd2;

  logic watching;

  assign watching = running && gear >= WATCH_GEAR;

  lock_detector lock_detector (
    .clock         (\ref ),
    .reset_n       (reset_n),
    .enable        (enable),
    .begin_run     (begin_run),
    .watching      (watching),
    .tracking      (tracking),
    .cycle_edges   (cycle_edges),
    .fine          (fine),
    .window_cycles (window_cycles),
    .lock          (lock),
    .lol           (lol),
    .loss          (loss)
  );

endmodule
