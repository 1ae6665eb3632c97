// Register whose port list is cut short.
module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       trk

  assign trk = 1'b0;

endmodule
