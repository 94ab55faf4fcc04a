`timescale 1ns / 1ps

module reset_test;

  logic        clock = 1'b0;
  logic        rst_n;
  logic        early;
  logic        div;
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

  logic [41:0] outputs;
  assign outputs = {reg_rdata, fine, band, ratio, pd, div_rst, lock, lol, cal_fail};

  logic [41:0] unknown_bits = '0;
  logic        watching = 1'b0;
  int          checks = 0;
  int          failures = 0;

  // unknown outputs, sampled twice a cycle once reset is asserted
  always @(clock) begin
    #1;
    if (watching)
      for (int i = 0; i < 42; i++)
        if ($isunknown(outputs[i]))
          unknown_bits[i] = 1'b1;
  end

  task automatic check(input string name, input logic [15:0] value, input logic [15:0] expected);
    checks++;
    if (value !== expected) begin
      failures++;
      $display("FAIL %s: %h, expected %h at %0t", name, value, expected, $time);
    end
  endtask

  task automatic check_reset_values(input string phase);
    check({phase, " fine"}, 16'(fine), 16'd1024);
    check({phase, " band"}, 16'(band), 16'd16);
    check({phase, " ratio"}, 16'(ratio), 16'd16);
    check({phase, " pd"}, 16'(pd), 16'd1);
    check({phase, " div_rst"}, 16'(div_rst), 16'd1);
    check({phase, " lock"}, 16'({lock, lol, cal_fail}), 16'd0);
  endtask

  task automatic read_all;
    for (int a = 0; a < 8; a++) begin
      reg_addr = 3'(a);
      #2;
    end
    reg_addr = 3'd0;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clock);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clock);
    reg_write = 1'b0;
    reg_addr  = 3'd0;
  endtask

  // saff stand-in, changing just after the rising edge
  logic [15:0] lfsr = 16'hace1;
  logic        detector_running = 1'b0;

  always @(posedge clock) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (detector_running) begin
      #0.3 early = lfsr[0];
      div = lfsr[1];
    end
  end

  int edges_after_release;

  initial begin
    rst_n = 1'bx;
    early = 1'bx;
    div   = 1'bx;

    // inputs unknown during reset
    #2 rst_n = 1'b0;
    watching = 1'b1;
    #1 check_reset_values("asserted");
    repeat (5) @(posedge clock);
    #3 check_reset_values("held");
    read_all();

    // release between edges, detector still unknown
    #4.5 rst_n = 1'b1;
    edges_after_release = 0;
    while (pd === 1'b1 && edges_after_release < 10) begin
      @(posedge clock);
      #1 edges_after_release++;
    end
    check("pd held while idle", 16'(pd), 16'd1);
    check("div_rst idle", 16'(div_rst), 16'd1);
    check("fine idle", 16'(fine), 16'd1024);
    repeat (20) @(posedge clock);
    read_all();

    // acquisition from the reset code
    detector_running = 1'b1;
    repeat (2) @(posedge clock);
    write_register(3'd0, 16'h00b0);
    @(posedge clock);
    #1 check("pd falls on the run's first edge", 16'(pd), 16'd0);
    repeat (7) @(posedge clock);
    #1 check("div_rst running", 16'(div_rst), 16'd0);
    repeat (200) @(posedge clock);
    read_all();

    // calibration and relock on a random divided clock
    write_register(3'd0, 16'h0070);
    repeat (2) @(posedge clock);
    #1 check("ratio 4 while calibrating", 16'(ratio), 16'd4);
    repeat (1200) @(posedge clock);
    read_all();
    write_register(3'd0, 16'h0010);
    repeat (3) @(posedge clock);
    #1 check("disable raises pd", 16'(pd), 16'd1);
    read_all();

    // reset again in mid cycle
    #3.7 rst_n = 1'b0;
    #0.5 check_reset_values("mid run");
    repeat (3) @(posedge clock);
    read_all();
    #5 rst_n = 1'b1;
    repeat (50) @(posedge clock);
    read_all();

    $display("reset_test: %0d checks, %0d failed", checks, failures);
    $display("reset_unknowns = %0d", $countones(unknown_bits));
    if (failures != 0 || unknown_bits != '0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule
