`timescale 1ns / 1ps

module pa_ctrl_reset_tb;

    localparam real HALF_PERIOD = 15.625;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       tx_on = 1'b0;
    logic       trim_we = 1'b0;
    logic [2:0] trim_wdata = 3'd0;
    logic       mode_we = 1'b0;
    logic       mode_wdata = 1'b0;
    wire  [2:0] trim;
    wire        en, ready, lp;
    int         unknowns = 0;

    pa_ctrl dut (clk, rst_n, tx_on, trim_we, trim_wdata, mode_we, mode_wdata, trim, en, ready, lp);

    task automatic check(input string when);
        logic [5:0] outputs;

        outputs = {trim, en, ready, lp};
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(outputs[bit_index])) unknowns++;
        if ($isunknown(outputs))
            $display("unknown output %s at %0.3f ns: trim %b, en %b, ready %b, lp %b",
                     when, $realtime, trim, en, ready, lp);
    endtask

    task automatic cycle(input string when);
        #HALF_PERIOD clk = 1'b1;
        #1 check(when);
        #(HALF_PERIOD - 1) clk = 1'b0;
        #1 check(when);
    endtask

    initial begin
        // reset with the clock stopped
        // The #0 lets the processes of the dut reach their event controls,
        // so the first fall of rst_n is not lost at time zero.
        #0 rst_n = 1'b0;
        #1 check("with the clock stopped");
        #10 check("with the clock stopped");

        // clock in reset
        repeat (4) cycle("in reset");

        // release through the synchronizer
        rst_n = 1'b1;
        #1 check("at release");
        repeat (8) cycle("after release");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
