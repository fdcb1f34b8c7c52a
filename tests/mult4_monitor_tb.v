// ==============================================================================
// mult4_monitor_tb.v : p_done and p_null over every product rail state
// ==============================================================================

`timescale 1ns / 1ps

module mult4_monitor_tb;

  // The array always settles its shallow product bits first, so the 256-pair
  // testbench cannot show that a monitor waits for them. Here the product
  // rails are forced, through every bit being NULL, 0 or 1.
  localparam real SETTLE = 5.0;

  reg  [3:0] a_t = 4'b0;
  reg  [3:0] a_f = 4'b0;
  reg  [3:0] b_t = 4'b0;
  reg  [3:0] b_f = 4'b0;
  reg        ncl_ki   = 1'b0;
  reg        mt_sleep = 1'b1;
  wire [7:0] p_t;
  wire [7:0] p_f;
  wire       p_done;
  wire       p_null;
  wire [1:0] ncl_q_t;
  wire [1:0] ncl_q_f;
  wire       ncl_ko;
  wire       mt_q_t;
  wire       mt_q_f;
  wire       mt_ko;

  mult4 dut (
    .a_t      (a_t),
    .a_f      (a_f),
    .b_t      (b_t),
    .b_f      (b_f),
    .p_t      (p_t),
    .p_f      (p_f),
    .p_done   (p_done),
    .p_null   (p_null),
    .ncl_ki   (ncl_ki),
    .ncl_q_t  (ncl_q_t),
    .ncl_q_f  (ncl_q_f),
    .ncl_ko   (ncl_ko),
    .mt_sleep (mt_sleep),
    .mt_q_t   (mt_q_t),
    .mt_q_f   (mt_q_f),
    .mt_ko    (mt_ko)
  );

  integer   checks   = 0;
  integer   failures = 0;
  integer   state;
  integer   rest;
  integer   i;
  reg [7:0] rails_t;
  reg [7:0] rails_f;

  // state counts in base 3, one digit a bit: 0 NULL, 1 DATA 0, 2 DATA 1
  initial begin
    #SETTLE;
    for (state = 0; state < 6561; state = state + 1) begin
      rest = state;
      for (i = 0; i < 8; i = i + 1) begin
        rails_f[i] = rest % 3 == 1;
        rails_t[i] = rest % 3 == 2;
        rest       = rest / 3;
      end
      force dut.p_t = rails_t;
      force dut.p_f = rails_f;
      #SETTLE;
      checks = checks + 1;
      if (p_done !== &(rails_t | rails_f) || p_null !== ~|(rails_t | rails_f)) begin
        failures = failures + 1;
        $display("FAIL monitor p_t %b p_f %b: p_done %b p_null %b", rails_t, rails_f, p_done, p_null);
      end
    end

    if (failures == 0)
      $display("PASS %0d checks", checks);
    else
      $display("FAIL %0d of %0d", failures, checks);
    $finish(0);
  end

endmodule
