// ==============================================================================
// mult4_tb.v : 256-pair dual-rail testbench of mult4 and its registers
// ==============================================================================

`timescale 1ns / 1ps

module mult4_tb;

  // Operand rails arrive one at a time, STAGGER apart. SETTLE is over twice
  // the slowest settling seen in either mode (NULL to p_null).
  localparam real STAGGER = 0.25;
  localparam real SETTLE  = 25.0;

  localparam integer INIT = 0;
  localparam integer DATA = 1;
  localparam integer NULL = 2;

  reg  [3:0] a_t;
  reg  [3:0] a_f;
  reg  [3:0] b_t;
  reg  [3:0] b_f;
  reg        ncl_ki;
  reg        mt_sleep;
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

  // p_t, p_f, p_done, p_null, ncl_q_t, ncl_q_f, ncl_ko, mt_q_t, mt_q_f, mt_ko
  wire [25:0] outputs = {p_t, p_f, p_done, p_null, ncl_q_t, ncl_q_f, ncl_ko, mt_q_t, mt_q_f, mt_ko};

  localparam [25:0] EVERY     = {26{1'b1}};
  localparam [25:0] PRODUCT   = {16'hffff, 10'b0};
  localparam [25:0] NCL       = {20'b0, 5'b11111, 3'b0};
  localparam [25:0] MTNCL     = {23'b0, 3'b111};
  localparam [25:0] REGISTERS = NCL | MTNCL;
  localparam [25:0] CLEARED   = {16'b0, 2'b01, 4'b0, 1'b1, 2'b0, 1'b1};

  // ------------------------------------------------------------------------------
  // Reference model
  // ------------------------------------------------------------------------------

  function [25:0] expected (input [7:0] product, input ncl_loaded, input mt_loaded);
    begin
      expected = {product, ~product, 2'b10,
                  ncl_loaded ? {product[1:0], ~product[1:0], 1'b0} : 5'b00001,
                  mt_loaded  ? {product[2], ~product[2], 1'b0}     : 3'b001};
    end
  endfunction

  // unchecked bits shown as z
  function [25:0] shown (input [25:0] value, input [25:0] mask);
    integer i;
    begin
      for (i = 0; i < 26; i = i + 1)
        shown[i] = mask[i] ? value[i] : 1'bz;
    end
  endfunction

  // Step s of pair k takes operand rail ((k mod 8) + s m) mod 8, with m odd, so
  // every pair sees one of 32 orders. Rails 0 to 3 are a, 4 to 7 are b.
  function integer rail_at (input integer k, input integer s);
    begin
      rail_at = ((k % 8) + s * (2 * ((k / 8) % 4) + 1)) % 8;
    end
  endfunction

  // ------------------------------------------------------------------------------
  // Sampled checks
  // ------------------------------------------------------------------------------

  integer    checks   = 0;
  integer    failures = 0;
  integer    phase    = INIT;
  integer    pair     = -1;
  reg  [3:0] a;
  reg  [3:0] b;
  reg  [7:0] product;

  task fail (input string kind, input string what);
    begin
      failures = failures + 1;
      $display("FAIL %0s pair %0d (a %0d b %0d) at %0.3f ns: %0s | a_t %b a_f %b b_t %b b_f %b ki %b sleep %b | p_t %b p_f %b done %b null %b | ncl_q_t %b ncl_q_f %b ncl_ko %b | mt_q_t %b mt_q_f %b mt_ko %b",
               kind, pair, a, b, $realtime, what, a_t, a_f, b_t, b_f, ncl_ki, mt_sleep,
               p_t, p_f, p_done, p_null, ncl_q_t, ncl_q_f, ncl_ko, mt_q_t, mt_q_f, mt_ko);
    end
  endtask

  task check (input string kind, input string step, input [25:0] mask, input [25:0] value);
    reg [25:0] want;
    begin
      checks = checks + 1;
      want   = shown(value, mask);
      if ((outputs & mask) !== (value & mask))
        fail(kind, $sformatf("%0s, expected p_t %b p_f %b done %b null %b ncl_q_t %b ncl_q_f %b ncl_ko %b mt_q_t %b mt_q_f %b mt_ko %b",
                             step, want[25:18], want[17:10], want[9], want[8], want[7:6], want[5:4], want[3],
                             want[2], want[1], want[0]));
    end
  endtask

  task count (input string kind, input string what, input integer found);
    begin
      checks = checks + 1;
      if (found != 1)
        fail(kind, $sformatf("%0s %0d times in the wave, not once", what, found));
    end
  endtask

  // ------------------------------------------------------------------------------
  // Continuous monitors
  // ------------------------------------------------------------------------------

  reg  [7:0] last_p_t;
  reg  [7:0] last_p_f;
  reg  [1:0] last_ncl_t;
  reg  [1:0] last_ncl_f;
  reg        last_mt_t;
  reg        last_mt_f;
  integer    done_rises;
  integer    done_falls;
  integer    null_rises;
  integer    null_falls;
  realtime   last_rail;
  realtime   longest_done = 0.0;
  realtime   longest_null = 0.0;
  integer    longest_done_pair = -1;
  integer    longest_null_pair = -1;

  wire operands_data = &({a_t, b_t} | {a_f, b_f});
  wire operands_null = ~|{a_t, a_f, b_t, b_f};

  // Product rails: known, never both high, and in a DATA wave they only rise,
  // to the rail of the product; in a NULL wave they only fall.
  always @(p_t or p_f) begin
    if (phase != INIT) begin
      if (^{p_t, p_f} === 1'bx)
        fail("unknown", "product rail is x or z");
      else begin
        if (p_t & p_f)
          fail("both", "a product rail pair is high");
        if (phase == DATA && ((last_p_t & ~p_t) | (last_p_f & ~p_f)))
          fail("monotone", "product rail fell in a DATA wave");
        if (phase == NULL && ((p_t & ~last_p_t) | (p_f & ~last_p_f)))
          fail("monotone", "product rail rose in a NULL wave");
        if (phase == DATA && (((p_t & ~last_p_t) & ~product) | ((p_f & ~last_p_f) & product)))
          fail("product", "wrong product rail rose");
      end
    end
    last_p_t = p_t;
    last_p_f = p_f;
  end

  // p_done rises once in a DATA wave, after the last operand rail and with
  // every product bit at DATA; p_null rises once in a NULL wave, likewise.
  always @(posedge p_done) if (phase != INIT) begin
    done_rises = done_rises + 1;
    if (phase != DATA)
      fail("done", "p_done rose in a NULL wave");
    else if (!operands_data || !(&(p_t | p_f)))
      fail("done", "p_done rose before every operand and product bit carried DATA");
    else if ($realtime - last_rail > longest_done) begin
      longest_done      = $realtime - last_rail;
      longest_done_pair = pair;
    end
  end

  always @(negedge p_done) if (phase != INIT) begin
    done_falls = done_falls + 1;
    if (phase != NULL)
      fail("done", "p_done fell in a DATA wave");
  end

  always @(posedge p_null) if (phase != INIT) begin
    null_rises = null_rises + 1;
    if (phase != NULL)
      fail("null", "p_null rose in a DATA wave");
    else if (!operands_null || (p_t | p_f))
      fail("null", "p_null rose before every operand and product rail was low");
    else if ($realtime - last_rail > longest_null) begin
      longest_null      = $realtime - last_rail;
      longest_null_pair = pair;
    end
  end

  always @(negedge p_null) if (phase != INIT) begin
    null_falls = null_falls + 1;
    if (phase != DATA)
      fail("null", "p_null fell in a NULL wave");
  end

  // The NCL register sets a rail only while ncl_ki is high, to the rail of its
  // product bit, and clears it only once ncl_ki is low.
  always @(ncl_q_t or ncl_q_f) begin
    if (phase != INIT) begin
      if (^{ncl_q_t, ncl_q_f} === 1'bx)
        fail("unknown", "ncl_q is x or z");
      else begin
        if (ncl_q_t & ncl_q_f)
          fail("both", "an ncl_q rail pair is high");
        if (((ncl_q_t & ~last_ncl_t) | (ncl_q_f & ~last_ncl_f)) && ncl_ki !== 1'b1)
          fail("register", "ncl_q set while ncl_ki is low");
        if (((ncl_q_t & ~last_ncl_t) & ~product[1:0]) | ((ncl_q_f & ~last_ncl_f) & product[1:0]))
          fail("register", "wrong ncl_q rail rose");
        if (((last_ncl_t & ~ncl_q_t) | (last_ncl_f & ~ncl_q_f)) && ncl_ki !== 1'b0)
          fail("hold", "ncl_q lost its DATA while ncl_ki is high");
      end
    end
    last_ncl_t = ncl_q_t;
    last_ncl_f = ncl_q_f;
  end

  // The MTNCL register sets a rail only while awake, to the rail of bit 2.
  always @(mt_q_t or mt_q_f) begin
    if (phase != INIT) begin
      if (^{mt_q_t, mt_q_f} === 1'bx)
        fail("unknown", "mt_q is x or z");
      else begin
        if (mt_q_t & mt_q_f)
          fail("both", "the mt_q rail pair is high");
        if (((mt_q_t & ~last_mt_t) | (mt_q_f & ~last_mt_f)) && mt_sleep !== 1'b0)
          fail("register", "mt_q set while mt_sleep is high");
        if (((mt_q_t & ~last_mt_t) & ~product[2]) | ((mt_q_f & ~last_mt_f) & product[2]))
          fail("register", "wrong mt_q rail rose");
      end
    end
    last_mt_t = mt_q_t;
    last_mt_f = mt_q_f;
  end

  // Each ko falls only with its whole register at DATA and rises only with it
  // at NULL.
  always @(ncl_ko) if (phase != INIT) begin
    if (ncl_ko === 1'b0 && (ncl_q_t | ncl_q_f) !== 2'b11)
      fail("ko", "ncl_ko fell before both ncl_q bits carried DATA");
    if (ncl_ko === 1'b1 && (ncl_q_t | ncl_q_f) !== 2'b00)
      fail("ko", "ncl_ko rose before both ncl_q bits were NULL");
    if (ncl_ko !== 1'b0 && ncl_ko !== 1'b1)
      fail("unknown", "ncl_ko is x or z");
  end

  always @(mt_ko) if (phase != INIT) begin
    if (mt_ko === 1'b0 && (mt_q_t | mt_q_f) !== 1'b1)
      fail("ko", "mt_ko fell without DATA on mt_q");
    if (mt_ko === 1'b1 && (mt_q_t | mt_q_f) !== 1'b0)
      fail("ko", "mt_ko rose with DATA on mt_q");
    if (mt_ko !== 1'b0 && mt_ko !== 1'b1)
      fail("unknown", "mt_ko is x or z");
  end

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  integer step;
  integer index;
  reg     ki_first;
  reg     sleep_first;

  task set_rail (input integer rail, input value);
    begin
      if (rail < 4) begin
        if (a[rail]) a_t[rail] = value;
        else         a_f[rail] = value;
      end else begin
        if (b[rail - 4]) b_t[rail - 4] = value;
        else             b_f[rail - 4] = value;
      end
      last_rail = $realtime;
    end
  endtask

  initial begin
    a       = 4'b0;
    b       = 4'b0;
    product = 8'b0;

    // initial NULL
    a_t      = 4'b0;
    a_f      = 4'b0;
    b_t      = 4'b0;
    b_f      = 4'b0;
    ncl_ki   = 1'b0;
    mt_sleep = 1'b1;
    #SETTLE;
    check("initial", "NULL wave", EVERY, CLEARED);
    last_p_t   = p_t;
    last_p_f   = p_f;
    last_ncl_t = ncl_q_t;
    last_ncl_f = ncl_q_f;
    last_mt_t  = mt_q_t;
    last_mt_f  = mt_q_f;

    // Even pairs open the registers before the operands arrive, odd pairs
    // after the product has settled. Pairs 4 k and 4 k + 1 sleep the MTNCL
    // register before the operands fall, the others after.
    for (pair = 0; pair < 256; pair = pair + 1) begin
      a           = pair % 16;
      b           = pair / 16;
      product     = a * b;
      ki_first    = pair % 2 == 0;
      sleep_first = pair % 4 < 2;

      // DATA wave
      phase      = DATA;
      done_rises = 0;
      null_falls = 0;
      if (ki_first) begin
        ncl_ki   = 1'b1;
        mt_sleep = 1'b0;
        #SETTLE;
        check("register", "registers opened on NULL", EVERY, CLEARED);
      end
      for (step = 0; step < 8; step = step + 1) begin
        set_rail(rail_at(pair, step), 1'b1);
        #STAGGER;
      end
      #SETTLE;
      if (!ki_first) begin
        check("register", "DATA before ncl_ki and mt_sleep", EVERY, expected(product, 1'b0, 1'b0));
        ncl_ki   = 1'b1;
        mt_sleep = 1'b0;
        #SETTLE;
      end
      check("product", "DATA wave", PRODUCT, expected(product, 1'b1, 1'b1));
      check("register", "DATA wave", ~PRODUCT, expected(product, 1'b1, 1'b1));
      count("done", "p_done rose", done_rises);
      count("null", "p_null fell", null_falls);

      // NULL wave, with ncl_ki high until the product is NULL
      phase      = NULL;
      done_falls = 0;
      null_rises = 0;
      if (sleep_first) begin
        mt_sleep = 1'b1;
        #SETTLE;
        check("register", "mt_sleep raised", EVERY, expected(product, 1'b1, 1'b0));
      end
      for (step = 0; step < 8; step = step + 1) begin
        set_rail(rail_at(pair, 7 - step), 1'b0);
        #STAGGER;
      end
      #SETTLE;
      check("hold", "operands NULL, ncl_ki high", EVERY,
            {16'b0, 2'b01, product[1:0], ~product[1:0], 1'b0, 3'b001});
      mt_sleep = 1'b1;
      ncl_ki   = 1'b0;
      #SETTLE;
      check("register", "NULL wave", EVERY, CLEARED);
      count("done", "p_done fell", done_falls);
      count("null", "p_null rose", null_rises);
    end

    $display("DATA to p_done: %0.3f ns at most, pair %0d", longest_done, longest_done_pair);
    $display("NULL to p_null: %0.3f ns at most, pair %0d", longest_null, longest_null_pair);
    if (failures == 0)
      $display("PASS %0d checks", checks);
    else
      $display("FAIL %0d of %0d", failures, checks);
    $finish(0);
  end

endmodule
