// lahqo trim search: binary search of the 8-bit tail code for 5 MHz, as in the architecture's
// section 3 (Blocks and ports, logic). From code 128 it sets each bit from the MSB, waits SETTLE
// clocks for the oscillator to follow, counts osc rising edges over WINDOW clocks, and clears the
// bit when the count exceeds TARGET (frequency rises with the code). A window with no osc edge,
// or one with more than MAXCOUNT edges (a chattering comparator, far above the tuning range),
// ends the search with fail set. A start pulse at any time restarts the search from code 128.
`timescale 1ns / 1ps
module trim_search #(
    parameter int WINDOW   = 800,   // bench clocks per count: 20 us at 40 MHz, 100 counts at 5 MHz
    parameter int SETTLE   = 80,    // clocks after a code change: 2 us for the tails and the loop
    parameter int TARGET   = 100,   // 5 MHz x WINDOW / f_clk
    parameter int MAXCOUNT = 300    // 15 MHz: above any code's frequency at any corner
) (
    input  logic       clk,      // bench clock, 40 MHz
    input  logic       rst_n,    // asynchronous reset, active low
    input  logic       start,    // a high level (re)starts the search on the next clock
    input  logic       osc,      // comparator output, asynchronous to clk
    output logic [7:0] code,
    output logic       busy,
    output logic       done,
    output logic       fail
);
    localparam int CW = $clog2(WINDOW + 1);
    localparam int NW = $clog2(MAXCOUNT + 2);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;
    state_t state;

    // Two-flop synchroniser and rising-edge detector for the asynchronous osc.
    logic osc_meta, osc_sync, osc_last;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
            osc_last <= 1'b0;
        end else begin
            osc_meta <= osc;
            osc_sync <= osc_meta;
            osc_last <= osc_sync;
        end
    end
    wire osc_rise = osc_sync & ~osc_last;

    logic [CW-1:0] timer;     // clocks left in the settle or count phase
    logic [NW-1:0] count;     // osc edges in this window, saturating at MAXCOUNT + 1
    logic [2:0]    bit_i;     // the bit under test

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code  <= 8'd128;
            busy  <= 1'b0;
            done  <= 1'b0;
            fail  <= 1'b0;
            timer <= '0;
            count <= '0;
            bit_i <= 3'd7;
        end else if (start) begin
            state <= SETTLING;
            code  <= 8'd128;
            busy  <= 1'b1;
            done  <= 1'b0;
            fail  <= 1'b0;
            timer <= CW'(SETTLE);
            count <= '0;
            bit_i <= 3'd7;
        end else begin
            case (state)
                IDLE: ;
                SETTLING: begin
                    if (timer == '0) begin
                        state <= COUNTING;
                        timer <= CW'(WINDOW - 1);
                        count <= '0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                COUNTING: begin
                    if (osc_rise && count <= NW'(MAXCOUNT))
                        count <= count + 1'b1;
                    if (timer == '0) begin
                        // The edge seen in this last clock is counted in the decision as well.
                        if (count + NW'(osc_rise) == '0 || count + NW'(osc_rise) > NW'(MAXCOUNT)) begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            fail  <= 1'b1;
                        end else begin
                            if (count + NW'(osc_rise) > NW'(TARGET))
                                code[bit_i] <= 1'b0;
                            if (bit_i == 3'd0) begin
                                state <= IDLE;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                            end else begin
                                code[bit_i - 1'b1] <= 1'b1;
                                bit_i <= bit_i - 1'b1;
                                state <= SETTLING;
                                timer <= CW'(SETTLE);
                            end
                        end
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end
endmodule
