// ==============================================================================
// adder4_tb.v : mapped adder against its RTL on all 512 inputs
// ==============================================================================

`timescale 1ns / 1ps

module adder4_tb;
    reg  [3:0] a;
    reg  [3:0] b;
    reg        cin;
    wire [3:0] sum_rtl;
    wire [3:0] sum_mapped;
    wire       cout_rtl;
    wire       cout_mapped;
    integer    vector;
    integer    errors;

    adder4        reference (.a(a), .b(b), .cin(cin), .sum(sum_rtl),    .cout(cout_rtl));
    adder4_mapped mapped    (.a(a), .b(b), .cin(cin), .sum(sum_mapped), .cout(cout_mapped));

    // 20 ns a vector: the carry chain settles within a few ns on the tt delays
    initial begin
        errors = 0;
        for (vector = 0; vector < 512; vector = vector + 1) begin
            {cin, b, a} = vector;
            #20;
            if ({cout_mapped, sum_mapped} !== {cout_rtl, sum_rtl} || {cout_rtl, sum_rtl} !== a + b + cin) begin
                errors = errors + 1;
                $display("MISMATCH a=%0d b=%0d cin=%0d rtl=%0d mapped=%b", a, b, cin,
                         {cout_rtl, sum_rtl}, {cout_mapped, sum_mapped});
            end
        end
        $display("ADDER4 %0d vectors %0d errors", vector, errors);
        $finish;
    end
endmodule
