// ----------------------------------------------------------------------------
// trim_search_reset_tb.sv  reset test of the trim search, no unknown outputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module trim_search_reset_tb;
    logic clk = 1'b0, rst_n = 1'bx, start = 1'bx, osc = 1'bx;
    logic clk_on = 1'b0;
    logic [7:0] code;
    logic busy, done, fail;
    logic [10:0] unknown = '0;   // output bits seen x or z at any check
    int failures = 0;

    trim_search dut (.clk, .rst_n, .start, .osc, .code, .busy, .done, .fail);

    always #12.5 if (clk_on) clk = ~clk;

    // Checks
    // Every output bit must be 0 or 1, and the reset values must be code 128, idle.
    task automatic check(input string name, input bit reset_values);
        logic [10:0] outputs = {code, busy, done, fail};
        for (int i = 0; i < 11; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        if ($isunknown(outputs)) begin
            $display("MISS %s: unknown output code=%b busy=%b done=%b fail=%b", name, code, busy, done, fail);
            failures++;
        end else if (reset_values && (code !== 8'd128 || busy || done || fail)) begin
            $display("MISS %s: code=%0d busy=%b done=%b fail=%b, not the reset values", name, code, busy, done, fail);
            failures++;
        end
    endtask

    initial begin
        // Asserted with the clock stopped and every input unknown
        #5 rst_n = 1'b0;
        #1 check("reset, clock stopped, inputs x", 1);

        // Held while the clock runs, inputs still unknown
        clk_on = 1'b1;
        repeat (10) begin
            @(negedge clk);
            check("reset, clock running, inputs x", 1);
        end

        // Released with start low and osc unknown: the idle search ignores osc
        rst_n = 1'b1;
        start = 1'b0;
        repeat (20) begin
            @(negedge clk);
            check("released, osc x", 1);
        end

        // Released with osc at each level
        for (int level = 0; level < 2; level++) begin
            rst_n = 1'b0;
            osc = level[0];
            repeat (3) @(negedge clk);
            check($sformatf("reset, osc %0d", level), 1);
            rst_n = 1'b1;
            repeat (20) begin
                @(negedge clk);
                check($sformatf("released, osc %0d", level), 1);
            end
        end

        // Asserted in the middle of a search, between clock edges
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (200) @(negedge clk) osc = ~osc;
        if (!busy) begin
            $display("MISS search did not start");
            failures++;
        end
        #3 rst_n = 1'b0;
        #1 check("reset mid-search", 1);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) begin
            @(negedge clk);
            check("released after mid-search reset", 1);
        end

        $display("reset_unknown = %0d", $countones(unknown));
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
