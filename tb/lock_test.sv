`timescale 1ns / 1ps

module lock_test;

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

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clock);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clock);
    reg_write = 1'b0;
  endtask

  // divided clock at the reference rate times a factor, held low by div_rst, its first rising
  // edge just after the release as in lock
  real div_period = 20.0;

  always begin
    div = 1'b0;
    if (div_rst !== 1'b0)
      @(div_rst);
    else begin
      #0.5;
      while (div_rst === 1'b0) begin
        div = 1'b1;
        #(div_period / 2.0);
        div = 1'b0;
        #(div_period / 2.0);
      end
    end
  end

  // decisions: runs of the given lengths, changing just after each rising edge
  int early_run = 5;
  int late_run = 5;
  int decision_index = 0;
  int edge_number = 0;

  always @(posedge clock) begin
    edge_number <= edge_number + 1;
    #0.3;
    if (div_rst)
      decision_index = 0;
    else begin
      early = (decision_index % (early_run + late_run)) < early_run;
      decision_index++;
    end
  end

  // edges at which lock rose and lol rose, counted from the run's write
  int write_edge;
  int start_index;
  int lock_edge;
  int lol_edge;

  always @(posedge lock)
    if (lock_edge < 0)
      lock_edge = edge_number - write_edge;

  always @(posedge lol)
    if (lol_edge < 0)
      lol_edge = edge_number - write_edge;

  // a manual run from reset in the given gear, held when hold is set
  task automatic manual_run(input logic [15:0] gears, input logic [15:0] code, input logic [15:0] control);
    rst_n = 1'b0;
    repeat (2) @(posedge clock);
    #3 rst_n = 1'b1;
    repeat (2) @(posedge clock);
    write_register(3'd1, gears);
    write_register(3'd3, code);
    write_register(3'd0, control);
    write_edge = edge_number;
    lock_edge = -1;
    lol_edge = -1;
  endtask

  task automatic pattern(input int early_length, input int late_length);
    early_run = early_length;
    late_run  = late_length;
  endtask

  localparam logic [15:0] TRACK = 16'hc404;
  localparam logic [15:0] MID_CODE = 16'(9 << 11 | 1000);
  localparam logic [15:0] RUN_16 = 16'h00b0;

  // lock follows two windows (64 cycles) without a slip, after the three cycles that the slip
  // count takes to fill
  localparam int LOCK_EDGE = 69;

  initial begin
    // any decisions lock when no cycle slips
    pattern(5, 5);
    manual_run(TRACK, MID_CODE, RUN_16);
    repeat (120) @(posedge clock);
    check("five and five: lock edge", lock_edge, LOCK_EDGE);
    check("five and five: no lol", lol_edge, -1);
    check("five and five: held", lock, 1);
    pattern(9, 9);
    manual_run(TRACK, MID_CODE, RUN_16);
    repeat (120) @(posedge clock);
    check("runs of nine: lock edge", lock_edge, LOCK_EDGE);
    pattern(40, 40);
    manual_run(TRACK, MID_CODE, RUN_16);
    repeat (120) @(posedge clock);
    check("runs of forty: lock edge", lock_edge, LOCK_EDGE);
    check("runs of forty: no lol", lol_edge, -1);
    pattern(5, 5);

    // a divided clock one edge slow or fast in 32 slips
    div_period = 20.0 * 32.0 / 31.0;
    manual_run(TRACK, MID_CODE, RUN_16);
    repeat (120) @(posedge clock);
    check("count 31: no lock", lock_edge, -1);
    check("count 31: lol", lol, 1);
    div_period = 20.0 * 32.0 / 33.0;
    manual_run(TRACK, MID_CODE, RUN_16);
    repeat (120) @(posedge clock);
    check("count 33: no lock", lock_edge, -1);
    check("count 33: lol", lol, 1);
    div_period = 20.0;

    // lock only in tracking: gear 3 held for 60 decisions first
    manual_run(16'hf40b, MID_CODE, RUN_16);
    repeat (60) @(posedge clock);
    check("held gear 3: no lock", lock, 0);
    repeat (100) @(posedge clock);
    check("held gear 3: lock after tracking starts", lock, 1);

    // equal decisions do not lose lock
    manual_run(TRACK, MID_CODE, RUN_16);
    repeat (80) @(posedge clock);
    check("before the run: lock", lock, 1);
    pattern(200, 0);
    repeat (200) @(posedge clock);
    check("equal decisions: lock held", lock, 1);
    check("equal decisions: no lol", lol_edge, -1);
    pattern(5, 5);

    // fine at a rail loses lock at once
    pattern(0, 10);
    manual_run(TRACK, 16'(9 << 11 | 2047), RUN_16);
    wait (lol === 1'b1);
    check("rail: decisions before lol", decision_index, 1);
    pattern(10, 0);
    manual_run(TRACK, 16'(9 << 11 | 0), RUN_16);
    wait (lol === 1'b1);
    check("bottom rail: decisions before lol", decision_index, 1);
    pattern(5, 5);

    // a frequency error after lock: lol once the divided edge crosses the falling edge of ref,
    // about 7.5 cycles at 15 edges in 16, and three cycles of the slip count
    manual_run(TRACK, MID_CODE, RUN_16);
    repeat (80) @(posedge clock);
    check("before the slip: lock", lock, 1);
    div_period = 20.0 * 16.0 / 15.0;
    lol_edge = -1;
    write_edge = edge_number;
    repeat (40) @(posedge clock);
    check("slip: lol", lol, 1);
    check("slip: lock falls", lock, 0);
    if (lol_edge < 8 || lol_edge > 12) begin
      failed++;
      $display("FAIL slip: lol %0d edges after the change", lol_edge);
    end else
      passed++;
    div_period = 20.0;

    // a ratio write to a locked loop
    manual_run(TRACK, MID_CODE, RUN_16);
    repeat (80) @(posedge clock);
    check("before the write: lock", lock, 1);
    write_register(3'd0, 16'h00af);
    @(posedge clock);
    #1 check("ratio write: lock falls", lock, 0);
    check("ratio write: lol", lol, 1);
    check("ratio write: restarted", dut.state, 1);
    repeat (80) @(posedge clock);
    check("ratio write: lock again", lock, 1);
    check("ratio write: lol clears", lol, 0);

    // auto_relock restarts the run after a slip
    manual_run(TRACK, MID_CODE, 16'h00f0);
    repeat (80) @(posedge clock);
    div_period = 20.0 * 16.0 / 15.0;
    wait (lol === 1'b1);
    div_period = 20.0;
    @(posedge clock);
    #1 check("auto relock: restarted", dut.state, 1);
    check("auto relock: manual code", fine, 1000);
    repeat (80) @(posedge clock);
    check("auto relock: lock again", lock, 1);

    // disable clears lock
    write_register(3'd0, 16'h0010);
    @(posedge clock);
    #1 check("disable: lock", lock, 0);
    check("disable: lol", lol, 0);

    $display("lock_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "lock test failed");
    $finish;
  end

endmodule
