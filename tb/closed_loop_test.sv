`timescale 1ns / 1ps

module closed_loop_test;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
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
    .early     (early),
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

  task automatic check_below(input string name, input integer value, input int limit);
    if (!$isunknown(value) && value >= 0 && value < limit)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d, expected 0 to %0d at %0t", name, value, limit - 1, $time);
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

  // behavioural oscillator with a 24% fine span and 7% band steps, noiseless
  real band_hz[32];

  function automatic real oscillator_hz();
    return band_hz[band] * (1.0 + 0.24 * (real'(fine) - 1024.0) / 2048.0);
  endfunction

  // divider counting oscillator periods, high for half the ratio, released
  // by div_rst with its first rising edge after a whole count plus a start
  // offset. edge times accumulate in real time, since a code step moves a
  // period by well under the 1 ps step of the simulator.
  real     start_offset_ns = 0.0;
  realtime edge_time;
  int      period_count;

  always begin
    div = 1'b0;
    if (div_rst !== 1'b0 || pd !== 1'b0)
      @(div_rst or pd);
    else begin
      edge_time = $realtime + start_offset_ns;
      while (div_rst === 1'b0) begin
        for (period_count = 0; period_count < ratio && div_rst === 1'b0; period_count++) begin
          if (period_count == ratio / 2)
            div = 1'b0;
          edge_time += 1.0e9 / oscillator_hz();
          #(edge_time - $realtime);
        end
        if (div_rst === 1'b0)
          div = 1'b1;
      end
    end
  end

  // detector: the level of div at the reference edge
  always @(posedge clock) begin
    #0.3;
    early = div;
  end

  // lock time and the gears passed through
  int edge_number = 0;
  int write_edge;
  int lock_edge;
  int gears[$];

  always @(posedge clock) begin
    edge_number <= edge_number + 1;
    #1;
    if (dut.running && (gears.size() == 0 || gears[$] != dut.filter.gear))
      gears.push_back(dut.filter.gear);
  end

  always @(posedge lock)
    if (lock_edge < 0)
      lock_edge = edge_number - write_edge;

  task automatic start_run(input logic [15:0] control);
    write_register(3'd0, control);
    write_edge = edge_number;
    lock_edge = -1;
    gears.delete();
  endtask

  task automatic check_gears(input string name);
    check({name, ": gears passed"}, gears.size(), 5);
    foreach (gears[i])
      check($sformatf("%s: gear %0d in order", name, i), gears[i], i);
  endtask

  real offsets[5] = '{0.0, 4.5, 9.0, 11.0, 18.0};

  initial begin
    // 800 MHz in band 9 at code 1300
    for (int b = 0; b < 32; b++)
      band_hz[b] = 800.0e6 / (1.0 + 0.24 * 276.0 / 2048.0) * (0.93 ** (b - 9));

    // cold start at N = 16
    repeat (2) @(posedge clock);
    #3 rst_n = 1'b1;
    repeat (2) @(posedge clock);
    start_run(16'h0030);
    repeat (800) @(posedge clock);
    check("cold start: band", band, 9);
    check_below("cold start: lock within 15 us", lock_edge, 750);
    check_gears("cold start");
    $display("cold start: lock %0d cycles after the write, fine %0d", lock_edge, fine);
    repeat (300) @(posedge clock);
    check("cold start: lock held", lock, 1);
    check("cold start: no lol", lol, 0);

    // locked at 15, then written to 16 (750 and 800 MHz)
    start_run(16'h002f);
    repeat (800) @(posedge clock);
    check_below("N = 15: lock within 15 us", lock_edge, 750);
    start_run(16'h0030);
    @(posedge clock);
    #1 check("N = 15 to 16: lol", lol, 1);
    repeat (800) @(posedge clock);
    check_below("N = 16 again: lock within 15 us", lock_edge, 750);
    check("N = 16 again: lol clears", lol, 0);
    check("N = 16 again: band", band, 9);

    // manual starts up to 0.45 of a period off with a 1% residual
    write_register(3'd1, 16'hc400);
    foreach (offsets[i])
      for (int residual = -85; residual <= 85; residual += 170) begin
        write_register(3'd3, 16'(9 << 11 | 1300 + residual));
        start_offset_ns = offsets[i];
        start_run(16'h00b0);
        repeat (2000) @(posedge clock);
        check_below($sformatf("%0.1f ns off, %0d LSB: lock", offsets[i], residual), lock_edge, 2000);
        check_gears($sformatf("%0.1f ns off, %0d LSB", offsets[i], residual));
        $display("%0.1f ns off, %0d LSB: lock %0d cycles after the write", offsets[i], residual,
                 lock_edge);
      end
    start_offset_ns = 0.0;

    $display("closed_loop_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "closed loop test failed");
    $finish;
  end

endmodule
