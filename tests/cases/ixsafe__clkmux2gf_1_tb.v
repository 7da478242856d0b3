// Icarus bench of the Verilog model cells/clkmux2gf/ixsafe__clkmux2gf_1.v (function only, no delays).
// Run by tests/test_clkmux_model.py, with and without USE_POWER_PINS:
//   iverilog -g2012 [-DUSE_POWER_PINS] -o tb.vvp tests/cases/ixsafe__clkmux2gf_1_tb.v \
//       cells/clkmux2gf/ixsafe__clkmux2gf_1.v
//   vvp -n tb.vvp
// After each input step it compares the stored values {sl s0 e0 s1 e1} (dut.sl ...) and X with
// the state table in the header of ixsafe__clkmux2gf_1.cdl, edge by edge:
//   start      without power pins, the initial state (all 0) runs on A0 with no reset
//   reset      clocks and S in reset; after release A0's first rise sets s0, its fall e0
//   table      a switch A0 to A1 and back (the mirror image), with edges of the other clock
//              between the steps, which must change nothing
//   reversed   S turned back after each step 1 to 6 of a switch, both ways: sl holds until step
//              5, the switch completes, then runs back the same way
//   random     both clocks at the bench periods (A0 10 ns, A1 16.18 ns) and S turned at random
//              times between clock edges (fixed seed); then S held, and the mux settles on its side
//   mid reset  reset after steps 2 to 5 of a switch; after release with S = 0 and with S = 1 the
//              selected side takes over on its own clock while the other clock stands still
//   x          A0, S and RESET_B at x: x where the result depends on them, kept values elsewhere
//   supply     (with power pins) VPWR low or VGND x loses the state until a reset
// Two watchers run throughout: e0 and e1 are never both 1, and while RESET_B is 1 and the inputs
// are 0 or 1, e0 changes only while A0 is 0 and e1 only while A1 is 0 (X carries whole pulses).
// Prints one "FAIL" line a mismatch, then "PASS N checks" or "FAIL M of N checks"; a failure
// also ends the run through $fatal, so vvp exits non-zero.

`timescale 1ns / 1ps
`default_nettype none

module ixsafe__clkmux2gf_1_tb;
    reg  a0, a1, s, reset_b;
    wire x;
`ifdef USE_POWER_PINS
    reg  vpwr, vgnd;
    ixsafe__clkmux2gf_1 dut (.X(x), .A0(a0), .A1(a1), .S(s), .RESET_B(reset_b),
                             .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
`else
    ixsafe__clkmux2gf_1 dut (.X(x), .A0(a0), .A1(a1), .S(s), .RESET_B(reset_b));
