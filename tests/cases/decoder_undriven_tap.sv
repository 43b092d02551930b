// Decoder whose tap 7 is left floating, for the bench's own tests
module divot_decoder (
    input  logic [4:0] trim,
    output wire [31:0] sel
);

  genvar i;
  for (i = 0; i < 32; i++) begin : taps
    if (i != 7) assign sel[i] = (trim == i);
  end

endmodule
