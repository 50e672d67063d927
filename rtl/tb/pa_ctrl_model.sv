`timescale 1ns / 1ps

package pa_ctrl_phases;
    typedef enum logic [2:0] {
        RESET,
        IDLE,
        SETTLING,
        ACTIVE,
        RAMPING
    } phase_t;
endpackage

// cycle-level reference model of pa_ctrl
module pa_ctrl_model
    import pa_ctrl_phases::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_on,
    input  logic       trim_we,
    input  logic [2:0] trim_wdata,
    input  logic       mode_we,
    input  logic       mode_wdata,
    // The counts are ports and not parameters, because Icarus takes no
    // hierarchical reference to the dut's parameters in an override.
    input  int         settle,
    input  int         rampdown,
    input  logic [2:0] nominal_trim,
    output logic [2:0] trim,
    output logic       en,
    output logic       ready,
    output logic       lp
);

    // edges seen since rst_n rose, saturating at 2
    int     released = 0;
    bit     tx_seen = 1'b1;
    int     to_ready = 0;
    int     to_off = 0;
    phase_t phase;

    always_comb begin
        if (released < 2) phase = RESET;
        else if (!en) phase = IDLE;
        else if (ready) phase = ACTIVE;
        else if (to_off > 0) phase = RAMPING;
        else phase = SETTLING;
    end

    // State is written with nonblocking assignments, so a monitor on the
    // same clock edge reads the values from before the edge.
    always @(posedge clk or negedge rst_n) begin
        bit rise, fall;

        if (!rst_n) begin
            released <= 0;
            tx_seen  <= 1'b1;
            to_ready <= 0;
            to_off   <= 0;
            trim     <= nominal_trim;
            en       <= 1'b0;
            ready    <= 1'b0;
            lp       <= 1'b0;
        end else if (released < 2) begin
            released <= released + 1;
        end else begin
            rise = tx_on && !tx_seen;
            fall = !tx_on && tx_seen;
            tx_seen <= tx_on;

            if (trim_we && !en && !rise) trim <= trim_wdata;
            if (mode_we && phase == IDLE && !rise) lp <= mode_wdata;

            if (rise) begin
                en       <= 1'b1;
                to_ready <= settle;
                to_off   <= 0;
            end else if (fall && en) begin
                ready    <= 1'b0;
                to_ready <= 0;
                to_off   <= rampdown;
            end else begin
                if (to_ready == 1) ready <= 1'b1;
                if (to_ready > 0) to_ready <= to_ready - 1;
                if (to_off == 1) en <= 1'b0;
                if (to_off > 0) to_off <= to_off - 1;
            end
        end
    end

endmodule
