// Register with a missing semicolon, which synthesis must refuse.
module sar_logic (
  input  logic clk,
  input  logic rst_n,
  output logic trk
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      trk <= 1'b1
    else
      trk <= ~trk;

endmodule
