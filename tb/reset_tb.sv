// Reset testbench of sar_logic that counts clocks with an unknown output after the reset is released.
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 40.0;  // 25 MHz
  localparam int  SEED   = 1623;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       trk, b6, b5, b4, b3, valid;
  logic [7:0] sel;
  logic [6:0] d;

  int seed = SEED;
  int released_edges = 0;  // rising edges since rst_n last rose
  bit checking = 1'b0;
  int checked = 0;
  int unknown = 0;

  sar_logic dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp),
    .trk(trk), .b6(b6), .b5(b5), .b4(b4), .b3(b3),
    .sel(sel), .d(d), .valid(valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  always @(negedge clk)
    cmp <= $random(seed);

  // SYNCHRONISER RELEASE
  // The second rising edge with rst_n high releases the register, and every clock from then on
  // is checked, including those under the later resets.
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      released_edges <= 0;
    else begin
      released_edges <= released_edges + 1;
      if (released_edges == 1)
        checking <= 1'b1;
    end

  // UNKNOWN OUTPUTS
  // Icarus 13's $isunknown returned 1 for known vectors in this bench, so an X or Z bit is found
  // through the reduction XOR, which is X whenever any bit is.
  always @(negedge clk)
    if (checking) begin
      checked++;
      if ((^{trk, b6, b5, b4, b3, sel, d, valid}) === 1'bx)
        unknown++;
    end

  // Waits for a number of rising edges and then for a delay into the cycle
  task automatic after_edges(input int count, input real delay);
    repeat (count) @(posedge clk);
    #(delay);
  endtask

  // STIMULUS
  // rst_n never changes within 5 ns of a rising edge, because the kit's functional flip-flops
  // have no timing checks and would order such a race arbitrarily.
  initial begin
    after_edges(3, 13.0);
    rst_n = 1'b1;

    // mid-conversion reset, held for two clocks
    after_edges(27, 11.0);
    rst_n = 1'b0;
    after_edges(2, 17.0);
    rst_n = 1'b1;

    // reset pulse shorter than a clock, between two rising edges
    after_edges(21, 22.0);
    rst_n = 1'b0;
    #(PERIOD / 2 - 9.0);
    rst_n = 1'b1;

    after_edges(26, 1.0);
    if (checked < 70)
      $fatal(1, "reset_tb: only %0d clocks were checked", checked);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
