// Self-checking testbench of the trim decoder, for the RTL and the mapped netlist alike
`timescale 1ns / 1ps

module decoder_tb;

  localparam int CODES = 32;
  localparam int LADDER_CODES = 2 * CODES;
  localparam int SLOPE_CODES = 16;
  localparam int TAPS = 42;
  localparam int WINDOW_STEP = 10;
  localparam time SETTLE = 1ns;
  localparam int REPORTED = 20;

  logic [4:0]  trim;
  logic        trim_sink;
  logic [3:0]  trim_slope;
  logic [41:0] sel;
  logic [15:0] slope_sel;

  int checks = 0;
  int failures = 0;
  int unknowns = 0;

  divot_decoder dut (
      .trim      (trim),
      .trim_sink (trim_sink),
      .trim_slope(trim_slope),
      .sel       (sel),
      .slope_sel (slope_sel)
  );

  // Ladder codes are numbered 0 to 63 here, window 0 first (trim_sink low), so that a sweep
  // of one number covers both windows.
  function automatic int tap_of(input int ladder);
    return ladder < CODES ? ladder + WINDOW_STEP : ladder - CODES;
  endfunction

  // reference model
  function automatic logic [41:0] expected_sel(input int ladder);
    return 42'd1 << tap_of(ladder);
  endfunction

  function automatic logic [15:0] expected_slope_sel(input int slope);
    return 16'd1 << slope;
  endfunction

  function automatic int unknown_bits(input logic [41:0] value);
    int count = 0;
    for (int i = 0; i < TAPS; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic string name_of(input int ladder, input int slope);
    return $sformatf("window %0d code %0d slope %0d", ladder / CODES, ladder % CODES, slope);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0t ns: %s", $time, what);
  endtask

  task automatic check_state(input int ladder, input int slope, input string where);
    string state;
    state = name_of(ladder, slope);
    unknowns += unknown_bits(sel) + unknown_bits({26'd0, slope_sel});

    checks++;
    if (sel !== expected_sel(ladder))
      fail($sformatf("%s %s: sel %b, expected %b", state, where, sel, expected_sel(ladder)));

    checks++;
    if (slope_sel !== expected_slope_sel(slope))
      fail($sformatf("%s %s: slope_sel %b, expected %b", state, where, slope_sel,
                     expected_slope_sel(slope)));
  endtask

  task automatic apply(input int ladder, input int slope);
    trim = 5'(ladder % CODES);
    trim_sink = ladder >= CODES;
    trim_slope = 4'(slope);
    #SETTLE;
  endtask

  // checked step between two states
  task automatic step(input int from_ladder, input int from_slope, input int to_ladder,
                      input int to_slope);
    apply(from_ladder, from_slope);
    check_state(from_ladder, from_slope, "before a step");
    apply(to_ladder, to_slope);
    check_state(to_ladder, to_slope, $sformatf("stepped from %s", name_of(from_ladder, from_slope)));
  endtask

  initial begin
    // power-up from unknown inputs
    #SETTLE;
    apply(0, 0);
    check_state(0, 0, "after power-up");

    // every ladder pair, slope held
    for (int from = 0; from < LADDER_CODES; from++)
      for (int to = 0; to < LADDER_CODES; to++)
        if (to != from) step(from, from % SLOPE_CODES, to, from % SLOPE_CODES);

    // every slope pair, ladder held
    for (int from = 0; from < SLOPE_CODES; from++)
      for (int to = 0; to < SLOPE_CODES; to++)
        if (to != from) step(3 * from + 1, from, 3 * from + 1, to);

    // Both codes change in one step. The slope offset of 1 to 15 never repeats the code.
    for (int from = 0; from < LADDER_CODES; from++)
      for (int to = 0; to < LADDER_CODES; to++)
        if (to != from)
          step(from, from % SLOPE_CODES, to, (from + 1 + to % (SLOPE_CODES - 1)) % SLOPE_CODES);


    // counts for decoder/bench.py
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
