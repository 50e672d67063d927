`timescale 1ns / 1ps

module pa_ctrl #(
    parameter logic [2:0] NOMINAL_TRIM = 3'd4,
    parameter int SETTLE = 36,
    parameter int RAMPDOWN = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_on,
    input  logic       trim_we,
    input  logic [2:0] trim_wdata,
    input  logic       mode_we,
    input  logic       mode_wdata,
    output logic [2:0] trim,
    output logic       en,
    output logic       ready,
    output logic       lp
);

    localparam int COUNT_MAX = (SETTLE > RAMPDOWN) ? SETTLE : RAMPDOWN;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        ACTIVE,
        RAMPING
    } state_t;

    state_t                 state;
    logic [1:0]             reset_sync;
    logic                   reset_n;
    logic                   tx_previous;
    logic                   tx_rise;
    logic                   tx_fall;
    logic                   write_open;
    logic [COUNT_WIDTH-1:0] count;

    // reset synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // tx_on edges
    // The history flop resets high so that a tx_on held through reset
    // needs a fresh rise before the PA is enabled again.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) tx_previous <= 1'b1;
        else tx_previous <= tx_on;
    end

    assign tx_rise = tx_on & ~tx_previous;
    assign tx_fall = ~tx_on & tx_previous;

    // enable sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
            en    <= 1'b0;
            ready <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (tx_rise) begin
                        state <= SETTLING;
                        count <= COUNT_WIDTH'(SETTLE - 1);
                        en    <= 1'b1;
                    end
                end

                SETTLING: begin
                    if (tx_fall) begin
                        state <= RAMPING;
                        count <= COUNT_WIDTH'(RAMPDOWN - 1);
                    end else if (count == 0) begin
                        state <= ACTIVE;
                        ready <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                ACTIVE: begin
                    if (tx_fall) begin
                        state <= RAMPING;
                        count <= COUNT_WIDTH'(RAMPDOWN - 1);
                        ready <= 1'b0;
                    end
                end

                // a new request while ramping down keeps en and restarts the settle count
                RAMPING: begin
                    if (tx_rise) begin
                        state <= SETTLING;
                        count <= COUNT_WIDTH'(SETTLE - 1);
                    end else if (count == 0) begin
                        state <= IDLE;
                        en    <= 1'b0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                default: begin
                    state <= IDLE;
                    en    <= 1'b0;
                    ready <= 1'b0;
                end
            endcase
        end
    end

    // trim and mode registers
    // A write on the edge that enables the PA is refused, so the code and the
    // mode never change under a rising EN.
    assign write_open = !en && !tx_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) trim <= NOMINAL_TRIM;
        else if (trim_we && write_open) trim <= trim_wdata;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) lp <= 1'b0;
        else if (mode_we && write_open) lp <= mode_wdata;
    end

endmodule
