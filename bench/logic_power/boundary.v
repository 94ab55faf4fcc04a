module magvane_logic_boundary (
  input         ref_clock,
  input         rst_n,
  input         early,
  input         div,
  input  [2:0]  reg_addr,
  input  [15:0] reg_wdata,
  input         reg_write,
  output [15:0] reg_rdata,
  output [10:0] fine,
  output [4:0]  band,
  output [4:0]  ratio,
  output        pd,
  output        div_rst,
  output        lock,
  output        lol,
  output        cal_fail
);

  // input buffers, so that the nets inside the logic are driven by its own cells and
  // their switching is counted. one clkbuf_16 stands in for the clock tree until the
  // flow's netlist is read.
  wire        clock;
  wire        rst_n_in;
  wire        early_in;
  wire        div_in;
  wire [2:0]  reg_addr_in;
  wire [15:0] reg_wdata_in;
  wire        reg_write_in;

  sky130_fd_sc_hd__clkbuf_16 clock_buffer (.A(ref_clock), .X(clock));
  sky130_fd_sc_hd__buf_2 rst_n_buffer (.A(rst_n), .X(rst_n_in));
  sky130_fd_sc_hd__buf_2 early_buffer (.A(early), .X(early_in));
  sky130_fd_sc_hd__buf_2 div_buffer (.A(div), .X(div_in));
  sky130_fd_sc_hd__buf_2 reg_write_buffer (.A(reg_write), .X(reg_write_in));
  sky130_fd_sc_hd__buf_2 reg_addr_buffer [2:0] (.A(reg_addr), .X(reg_addr_in));
  sky130_fd_sc_hd__buf_2 reg_wdata_buffer [15:0] (.A(reg_wdata), .X(reg_wdata_in));

  magvane_logic logic_core (
    .\ref      (clock),
    .rst_n     (rst_n_in),
    .early     (early_in),
    .div       (div_in),
    .reg_addr  (reg_addr_in),
    .reg_wdata (reg_wdata_in),
    .reg_write (reg_write_in),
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

endmodule
