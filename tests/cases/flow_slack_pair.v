module slack_pair (clk, rst_n, a, q);
  input clk;
  input rst_n;
  input a;
  output q;

  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clk), .D(a), .RESET_B(rst_n), .Q(q));
endmodule