`endif

    wire [4:0] state = {dut.sl, dut.s0, dut.e0, dut.s1, dut.e1};

    integer checks = 0;
    integer errors = 0;

    // ---- Watchers

    integer both_on = 0;   // times e0 and e1 were both 1
    integer chopped = 0;   // enable changes while its clock was not 0 (RESET_B 1, watch on)
    integer e_rises = 0;   // rises of e0 and e1 (switches completed, and starts)
    reg     watch   = 1'b0;

    always @(dut.e0 or dut.e1)
        if (dut.e0 === 1'b1 && dut.e1 === 1'b1) both_on = both_on + 1;
    always @(dut.e0) begin
        if (watch && reset_b === 1'b1 && a0 !== 1'b0) chopped = chopped + 1;
        if (dut.e0 === 1'b1) e_rises = e_rises + 1;
    end
    always @(dut.e1) begin
        if (watch && reset_b === 1'b1 && a1 !== 1'b0) chopped = chopped + 1;
        if (dut.e1 === 1'b1) e_rises = e_rises + 1;
    end

    // Waits 1 ns for the model to settle, then compares the state and X (x compared exactly).
    task check(input [4:0] want, input want_x, input [8*72-1:0] what);
        begin
            #1;
            checks = checks + 1;
            if (state !== want || x !== want_x) begin
                errors = errors + 1;
                $display("FAIL at %0t: %0s: {sl s0 e0 s1 e1} = %b, X = %b; expected %b, %b (A0 %b A1 %b S %b RESET_B %b)",
                         $time, what, state, x, want, want_x, a0, a1, s, reset_b);
            end
        end
    endtask

    task check_count(input ok, input [8*72-1:0] what);
        begin
            checks = checks + 1;
            if (!ok) begin
                errors = errors + 1;
                $display("FAIL at %0t: %0s (both_on %0d, chopped %0d, e_rises %0d)",
                         $time, what, both_on, chopped, e_rises);
            end
        end
    endtask

    // ---- A switch in the table's terms: side 0 is the old side, side 1 the new one. dir = 0
    // switches from A0 to A1 as the table; dir = 1 is its mirror image, from A1 to A0.

    reg dir = 1'b0;

    task clk(input side, input level);
        if (side ^ dir) a1 = level; else a0 = level;
    endtask

    task sel(input v);
        s = v ^ dir;
    endtask

    // A state {sl s_old e_old s_new e_new} of the table as {sl s0 e0 s1 e1}.
    function [4:0] real_state(input [4:0] t);
        real_state = dir ? {~t[4], t[1], t[0], t[3], t[2]} : t;
    endfunction

    task check_t(input [4:0] t, input want_x, input [8*72-1:0] what);
        check(real_state(t), want_x, what);
    endtask

    // Step i (1 to 6) of the table, S not turned back.
    task step(input integer i);
        case (i)
            1: begin sel(1);     check_t(5'b1_11_00, 0, "step 1: S turns; sl follows, still settled"); end
            2: begin clk(0, 1);  check_t(5'b1_01_00, 1, "step 2: old clock rises; s_old falls, sl frozen"); end
            3: begin clk(0, 0);  check_t(5'b1_00_00, 0, "step 3: old clock falls; e_old falls"); end
            4: begin clk(1, 1);  check_t(5'b1_00_10, 0, "step 4: new clock rises; s_new rises, X stays 0"); end
            5: begin clk(1, 0);  check_t(5'b1_00_11, 0, "step 5: new clock falls; e_new rises, settled"); end
            6: begin clk(1, 1);  check_t(5'b1_00_11, 1, "step 6: new clock rises; X = new clock"); end
        endcase
    endtask

    // The table with the other clock's edges between the steps; from step 0, clocks low.
    task switch_table;
        begin
            check_t(5'b0_11_00, 0, "step 0: settled on the old side");
            step(1);
            step(2);
            clk(1, 1);  check_t(5'b1_01_00, 1, "new clock rises before step 3: nothing");
            clk(1, 0);  check_t(5'b1_01_00, 1, "new clock falls before step 3: nothing");
            step(3);
            clk(0, 1);  check_t(5'b1_00_00, 0, "old clock rises after step 3: s_old stays 0");
            clk(0, 0);  check_t(5'b1_00_00, 0, "old clock falls after step 3: nothing");
            step(4);
            clk(0, 1);  check_t(5'b1_00_10, 0, "old clock rises after step 4: X stays 0");
            clk(0, 0);  check_t(5'b1_00_10, 0, "old clock falls after step 4: nothing");
            step(5);
            step(6);
            clk(1, 0);  check_t(5'b1_00_11, 0, "new clock falls after step 6: X follows");
            clk(0, 1);  check_t(5'b1_00_11, 0, "old clock rises when settled: X stays 0");
            clk(0, 0);  check_t(5'b1_00_11, 0, "old clock falls when settled: nothing");
        end
    endtask

    // From step 0, clocks low: steps 1 to k, S turned back, then the rest of the switch and the
    // way back to the old side, which ends at step 0 again.
    task reverse_at(input integer k);
        integer i;
        begin
            for (i = 1; i <= k; i = i + 1) step(i);
            sel(0);
            // what each step leaves, with sl: frozen at 1 in steps 2 to 4, following S (0) else
            case (k)
                1: check_t(5'b0_11_00, 0, "S back after step 1: sl follows, no switch");
                2: check_t(5'b1_01_00, 1, "S back after step 2: sl frozen at 1");
                3: check_t(5'b1_00_00, 0, "S back after step 3: sl frozen at 1");
                4: check_t(5'b1_00_10, 0, "S back after step 4: sl frozen at 1");
                5: check_t(5'b0_00_11, 0, "S back after step 5: settled, sl follows");
                6: check_t(5'b0_00_11, 1, "S back after step 6: settled, sl follows");
            endcase
            if (k == 1) begin
                clk(0, 1);  check_t(5'b0_11_00, 1, "after S back at step 1: X = old clock");
                clk(0, 0);  check_t(5'b0_11_00, 0, "after S back at step 1: old clock falls");
                clk(1, 1);  check_t(5'b0_11_00, 0, "after S back at step 1: new clock ignored");
                clk(1, 0);  check_t(5'b0_11_00, 0, "after S back at step 1: new clock falls");
            end else begin
                // the switch completes
                if (k <= 2) begin clk(0, 0); check_t(5'b1_00_00, 0, "switch goes on: step 3"); end
                if (k <= 3) begin clk(1, 1); check_t(5'b1_00_10, 0, "switch goes on: step 4"); end
                if (k <= 4) begin clk(1, 0); check_t(5'b0_00_11, 0, "switch completes: step 5, sl follows S"); end
                if (k == 6) begin clk(1, 0); check_t(5'b0_00_11, 0, "new clock falls after S back"); end
                // and runs back the same way
                clk(1, 1);  check_t(5'b0_00_01, 1, "back: new clock rises; s_new falls");
                clk(1, 0);  check_t(5'b0_00_00, 0, "back: new clock falls; e_new falls");
                clk(0, 1);  check_t(5'b0_10_00, 0, "back: old clock rises; s_old rises");
                clk(0, 0);  check_t(5'b0_11_00, 0, "back: old clock falls; settled on the old side");
                clk(0, 1);  check_t(5'b0_11_00, 1, "back: X = old clock");
                clk(0, 0);  check_t(5'b0_11_00, 0, "back: old clock falls");
            end
        end
    endtask

    // ---- Reset and release

    // Reset, S = 0, release, one A0 cycle: settled on A0 with clocks low (dir 0).
    task settle_a0;
        begin
            reset_b = 1'b0;
            s = 1'b0;
            a0 = 1'b0;
            a1 = 1'b0;
            check(5'b0_00_00, 0, "reset");
            reset_b = 1'b1;  check(5'b0_00_00, 0, "release with S = 0");
            a0 = 1'b1;       check(5'b0_10_00, 0, "after release: A0's first rise sets s0");
            a0 = 1'b0;       check(5'b0_11_00, 0, "after release: A0's fall sets e0, settled");
        end
    endtask

    // Reset after steps 1 to k of a switch A0 to A1, release with S = target, the other clock
    // standing at other_level: the selected side takes over on its own clock alone.
    task reset_mid(input integer k, input target, input other_level);
        integer i;
        begin
            dir = 1'b0;
            for (i = 1; i <= k; i = i + 1) step(i);
            reset_b = 1'b0;  check(5'b1_00_00, 0, "reset mid-switch: s0 e0 s1 e1 cleared, X 0");
            s = target;      check({target, 4'b0000}, 0, "in reset sl follows S");
            a0 = 1'b1; a1 = 1'b1;  check({target, 4'b0000}, 0, "clocks high in reset: X stays 0");
            a0 = 1'b0; a1 = 1'b0;  check({target, 4'b0000}, 0, "clocks low in reset");
            if (target) a0 = other_level; else a1 = other_level;
            reset_b = 1'b1;  check({target, 4'b0000}, 0, "release: nothing before the selected clock");
            s = !target;     check({target, 4'b0000}, 0, "S turns after release: sl holds (not settled)");
            s = target;
            if (target) begin
                a1 = 1'b1;  check(5'b1_00_10, 0, "A1's first rise after release sets s1");
                a1 = 1'b0;  check(5'b1_00_11, 0, "A1's fall sets e1, settled on A1");
                a1 = 1'b1;  check(5'b1_00_11, 1, "X = A1");
                a1 = 1'b0;  check(5'b1_00_11, 0, "X = A1 falls");
            end else begin
                a0 = 1'b1;  check(5'b0_10_00, 0, "A0's first rise after release sets s0");
                a0 = 1'b0;  check(5'b0_11_00, 0, "A0's fall sets e0, settled on A0");
                a0 = 1'b1;  check(5'b0_11_00, 1, "X = A0");
                a0 = 1'b0;  check(5'b0_11_00, 0, "X = A0 falls");
            end
            settle_a0;
        end
    endtask

    // ---- Both clocks at the bench periods, S turned at random times between edges

    integer seed = 12;

    // n edges of A0 (every 5 ns) and A1 (every 8.09 ns) from the clocks' present levels; with
    // turn, S turns at random before a quarter of them, half-way to the edge.
    task run_clocks(input integer n, input turn);
        integer i, t0, t1, now, next, half;
        begin
            t0 = 5000; t1 = 8090; now = 0;  // ps
            for (i = 0; i < n; i = i + 1) begin
                next = (t0 < t1) ? t0 : t1;
                half = (next - now) / 2;
                if (turn && ($random(seed) & 3) == 0) begin
                    #(half / 1000.0);
                    s = !s;
                    #((next - now - half) / 1000.0);
                end else
                    #((next - now) / 1000.0);
                now = next;
                if (t0 == now) begin a0 = !a0; t0 = t0 + 5000; end
                if (t1 == now) begin a1 = !a1; t1 = t1 + 8090; end
            end
            #1;
            a0 = 1'b0;
            #1;
            a1 = 1'b0;
        end
    endtask

    task random_run(input final_s);
        integer rises0;
        begin
            rises0 = e_rises;
            run_clocks(400, 1);
            check_count(e_rises - rises0 >= 20, "random S: at least 20 enables rose (switches made)");
            s = final_s;
            run_clocks(60, 0);
            if (final_s) check(5'b1_00_11, 0, "S held at 1 after random S: settled on A1");
            else         check(5'b0_11_00, 0, "S held at 0 after random S: settled on A0");
        end
    endtask

    integer k;

    initial begin
        $timeformat(-9, 3, " ns", 0);
`ifdef USE_POWER_PINS
        vpwr = 1'b1;
        vgnd = 1'b0;
        // The supply comes up at time 0 with the inputs: the state is known after a reset.
        reset_b = 1'b0;
