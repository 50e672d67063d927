`timescale 1ns / 1ps

module pa_ctrl_tb
    import pa_ctrl_phases::*;
#(
    parameter int SEED = 2450,
    parameter int RANDOM_CYCLES = 20000
);

    localparam real HALF_PERIOD = 15.625;
    localparam int SHOWN_MISMATCHES = 20;

    typedef enum int {
        RESET_IDLE,
        RESET_SETTLING,
        RESET_ACTIVE,
        RESET_RAMPING,
        RESET_RELEASE,
        HELD_THROUGH_RESET,
        RISE_IDLE,
        RISE_SETTLING,
        RISE_ACTIVE,
        RISE_RAMPING,
        RISE_RESET,
        FALL_IDLE,
        FALL_SETTLING,
        FALL_ACTIVE,
        FALL_RAMPING,
        FALL_RESET,
        FALL_LAST_SETTLE_EDGE,
        RISE_LAST_RAMP_EDGE,
        WRITE_DISABLED,
        WRITE_ENABLED,
        WRITE_ENABLING_EDGE,
        WRITE_DISABLING_EDGE,
        WRITE_RESET,
        MODE_IDLE,
        MODE_SETTLING,
        MODE_ACTIVE,
        MODE_RAMPING,
        MODE_ENABLING_EDGE,
        MODE_DISABLING_EDGE,
        MODE_WITH_TRIM,
        MODE_RESET,
        RESET_LP_IDLE,
        RESET_LP_SETTLING,
        RESET_LP_ACTIVE,
        RESET_LP_RAMPING,
        SETTLE_FROM_IDLE,
        SETTLE_RESTART,
        RAMPDOWN_FROM_ACTIVE,
        RAMPDOWN_FROM_SETTLING,
        CASE_COUNT
    } case_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       tx_on = 1'b0;
    logic       trim_we = 1'b0;
    logic [2:0] trim_wdata = 3'd0;
    logic       mode_we = 1'b0;
    logic       mode_wdata = 1'b0;
    wire  [2:0] trim, model_trim;
    wire        en, ready, lp, model_en, model_ready, model_lp;

    int     seed;
    int     hits[CASE_COUNT];
    int     mismatches = 0;
    int     count_errors = 0;
    int     misses = 0;
    bit     checking = 1'b0;
    bit     tx_last = 1'b0;
    bit     held_high = 1'b0;
    phase_t phase_last = RESET;

    pa_ctrl dut (clk, rst_n, tx_on, trim_we, trim_wdata, mode_we, mode_wdata, trim, en, ready, lp);

    pa_ctrl_model model (
        .clk,
        .rst_n,
        .tx_on,
        .trim_we,
        .trim_wdata,
        .mode_we,
        .mode_wdata,
        .settle(dut.SETTLE),
        .rampdown(dut.RAMPDOWN),
        .nominal_trim(dut.NOMINAL_TRIM),
        .trim(model_trim),
        .en(model_en),
        .ready(model_ready),
        .lp(model_lp)
    );

    always #HALF_PERIOD clk = ~clk;

    // helpers
    function automatic int draw(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic void hit(input case_t which);
        hits[which]++;
    endfunction

    // a sampled tx_on can only rise from a phase entered with tx_on low, and fall from one entered high
    function automatic bit unreachable(input case_t which);
        return which == RISE_SETTLING || which == RISE_ACTIVE || which == FALL_RAMPING;
    endfunction

    function automatic string label(input case_t which);
        case (which)
            RESET_IDLE:             return "reset in idle";
            RESET_SETTLING:         return "reset while settling";
            RESET_ACTIVE:           return "reset while active";
            RESET_RAMPING:          return "reset while ramping down";
            RESET_RELEASE:          return "reset during release";
            HELD_THROUGH_RESET:     return "tx_on held high through reset";
            RISE_IDLE:              return "tx_on rise in idle";
            RISE_SETTLING:          return "tx_on rise while settling";
            RISE_ACTIVE:            return "tx_on rise while active";
            RISE_RAMPING:           return "tx_on rise while ramping down";
            RISE_RESET:             return "tx_on rise in reset";
            FALL_IDLE:              return "tx_on fall in idle";
            FALL_SETTLING:          return "tx_on fall while settling";
            FALL_ACTIVE:            return "tx_on fall while active";
            FALL_RAMPING:           return "tx_on fall while ramping down";
            FALL_RESET:             return "tx_on fall in reset";
            FALL_LAST_SETTLE_EDGE:  return "fall on the last settle edge";
            RISE_LAST_RAMP_EDGE:    return "rise on the last ramp-down edge";
            WRITE_DISABLED:         return "trim write while disabled";
            WRITE_ENABLED:          return "trim write while enabled";
            WRITE_ENABLING_EDGE:    return "trim write on the enabling edge";
            WRITE_DISABLING_EDGE:   return "trim write on the disabling edge";
            WRITE_RESET:            return "trim write in reset";
            MODE_IDLE:              return "mode write in idle";
            MODE_SETTLING:          return "mode write while settling";
            MODE_ACTIVE:            return "mode write while active";
            MODE_RAMPING:           return "mode write while ramping down";
            MODE_ENABLING_EDGE:     return "mode write on the enabling edge";
            MODE_DISABLING_EDGE:    return "mode write on the disabling edge";
            MODE_WITH_TRIM:         return "mode write with a trim write";
            MODE_RESET:             return "mode write in reset";
            RESET_LP_IDLE:          return "reset in idle, lp set";
            RESET_LP_SETTLING:      return "reset while settling, lp set";
            RESET_LP_ACTIVE:        return "reset while active, lp set";
            RESET_LP_RAMPING:       return "reset while ramping down, lp set";
            SETTLE_FROM_IDLE:       return "SETTLE edges from idle";
            SETTLE_RESTART:         return "SETTLE edges after a restart";
            RAMPDOWN_FROM_ACTIVE:   return "RAMPDOWN edges from active";
            RAMPDOWN_FROM_SETTLING: return "RAMPDOWN edges from settling";
            default:                return "unknown";
        endcase
    endfunction

    task automatic report(input string name, input string when, input string got, input string wanted);
        mismatches++;
        if (mismatches <= SHOWN_MISMATCHES)
            $display("mismatch %s at %0.3f ns, %s, model %s: %s, expected %s",
                     name, $realtime, when, model.phase.name(), got, wanted);
    endtask

    task automatic compare(input string when);
        if (trim !== model_trim) report("trim", when, $sformatf("%b", trim), $sformatf("%b", model_trim));
        if (en !== model_en) report("en", when, $sformatf("%b", en), $sformatf("%b", model_en));
        if (ready !== model_ready) report("ready", when, $sformatf("%b", ready), $sformatf("%b", model_ready));
        if (lp !== model_lp) report("lp", when, $sformatf("%b", lp), $sformatf("%b", model_lp));
    endtask

    task automatic next(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Called at a falling clock edge. The offset must leave 1 ns before the
    // rising edge for the check that en and ready cleared at once.
    task automatic assert_reset(input int offset);
        #(offset);
        if (rst_n) begin
            case (model.phase)
                IDLE:     hit(RESET_IDLE);
                SETTLING: hit(RESET_SETTLING);
                ACTIVE:   hit(RESET_ACTIVE);
                RAMPING:  hit(RESET_RAMPING);
                default:  hit(RESET_RELEASE);
            endcase
            if (model.lp)
                case (model.phase)
                    IDLE:     hit(RESET_LP_IDLE);
                    SETTLING: hit(RESET_LP_SETTLING);
                    ACTIVE:   hit(RESET_LP_ACTIVE);
                    RAMPING:  hit(RESET_LP_RAMPING);
                    default:  ;
                endcase
        end
        held_high = tx_on;
        rst_n = 1'b0;
        #1 compare("reset asserted");
    endtask

    // edges counted at falling clock edges until an output reaches a level
    task automatic measure(input case_t which, input int expected, input bit on_en, input logic level);
        int edges;

        edges = 0;
        while ((on_en ? en : ready) !== level && edges < 2 * expected + 8) begin
            @(negedge clk);
            edges++;
        end
        hit(which);
        if (edges != expected) begin
            count_errors++;
            $display("count error, %s: %0d edges", label(which), edges);
        end
    endtask

    // checks and coverage
    always @(negedge clk)
        if (checking) compare("cycle");

    // A mode write counts only when mode_wdata differs from lp, because only
    // then does a wrongly accepted or refused write show on lp.
    always @(posedge clk) begin
        phase_t phase;
        bit     rise, fall, mode_change;

        phase = model.phase;
        mode_change = mode_we && mode_wdata !== model.lp;
        if (phase == RESET) begin
            if (tx_on && !tx_last) hit(RISE_RESET);
            if (!tx_on && tx_last) hit(FALL_RESET);
            if (trim_we) hit(WRITE_RESET);
            if (mode_change) hit(MODE_RESET);
            if (!tx_on) held_high = 1'b0;
        end else begin
            rise = tx_on && !model.tx_seen;
            fall = !tx_on && model.tx_seen;
            if (phase_last == RESET && held_high && tx_on) hit(HELD_THROUGH_RESET);
            held_high = 1'b0;

            if (rise)
                case (phase)
                    IDLE:     hit(RISE_IDLE);
                    SETTLING: hit(RISE_SETTLING);
                    ACTIVE:   hit(RISE_ACTIVE);
                    default:  hit(RISE_RAMPING);
                endcase
            if (fall)
                case (phase)
                    IDLE:     hit(FALL_IDLE);
                    SETTLING: hit(FALL_SETTLING);
                    ACTIVE:   hit(FALL_ACTIVE);
                    default:  hit(FALL_RAMPING);
                endcase
            if (phase == SETTLING && fall && model.to_ready == 1) hit(FALL_LAST_SETTLE_EDGE);
            if (phase == RAMPING && rise && model.to_off == 1) hit(RISE_LAST_RAMP_EDGE);

            if (trim_we) begin
                if (phase == IDLE && rise) hit(WRITE_ENABLING_EDGE);
                else if (phase == IDLE) hit(WRITE_DISABLED);
                else if (phase == RAMPING && !rise && model.to_off == 1) hit(WRITE_DISABLING_EDGE);
                else hit(WRITE_ENABLED);
            end

            if (mode_change) begin
                if (trim_we) hit(MODE_WITH_TRIM);
                if (phase == IDLE && rise) hit(MODE_ENABLING_EDGE);
                else if (phase == RAMPING && !rise && model.to_off == 1) hit(MODE_DISABLING_EDGE);
                else
                    case (phase)
                        IDLE:     hit(MODE_IDLE);
                        SETTLING: hit(MODE_SETTLING);
                        ACTIVE:   hit(MODE_ACTIVE);
                        default:  hit(MODE_RAMPING);
                    endcase
            end
        end
        tx_last = tx_on;
        phase_last = phase;
    end

    // stimulus
    initial begin
        int settle, rampdown, tx_hold, reset_left;

        if (!$value$plusargs("seed=%d", seed)) seed = SEED;
        $display("pa_ctrl_tb: seed %0d", seed);
        settle = dut.SETTLE;
        rampdown = dut.RAMPDOWN;

        // reset at time zero with tx_on high
        // The #0 lets the processes of the dut and model reach their event
        // controls, so the first fall of rst_n is not lost at time zero.
        tx_on = 1'b1;
        held_high = 1'b1;
        #0 rst_n = 1'b0;
        #1 compare("time zero");
        checking = 1'b1;
        next(3);
        rst_n = 1'b1;
        next(6);

        // writes while disabled, the first of mode and trim together
        tx_on = 1'b0;
        trim_we = 1'b1;
        trim_wdata = 3'd5;
        mode_we = 1'b1;
        mode_wdata = 1'b1;
        next(1);
        trim_wdata = 3'd6;
        mode_wdata = 1'b0;
        next(1);
        trim_we = 1'b0;
        mode_wdata = 1'b1;
        next(1);
        mode_we = 1'b0;
        next(1);

        // enable with writes on the enabling edge
        tx_on = 1'b1;
        trim_we = 1'b1;
        trim_wdata = 3'd2;
        mode_we = 1'b1;
        mode_wdata = 1'b0;
        next(1);
        trim_we = 1'b0;
        mode_we = 1'b0;
        measure(SETTLE_FROM_IDLE, settle, 1'b0, 1'b1);

        // writes while active, mode and trim together
        trim_we = 1'b1;
        trim_wdata = 3'd1;
        mode_we = 1'b1;
        next(2);
        trim_we = 1'b0;
        mode_we = 1'b0;

        // disable from active
        tx_on = 1'b0;
        next(1);
        measure(RAMPDOWN_FROM_ACTIVE, rampdown, 1'b1, 1'b0);
        next(2);

        // fall while settling, with writes while settling
        tx_on = 1'b1;
        next(10);
        trim_we = 1'b1;
        trim_wdata = 3'd7;
        next(1);
        trim_we = 1'b0;
        mode_we = 1'b1;
        next(1);
        mode_we = 1'b0;
        tx_on = 1'b0;
        next(1);
        measure(RAMPDOWN_FROM_SETTLING, rampdown, 1'b1, 1'b0);
        next(2);

        // restart during the ramp-down, with writes while ramping down
        tx_on = 1'b1;
        next(settle + 3);
        tx_on = 1'b0;
        trim_we = 1'b1;
        trim_wdata = 3'd0;
        mode_we = 1'b1;
        next(3);
        trim_we = 1'b0;
        mode_we = 1'b0;
        tx_on = 1'b1;
        next(1);
        measure(SETTLE_RESTART, settle, 1'b0, 1'b1);
        tx_on = 1'b0;
        next(rampdown + 2);

        // fall on the edge that would raise ready
        tx_on = 1'b1;
        next(settle);
        tx_on = 1'b0;
        next(rampdown + 2);

        // rise on the edge that would clear en
        tx_on = 1'b1;
        next(settle + 2);
        tx_on = 1'b0;
        next(rampdown);
        tx_on = 1'b1;
        next(settle + 2);

        // writes on the edge that clears en, then in idle
        tx_on = 1'b0;
        next(rampdown);
        trim_we = 1'b1;
        trim_wdata = 3'd6;
        mode_we = 1'b1;
        mode_wdata = 1'b0;
        next(1);
        trim_wdata = 3'd3;
        next(1);
        trim_we = 1'b0;
        mode_wdata = 1'b1;
        next(1);
        mode_we = 1'b0;
        next(1);

        // reset in idle, with writes and tx_on rising in reset
        assert_reset(5);
        trim_we = 1'b1;
        trim_wdata = 3'd1;
        mode_we = 1'b1;
        next(2);
        tx_on = 1'b1;
        trim_we = 1'b0;
        mode_we = 1'b0;
        next(1);
        rst_n = 1'b1;
        next(4);

        // reset while settling, tx_on held high through it
        tx_on = 1'b0;
        mode_we = 1'b1;
        next(1);
        tx_on = 1'b1;
        mode_we = 1'b0;
        next(settle / 2);
        assert_reset(9);
        next(2);
        #3 rst_n = 1'b1;
        next(settle + 4);

        // reset while active, tx_on falling in reset
        tx_on = 1'b0;
        mode_we = 1'b1;
        next(1);
        tx_on = 1'b1;
        mode_we = 1'b0;
        next(settle + 4);
        assert_reset(2);
        next(1);
        tx_on = 1'b0;
        next(1);
        rst_n = 1'b1;
        next(4);

        // reset while ramping down, then again during the release
        mode_we = 1'b1;
        next(1);
        mode_we = 1'b0;
        tx_on = 1'b1;
        next(settle + 2);
        tx_on = 1'b0;
        next(rampdown / 2);
        assert_reset(12);
        next(1);
        rst_n = 1'b1;
        next(1);
        assert_reset(7);
        next(1);
        rst_n = 1'b1;
        next(4);

        // constrained-random cycles
        tx_hold = 0;
        reset_left = 0;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            next(1);
            if (tx_hold == 0) begin
                tx_on = !tx_on;
                case (draw(0, 9))
                    0, 1, 2: tx_hold = draw(1, 3);
                    3, 4:    tx_hold = draw(rampdown - 1, rampdown + 1);
                    5, 6:    tx_hold = draw(settle - 1, settle + 1);
                    default: tx_hold = draw(settle + 2, 2 * settle + 20);
                endcase
            end
            tx_hold--;
            trim_we = draw(0, 3) == 0;
            trim_wdata = 3'(draw(0, 7));
            mode_we = draw(0, 3) == 0;
            mode_wdata = 1'(draw(0, 1));

            if (!rst_n) begin
                if (reset_left == 0) #(draw(1, 14)) rst_n = 1'b1;
                else reset_left--;
            end else if (draw(0, model.phase == RESET ? 7 : 149) == 0) begin
                reset_left = draw(0, 4);
                assert_reset(draw(1, 11));
                // a pulse shorter than half a cycle
                if (reset_left == 0 && draw(0, 1) == 1) #2 rst_n = 1'b1;
            end
        end
        next(1);
        rst_n = 1'b1;
        next(4);

        // summary
        $display("pa_ctrl_tb: SETTLE %0d, RAMPDOWN %0d, NOMINAL_TRIM %0d, %0d random cycles",
                 settle, rampdown, dut.NOMINAL_TRIM, RANDOM_CYCLES);
        $display("%-34s %11s", "case", "hits");
        for (int which = 0; which < CASE_COUNT; which++) begin
            if (unreachable(case_t'(which))) begin
                $display("%-34s %11s", label(case_t'(which)), "unreachable");
            end else begin
                if (hits[which] == 0) begin
                    misses++;
                    $display("%-34s %11d  missed", label(case_t'(which)), hits[which]);
                end else begin
                    $display("%-34s %11d", label(case_t'(which)), hits[which]);
                end
            end
        end
        $display("mismatches %0d, count errors %0d, missed cases %0d", mismatches, count_errors, misses);
        $display("failures = %0d", mismatches + count_errors + misses);
        $finish;
    end

    initial begin
        #((RANDOM_CYCLES + 5000) * 2 * HALF_PERIOD);
        $fatal(1, "pa_ctrl_tb: time-out");
    end

endmodule
