// Decoder whose tap 7 (code 7 of the sink window) is left floating, for the bench's own tests
module divot_decoder (
    input  logic [4:0]  trim,
    input  logic        trim_sink,
    input  logic [3:0]  trim_slope,
    output wire  [41:0] sel,
    output logic [15:0] slope_sel
);

  wire [5:0] tap = {1'b0, trim} + (trim_sink ? 6'd0 : 6'd10);

  genvar i;
  for (i = 0; i < 42; i++) begin : taps
    if (i != 7) assign sel[i] = (tap == i);
  end

  always_comb begin
    slope_sel = '0;
    slope_sel[trim_slope] = 1'b1;
  end

endmodule
