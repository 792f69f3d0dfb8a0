// ============================================================================
//  toggle_bench.v    testbench of the timed toggle model
// ============================================================================

`timescale 1ns / 1ps

module toggle_bench;
    reg  ck, ck_n;
    wire q, q_n;

    ecl_div2_1 dut (.CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n));

    task show(input [8*12-1:0] step);
        $display("STEP %0s %b %b", step, q, q_n);
    endtask

    initial begin
        #1 show("power-up");
        ck = 0; ck_n = 1;
        #1 show("clock-low");
        ck = 1; ck_n = 0;
        #1 show("first-rise");
        ck = 0; ck_n = 1;
        #1 show("first-fall");
        ck = 1; ck_n = 0;
        #1 show("second-rise");
        ck_n = 1;
        #1 show("ck_n-alone");
        ck = 0;
        #1 show("second-fall");

        // path delays, seen only when compiled with -gspecify
        ck = 1; ck_n = 0;
        #0.028 show("rise-before");
        #0.002 show("rise-after");
        #1 ck = 0; ck_n = 1;
        #1 ck = 1; ck_n = 0;
        #0.032 show("fall-before");
        #0.002 show("fall-after");
        $finish;
    end
endmodule
