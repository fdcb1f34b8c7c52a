// ==============================================================================
// central_tb.v : exhaustive dual-rail testbench of central
// ==============================================================================

`timescale 1ns / 1ps

module central_tb;

  // The slowest path (oai21, nand2, th23w2s) settles in under 1 ns.
  localparam real SETTLE = 5.0;

  localparam [29:0] EVERY   = {30{1'b1}};
  localparam [29:0] Y_TRUE  = {6'b111111, 24'b0};
  localparam [29:0] Z_RAILS = {12'b0, 12'hfff, 6'b0};
  localparam [29:0] CLEARED = 30'b0;

  reg  [3:0] x_t;
  reg  [3:0] x_f;
  reg        sleep;
  wire [5:0] y_t;
  wire [5:0] y_f;
  wire [5:0] z_t;
  wire [5:0] z_f;
  wire [5:0] done;

  wire [29:0] outputs = {y_t, y_f, z_t, z_f, done};

  central dut (
    .x_t   (x_t),
    .x_f   (x_f),
    .sleep (sleep),
    .y_t   (y_t),
    .y_f   (y_f),
    .z_t   (z_t),
    .z_f   (z_f),
    .done  (done)
  );

  // ------------------------------------------------------------------------------
  // Reference model
  // ------------------------------------------------------------------------------

  // y = a | (b & c) of each slice
  function [5:0] slices (input [3:0] x);
    begin
      slices[0] = x[0] | (x[1] & x[2]);
      slices[1] = x[1] | (x[2] & x[3]);
      slices[2] = x[2] | (x[3] & x[0]);
      slices[3] = x[3] | (x[0] & x[1]);
      slices[4] = x[0] | (x[2] & x[3]);
      slices[5] = x[1] | (x[3] & x[0]);
    end
  endfunction

  // any rail of the slice's triple high
  function [5:0] touched (input [3:0] x);
    begin
      touched[0] = x[0] | x[1] | x[2];
      touched[1] = x[1] | x[2] | x[3];
      touched[2] = x[2] | x[3] | x[0];
      touched[3] = x[3] | x[0] | x[1];
      touched[4] = x[0] | x[2] | x[3];
      touched[5] = x[1] | x[3] | x[0];
    end
  endfunction

  function [29:0] data_outputs (input [3:0] value);
    begin
      data_outputs = {slices(value), ~slices(value), slices(value), ~slices(value), 6'b111111};
    end
  endfunction

  // unchecked bits shown as z
  function [29:0] shown (input [29:0] expected, input [29:0] mask);
    integer i;
    begin
      for (i = 0; i < 30; i = i + 1)
        shown[i] = mask[i] ? expected[i] : 1'bz;
    end
  endfunction

  // ------------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------------

  integer    checks   = 0;
  integer    failures = 0;
  integer    pattern;
  integer    step;
  integer    index;
  reg  [3:0] value;
  reg  [5:0] held;
  reg [29:0] previous;

  task report (input string kind, input string phase, input [29:0] expected);
    begin
      failures = failures + 1;
      $display("FAIL %0s %0s pattern %b step %0d: x_t %b x_f %b sleep %b | y_t %b y_f %b z_t %b z_f %b done %b | expected %b %b %b %b %b",
               kind, phase, value, step, x_t, x_f, sleep, y_t, y_f, z_t, z_f, done,
               expected[29:24], expected[23:18], expected[17:12], expected[11:6], expected[5:0]);
    end
  endtask

  task check (input string kind, input string phase, input [29:0] mask, input [29:0] expected);
    begin
      checks = checks + 1;
      if ((outputs & mask) !== (expected & mask))
        report(kind, phase, shown(expected, mask));
    end
  endtask

  // Between single-rail steps every output bit stays where it was or moves to
  // its value in the wave being applied; anything else is a glitch to the
  // wrong rail, and x or z fails as well.
  task check_monotone (input string phase, input [29:0] wave);
    begin
      checks = checks + 1;
      if (((outputs ^ previous) & (outputs ^ wave)) !== CLEARED)
        report("monotone", phase, wave);
    end
  endtask

  // The threshold gates on y_t set on a | (b & c) and clear only when all three
  // rails are low.
  task rail_step (input string phase, input [29:0] wave);
    begin
      #SETTLE;
      held = slices(x_t) | (held & touched(x_t));
      check("hold", phase, Y_TRUE, {held, 24'b0});
      check_monotone(phase, wave);
      if (sleep)
        check("asleep", phase, Z_RAILS, CLEARED);
      previous = outputs;
    end
  endtask

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  initial begin
    value = 4'b0;
    step  = 0;

    // initial NULL
    x_t   = 4'b0;
    x_f   = 4'b0;
    sleep = 1'b1;
    #SETTLE;
    check("initial", "null", EVERY, CLEARED);

    // whole waves
    for (pattern = 0; pattern < 16; pattern = pattern + 1) begin
      value = pattern;
      x_t   = value;
      x_f   = ~value;
      sleep = 1'b0;
      #SETTLE;
      check("wave", "data", EVERY, data_outputs(value));

      x_t   = 4'b0;
      x_f   = 4'b0;
      sleep = 1'b1;
      #SETTLE;
      check("wave", "null", EVERY, CLEARED);
    end

    // one rail at a time, inputs taken in an order rotated by the pattern
    for (pattern = 0; pattern < 16; pattern = pattern + 1) begin
      value    = pattern;
      held     = 6'b0;
      previous = outputs;

      for (step = 0; step < 4; step = step + 1) begin
        index = (pattern + step) % 4;
        if (value[index])
          x_t[index] = 1'b1;
        else
          x_f[index] = 1'b1;
        rail_step("data", data_outputs(value));
      end
      sleep = 1'b0;
      rail_step("data", data_outputs(value));
      check("wave", "data", EVERY, data_outputs(value));

      for (step = 0; step < 4; step = step + 1) begin
        index      = (pattern + step) % 4;
        x_t[index] = 1'b0;
        x_f[index] = 1'b0;
        rail_step("null", CLEARED);
      end
      sleep = 1'b1;
      rail_step("null", CLEARED);
      check("wave", "null", EVERY, CLEARED);
    end

    if (failures == 0)
      $display("PASS %0d checks", checks);
    else
      $display("FAIL %0d of %0d", failures, checks);
    $finish(0);
  end

endmodule
