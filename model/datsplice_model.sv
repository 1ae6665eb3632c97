// Real-number model of the Datsplice converter around its own register.
`timescale 1ns / 1ps

module datsplice_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vin,         // V
  input  real        vin_slope,   // V/s, zero for a held input
  output logic [6:0] d,
  output logic       valid
);

  // BLOCK PARAMETERS
  // Weights are fractions of the sampling capacitance referred to vin, so a bit at vref adds
  // weight * vref to the DAC level. Levels are those at which the top plate returns to vcm at
  // the latch instant, as the weights deck takes them.
  real vref;
  real vcm;
  real alpha;                             // 16 Cu / (16 Cu + Cp)
  real dac_offset;                        // V, DAC level of the all-zero pattern at tap 0
  real weight [3:6];                      // binary units b3 to b6
  real weight_t;                          // termination unit
  real tap [0:7];                         // string tap voltages at bt, V
  real offset;                            // comparator, referred to vin, V; positive reads high
  real noise_sigma;                       // comparator, referred to vin, V rms
  real lag_level [0:5];                   // vin points of the sampling lag, V
  real lag [0:5];                         // sampling lag at those points, s
  integer seed     = 1;
  bit noise_on     = 1'b0;
  bit configured   = 1'b0;                // set by load or ideal

  // REGISTER
  logic cmp;
  logic trk;
  logic b6, b5, b4, b3;
  logic [7:0] sel;

  sar_logic register (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .trk(trk),
    .b6(b6), .b5(b5), .b4(b4), .b3(b3), .sel(sel), .d(d), .valid(valid)
  );

  // SAMPLING
  // A first-order track lags a moving input by its time constant, which the track bench
  // measures against vin: the sampled value is vin(t - lag(vin)).
  real sampled;
  real top;                               // top-plate voltage at the last latch instant
  integer trial;                          // trial code of that decision, 8 {b6..b3} + tap
  event decided;

  function automatic real lag_at(input real level);
    integer k;
    lag_at = lag[0];
    if (level >= lag_level[5]) lag_at = lag[5];
    for (k = 0; k < 5; k++)
      if (level >= lag_level[k] && level < lag_level[k + 1])
        lag_at = lag[k] + (lag[k + 1] - lag[k]) * (level - lag_level[k])
                          / (lag_level[k + 1] - lag_level[k]);
  endfunction

  always @(posedge clk)
    if (trk) sampled = vin - lag_at(vin) * vin_slope;

  // DAC AND COMPARATOR
  // v(top) - vcm = alpha (vdac - vin). The latch keeps the trial bit when the top plate is below
  // vcm by more than its own offset and noise, both referred to vin.
  function automatic integer tap_index(input logic [7:0] select);
    integer k;
    tap_index = -1;
    for (k = 0; k < 8; k++)
      if (select == 8'd1 << k) tap_index = k;
  endfunction

  function automatic real dac_level(input logic [3:0] bits, input logic [7:0] select);
    integer k;
    k = tap_index(select);
    if (k < 0) $fatal(1, "model: select lines %b are not one-hot", select);
    dac_level = dac_offset + vref * (weight[6] * bits[3] + weight[5] * bits[2]
                + weight[4] * bits[1] + weight[3] * bits[0]) + weight_t * tap[k];
  endfunction

  function automatic real gaussian();
    gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial cmp = 1'b0;

  always @(negedge clk)
    if (!trk) begin : decide
      real threshold;
      if (!configured) $fatal(1, "model: no parameters at the first decision; call load or ideal first");
      top = vcm + alpha * (dac_level({b6, b5, b4, b3}, sel) - sampled);
      trial = 8 * {b6, b5, b4, b3} + tap_index(sel);
      threshold = alpha * offset;
      if (noise_on) threshold = threshold + alpha * noise_sigma * gaussian();
      cmp <= (top - vcm) < threshold;
      -> decided;
    end

  // PARAMETER FILE
  // One "name value" pair a line, as the model bench writes them. Every name is given once.
  localparam integer PARAMETERS = 31;

  function automatic string parameter_name(input integer index);
    case (index)
      0: parameter_name = "vref";
      1: parameter_name = "vcm";
      2: parameter_name = "alpha";
      3: parameter_name = "dac_offset";
      4: parameter_name = "weight_b6";
      5: parameter_name = "weight_b5";
      6: parameter_name = "weight_b4";
      7: parameter_name = "weight_b3";
      8: parameter_name = "weight_t";
      9: parameter_name = "offset";
      10: parameter_name = "noise_sigma";
      default:
        if (index < 19) parameter_name = $sformatf("tap%0d", index - 11);
        else if (index < 25) parameter_name = $sformatf("lag_level%0d", index - 19);
        else parameter_name = $sformatf("lag%0d", index - 25);
    endcase
  endfunction

  task automatic set_parameter(input integer index, input real value);
    case (index)
      0: vref = value;
      1: vcm = value;
      2: alpha = value;
      3: dac_offset = value;
      4: weight[6] = value;
      5: weight[5] = value;
      6: weight[4] = value;
      7: weight[3] = value;
      8: weight_t = value;
      9: offset = value;
      10: noise_sigma = value;
      default:
        if (index < 19) tap[index - 11] = value;
        else if (index < 25) lag_level[index - 19] = value;
        else lag[index - 25] = value;
    endcase
  endtask

  task automatic load(input string path);
    integer file, count, index, k;
    bit given [0:PARAMETERS - 1];
    string name;
    real value;
    ideal();
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "model: unreadable line in %s", path);
      index = -1;
      for (k = 0; k < PARAMETERS; k++)
        if (parameter_name(k) == name) index = k;
      if (index < 0) $fatal(1, "model: unknown parameter %s in %s", name, path);
      if (given[index]) $fatal(1, "model: %s is given twice in %s", name, path);
      given[index] = 1'b1;
      set_parameter(index, value);
    end
    $fclose(file);
    for (k = 0; k < PARAMETERS; k++)
      if (!given[k]) $fatal(1, "model: %s gives no %s", path, parameter_name(k));
  endtask

  // IDEAL CONVERTER
  task automatic ideal();
    integer k;
    vref = 1.2;
    vcm = 0.6;
    alpha = 1.0;
    dac_offset = 0.0;
    for (k = 3; k <= 6; k++) weight[k] = 1.0 / 2 ** (7 - k);
    weight_t = 1.0 / 16;
    for (k = 0; k < 8; k++) tap[k] = k * vref / 8;
    offset = 0.0;
    noise_sigma = 0.0;
    for (k = 0; k < 6; k++) begin
      lag_level[k] = k * vref / 5;
      lag[k] = 0.0;
    end
    configured = 1'b1;
  endtask

endmodule