`else
        reset_b = 1'b1;
`endif
        a0 = 1'b0;
        a1 = 1'b0;
        s  = 1'b0;
        watch = 1'b1;

        // start
        check(5'b0_00_00, 0, "start: all 0, X 0");
`ifndef USE_POWER_PINS
        a0 = 1'b1;  check(5'b0_10_00, 0, "start without reset: A0's rise sets s0");
        a0 = 1'b0;  check(5'b0_11_00, 0, "start without reset: A0's fall sets e0");
        a0 = 1'b1;  check(5'b0_11_00, 1, "start without reset: X = A0");
        a0 = 1'b0;
`endif

        // reset: S and the clocks while RESET_B is low
        reset_b = 1'b0;  check(5'b0_00_00, 0, "reset clears s0 e0 s1 e1");
        s = 1'b1;        check(5'b1_00_00, 0, "in reset sl follows S to 1");
        a0 = 1'b1;       check(5'b1_00_00, 0, "A0 rises in reset: nothing, X 0");
        a1 = 1'b1;       check(5'b1_00_00, 0, "A1 rises in reset: nothing, X 0");
        a0 = 1'b0;       check(5'b1_00_00, 0, "A0 falls in reset: nothing");
        a1 = 1'b0;       check(5'b1_00_00, 0, "A1 falls in reset: nothing");
        s = 1'b0;        check(5'b0_00_00, 0, "in reset sl follows S to 0");
        reset_b = 1'b1;  check(5'b0_00_00, 0, "release with S = 0");
        s = 1'b1;        check(5'b0_00_00, 0, "S turns after release: sl holds");
        s = 1'b0;        check(5'b0_00_00, 0, "S back");
        a1 = 1'b1;       check(5'b0_00_00, 0, "A1 rises, A1 not selected: nothing");
        a1 = 1'b0;       check(5'b0_00_00, 0, "A1 falls: nothing");
        a0 = 1'b1;       check(5'b0_10_00, 0, "A0's first rise after release sets s0, X 0");
        a0 = 1'b0;       check(5'b0_11_00, 0, "A0's fall sets e0: settled on A0");
        a0 = 1'b1;       check(5'b0_11_00, 1, "X = A0");
        a0 = 1'b0;       check(5'b0_11_00, 0, "X = A0 falls");

        // table: A0 to A1, then back (mirror image)
        dir = 1'b0;  switch_table;
        dir = 1'b1;  switch_table;
        dir = 1'b0;

        // reversed: S turned back after each step, both ways
        for (k = 1; k <= 6; k = k + 1) begin
            dir = 1'b0;  reverse_at(k);
        end
        settle_a0;
        dir = 1'b0;  step(1); step(2); step(3); step(4); step(5);  // settled on A1
        clk(1, 1); clk(1, 0);
        for (k = 1; k <= 6; k = k + 1) begin
            dir = 1'b1;  reverse_at(k);
        end
        dir = 1'b0;

        // random
        random_run(1'b1);
        random_run(1'b0);

        // mid reset: after steps 2 to 5, S = 0 and S = 1, the other clock low or high
        settle_a0;
        for (k = 2; k <= 5; k = k + 1) begin
            reset_mid(k, 1'b0, k[0]);
            reset_mid(k, 1'b1, !k[0]);
        end

        // x on the inputs (watcher of enable changes off: with x they may change at any time)
        watch = 1'b0;
        a0 = 1'bx;       check(5'b0_11_00, 1'bx, "A0 x, next state equal to s0: kept, X x");
        a0 = 1'b0;       check(5'b0_11_00, 0, "A0 back to 0");
        s = 1'b1;        check(5'b1_11_00, 0, "S to 1 when settled");
        a0 = 1'bx;       check(5'b1_xx_00, 1'bx, "A0 x, next state 0: s0 and e0 x");
        a0 = 1'b0;       check(5'b1_xx_00, 0, "A0 back to 0: e0 takes s0 (x)");
        settle_a0;
        s = 1'bx;        check(5'bx_11_00, 0, "S x when settled: sl x");
        a0 = 1'b1;       check(5'bx_x1_00, 1, "A0 rises with sl x: s0 x");
        a0 = 1'b0;       check(5'bx_xx_00, 0, "A0 falls: e0 x, X 0");
        a1 = 1'b1;       check(5'bx_xx_x0, 0, "A1 rises with sl x: s1 x");
        reset_b = 1'b0;  check(5'bx_00_00, 0, "reset clears; sl follows S (x)");
        a1 = 1'b0;
        settle_a0;
        reset_b = 1'bx;  check(5'b0_xx_00, 0, "RESET_B x: the values at 1 become x, those at 0 stay");
        a1 = 1'b1;       check(5'b0_xx_00, 0, "A1 rises, RESET_B x, next state 0: s1 stays 0");
        a1 = 1'b0;       check(5'b0_xx_00, 0, "A1 falls, RESET_B x: e1 stays 0");
        reset_b = 1'b0;  check(5'b0_00_00, 0, "reset after RESET_B x");
        reset_b = 1'bx;  check(5'b0_00_00, 0, "RESET_B from 0 to x: all stay 0");
        a0 = 1'b1;       check(5'b0_x0_00, 0, "A0 rises, RESET_B x, next state 1: s0 x");
        a0 = 1'b0;       check(5'b0_xx_00, 0, "A0 falls, RESET_B x: e0 takes s0 (x)");
        settle_a0;
        watch = 1'b1;

