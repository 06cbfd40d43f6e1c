// ----------------------------------------------------------------------------
// lahqo_ctrl.sv  enable, trim on enable, code hold and override
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module lahqo_ctrl #(
    parameter int WAIT     = 560,   // 14 us at 40 MHz, en to the search's start
    parameter int WINDOW   = 400,
    parameter int SETTLE   = 80,
    parameter int TARGET   = 100,
    parameter int MAXCOUNT = 300
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       osc,
    input  logic       override,
    input  logic [7:0] override_code,
    output logic       en,
    output logic [7:0] code,
    output logic       osc_en,
    output logic       busy,
    output logic       done,
    output logic       fail
);
    localparam int WW = $clog2(WAIT + 1);

    typedef enum logic [1:0] {IDLE, WAITING, SEARCHING} state_t;
    state_t state;

    logic [WW-1:0] timer;
    logic          start;
    logic [7:0]    trimmed;
    logic [7:0]    search_code;
    logic          search_busy, search_done, search_fail;

    trim_search #(
        .WINDOW  (WINDOW),
        .SETTLE  (SETTLE),
        .TARGET  (TARGET),
        .MAXCOUNT(MAXCOUNT)
    ) search (
        .clk,
        .rst_n,
        .start,
        .osc,
        .code (search_code),
        .busy (search_busy),
        .done (search_done),
        .fail (search_fail)
    );

    // en is enable one clock late, so en low with enable high marks the rising edge
    wire enable_rise = enable && !en;

    // The search's done and fail hold from its last run until it sees start, so they are
    // read only once start has been taken (start low again).
    wire search_over = state == SEARCHING && !start && search_done;

    // The comparator runs only while the search counts (osc_en), so no logic edges run beside
    // the oscillator once the code is held. The search's SETTLE clocks cover its wake-up.

    // ---- Sequence ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            timer   <= '0;
            start   <= 1'b0;
            en      <= 1'b0;
            trimmed <= 8'd128;
            osc_en  <= 1'b0;
            busy    <= 1'b0;
            done    <= 1'b0;
            fail    <= 1'b0;
        end else begin
            en    <= enable;
            start <= 1'b0;

            // A trim cut short by enable low or override leaves no result.
            if (override || !enable) begin
                state  <= IDLE;
                osc_en <= 1'b0;
                busy   <= 1'b0;
            end else if (enable_rise) begin
                state  <= WAITING;
                timer  <= WW'(WAIT - 1);
                osc_en <= 1'b0;
                busy   <= 1'b1;
                done  <= 1'b0;
                fail  <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;
                    WAITING: begin
                        if (timer == '0) begin
                            state  <= SEARCHING;
                            start  <= 1'b1;
                            osc_en <= 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end
                    SEARCHING: begin
                        if (search_over) begin
                            state  <= IDLE;
                            osc_en <= 1'b0;
                            busy   <= 1'b0;
                            done  <= 1'b1;
                            fail  <= search_fail;
                            // A failed search keeps the last good code.
                            if (!search_fail)
                                trimmed <= search_code;
                        end
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end

    // ---- Code to the DAC ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 8'd128;
        else if (override)
            code <= override_code;
        else if (state == SEARCHING && !start && !(search_over && search_fail))
            code <= search_code;
        else
            code <= trimmed;
    end
endmodule
