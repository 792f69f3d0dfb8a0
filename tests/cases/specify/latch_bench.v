// ============================================================================
//  latch_bench.v    testbench of the timed latch model
// ============================================================================

`timescale 1ns / 1ps

module latch_bench;
    reg  d, ck, ck_n;
    reg  start_d  = 1'b1;
    reg  start_ck = 1'b1;
    wire q, q_n, started, started_n;

    ecl_latch_1 dut (.D(d), .D_N(~d), .CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n));

    // inputs that hold their levels from time zero, as signoff's start does
    ecl_latch_1 early (.D(start_d), .D_N(~start_d), .CK(start_ck), .CK_N(~start_ck),
                       .Q(started), .Q_N(started_n));

    task show(input [8*12-1:0] step);
        $display("STEP %0s %b %b", step, q, q_n);
    endtask

    initial begin
        #1 show("power-up");
        $display("STEP early %b %b", started, started_n);
        ck = 0; ck_n = 1; d = 1;
        #1 show("closed");
        ck = 1; ck_n = 0;
        #1 show("opened");
        d = 0;
        #1 show("follows-0");
        d = 1;
        #1 show("follows-1");
        ck = 0; ck_n = 1;
        #1 show("closed-1");
        d = 0;
        #1 show("holds-1");
        ck_n = 0;
        #1 show("ck_n-alone");
        ck = 1;
        #1 show("opened-0");
        ck = 0; ck_n = 1;
        d = 1;
        #1 show("holds-0");

        // path delays, seen only when compiled with -gspecify
        ck = 1; ck_n = 0;
        #1 d = 0;
        #1 d = 1;
        #0.020 show("d-before");
        #0.002 show("d-after");
        #1 ck = 0; ck_n = 1;
        #1 d = 0;
        #1 ck = 1; ck_n = 0;
        #0.025 show("ck-before");
        #0.002 show("ck-after");
        $finish;
    end
endmodule