`ifdef USE_POWER_PINS
        // supply
        watch = 1'b0;
        vpwr = 1'b0;     check(5'bxxxxx, 1'bx, "VPWR low: state and X x");
        vpwr = 1'b1;     check(5'bxxxxx, 0, "VPWR back: state lost, X 0 with clocks low");
        a0 = 1'b1;       check(5'bxxxxx, 1'bx, "A0 rises with the state lost: X x");
        a0 = 1'b0;
        settle_a0;
        vgnd = 1'bx;     check(5'bxxxxx, 1'bx, "VGND x: state and X x");
        vgnd = 1'b0;
        settle_a0;
        reset_b = 1'b0;  check(5'b0_00_00, 0, "reset");
        vpwr = 1'b0;     check(5'bx_0x_0x, 1'bx, "VPWR low in reset: latches x, X x");
        vpwr = 1'b1;     check(5'b0_00_00, 0, "VPWR back in reset: all cleared again");
        settle_a0;
        watch = 1'b1;
`endif

        check_count(both_on == 0, "e0 and e1 were never both 1");
        check_count(chopped == 0, "e0 and e1 changed only while their clock was 0");

        if (errors == 0) begin
            $display("PASS %0d checks", checks);
            $finish;
        end
        $display("FAIL %0d of %0d checks", errors, checks);
        $fatal(1, "ixsafe__clkmux2gf_1 model differs from the state table of its CDL");
    end
endmodule

`default_nettype wire
