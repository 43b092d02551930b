// Decoder with the taps of codes 3 and 4 exchanged, for the bench's own tests
module divot_decoder (
    input  logic [4:0]  trim,
    output logic [31:0] sel
);

  always_comb begin
    sel = '0;
    case (trim)
      5'd3:    sel[4] = 1'b1;
      5'd4:    sel[3] = 1'b1;
      default: sel[trim] = 1'b1;
    endcase
  end

endmodule
