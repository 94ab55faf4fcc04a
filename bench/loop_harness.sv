module loop_harness (
  input  logic [24:0] inputs,
  output logic [25:0] outputs
);

  logic        clock;
  logic        rst_n;
  logic        early;
  logic        div;
  logic        held;
  logic [4:0]  preset_band;
  logic [10:0] preset_fine;
  logic [3:0]  preset_integral;

  // vlnggen reorders the ports of the top module, hence one vector each way.
  // the d_cosim instance lists their bits most significant first.
  assign {clock, rst_n, early, div, held, preset_band, preset_fine, preset_integral} = inputs;

  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
  logic [15:0] reg_rdata;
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

  // the codes leave as their difference from the preset, and kit xor gates in the
  // deck add the preset back. the outputs read zero at the operating point, so the
  // dac starts settled at the preset code, and they stay zero until the logic has
  // loaded it, so no reset code ever reaches the dac.
  logic written;
  logic loaded;
  logic at_preset;

  assign at_preset = written && fine == preset_fine && band == preset_band;

  assign outputs = (loaded || at_preset)
                 ? {fine ^ preset_fine, band ^ preset_band, ratio, pd, div_rst, lock, lol, cal_fail}
                 : {16'd0, ratio, pd, div_rst, lock, lol, cal_fail};

  // register writes, one a cycle once the reset synchronizer has let go
  logic [2:0] step;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      step    <= 3'd0;
      written <= 1'b0;
      loaded  <= 1'b0;
    end else begin
      if (step != 3'd7)
        step <= step + 3'd1;
      if (step == 3'd4)
        written <= 1'b1;
      if (at_preset)
        loaded <= 1'b1;
    end

  // integrator start, in eighths of an lsb. a manual run loads it at zero on edge 5, and the
  // first decision updates it on edge 9, so it is forced in between, on a falling edge where
  // no write of the filter's own can race with it. a released variable keeps its value.
  always @(negedge clock)
    if (rst_n && step == 3'd6)
      force logic_under_test.filter.integral = {12'd0, preset_integral};
    else
      release logic_under_test.filter.integral;

  always_comb begin
    reg_write = 1'b1;
    case (step)
      3'd2: begin
        // held: start gear 3 held for 60 cycles. otherwise start gear 2, free to shift.
        reg_addr  = 3'd1;
        reg_wdata = held ? 16'hf40b : 16'hf402;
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
        reg_addr  = 3'd7;
        reg_wdata = 16'h0000;
      end
    endcase
  end

  // one line a reference edge on the simulator's output, counted from the first edge after
  // rst_n rises: the decision captured half a cycle after it, the state that the edge left
  // (the integrator taken from the filter) and the register access driven until the next
  // edge, where the line is printed. a file written from here crashes ngspice.
  //
  // the initial edges of --x-initial-edge give a rising clock at time zero, before any
  // reference edge, so edges are counted only with rst_n high. counted from time zero, every
  // line carried the number of the edge after its own.
  integer edge_count;
  logic   decision;

  initial edge_count = -1;

  always @(negedge clock)
    decision <= early;

  always @(posedge clock)
    if (rst_n) begin
      if (edge_count >= 0)
        $display("logic_cycle %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_count, decision, fine, band,
                 $signed(logic_under_test.filter.integral), lock, lol, div_rst, reg_write, reg_addr, reg_wdata);
      edge_count <= edge_count + 1;
    end

endmodule
