// ----------------------------------------------------------------------------
// logic_reset_tb.sv  reset test of the trim search and lahqo_ctrl
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module logic_reset_tb;
    localparam int WAIT = 20;

    logic clk = 1'b0, rst_n = 1'bx, osc = 1'bx;
    logic start = 1'bx, enable = 1'bx, override = 1'bx;
    logic [7:0] override_code = 'x;
    logic clk_on = 1'b0;
    int failures = 0;

    // trim_search alone
    logic [7:0] search_code;
    logic search_busy, search_done, search_fail;
    trim_search search (.clk, .rst_n, .start, .osc, .code(search_code), .busy(search_busy),
                        .done(search_done), .fail(search_fail));

    // lahqo_ctrl, with a short wait
    logic [7:0] code;
    logic en, osc_en, busy, done, fail;
    lahqo_ctrl #(.WAIT(WAIT)) ctrl (.clk, .rst_n, .enable, .osc, .override, .override_code,
                                    .en, .code, .osc_en, .busy, .done, .fail);

    always #12.5 if (clk_on) clk = ~clk;

    // ---- Checks ----
    // Every output bit of both must be 0 or 1. The reset values are code 128 and idle, with
    // lahqo_ctrl's en and osc_en low.
    wire [10:0] search_outputs = {search_code, search_busy, search_done, search_fail};
    wire [12:0] ctrl_outputs   = {en, code, osc_en, busy, done, fail};
    logic [23:0] unknown = '0;   // output bits seen x or z at any check

    task automatic check(input string name, input bit search_reset, input bit ctrl_reset);
        logic [23:0] outputs = {search_outputs, ctrl_outputs};
        for (int i = 0; i < 24; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        if ($isunknown(outputs)) begin
            $display("MISS %s: unknown output, trim_search %b, lahqo_ctrl %b", name, search_outputs, ctrl_outputs);
            failures++;
        end else if (search_reset && search_outputs !== {8'd128, 3'b000}) begin
            $display("MISS %s: trim_search %b, not the reset values", name, search_outputs);
            failures++;
        end else if (ctrl_reset && ctrl_outputs !== {1'b0, 8'd128, 4'b0000}) begin
            $display("MISS %s: lahqo_ctrl %b, not the reset values", name, ctrl_outputs);
            failures++;
        end
    endtask

    task automatic expect_busy(input string name);
        if (search_busy !== 1'b1 || busy !== 1'b1) begin
            $display("MISS %s: trim_search busy=%b, lahqo_ctrl busy=%b", name, search_busy, busy);
            failures++;
        end
    endtask

    // Reset between clock edges, held for three clocks, released with both idle
    task automatic reset_now(input string name);
        #3 rst_n = 1'b0;
        #1 check(name, 1, 1);
        repeat (3) @(negedge clk);
        start = 1'b0;
        enable = 1'b0;
        rst_n = 1'b1;
        repeat (5) begin
            @(negedge clk);
            check({"released after ", name}, 1, 1);
        end
    endtask

    // ---- Sequence ----
    initial begin
        // Asserted with the clock stopped and every input unknown
        #5 rst_n = 1'b0;
        #1 check("reset, clock stopped, inputs x", 1, 1);

        // Held while the clock runs, inputs still unknown
        clk_on = 1'b1;
        repeat (10) begin
            @(negedge clk);
            check("reset, clock running, inputs x", 1, 1);
        end

        // Released with start, enable and override low, osc and override_code unknown
        start = 1'b0;
        enable = 1'b0;
        override = 1'b0;
        rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk);
            check("released, osc x", 1, 1);
        end

        // Released with osc at each level
        for (int level = 0; level < 2; level++) begin
            rst_n = 1'b0;
            osc = level[0];
            repeat (3) @(negedge clk);
            check($sformatf("reset, osc %0d", level), 1, 1);
            rst_n = 1'b1;
            repeat (20) begin
                @(negedge clk);
                check($sformatf("released, osc %0d", level), 1, 1);
            end
        end

        // Asserted while lahqo_ctrl waits and trim_search settles
        start = 1'b1;
        enable = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (WAIT / 2) @(negedge clk);
        expect_busy("waiting");
        reset_now("reset while waiting");

        // Asserted in the middle of both searches
        start = 1'b1;
        enable = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (WAIT + 200) @(negedge clk) osc = ~osc;
        expect_busy("searching");
        reset_now("reset mid-search");

        // lahqo_ctrl asserted under override, released with enable high and override_code known
        override = 1'b1;
        override_code = 8'd37;
        enable = 1'b1;
        repeat (3) @(negedge clk);
        check("override", 1, 0);
        rst_n = 1'b0;
        #1 check("reset under override", 1, 1);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) begin
            @(negedge clk);
            check("released under override", 1, 0);
        end
        if (code !== 8'd37 || en !== 1'b1 || busy !== 1'b0) begin
            $display("MISS released under override: code=%0d en=%b busy=%b", code, en, busy);
            failures++;
        end

        $display("reset_unknown = %0d", $countones(unknown));
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
