// Decoder with slope outputs 9 and 10 exchanged, for the bench's own tests
module divot_decoder (
    input  logic [4:0]  trim,
    input  logic        trim_sink,
    input  logic [3:0]  trim_slope,
    output logic [41:0] sel,
    output logic [15:0] slope_sel
);

  logic [5:0] tap;

  always_comb begin
    tap = {1'b0, trim} + (trim_sink ? 6'd0 : 6'd10);
    sel = '0;
    sel[tap] = 1'b1;
    slope_sel = '0;
    slope_sel[trim_slope] = 1'b1;
    {slope_sel[9], slope_sel[10]} = {slope_sel[10], slope_sel[9]};
  end

endmodule
