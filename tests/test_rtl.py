import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Ports are connected by position, in the order that the main bench's d_cosim
# instance uses, so a reordered port list fails here and not in the analog run.
HARNESS = r"""
`timescale 1ns / 1ps
module smoke;
    logic       clk = 0, rst_n, tx_on = 1, trim_we = 0, mode_we = 0, mode_wdata = 0;
    logic [2:0] trim_wdata = 0;
    wire  [2:0] trim;
    wire        en, ready, lp;
    int         errors = 0;
    int         edges;

    pa_ctrl dut (clk, rst_n, tx_on, trim_we, trim_wdata, mode_we, mode_wdata, trim, en, ready, lp);

    always #15.625 clk = ~clk;

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            $display("FAIL %s at %0t: trim=%b en=%b ready=%b lp=%b", what, $time, trim, en, ready, lp);
            errors++;
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        rst_n = 0;
        #1 check(trim === dut.NOMINAL_TRIM && en === 1'b0 && ready === 1'b0 && lp === 1'b0, "reset values");

        // tx_on held through reset
        cycles(3);
        rst_n = 1;
        cycles(6);
        check(en === 1'b0, "no enable without a fresh rise");

        // trim and mode writes while disabled
        tx_on = 0;
        trim_wdata = 3'd5;
        trim_we = 1;
        mode_wdata = 1;
        mode_we = 1;
        cycles(1);
        trim_we = 0;
        mode_we = 0;
        check(trim === 3'd5, "trim written while disabled");
        check(lp === 1'b1, "mode written while disabled");

        // enable and settle
        tx_on = 1;
        @(posedge clk) #1 check(en === 1'b1 && ready === 1'b0, "en on the edge after the rise");
        edges = 0;
        while (ready !== 1'b1 && edges < 4 * dut.SETTLE) begin
            @(posedge clk) #1 edges++;
        end
        check(edges == dut.SETTLE, "ready after SETTLE edges");

        // writes refused while enabled
        @(negedge clk);
        trim_wdata = 3'd2;
        trim_we = 1;
        mode_wdata = 0;
        mode_we = 1;
        cycles(1);
        trim_we = 0;
        mode_we = 0;
        check(trim === 3'd5, "trim write refused while enabled");
        check(lp === 1'b1, "mode write refused while enabled");

        // ramp-down
        tx_on = 0;
        @(posedge clk) #1 check(ready === 1'b0 && en === 1'b1, "ready clears first");
        edges = 0;
        while (en !== 1'b0 && edges < 4 * dut.RAMPDOWN) begin
            @(posedge clk) #1 edges++;
        end
        check(edges == dut.RAMPDOWN, "en clears RAMPDOWN edges after ready");

        if (errors == 0) $display("PASS");
        $finish;
    end
endmodule
"""


def test_pa_ctrl_smoke(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not installed"

    harness = tmp_path / "smoke.sv"
    harness.write_text(HARNESS)
    image = tmp_path / "smoke.vvp"
    subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(image), str(harness), str(ROOT / "rtl" / "pa_ctrl.sv")],
        check=True,
        capture_output=True,
        text=True,
    )
    run = subprocess.run([vvp, "-n", str(image)], check=True, capture_output=True, text=True)

    assert "FAIL" not in run.stdout, run.stdout
    assert "PASS" in run.stdout, run.stdout
