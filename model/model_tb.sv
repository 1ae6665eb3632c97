// Testbench that runs the converter model for the model and agree benches.
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 40.0;          // ns, 25 MHz

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0;
  real vin_slope = 0.0;
  logic [6:0] d;
  logic valid;

  datsplice_model dut (.clk(clk), .rst_n(rst_n), .vin(vin), .vin_slope(vin_slope), .d(d), .valid(valid));

  always #(PERIOD / 2) clk = ~clk;

  // ONE CONVERSION
  // The input is set in the middle of a track phase for the sampling edge that ends it, and the
  // code is read as valid rises seven clocks later. Given a file, each of the seven decisions
  // writes its number, trial code and top-plate residue there.
  task automatic convert(input real level, input real slope, input integer residues, input integer number,
                         output integer code);
    integer decision;
    do @(negedge clk); while (dut.trk !== 1'b1);
    vin = level;
    vin_slope = slope;
    for (decision = 1; decision <= 7; decision++) begin
      @(dut.decided);
      if (residues != 0)
        $fwrite(residues, "%0d %0d %0d %.9e\n", number, decision, dut.trial, dut.top - dut.vcm);
    end
    @(posedge valid);
    #1;
    if ((^d) === 1'bx) $fatal(1, "model_tb: unknown code for vin = %f", level);
    code = d;
  endtask

  // TRANSITION LEVELS
  // Bisection with the noise off: level k is the lowest vin whose code is k or more.
  task automatic levels(input string path);
    integer file, k, step, code;
    real low, high, middle;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    dut.noise_on = 1'b0;
    for (k = 1; k < 128; k++) begin
      low = -0.1;
      high = dut.vref + 0.1;
      convert(low, 0.0, 0, 0, code);
      if (code >= k) begin
        $fwrite(file, "%0d none\n", k);
        continue;
      end
      convert(high, 0.0, 0, 0, code);
      if (code < k) begin
        $fwrite(file, "%0d none\n", k);
        continue;
      end
      for (step = 0; step < 26; step++) begin
        middle = (low + high) / 2;
        convert(middle, 0.0, 0, 0, code);
        if (code >= k) high = middle;
        else low = middle;
      end
      $fwrite(file, "%0d %.9e\n", k, high);
    end
    $fclose(file);
  endtask

  // COHERENT SINE
  // Sampled at the edges that end track, one conversion every eight clocks, with the noise on.
  task automatic sine(input string path, input integer samples, input integer cycles, input real amplitude);
    integer file, n, code;
    real frequency, moment, omega;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    dut.noise_on = 1'b1;
    frequency = cycles / (samples * 8.0 * PERIOD * 1.0e-9);
    omega = 2.0 * 3.14159265358979 * frequency;
    for (n = 0; n < samples; n++) begin
      moment = n * 8.0 * PERIOD * 1.0e-9;
      do @(negedge clk); while (dut.trk !== 1'b1);
      vin = dut.vcm + amplitude * $sin(omega * moment);
      vin_slope = amplitude * omega * $cos(omega * moment);
      @(posedge valid);
      #1;
      if ((^d) === 1'bx) $fatal(1, "model_tb: unknown code in sample %0d", n);
      $fwrite(file, "%0d\n", d);
    end
    $fclose(file);
  endtask

  // LISTED INPUTS
  // Held inputs, one a line, converted in order with the noise off.
  task automatic inputs(input string source, input string path, input string residue_path);
    integer reader, writer, residues, count, code, number;
    real level;
    reader = $fopen(source, "r");
    writer = $fopen(path, "w");
    residues = $fopen(residue_path, "w");
    if (reader == 0 || writer == 0 || residues == 0)
      $fatal(1, "model_tb: cannot open %s, %s or %s", source, path, residue_path);
    dut.noise_on = 1'b0;
    number = 0;
    while (!$feof(reader)) begin
      count = $fscanf(reader, "%f\n", level);
      if (count != 1) $fatal(1, "model_tb: unreadable input in %s", source);
      number++;
      convert(level, 0.0, residues, number, code);
      $fwrite(writer, "%0d\n", code);
    end
    $fclose(reader);
    $fclose(writer);
    $fclose(residues);
  endtask

  // RUN
  string parameters, levels_path, sine_path, inputs_path, codes_path, residues_path;
  integer samples = 1024;
  integer cycles = 509;
  real amplitude = 0.59;
  integer seed = 1;

  initial begin
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "model_tb: no +params");
    dut.load(parameters);
    if ($value$plusargs("seed=%d", seed)) dut.seed = seed;
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude=%f", amplitude));
    #(2.5 * PERIOD) rst_n = 1'b1;
    if ($value$plusargs("levels=%s", levels_path)) levels(levels_path);
    if ($value$plusargs("sine=%s", sine_path)) sine(sine_path, samples, cycles, amplitude);
    if ($value$plusargs("inputs=%s", inputs_path)) begin
      if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("residues=%s", residues_path))
        $fatal(1, "model_tb: +inputs needs +codes and +residues");
      inputs(inputs_path, codes_path, residues_path);
    end
    $finish;
  end

endmodule
