// Self-checking testbench of the trim decoder, for the RTL and the mapped netlist alike
`timescale 1ns / 1ps

module decoder_tb;

  localparam int CODES = 32;
  localparam time SETTLE = 1ns;
  localparam int REPORTED = 20;

  logic [4:0]  trim;
  logic [31:0] sel;

  int checks = 0;
  int failures = 0;
  int unknowns = 0;
  bit reached [CODES][CODES];

  divot_decoder dut (
      .trim(trim),
      .sel (sel)
  );

  // reference model
  function automatic logic [31:0] expected_sel(input int code);
    return 32'd1 << code;
  endfunction

  function automatic int ones(input logic [31:0] value);
    int count = 0;
    for (int i = 0; i < 32; i++) if (value[i] === 1'b1) count++;
    return count;
  endfunction

  function automatic int unknown_bits(input logic [31:0] value);
    int count = 0;
    for (int i = 0; i < 32; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0t ns: %s", $time, what);
  endtask

  task automatic check_code(input int code, input string where);
    unknowns += unknown_bits(sel);

    checks++;
    if (sel !== expected_sel(code))
      fail($sformatf("code %0d %s: sel %b, expected %b", code, where, sel, expected_sel(code)));

    checks++;
    if (ones(sel) != 1 || unknown_bits(sel) != 0)
      fail($sformatf("code %0d %s: %0d outputs high in %b", code, where, ones(sel), sel));
  endtask

  task automatic apply(input int code);
    trim = code[4:0];
    #SETTLE;
  endtask

  initial begin
    // power-up: every input goes from unknown to driven
    #SETTLE;
    apply(0);
    check_code(0, "after power-up");

    // every code reached from every other code, so from below and from above
    for (int from = 0; from < CODES; from++) begin
      for (int to = 0; to < CODES; to++) begin
        if (to != from) begin
          apply(from);
          check_code(from, $sformatf("before the step to %0d", to));
          apply(to);
          check_code(to, $sformatf("stepped from %0d", from));
          reached[to][from] = 1'b1;
        end
      end
    end

    // transition coverage
    for (int to = 0; to < CODES; to++) begin
      int below, above;
      below = 0;
      above = 0;
      for (int from = 0; from < CODES; from++) begin
        if (from < to && reached[to][from]) below++;
        if (from > to && reached[to][from]) above++;
      end
      checks++;
      if (below != to || above != CODES - 1 - to)
        fail($sformatf("code %0d reached from %0d lower and %0d higher codes", to, below, above));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
