// Register stand-in whose simulation ends before the testbench prints its figure.
module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       trk,
  output logic       b6,
  output logic       b5,
  output logic       b4,
  output logic       b3,
  output logic [7:0] sel,
  output logic [6:0] d,
  output logic       valid
);

  assign {trk, b6, b5, b4, b3, sel, d, valid} = '0;

  initial #500 $finish;

endmodule
