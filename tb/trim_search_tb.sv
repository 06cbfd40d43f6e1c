// Self-checking bench of rtl/trim_search.sv alone. An oscillator stand-in whose frequency follows
// the code (a monotonic law like the transistors': about 2.9 MHz at code 0 to 8.3 MHz at 255 at
// typical, scaled for the corners) runs asynchronously to the 40 MHz clock. Each case checks that
// the search ends, that its choice or a neighbour lies within 1 % of 5 MHz (the sign-off then takes
// the nearest of the three), and that a dead or chattering osc ends with fail. Prints
// "failures = N" and ends with $fatal when N > 0.
`timescale 1ns / 1ps
module trim_search_tb;
    localparam real F_CLK = 40.0e6;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, osc = 1'b0;
    logic [7:0] code;
    logic busy, done, fail;
    int failures = 0;

    trim_search dut (.clk, .rst_n, .start, .osc, .code, .busy, .done, .fail);

    always #12.5 clk = ~clk;  // 40 MHz

    // Stand-in oscillator: mode 0 follows the code, 1 is dead, 2 chatters at 18 MHz.
    real scale = 1.0;
    int  mode  = 0;
    function automatic real f_of(input logic [7:0] c);
        // f grows a little slower than the tail current (compression at low codes), as on silicon.
        f_of = scale * 2.9e6 * $pow((56.0 + c) / 56.0, 0.62);
    endfunction
    initial begin : oscillator
        real half_ns;
        #3.7;  // an arbitrary phase against the clock
        forever begin
            case (mode)
                0: half_ns = 0.5e9 / f_of(code);
                2: half_ns = 0.5e9 / 18.0e6;
                default: half_ns = 100.0;
            endcase
            if (mode == 1) begin
                osc = 1'b0;
                #100;
            end else begin
                #(half_ns) osc = ~osc;
            end
        end
    end

    task automatic run_search(output bit finished);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        finished = 1'b0;
        // 8 steps of SETTLE + WINDOW clocks, with room to spare.
        repeat (8 * (80 + 800) + 100) begin
            @(posedge clk);
            if (done) begin
                finished = 1'b1;
                break;
            end
        end
    endtask

    task automatic expect_trim(input string name);
        bit finished;
        real best, err;
        run_search(finished);
        if (!finished || fail || busy) begin
            $display("MISS %s: finished=%0d fail=%0d busy=%0d code=%0d", name, finished, fail, busy, code);
            failures++;
            return;
        end
        best = 1.0e9;
        for (int d = -1; d <= 1; d++) begin
            if (int'(code) + d >= 0 && int'(code) + d <= 255) begin
                err = (f_of(8'(int'(code) + d)) - 5.0e6) / 5.0e6;
                if (err < 0) err = -err;
                if (err < best) best = err;
            end
        end
        $display("%s: code %0d, f %.4f MHz, nearest of three within %.3f %%", name, code, f_of(code) / 1e6, best * 100);
        if (best > 0.01) begin
            $display("MISS %s: no code of the three within 1 %% of 5 MHz", name);
            failures++;
        end
    endtask

    task automatic expect_fail(input string name);
        bit finished;
        run_search(finished);
        $display("%s: finished=%0d fail=%0d", name, finished, fail);
        if (!finished || !fail) begin
            $display("MISS %s: the search did not end with fail", name);
            failures++;
        end
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        if (code != 8'd128 || busy || done || fail) begin
            $display("MISS reset: code=%0d busy=%0d done=%0d fail=%0d", code, busy, done, fail);
            failures++;
        end
        mode = 0; scale = 1.0;  expect_trim("typical");
        scale = 1.37;            expect_trim("fast corner (f x1.37)");
        scale = 0.78;            expect_trim("slow corner (f x0.78)");
        scale = 1.0;
        mode = 1;                expect_fail("dead osc");
        mode = 2;                expect_fail("chattering osc");
        // A start in the middle of a search restarts it cleanly.
        mode = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (3000) @(posedge clk);
        if (!busy) begin
            $display("MISS restart: not busy mid-search");
            failures++;
        end
        expect_trim("restart mid-search");
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "trim_search bench: %0d failures", failures);
        $finish;
    end
endmodule
