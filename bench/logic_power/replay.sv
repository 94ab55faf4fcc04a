`timescale 1ns / 1ps

module replay;

  localparam real PERIOD = 20.0;

  logic        clock = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic        div = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;
  wire  [15:0] reg_rdata;
  wire  [10:0] fine;
  wire  [4:0]  band;
  wire  [4:0]  ratio;
  wire         pd;
  wire         div_rst;
  wire         lock;
  wire         lol;
  wire         cal_fail;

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

  string  stimulus_path;
  string  vcd_path;
  integer rows;
  integer from;
  integer stimulus;
  integer row;
  integer fields;
  integer cycle;
  integer rst_n_value;
  integer early_value;
  integer write_value;
  integer address_value;
  integer data_value;
  integer div_edges;

  task automatic read_row(input integer expected);
    fields = $fscanf(stimulus, "%d %d %d %d %d %d %d\n", cycle, rst_n_value, early_value,
                     write_value, address_value, data_value, div_edges);
    if (fields != 7 || cycle != expected)
      $fatal(1, "stimulus row %0d is unreadable", expected);
  endtask

  task automatic apply_row;
    rst_n     = rst_n_value[0];
    early     = early_value[0];
    reg_write = write_value[0];
    reg_addr  = address_value[2:0];
    reg_wdata = data_value[15:0];
  endtask

  // divided clock edges spread evenly over the cycle
  task automatic divided_edges(input integer count);
    integer k;
    for (k = 0; k < count; k++) begin
      #(PERIOD / count / 4) div = 1'b1;
      #(PERIOD / count / 2) div = 1'b0;
      #(PERIOD / count / 4);
    end
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("vcd=%s", vcd_path)
        || !$value$plusargs("rows=%d", rows) || !$value$plusargs("from=%d", from))
      $fatal(1, "replay needs +stimulus, +vcd, +rows and +from");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open %s", stimulus_path);

    // the first row's levels from time zero, so that the reset clears every flop
    read_row(0);
    apply_row();

    for (row = 0; row < rows; row++) begin
      if (row > 0)
        read_row(row);

      // the window starts 1 ns ahead of its first rising edge and ends 1 ns ahead of the
      // edge after its last row, so the vcd spans exactly the window's cycles
      #(PERIOD / 2 - 1.0);
      if (row == from) begin
        $dumpfile(vcd_path);
        $dumpvars(0, dut);
      end
      #1.0 clock = 1'b1;

      #1.0 apply_row();
      fork
        divided_edges(div_edges);
      join_none
      #(PERIOD / 2 - 1.0) clock = 1'b0;

      // icarus 13 gives a wrong $isunknown on this wide concatenation
      if ((^{reg_rdata, fine, band, ratio, pd, div_rst, lock, lol, cal_fail}) === 1'bx)
        $fatal(1, "unknown output in cycle %0d", row);
    end

    #(PERIOD / 2 - 1.0);
    $dumpflush;
    $display("replay: %0d cycles, window from cycle %0d", rows, from);
    $finish;
  end

endmodule
