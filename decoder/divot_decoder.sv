// Trim decoder of the ladder and of the slope switches. The ladder has 42 taps at units 174 to
// 215 of its string, and sel[k] closes the switch at unit 174 + k. With trim_sink low the 5-bit
// code picks one of the upper 32 taps (k = trim + 10), and with trim_sink high the window moves
// ten units down (k = trim). slope_sel is a one-hot copy of trim_slope, and both buses are
// purely combinational.
module divot_decoder (
    input  logic [4:0]  trim,
    input  logic        trim_sink,
    input  logic [3:0]  trim_slope,
    output logic [41:0] sel,
    output logic [15:0] slope_sel
);

  localparam int WINDOW_STEP = 10;

  logic [5:0] tap;

  always_comb begin
    tap = {1'b0, trim} + (trim_sink ? 6'd0 : 6'(WINDOW_STEP));

    sel = '0;
    sel[tap] = 1'b1;

    slope_sel = '0;
    slope_sel[trim_slope] = 1'b1;
  end

endmodule
