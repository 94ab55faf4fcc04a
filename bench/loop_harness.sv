module loop_harness (
  input  logic [19:0] inputs,
  output logic [25:0] outputs
);

  logic        clock;
  logic        rst_n;
  logic        early;
  logic        div;
  logic [4:0]  preset_band;
  logic [10:0] preset_fine;

  // vlnggen reorders the ports of the top module, hence one vector each way.
  // the d_cosim instance lists their bits most significant first.
  assign {clock, rst_n, early, div, preset_band, preset_fine} = inputs;

  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
  logic [10:0] fine;
  logic [4:0]  band;
  logic [4:0]  ratio;
  logic        pd;
  logic        div_rst;
  logic        lock;
  logic        lol;
  logic        cal_fail;

  magvane_logic logic_under_test (
    .\ref      (clock),
    .rst_n     (rst_n),
    .early     (early),
    .div       (div),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (),
    .fine      (fine),
    .band      (band),
    .ratio     (ratio),
    .pd        (pd),
    .div_rst   (div_rst),
    .lock      (lock),
    .lol       (lol),
    .cal_fail  (cal_fail)
  );

  assign outputs = {fine, band, ratio, pd, div_rst, lock, lol, cal_fail};

  // register writes, one a cycle once the reset synchronizer has let go
  logic [2:0] step;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n)
      step <= 3'd0;
    else if (step != 3'd7)
      step <= step + 3'd1;

  always_comb begin
    reg_write = 1'b1;
    case (step)
      3'd2: begin
        // start gear 2 (kp 8, ki 1) held for 48 cycles, tracking kp 1 and ki 1/8
        reg_addr  = 3'd1;
        reg_wdata = 16'hc4ca;
      end
      3'd3: begin
        reg_addr  = 3'd3;
        reg_wdata = {preset_band, preset_fine};
      end
      3'd4: begin
        // ratio 16, enable, manual
        reg_addr  = 3'd0;
        reg_wdata = 16'h00b0;
      end
      default: begin
        reg_write = 1'b0;
        reg_addr  = 3'd0;
        reg_wdata = 16'h0000;
      end
    endcase
  end

  // counting the first rising edge of ref with rst_n high as edge 0, the preset
  // code appears after edge 5 and div_rst falls after edge 6. the first decision
  // is sampled at edge 7 and first moves fine after edge 9. the held gear takes
  // the decisions of edges 7 to 54 and tracking starts with that of edge 55.

endmodule
