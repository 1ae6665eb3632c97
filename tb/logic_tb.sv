// Self-checking testbench of the register inside the ideal converter model.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 40.0;
  localparam integer RANDOM_CODES = 300;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0;
  logic [6:0] d;
  logic valid;
  integer failures = 0;
  integer checked = 0;
  integer seed = 7;
  real lsb;

  datsplice_model dut (.clk(clk), .rst_n(rst_n), .vin(vin), .vin_slope(0.0), .d(d), .valid(valid));

  always #(PERIOD / 2) clk = ~clk;

  // TRACK PATTERN
  // The MSB trial (1000, tap 0) must be on the bit lines for the whole track phase.
  always @(negedge clk)
    if (rst_n && dut.trk === 1'b1 && dut.register.rst_sync_n === 1'b1)
      if ({dut.b6, dut.b5, dut.b4, dut.b3} !== 4'b1000 || dut.sel !== 8'd1) begin
        failures++;
        $display("track pattern %b tap select %b at %0t ns", {dut.b6, dut.b5, dut.b4, dut.b3}, dut.sel, $time);
      end

  // VALID PULSE
  // valid rises at the edge that loads d and stays high for one clock in eight.
  integer high_clocks = 0;
  always @(posedge clk)
    if (dut.register.rst_sync_n === 1'b1) begin
      if (valid === 1'b1) high_clocks++;
      else high_clocks = 0;
      if (high_clocks > 1) begin
        failures++;
        $display("valid high for %0d clocks at %0t ns", high_clocks, $time);
      end
    end

  // ONE CONVERSION
  task automatic check(input real level);
    integer expected, clocks;
    expected = $floor(level / lsb);
    if (expected < 0) expected = 0;
    if (expected > 127) expected = 127;
    do @(negedge clk); while (dut.trk !== 1'b1);
    vin = level;
    clocks = 0;
    do begin
      @(posedge clk);
      #1;
      clocks++;
    end while (!(valid === 1'b1 && clocks > 1) && clocks < 12);
    checked++;
    if (valid !== 1'b1 || clocks != 8) begin
      failures++;
      $display("vin %.6f V: valid after %0d clocks", level, clocks);
    end else if (d !== expected[6:0]) begin
      failures++;
      $display("vin %.6f V: code %0d, expected %0d", level, d, expected);
    end
  endtask

  // STIMULUS
  integer code, step, count;
  initial begin
    dut.ideal();
    lsb = dut.vref / 128;
    #(2.5 * PERIOD) rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // ends of the range
    check(0.25 * lsb);
    check(127.75 * lsb);
    check(-0.02);
    check(dut.vref + 0.02);

    // both sides of every step of the capacitor array, where the string returns to tap 0
    for (step = 8; step < 128; step += 8) begin
      check((step - 0.5) * lsb);
      check((step + 0.5) * lsb);
      check((step - 0.02) * lsb);
      check((step + 0.02) * lsb);
    end

    // every code once at its centre
    for (code = 0; code < 128; code++) check((code + 0.5) * lsb);

    // fixed-seed random inputs over the whole range
    for (count = 0; count < RANDOM_CODES; count++)
      check(($urandom(seed) % 1000000) / 1.0e6 * dut.vref);

    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
