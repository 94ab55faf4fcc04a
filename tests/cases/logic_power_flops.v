module power_flops (
  input        clock,
  input        data,
  output [3:0] q
);

  sky130_fd_sc_hd__dfxtp_1 flop0 (.CLK(clock), .D(data), .Q(q[0]));
  sky130_fd_sc_hd__dfxtp_1 flop1 (.CLK(clock), .D(data), .Q(q[1]));
  sky130_fd_sc_hd__dfxtp_1 flop2 (.CLK(clock), .D(data), .Q(q[2]));
  sky130_fd_sc_hd__dfxtp_1 flop3 (.CLK(clock), .D(data), .Q(q[3]));

endmodule
