// Icarus bench of the Verilog model cells/dlhr/ixsafe__dlhr_1.v (function only, no delays).
// Run by tests/test_dlhr_model.py, with and without USE_POWER_PINS:
//   iverilog -g2012 [-DUSE_POWER_PINS] -o tb.vvp tests/cases/ixsafe__dlhr_1_tb.v cells/dlhr/ixsafe__dlhr_1.v
//   vvp -n tb.vvp
// Steps: Q is x before the first write; write 1 and follow D while GATE is high; hold 1 while
// GATE is low and D moves; write 0; hold 0 while GATE is low and D moves; GATE x with D equal to
// Q and with D not equal to Q; with power pins, a supply drop makes Q x until the next write.
// Prints one "FAIL" line a mismatch, then "PASS N checks" or "FAIL M of N checks"; a failure
// also ends the run through $fatal, so vvp exits non-zero.

`timescale 1ns / 1ps
`default_nettype none

module ixsafe__dlhr_1_tb;
    reg  d, gate;
    wire q;
`ifdef USE_POWER_PINS
    reg  vpwr, vgnd;
    ixsafe__dlhr_1 dut (.Q(q), .D(d), .GATE(gate), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
`else
    ixsafe__dlhr_1 dut (.Q(q), .D(d), .GATE(gate));
`endif

    integer checks = 0;
    integer errors = 0;

    // Waits 1 ns for the inputs to settle, then compares Q with want (x and z compared exactly).
    task expect_q(input want, input [8*48-1:0] what);
        begin
            #1;
            checks = checks + 1;
            if (q !== want) begin
                errors = errors + 1;
                $display("FAIL at %0t: %0s: Q = %b, expected %b (D = %b, GATE = %b)",
                         $time, what, q, want, d, gate);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
`ifdef USE_POWER_PINS
        vpwr = 1'b1;
        vgnd = 1'b0;
`endif
        d = 1'b0;
        gate = 1'b0;
        expect_q(1'bx, "no write yet: Q unknown");

        // write 1; transparent while GATE is high
        d = 1'b1;             expect_q(1'bx, "D moves, GATE low, no write yet");
        gate = 1'b1;          expect_q(1'b1, "write 1");
        d = 1'b0;             expect_q(1'b0, "GATE high: Q follows D to 0");
        d = 1'b1;             expect_q(1'b1, "GATE high: Q follows D to 1");
        gate = 1'b0;          expect_q(1'b1, "GATE falls with D = 1");

        // hold 1 while D moves
        d = 1'b0;             expect_q(1'b1, "hold 1, D to 0");
        d = 1'b1;             expect_q(1'b1, "hold 1, D to 1");
        d = 1'b0;             expect_q(1'b1, "hold 1, D to 0 again");

        // write 0 (the other value)
        gate = 1'b1;          expect_q(1'b0, "write 0");
        gate = 1'b0;          expect_q(1'b0, "GATE falls with D = 0");

        // hold 0 while D moves
        d = 1'b1;             expect_q(1'b0, "hold 0, D to 1");
        d = 1'b0;             expect_q(1'b0, "hold 0, D to 0");
        d = 1'b1;             expect_q(1'b0, "hold 0, D to 1 again");

        gate = 1'b1;          expect_q(1'b1, "write 1 again");
        gate = 1'b0;          expect_q(1'b1, "GATE falls with D = 1 again");

        // GATE unknown
        gate = 1'bx;          expect_q(1'b1, "GATE x, D equal to Q: Q kept");
        d = 1'b0;             expect_q(1'bx, "GATE x, D not equal to Q: Q x");
        gate = 1'b0;          expect_q(1'bx, "GATE low after x: Q stays x");
        gate = 1'b1;          expect_q(1'b0, "write 0 after x");
        gate = 1'b0;          expect_q(1'b0, "hold 0 after x");

`ifdef USE_POWER_PINS
        // supply drop while holding 0: the value is lost until the next write
        vpwr = 1'b0;          expect_q(1'bx, "VPWR low");
        vpwr = 1'b1;          expect_q(1'bx, "VPWR back, GATE low: Q unknown");
        d = 1'b1; gate = 1'b1; expect_q(1'b1, "write 1 after power returns");
        gate = 1'b0;          expect_q(1'b1, "GATE falls after power returns");
        d = 1'b0;             expect_q(1'b1, "hold 1 after power returns, D to 0");
        vgnd = 1'bx;          expect_q(1'bx, "VGND x");
        vgnd = 1'b0; gate = 1'b1; expect_q(1'b0, "write 0 after VGND returns");
`endif

        if (errors == 0) begin
            $display("PASS %0d checks", checks);
            $finish;
        end
        $display("FAIL %0d of %0d checks", errors, checks);
        $fatal(1, "ixsafe__dlhr_1 model differs from the latch function");
    end
endmodule

`default_nettype wire
