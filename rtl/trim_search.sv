// ----------------------------------------------------------------------------
// trim_search.sv  binary search of the tail code for 5 MHz
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module trim_search #(
    parameter int WINDOW   = 400,   // 10 us at 40 MHz
    parameter int SETTLE   = 80,    // 2 us for the tails and the loop
    parameter int TARGET   = 100,   // osc edges in WINDOW at 5 MHz
    parameter int MAXCOUNT = 300    // 15 MHz, above every code at every corner
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       osc,
    output logic [7:0] code,
    output logic       busy,
    output logic       done,
    output logic       fail
);
    localparam int CW = $clog2(WINDOW + 1);
    localparam int NW = $clog2(MAXCOUNT + 2);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;
    state_t state;

    // osc synchroniser and edge detector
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
    // Both edges are counted, which halves the window for the same quantisation. A duty
    // cycle of 45 to 55 % moves the count by at most 0.1.
    wire osc_edge = osc_sync ^ osc_last;

    logic [CW-1:0] timer;
    logic [NW-1:0] count;     // saturates at MAXCOUNT + 1
    logic [2:0]    bit_i;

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
                    if (osc_edge && count <= NW'(MAXCOUNT))
                        count <= count + 1'b1;
                    if (timer == '0) begin
                        // The edge seen in this last clock is counted in the decision as well.
                        if (count + NW'(osc_edge) == '0 || count + NW'(osc_edge) > NW'(MAXCOUNT)) begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            fail  <= 1'b1;
                        end else begin
                            if (count + NW'(osc_edge) > NW'(TARGET))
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
