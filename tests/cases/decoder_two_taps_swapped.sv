// Decoder with taps 13 and 14 exchanged (codes 3 and 4 of the first window, 13 and 14 of the sink
// window), for the bench's own tests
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
    case (tap)
      6'd13:   sel[14] = 1'b1;
      6'd14:   sel[13] = 1'b1;
      default: sel[tap] = 1'b1;
    endcase
    slope_sel = '0;
    slope_sel[trim_slope] = 1'b1;
  end

endmodule
