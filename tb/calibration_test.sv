`timescale 1ns / 1ps

module calibration_test;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic        div = 1'b0;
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
    .early     (1'b0),
    .div       (div),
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

  task automatic check_range(input string name, input integer value, input int low, input int high);
    if (!$isunknown(value) && value >= low && value <= high)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d, expected %0d to %0d at %0t", name, value, low, high, $time);
    end
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clock);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clock);
    reg_write = 1'b0;
  endtask

  // behavioural oscillator: a frequency for each band at fine 1024, a fine
  // span as a fraction of it, and a start that ramps after pd falls
  real   band_hz[32];
  real   span = 0.24;
  real   ramp_ns = 600.0;
  bit    dead = 0;
  realtime pd_fall = 0;

  function automatic real oscillator_hz();
    real scale;
    scale = ($realtime - pd_fall) / ramp_ns;
    if (scale > 1.0)
      scale = 1.0;
    return band_hz[band] * (1.0 + span * (real'(fine) - 1024.0) / 2048.0) * scale;
  endfunction

  always @(negedge pd)
    pd_fall = $realtime;

  // divider: the first rising edge one divided period after div_rst falls
  real half_ns;

  always begin
    div = 1'b0;
    if (div_rst !== 1'b0 || pd !== 1'b0 || dead)
      @(div_rst or pd or dead);
    else begin
      half_ns = 0.5e9 * real'(ratio) / oscillator_hz();
      if (half_ns > 400.0)
        half_ns = 400.0;
      #(half_ns);
      if (div_rst === 1'b0 && !dead) begin
        div = 1'b1;
        #(half_ns);
      end
    end
  end

  // band tables
  task automatic geometric_bands(input real band0_hz, input real step);
    for (int b = 0; b < 32; b++)
      band_hz[b] = band0_hz * (step ** b);
  endtask

  // one calibration from reset, logging the code of every count window
  int edge_number = 0;
  int write_edge;
  int end_edge;
  int window_band[$];
  int window_fine[$];
  int window_count[$];

  always @(posedge clock) begin
    edge_number <= edge_number + 1;
    #1;
    if (dut.count_done && (dut.state == 3'd5 || dut.state == 3'd6)) begin
      window_band.push_back(band);
      window_fine.push_back(fine);
      window_count.push_back(dut.count_total);
    end
  end

  // tracking step seeded from the last two gain windows, s W N 4096 / (dC T_ref) sixteenths at
  // s = 1.9 ps, rounded and held within the reset bounds of 12 to 40. the logic holds s 4096 / T_ref
  // to 8 fraction bits (SEED_GAIN), so s is 1.907 ps, and the seed is taken from that.
  function automatic int expected_seed(input int n);
    real seed;
    int  last;
    last = window_count.size() - 1;
    seed = 32.0 * n * dut.tracking_step.SEED_GAIN / (256.0 * (window_count[last] - window_count[last - 1]));
    if (seed < 12.0)
      return 12;
    if (seed > 40.0)
      return 40;
    return int'($floor(seed + 0.5));
  endfunction

  task automatic calibrate(input int n, input logic [15:0] timing);
    rst_n = 1'b0;
    window_band.delete();
    window_fine.delete();
    window_count.delete();
    repeat (2) @(posedge clock);
    #3 rst_n = 1'b1;
    repeat (2) @(posedge clock);
    if (timing != 16'h1608)
      write_register(3'd2, timing);
    write_register(3'd0, 16'(16'h0020 | n));
    write_edge = edge_number;
    end_edge = -1;
    for (int k = 0; k < 1200 && end_edge < 0; k++) begin
      @(posedge clock);
      #2;
      if (dut.state == 3'd1 || dut.state == 3'd7)
        end_edge = edge_number;
    end
  endtask

  real target_hz;
  int  expected_fine;

  initial begin
    geometric_bands(1.0, 0.9);

    // nearer band across the target: f(1) = 0.997 and f(0) = 1.064 of the target
    target_hz = 16 * 50.0e6;
    geometric_bands(1.064 * target_hz, 0.997 / 1.064);
    calibrate(16, 16'h1608);
    check("nearer band: state", dut.state, 1);
    check("nearer band: band 1", band, 1);
    check("nearer band: no cal_fail", cal_fail, 0);
    check("nearer band: windows", window_band.size(), 8);
    if (window_band.size() == 8) begin
      check("search 1", window_band[0], 16);
      check("search 2", window_band[1], 8);
      check("search 3", window_band[2], 4);
      check("search 4", window_band[3], 2);
      check("search 5", window_band[4], 1);
      // band 1 lies 0.3% below the target, within a count, so either neighbour may be counted
    if (window_band[5] != 0 && window_band[5] != 2) begin
      failed++;
      $display("FAIL neighbour: band %0d, expected 0 or 2", window_band[5]);
    end else
      passed++;
      check("gain band", window_band[6], 1);
      check("search fine", window_fine[5], 1024);
      check("gain low fine", window_fine[6], 512);
      check("gain high fine", window_fine[7], 1536);
    end
    expected_fine = 1024 + int'((1.0 / 0.997 - 1.0) / span * 2048.0);
    check_range("nearer band: fine within 1.2% of the target", fine,
                expected_fine - 100, expected_fine + 100);
    // bias wait, three half windows and five whole ones of W + 3, and the division
    check("nearer band: preset edge", end_edge - write_edge, 2 + 40 + 3 * 19 + 5 * 35 + 13);
    @(posedge clock);
    #1 check("nearer band: ratio N in acquisition", ratio, 16);
    check("nearer band: divider released", div_rst, 0);
    check("nearer band: acquisition", dut.state, 2);
    check("nearer band: gear 0", dut.filter.gear, 0);
    // the seed is divided after the code, and the step follows it outside tracking
    repeat (16) @(posedge clock);
    #1 check("nearer band: seed from the gain windows", dut.track_step, expected_seed(16));
    // the oscillator's 0.24 span at band 1 puts 15.3 counts between the gain windows, a seed of
    // 13.1, and each window's count may be one off
    check_range("nearer band: seed near the oscillator's own gain", dut.track_step, 12, 14);

    // search order: the slowest band at or above the target, then the nearer. band 6 lies 1% above
    // the target and band 7 3% below, since a count window resolves 0.8% at N = 16.
    geometric_bands(1.01 * target_hz / (0.96 ** 6), 0.96);
    calibrate(16, 16'h1608);
    check("band 6: fifth window", window_band[4], 7);
    check("band 6: neighbour", window_band[5], 6);
    check("band 6: chosen", band, 6);
    check("band 6: state", dut.state, 1);
    geometric_bands(1.01 * target_hz / (0.96 ** 7), 0.96);
    calibrate(16, 16'h1608);
    check("band 7: fifth window", window_band[4], 7);
    check("band 7: neighbour", window_band[5], 8);
    check("band 7: chosen", band, 7);

    // target 1% above band 0 at mid code
    geometric_bands(target_hz / 1.01, 0.93);
    calibrate(16, 16'h1608);
    check("above band 0: state", dut.state, 1);
    check("above band 0: band", band, 0);
    check("above band 0: no cal_fail", cal_fail, 0);
    expected_fine = 1024 + int'(0.01 / span * 2048.0);
    check_range("above band 0: fine", fine, expected_fine - 60, expected_fine + 60);

    // target 8% above band 0 at its top code
    geometric_bands(target_hz / 1.08 / (1.0 + span * 1023.0 / 2048.0), 0.93);
    calibrate(16, 16'h1608);
    check("beyond band 0: cal_fail", cal_fail, 1);
    check("beyond band 0: state", dut.state, 7);
    check("beyond band 0: band", band, 0);

    // target below band 31 at its bottom code
    geometric_bands(target_hz / 0.80, 0.999);
    calibrate(16, 16'h1608);
    check("below band 31: cal_fail", cal_fail, 1);
    check("below band 31: band", band, 31);
    check("below band 31: neighbour", window_band[5], 31);

    // a code outside 512 to 1535 moves the band once toward the target. band 5 is the nearer by
    // three counts, so the search keeps it whatever the counts' phase.
    geometric_bands(1.0, 0.93);
    band_hz[5] = target_hz * 1.07;
    band_hz[6] = target_hz / 1.105;
    for (int b = 7; b < 32; b++)
      band_hz[b] = band_hz[6] * (0.93 ** (b - 6));
    for (int b = 4; b >= 0; b--)
      band_hz[b] = band_hz[b + 1] / 0.93;
    calibrate(16, 16'h1608);
    check("recentre: state", dut.state, 1);
    check("recentre: no cal_fail", cal_fail, 0);
    check("recentre: windows", window_band.size(), 10);
    check("recentre: searched band 5", window_band[6], 5);
    check("recentre: moved to band 6", band, 6);
    expected_fine = 1024 + int'(0.105 / span * 2048.0);
    check_range("recentre: fine", fine, expected_fine - 80, expected_fine + 80);
    check("recentre: end edge", end_edge - write_edge, 2 + 40 + 3 * 19 + 7 * 35 + 2 * 13);
    repeat (16) @(posedge clock);
    #1 check("recentre: seed from the moved band's windows", dut.track_step, expected_seed(16));

    // sweep across the midpoint of bands 1 and 2 at N = 10: one move at most
    for (int step = -30; step <= 30; step += 3) begin
      geometric_bands(1.0, 0.91);
      target_hz = 10 * 50.0e6;
      geometric_bands(target_hz * (1.0 + step / 1000.0) / ((0.91 ** 1 + 0.91 ** 2) / 2.0), 0.91);
      calibrate(10, 16'h1608);
      check($sformatf("sweep %0d: state", step), dut.state, 1);
      check_range($sformatf("sweep %0d: at most one move", step), window_band.size(), 8, 10);
      check_range($sformatf("sweep %0d: residual", step),
                  int'(1000.0 * (oscillator_hz() / target_hz - 1.0)), -25, 25);
      repeat (16) @(posedge clock);
      #1 check($sformatf("sweep %0d: seed", step), dut.track_step, expected_seed(10));
    end
    target_hz = 16 * 50.0e6;

    // a bias start just inside the wait
    geometric_bands(1.01 * target_hz / (0.96 ** 6), 0.96);
    ramp_ns = 800.0;
    calibrate(16, 16'h1608);
    check("slow bias start: band 6", band, 6);
    ramp_ns = 600.0;

    // no divided clock: cal_fail after the time-out
    dead = 1;
    calibrate(16, 16'h1608);
    check("dead: cal_fail", cal_fail, 1);
    check("dead: time-out edge", end_edge - write_edge, 2 + 128);
    check("dead: codes held", {band, fine}, {5'd16, 11'd1024});
    calibrate(16, 16'h2108 | 16'h0020);
    check("dead: shorter time-out", end_edge - write_edge, 2 + 8 * 9);
    dead = 0;

    $display("calibration_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "calibration test failed");
    $finish;
  end

endmodule
