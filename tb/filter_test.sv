`timescale 1ns / 1ps

module filter_test;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic [2:0]  reg_addr  = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic [10:0] fine;
  logic [4:0]  band;
  logic [4:0]  ratio;
  logic        pd;
  logic        div_rst;
  logic        lock;
  logic        lol;
  logic        cal_fail;

  magvane_logic dut (
    .\ref      (clock),
    .rst_n     (rst_n),
    .early     (early),
    .div       (1'b0),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .fine      (fine),
    .band      (band),
    .ratio     (ratio),
    .pd        (pd),
    .div_rst   (div_rst),
    .lock      (lock),
    .lol       (lol),
    .cal_fail  (cal_fail)
  );

  always #10 clock = !clock;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input integer value, input integer expected);
    if (value === expected)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d, expected %0d at %0t", name, value, expected, $time);
    end
  endtask

  // register access between edges
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clock);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clock);
    reg_write = 1'b0;
  endtask

  logic [15:0] read_value;

  task automatic read_register(input logic [2:0] address);
    reg_addr = address;
    #0.1 read_value = reg_rdata;
  endtask

  function automatic logic [15:0] gears_word(input int start, input int held, input int min_dwell,
                                             input int max_dwell);
    return 16'((max_dwell / 4) << 12 | (min_dwell / 4) << 8 | held << 3 | start);
  endfunction

  function automatic logic [15:0] tracking_word(input int adapt, input int window, input int step_min,
                                                input int step_max);
    return 16'(adapt << 14 | window << 12 | step_max << 6 | step_min);
  endfunction

  task automatic refuse(input logic [2:0] address, input logic [15:0] data, input string name);
    logic [15:0] kept;
    read_register(address);
    kept = read_value;
    write_register(address, data);
    read_register(address);
    if (address == 3'd4)
      check({"refused ", name, " keeps value"}, read_value & 16'hfff7, kept & 16'hfff7);
    else
      check({"refused ", name, " keeps value"}, read_value, kept);
    read_register(3'd4);
    check({"refused ", name, " sets cfg_error"}, read_value >> 3 & 1, 1);
    write_register(3'd4, 16'h0008);
    read_register(3'd4);
    check({"cfg_error cleared after ", name}, read_value >> 3 & 1, 0);
  endtask

  // reference model of the filter, the integrator in 1/128 lsb
  int model_base;
  int model_integral;
  int model_residue;
  int model_gear;
  int model_dwell;
  int model_changes;
  int model_run;
  int model_previous;
  int model_have_previous;
  int model_hold;
  int model_fine;
  int model_step;
  int model_min_dwell;
  int model_max_dwell;

  task automatic model_load(input int preset, input logic [15:0] gears);
    model_base          = preset;
    model_fine          = preset;
    model_integral      = 0;
    model_residue       = 0;
    model_gear          = gears[2:0];
    model_hold          = gears[3];
    model_min_dwell     = 4 * gears[11:8];
    model_max_dwell     = 4 * gears[15:12];
    model_dwell         = 0;
    model_changes       = 0;
    model_run           = 0;
    model_have_previous = 0;
  endtask

  // tracking gear, in 1/128 lsb: Kp is the step in sixteenths and Ki an eighth of it, and the
  // fraction below the code is carried in the residue
  task automatic track_sum(input int width, input int step, input int decision, input int base,
                           input int integral_in, input int residue, output int integral, output int shaped,
                           output int sum);
    int direction;
    direction = decision ? -1 : 1;
    integral = integral_in + direction * step;
    if (integral > (1 << (width + 3)) - 1) integral = (1 << (width + 3)) - 1;
    if (integral < -(1 << (width + 3))) integral = -(1 << (width + 3));
    shaped = integral + direction * 8 * step + residue;
    sum = base + (shaped >>> 7);
  endtask

  task automatic model_update(input int decision);
    int kp, direction, integral, shaped, sum, shift;
    direction = decision ? -1 : 1;
    if (model_gear == 4)
      track_sum(16, model_step, decision, model_base, model_integral, model_residue, integral, shaped, sum);
    else begin
      case (model_gear)
        0: kp = 128;
        1: kp = 32;
        2: kp = 8;
        default: kp = 2;
      endcase
      integral = model_integral + direction * kp * 16;
      if (integral > 32767 * 16) integral = 32767 * 16;
      if (integral < -32768 * 16) integral = -32768 * 16;
      shaped = integral;
      sum = model_base + (integral >>> 7) + direction * kp;
    end
    if (sum < 0)
      model_fine = 0;
    else if (sum > 2047)
      model_fine = 2047;
    else begin
      model_fine = sum;
      model_integral = integral;
      if (model_gear == 4)
        model_residue = shaped & 127;
    end

    if (model_have_previous && decision != model_previous) begin
      model_run = 1;
      if (!model_hold)
        model_changes++;
    end else begin
      model_run++;
      if (model_run > (model_gear == 3 ? 16 : 8))
        model_changes = 0;
    end
    model_previous = decision;
    model_have_previous = 1;
    if (model_gear != 4) begin
      model_dwell++;
      if (model_hold)
        shift = model_dwell >= model_max_dwell;
      else
        shift = model_changes >= 3 && model_dwell >= model_min_dwell;
      if (shift) begin
        model_gear++;
        model_hold    = 0;
        model_dwell   = 0;
        model_changes = 0;
      end
    end
  endtask

  // acquisition run against the model
  int decisions[$];
  int gear_after[$];
  int fine_after[$];
  logic scramble = 1'b0;

  task automatic start(input int preset_band, input int preset_fine, input logic [15:0] gears);
    write_register(3'd1, gears);
    write_register(3'd3, 16'(preset_band << 11 | preset_fine));
    @(negedge clock);
    reg_addr  = 3'd0;
    reg_wdata = 16'h00b0;
    reg_write = 1'b1;
    @(negedge clock);
    reg_write = 1'b0;
    model_load(preset_fine, gears);
  endtask

  task automatic run(input string name, input int preset_fine, input logic [15:0] gears);
    int n;
    start(9, preset_fine, gears);

    @(posedge clock);
    #1 check({name, " preset one edge after the write"}, fine, preset_fine);
    check({name, " band preset"}, band, 9);
    check({name, " divider held in preset"}, div_rst, 1);
    @(posedge clock);
    #1 check({name, " div_rst falls two edges after the write"}, div_rst, 0);
    // outside tracking the step follows the bounded seed one edge late
    model_step = dut.track_step;

    gear_after.delete();
    fine_after.delete();
    n = decisions.size();
    for (int k = 0; k < n + 2; k++) begin
      @(posedge clock);
      #0.3 early = (k < n) ? 1'(decisions[k]) : 1'b0;
      #0.7;
      if (k >= 2) begin
        model_update(decisions[k - 2]);
        gear_after.push_back(model_gear);
        fine_after.push_back(model_fine);
      end
      if (fine != model_fine || dut.filter.gear != model_gear) begin
        failed++;
        $display("FAIL %s: update %0d fine %0d gear %0d, model %0d gear %0d",
                 name, k - 2, fine, dut.filter.gear, model_fine, model_gear);
      end else
        passed++;

      // a wrong level outside the falling-edge window catches a capture on the wrong edge
      if (scramble)
        #14 early = !early;
    end
  endtask

  function automatic int first_update_in_gear(input int gear);
    for (int i = 0; i < gear_after.size(); i++)
      if (gear_after[i] == gear)
        return i;
    return -1;
  endfunction

  // saturation in a narrow integrator
  logic        narrow_load = 1'b0;
  logic        narrow_update = 1'b0;
  logic        narrow_early = 1'b0;
  logic [10:0] narrow_fine;

  filter #(.INTEGRATOR_WIDTH(8)) narrow (
    .clock          (clock),
    .reset_n        (rst_n),
    .load           (narrow_load),
    .preset         (11'd1024),
    .load_gear      (3'd4),
    .load_hold      (1'b0),
    .update         (narrow_update),
    .early          (narrow_early),
    .track_step     (6'd48),
    .min_dwell      (6'd16),
    .max_dwell      (6'd48),
    .fine           (narrow_fine),
    .gear           (),
    .integral       (),
    .tracking       ()
  );

  logic [15:0] value;

  // the narrow integrator with its fraction, in 1/128 lsb
  function automatic int narrow_integral();
    return int'(narrow.integral) * 16 + int'(narrow.integral_low);
  endfunction

  initial begin
    repeat (2) @(posedge clock);
    #3 rst_n = 1'b1;
    repeat (3) @(posedge clock);

    // reset values
    read_register(3'd0);
    check("control reset", read_value, 16'h0010);
    read_register(3'd1);
    check("gears reset", read_value, 16'hc400);
    read_register(3'd2);
    check("timing reset", read_value, 16'h1608);
    read_register(3'd3);
    check("code reset", read_value, 16'h8400);
    read_register(3'd4);
    check("status reset, step 16", read_value, 16'h4000);
    read_register(3'd5);
    check("code in use reset", read_value, 16'h8400);
    read_register(3'd6);
    check("count reset", read_value, 16'h0000);
    read_register(3'd7);
    check("tracking reset", read_value, 16'h6a0c);
    check("tracking reset fields", read_value, tracking_word(1, 2, 12, 40));
    check("idle holds pd high", pd, 1);

    // refused writes
    refuse(3'd0, 16'h0009, "ratio 9");
    refuse(3'd0, 16'h0011, "ratio 17");
    refuse(3'd0, 16'h0000, "ratio 0");
    refuse(3'd0, 16'h01b0, "control reserved bit");
    refuse(3'd1, gears_word(5, 0, 16, 48), "start gear 5");
    refuse(3'd1, gears_word(7, 0, 16, 48), "start gear 7");
    refuse(3'd1, gears_word(0, 0, 0, 48), "zero min dwell");
    refuse(3'd1, gears_word(0, 0, 16, 0), "zero max dwell");
    for (int b = 4; b < 8; b++)
      refuse(3'd1, gears_word(0, 0, 16, 48) | 16'(1 << b), $sformatf("gears reserved bit %0d", b));
    refuse(3'd2, 16'h2200, "zero window");
    refuse(3'd2, 16'h2008, "zero time-out");
    refuse(3'd2, 16'h0208, "zero bias wait");
    refuse(3'd2, 16'ha208, "timing reserved bit");
    refuse(3'd4, 16'h0018, "status other bit");
    refuse(3'd5, 16'h1234, "code in use");
    refuse(3'd6, 16'h0001, "count");
    refuse(3'd7, tracking_word(1, 2, 0, 48), "zero step_min");
    refuse(3'd7, tracking_word(1, 2, 0, 0), "zero bounds");
    refuse(3'd7, tracking_word(1, 2, 17, 16), "step_min above step_max");
    refuse(3'd7, tracking_word(0, 0, 63, 62), "step_min 63 above 62");
    refuse(3'd7, tracking_word(1, 2, 8, 48) | 16'h8000, "tracking reserved bit");

    // accepted writes and a sticky cfg_error
    write_register(3'd0, 16'h0004);
    read_register(3'd4);
    check("sticky cfg_error", read_value >> 3 & 1, 1);
    write_register(3'd2, 16'h7fff);
    read_register(3'd2);
    check("timing at its top", read_value, 16'h7fff);
    write_register(3'd1, gears_word(4, 1, 60, 60));
    read_register(3'd1);
    check("gears equal dwells", read_value, gears_word(4, 1, 60, 60));
    write_register(3'd1, gears_word(0, 0, 32, 16));
    read_register(3'd1);
    check("min dwell above max accepted", read_value, gears_word(0, 0, 32, 16));
    write_register(3'd7, tracking_word(0, 3, 63, 63));
    read_register(3'd7);
    check("equal bounds at the top", read_value, tracking_word(0, 3, 63, 63));
    @(negedge clock);
    read_register(3'd4);
    check("idle step follows the bounds", read_value >> 10, 63);
    write_register(3'd7, tracking_word(1, 0, 1, 1));
    read_register(3'd7);
    check("equal bounds at the bottom", read_value, tracking_word(1, 0, 1, 1));
    @(negedge clock);
    read_register(3'd4);
    check("idle step at the bottom", read_value >> 10, 1);
    write_register(3'd0, 16'h000a);
    @(posedge clock);
    #1 check("ratio 10", ratio, 10);
    read_register(3'd4);
    check("cfg_error survives accepted writes", read_value >> 3 & 1, 1);
    write_register(3'd4, 16'h0000);
    read_register(3'd4);
    check("status write of zero leaves cfg_error", read_value >> 3 & 1, 1);
    write_register(3'd4, 16'h0008);
    read_register(3'd4);
    check("cfg_error clear", read_value >> 3 & 1, 0);
    check("idle keeps divider in reset", div_rst, 1);
    check("idle keeps pd high", pd, 1);
    write_register(3'd2, 16'h2208);

    // the filter's own checks hold the step
    write_register(3'd7, tracking_word(0, 2, 8, 48));
    @(negedge clock);
    read_register(3'd4);
    check("step back at the seed", read_value >> 10, 16);

    // first step, sign and latency in gear 0
    decisions = '{1, 1, 0, 0};
    run("first steps", 1000, gears_word(0, 0, 16, 48));
    check("early lowers fine by kp + ki", fine_after[0], 1000 - 128 - 16);
    check("late raises fine", fine_after[2], 1000 - 16 + 128);
    read_register(3'd4);
    check("status acquire", read_value >> 4 & 7, 2);
    check("status gear 0", read_value >> 7 & 7, 0);
    check("pd low in a run", pd, 0);
    check("integrator after early late early late", dut.filter.integral, 0);
    read_register(3'd5);
    check("code in use", read_value, 16'(9 << 11 | fine));

    // latency: the reversal at sample n shows first after edge n + 2
    decisions.delete();
    for (int k = 0; k < 60; k++)
      decisions.push_back(k < 30 ? 0 : 1);
    start(16, 1000, gears_word(3, 0, 60, 60));
    repeat (2) @(posedge clock);
    for (int k = 0; k < 34; k++) begin
      @(posedge clock);
      #0.3 early = 1'(decisions[k]);
      #0.7;
      if (k == 31)
        check("no reversal one edge after the sample", fine, 1000 + 2 * 30 / 8 + 2);
      if (k == 32)
        check("reversal two edges after the sample", fine, 1000 + 2 * 29 / 8 - 2);
    end

    // capture on the falling edge
    decisions.delete();
    for (int k = 0; k < 40; k++)
      decisions.push_back((k / 3) % 2);
    scramble = 1'b1;
    run("falling-edge capture", 1024, gears_word(1, 0, 16, 48));
    scramble = 1'b0;

    // a slewing gear never shifts on its dwell alone
    decisions.delete();
    for (int k = 0; k < 100; k++)
      decisions.push_back(0);
    run("constant", 100, gears_word(0, 0, 16, 48));
    check("gear 0 kept while slewing", first_update_in_gear(1), -1);
    check("gear 0 step", fine_after[1] - fine_after[0], 16);
    run("constant gear 1", 100, gears_word(1, 0, 16, 48));
    check("gear 1 kept while slewing", first_update_in_gear(2), -1);
    check("gear 1 step", fine_after[1] - fine_after[0], 4);
    run("constant gear 2", 100, gears_word(2, 0, 16, 48));
    check("gear 2 step", fine_after[1] - fine_after[0], 1);
    check("gear 2 kept while slewing", first_update_in_gear(3), -1);

    // one gear at a time down to tracking
    decisions.delete();
    for (int k = 0; k < 80; k++)
      decisions.push_back(k % 2);
    run("steps down", 1024, gears_word(0, 0, 16, 48));
    check("gear 1 after 16 updates", first_update_in_gear(1), 15);
    check("gear 2 after 32", first_update_in_gear(2), 31);
    check("gear 3 after 48", first_update_in_gear(3), 47);
    check("gear 4 after 64", first_update_in_gear(4), 63);
    check("gear 0 to 1", fine_after[16] - fine_after[15], 32 + 4 + 128);
    read_register(3'd4);
    check("status track", read_value >> 4 & 7, 3);
    check("status gear 4", read_value >> 7 & 7, 4);

    // three sign changes shift at the minimum dwell
    decisions.delete();
    for (int k = 0; k < 40; k++)
      decisions.push_back(k % 2);
    run("alternating", 1024, gears_word(0, 0, 16, 48));
    check("gear 1 after 16 updates", first_update_in_gear(1), 15);
    check("gear 2 after 32 updates", first_update_in_gear(2), 31);

    // runs of eight are a limit cycle, runs of nine are not
    decisions.delete();
    for (int k = 0; k < 60; k++)
      decisions.push_back((k / 8) % 2);
    run("runs of eight", 1024, gears_word(1, 0, 16, 48));
    check("gear 2 on the third change", first_update_in_gear(2), 24);
    decisions.delete();
    for (int k = 0; k < 60; k++)
      decisions.push_back((k / 9) % 2);
    run("runs of nine", 1024, gears_word(1, 0, 16, 48));
    check("gear 1 kept with runs of nine", first_update_in_gear(2), -1);

    // in gear 3 runs of sixteen are a limit cycle, runs of seventeen are not
    decisions.delete();
    for (int k = 0; k < 120; k++)
      decisions.push_back((k / 16) % 2);
    run("gear 3 runs of sixteen", 1024, gears_word(3, 0, 16, 48));
    check("tracking on the third change", first_update_in_gear(4), 48);
    decisions.delete();
    for (int k = 0; k < 120; k++)
      decisions.push_back((k / 17) % 2);
    run("gear 3 runs of seventeen", 1024, gears_word(3, 0, 16, 48));
    check("gear 3 kept with runs of seventeen", first_update_in_gear(4), -1);

    // a long run after the first change starts the count again
    decisions.delete();
    for (int k = 0; k < 60; k++)
      decisions.push_back(k == 1 || k == 3 || (k >= 4 && k < 14) || k == 15 || k == 17);
    run("long run between changes", 1024, gears_word(1, 0, 16, 48));
    check("no shift on changes before a long run", first_update_in_gear(2), 16);
    decisions.delete();
    for (int k = 0; k < 60; k++)
      decisions.push_back(k == 20 || k == 22 || k == 24);
    run("late changes", 1024, gears_word(1, 0, 8, 48));
    check("gear 2 after the third change", first_update_in_gear(2), 22);

    // held start, as the transistor loop runs it
    decisions.delete();
    for (int k = 0; k < 100; k++)
      decisions.push_back(k % 2);
    run("held", 1040, gears_word(2, 1, 16, 48));
    check("held gear 2 for 48 updates", first_update_in_gear(3), 47);
    check("then gear 3 to its limit cycle", first_update_in_gear(4), 63);
    check("held kp 8 ki 1", fine_after[0], 1040 + 8 + 1);
    decisions.delete();
    for (int k = 0; k < 80; k++)
      decisions.push_back(0);
    run("held while slewing", 1040, gears_word(3, 1, 16, 60));
    check("held gear 3 for 60 updates", first_update_in_gear(4), 59);
    run("held tracking", 1040, gears_word(4, 1, 16, 16));
    check("held tracking stays", first_update_in_gear(4), 0);

    // tracking gear at a step of 32 sixteenths, set by equal bounds: Kp 2 lsb and Ki 1/4
    write_register(3'd7, tracking_word(0, 2, 32, 32));
    decisions = '{0, 0, 0, 0, 1, 1, 1};
    run("tracking step 32", 500, gears_word(4, 0, 16, 48));
    check("tracking step in use", dut.track_step, 32);
    check("tracking first", fine_after[0], 500 + 2);
    check("tracking second", fine_after[1], 500 + 2);
    check("tracking third", fine_after[2], 500 + 3);
    check("tracking reversal", fine_after[4], 500 - 1);
    check("tracking integrator", integer'(dut.filter.integral) * 16 + integer'(dut.filter.integral_low), 32);

    // a fractional step of 24 sixteenths: over a run of equal decisions the code's mean, less the
    // integrator's share, is Kp = 1.5 lsb, and the integrator moves 3/16 lsb a decision
    write_register(3'd7, tracking_word(0, 2, 24, 24));
    decisions = '{0, 0, 0};
    run("step 24, three decisions", 1000, gears_word(4, 0, 16, 48));
    check("step 24: integrator after three", dut.filter.integral, 4);
    check("step 24: integrator fraction after three", dut.filter.integral_low, 8);
    decisions.delete();
    for (int k = 0; k < 64; k++)
      decisions.push_back(0);
    run("step 24, run of 64", 1000, gears_word(4, 0, 16, 48));
    check("step 24: integrator after 64", dut.filter.integral, 96);
    check("step 24: integrator fraction after 64", dut.filter.integral_low, 0);
    begin
      real proportional = 0.0;
      for (int k = 0; k < 64; k++)
        proportional += fine_after[k] - 1000 - 3.0 * (k + 1) / 16.0;
      proportional /= 64.0;
      if (proportional > 1.5 - 1.0 / 64.0 && proportional <= 1.5) begin
        passed++;
        $display("step 24: mean proportional step %0.4f lsb over a run of 64", proportional);
      end else begin
        failed++;
        $display("FAIL step 24: mean proportional step %0.4f lsb, expected 1.5", proportional);
      end
    end
    decisions.delete();
    for (int k = 0; k < 64; k++)
      decisions.push_back(k % 2);
    run("step 24, alternating", 1000, gears_word(4, 0, 16, 48));
    write_register(3'd7, tracking_word(0, 2, 8, 48));

    // clamp at the top rail holds the integrator
    decisions.delete();
    for (int k = 0; k < 30; k++)
      decisions.push_back(k < 20 ? 0 : 1);
    run("top rail", 2000, gears_word(0, 0, 16, 48));
    check("clamped at 2047", fine_after[19], 2047);
    check("no wind-up at the top", fine_after[20], 2000 - 16 - 128);
    check("integrator held at the top", dut.filter.integral, -10 * 128);

    decisions.delete();
    for (int k = 0; k < 30; k++)
      decisions.push_back(k < 20 ? 1 : 0);
    run("bottom rail", 50, gears_word(0, 0, 16, 48));
    check("clamped at 0", fine_after[19], 0);
    check("no wind-up at the bottom", fine_after[20], 50 + 16 + 128);

    // restart on a ratio write, none on a refused one
    write_register(3'd0, 16'h00ac);
    @(posedge clock);
    #1 check("accepted ratio write restarts", div_rst, 1);
    check("restart reloads the preset", fine, 50);
    check("new ratio", ratio, 12);
    repeat (3) @(posedge clock);
    #1 check("released after the restart", div_rst, 0);
    write_register(3'd0, 16'h00a9);
    repeat (2) @(posedge clock);
    #1 check("refused ratio write does not restart", div_rst, 0);
    check("ratio kept", ratio, 12);
    write_register(3'd4, 16'h0008);

    // disable holds the code
    write_register(3'd0, 16'h008c);
    #11 check("disable resets the divider", div_rst, 1);
    value = 16'(fine);
    repeat (5) @(posedge clock);
    #1 check("disable holds the code", fine, value);
    read_register(3'd4);
    check("status idle", read_value >> 4 & 7, 0);

    // integrator saturation in an 8-bit instance at a step of 48 sixteenths, which saturates at
    // 2047/128 lsb after 43 decisions
    begin
      int integral, residue, shaped, sum, mismatches;
      @(negedge clock) narrow_load = 1'b1;
      @(negedge clock) narrow_load = 1'b0;
      narrow_update = 1'b1;
      integral = 0;
      residue = 0;
      mismatches = 0;
      for (int k = 0; k < 150; k++) begin
        narrow_early = k >= 60;
        track_sum(8, 48, narrow_early, 1024, integral, residue, integral, shaped, sum);
        residue = shaped & 127;
        @(negedge clock);
        if (narrow_fine != sum || narrow_integral() != integral)
          mismatches++;
        if (k == 41)
          check("narrow below its limit", narrow_integral(), 42 * 48);
        if (k == 42) begin
          check("narrow saturates high", narrow.integral, 127);
          check("narrow saturates high, fraction", narrow.integral_low, 15);
        end
        if (k == 59)
          check("narrow code at saturation", narrow_fine >= 1024 + 18 && narrow_fine <= 1024 + 19, 1);
        if (k == 60)
          check("narrow leaves saturation", narrow_integral(), 2047 - 48);
      end
      check("narrow saturates low", narrow.integral, -128);
      check("narrow saturates low, fraction", narrow.integral_low, 0);
      check("narrow low code", narrow_fine >= 1024 - 20 && narrow_fine <= 1024 - 19, 1);
      check("narrow against the reference", mismatches, 0);
      narrow_update = 1'b0;
    end

    $display("filter_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "filter test failed");
    $finish;
  end

endmodule
