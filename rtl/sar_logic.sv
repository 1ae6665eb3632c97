// Successive-approximation register of the Datsplice converter.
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

  logic       sync_first;
  logic       rst_sync_n;
  logic [2:0] state;  // 0 tracks, 1 to 7 decide b6 to b0
  logic       b2, b1, b0;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_first <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      rst_sync_n <= sync_first;
    end

  // SEQUENCE AND TRIAL BITS
  // Load the MSB trial at the edge that starts track and hold it through track.
  // The bit lines then settle long before cnv hands them to the DAC.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state <= 3'd0;
      trk   <= 1'b1;
      {b6, b5, b4, b3, b2, b1, b0} <= 7'b1000000;
      d     <= 7'd0;
      valid <= 1'b0;
    end else begin
      state <= state + 3'd1;
      trk   <= state == 3'd7;
      valid <= state == 3'd7;
      case (state)
        3'd1: {b6, b5} <= {cmp, 1'b1};
        3'd2: {b5, b4} <= {cmp, 1'b1};
        3'd3: {b4, b3} <= {cmp, 1'b1};
        3'd4: {b3, b2} <= {cmp, 1'b1};
        3'd5: {b2, b1} <= {cmp, 1'b1};
        3'd6: {b1, b0} <= {cmp, 1'b1};
        3'd7: begin
          d <= {b6, b5, b4, b3, b2, b1, cmp};
          {b6, b5, b4, b3, b2, b1, b0} <= 7'b1000000;
        end
        default: ;
      endcase
    end

  // TAP DECODE
  assign sel = 8'd1 << {b2, b1, b0};

endmodule
