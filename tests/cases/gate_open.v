module gate_open(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _0_;
  sky130_fd_sc_hd__conb_1 _1_ (
    .HI(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(_0_),
    .Y(y)
  );
endmodule
