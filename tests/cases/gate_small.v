module gate_small(clk, rst_n, a, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] a;
  wire [1:0] a;
  output [1:0] q;
  wire [1:0] q;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  wire [2:0] mid;
  wire \stage.out$1 ;
  sky130_fd_sc_hd__a21oi_1 _2_ (
    .Y(_0_),
    .B1(a[0]),
    .A2(a[1]),
    .A1(q[0])
  );
  sky130_fd_sc_hd__dfrtp_1 \flop[0] (
    .Q(q[0]),
    .RESET_B(rst_n),
    .D(mid[2]),
    .CLK(clk)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .Y(\stage.out$1 ),
    .A(q[0])
  );
  sky130_fd_sc_hd__conb_1 tie (
    .LO(mid[0]),
    .HI(mid[1])
  );
  sky130_fd_sc_hd__nand2_1 _4_ (.B(\stage.out$1 ), .A(mid[1]), .Y(_1_));
  sky130_fd_sc_hd__nor2_1 _5_ (.Y(q[1]), .A(mid[0]), .B(_1_));
  assign mid[2] = _0_;
  assign y = _1_;
endmodule
