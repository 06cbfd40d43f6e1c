// ----------------------------------------------------------------------------
// trim_search_tb.sv  self-checking bench of the trim search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module trim_search_tb;
    localparam int WINDOW = 400;
    localparam int SETTLE = 80;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, osc = 1'b0;
    logic [7:0] code;
    logic busy, done, fail;
    int failures = 0;

    trim_search #(.WINDOW(WINDOW), .SETTLE(SETTLE)) dut (.clk, .rst_n, .start, .osc, .code, .busy, .done, .fail);

    always #12.5 clk = ~clk;

    // Stand-in oscillator
    // mode 0 follows the code, 1 is dead, 2 chatters at 18 MHz, 3 runs at fixed_hz whatever the code.
    // The law grows a little slower than the tail current, as the transistors do at low codes.
    real scale    = 1.0;
    real duty     = 0.5;
    real fixed_hz = 5.0e6;
    int  mode     = 0;

    function automatic real f_of(input logic [7:0] c);
        f_of = scale * 2.9e6 * $pow((56.0 + c) / 56.0, 0.62);
    endfunction

    function automatic real f_now();
        case (mode)
            0:       f_now = f_of(code);
            2:       f_now = 18.0e6;
            default: f_now = fixed_hz;
        endcase
    endfunction

    initial begin : oscillator
        #3.7;  // arbitrary phase against the clock
        forever begin
            if (mode == 1) begin
                osc = 1'b0;
                #100;
            end else begin
                osc = 1'b1;
                #(duty * 1.0e9 / f_now());
                osc = 1'b0;
                #((1.0 - duty) * 1.0e9 / f_now());
            end
        end
    end

    // Sequences
    task automatic run_search(output bit finished);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        finished = 1'b0;
        repeat (8 * (SETTLE + 1 + WINDOW) + 100) begin
            @(posedge clk);
            if (done) begin
                finished = 1'b1;
                break;
            end
        end
    endtask

    // The sign-off takes the code nearest 5 MHz of the choice and its two neighbours, so one of
    // the three must lie within 1 % here.
    task automatic expect_trim(input string name);
        bit finished;
        real best, error;
        run_search(finished);
        if (!finished || fail || busy) begin
            $display("MISS %s: finished=%0d fail=%0d busy=%0d code=%0d", name, finished, fail, busy, code);
            failures++;
            return;
        end
        best = 1.0e9;
        for (int step = -1; step <= 1; step++) begin
            if (int'(code) + step >= 0 && int'(code) + step <= 255) begin
                error = (f_of(8'(int'(code) + step)) - 5.0e6) / 5.0e6;
                if (error < 0) error = -error;
                if (error < best) best = error;
            end
        end
        $display("%s: code %0d, f %.4f MHz, nearest of three within %.3f %%", name, code, f_of(code) / 1e6, best * 100);
        if (best > 0.01) begin
            $display("MISS %s: no code of the three within 1 %% of 5 MHz", name);
            failures++;
        end
    endtask

    task automatic expect_code(input string name, input logic [7:0] wanted);
        bit finished;
        run_search(finished);
        $display("%s: code %0d (wanted %0d), fail=%0d", name, code, wanted, fail);
        if (!finished || fail || code !== wanted) begin
            $display("MISS %s", name);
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

    // Cases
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
        scale = 1.0; duty = 0.45; expect_trim("duty 45 %");
        duty = 0.55;             expect_trim("duty 55 %");

        // A fixed 2 % from 5 MHz decides every bit the same way: 98 edges keep them all, 102 clear
        // them all. Rising edges alone (49 or 51) would keep them all in both cases.
        mode = 3; duty = 0.45;
        fixed_hz = 4.9e6;        expect_code("fixed 4.9 MHz, duty 45 %", 8'd255);
        fixed_hz = 5.1e6;        expect_code("fixed 5.1 MHz, duty 45 %", 8'd0);
        duty = 0.55;
        fixed_hz = 4.9e6;        expect_code("fixed 4.9 MHz, duty 55 %", 8'd255);
        fixed_hz = 5.1e6;        expect_code("fixed 5.1 MHz, duty 55 %", 8'd0);
        duty = 0.5;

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
