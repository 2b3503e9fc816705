// Self-checking testbench of redac_logic: frame timing, trim changes, calibration steps, flags and reset.
`timescale 1ns / 1ps

module redac_logic_tb;

    localparam real T_BIT = 625.0;
    localparam real T_CAL = 62.5;
    localparam real SETTLE = 20.0;  // outputs are read this long after the clk_bit edge

    localparam int USER = 0;
    localparam int ZERO = 1;
    localparam int CAL = 2;

    localparam int NONE = 0;
    localparam int SET_CODE = 1;
    localparam int LOAD_TRIM = 2;
    localparam int START_CAL = 3;
    localparam int HOLD_START = 4;

    localparam int NORMAL = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW = 2;

    // DUT
    logic        clk_bit = 1'b0;
    logic        clk_cal = 1'b0;
    logic        rst_n = 1'b1;
    logic [9:0]  code = 10'd0;
    logic        cal_start = 1'b0;
    logic        trim_load = 1'b0;
    logic [11:0] trim_in = 12'd0;
    logic        comp_q;
    logic        drv_bit, drv_rel, samp, sink_en, comp_pwr, cal_busy, cal_done, cal_fail, valid;
    logic [11:0] trim_out;

    redac_logic dut (.*);

    redac_comparator_model comparator (.clk_cal(clk_cal), .sink_en(sink_en), .comp_pwr(comp_pwr), .q(comp_q));

    // CLOCKS
    bit bit_clock_on = 1'b0;
    bit cal_clock_on = 1'b1;

    always begin
        #(T_BIT / 2);
        if (bit_clock_on) clk_bit = !clk_bit;
    end

    // clk_cal is offset from clk_bit so that no two edges meet.
    initial begin
        #7;
        forever begin
            #(T_CAL / 2);
            if (cal_clock_on) clk_cal = !clk_cal;
        end
    end

    // RESULTS
    int failures = 0;
    int unknown_outputs = 0;
    string case_name = "";

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            if (failures <= 30) $display("FAIL %0t ns %s: %s", $time / 1000, case_name, what);
        end
    endtask

    function automatic int unknown_bits();
        logic [20:0] outputs;
        int count;

        outputs = {drv_bit, drv_rel, samp, sink_en, comp_pwr, trim_out, cal_busy, cal_done, cal_fail, valid};
        count = 0;
        foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    // Every output must be known and low while reset is held.
    task automatic check_reset_state(input string when);
        int unknown;

        unknown = unknown_bits();
        unknown_outputs += unknown;
        check(unknown == 0, $sformatf("%0d unknown outputs %s", unknown, when));
        check({drv_bit, drv_rel, samp, sink_en, comp_pwr, trim_out, cal_busy, cal_done, cal_fail, valid} === '0,
              $sformatf("outputs not low %s", when));
    endtask

    // MONITORS
    bit          monitor_on = 1'b0;
    logic [11:0] last_trim = 12'd0;
    int          low_periods = 0;
    int          trim_changes = 0;

    // A trim change must come after a whole code-0 frame: 16 periods with the driver low and not released.
    always @(posedge clk_bit) begin
        #SETTLE;
        if (monitor_on) begin
            check(unknown_bits() == 0, "an output is unknown");
            if (trim_out !== last_trim) begin
                trim_changes++;
                check(low_periods >= 16 && !samp, $sformatf("trim_out changed after %0d low periods", low_periods));
            end
            check(!sink_en || comp_pwr, "sink_en high without comp_pwr");
            check(!(sink_en || comp_pwr) || cal_busy, "sink_en or comp_pwr high while idle");
        end
        low_periods = drv_bit || drv_rel ? 0 : low_periods + 1;
        last_trim = trim_out;
    end

    // DISCHARGE MONITOR
    realtime power_rise = 0;
    realtime cal_edge = 0;
    int      sink_periods = 0;
    int      discharges = 0;
    int      lengths[4];

    always @(posedge comp_pwr) power_rise = $realtime;

    always @(posedge clk_cal) begin
        cal_edge = $realtime;
        if (sink_en) begin
            sink_periods++;
            check(comp_pwr && cal_busy, "sink_en high without comp_pwr and cal_busy");
        end
    end

    always @(posedge sink_en) begin
        sink_periods = 0;
        check($realtime == cal_edge, "sink_en did not rise on a clk_cal edge");
        check($realtime - power_rise >= T_BIT && $realtime - power_rise <= T_BIT + 4 * T_CAL,
              $sformatf("sink_en rose %0.1f ns after comp_pwr", $realtime - power_rise));
    end

    always @(negedge sink_en) begin
        if (discharges < 4) lengths[discharges] = sink_periods;
        discharges++;
    end

    // FRAME CHECKER
    bit      busy_at_start;
    realtime start_time = 0;
    realtime done_time = 0;

    always @(posedge cal_done) done_time = $realtime;

    task automatic apply(input int action, input int value);
        case (action)
            SET_CODE: code = value[9:0];
            LOAD_TRIM: begin
                trim_in = value[11:0];
                trim_load = 1'b1;
                fork
                    begin
                        @(negedge clk_bit);
                        trim_load = 1'b0;
                    end
                join_none
            end
            START_CAL: begin
                cal_start = 1'b1;
                start_time = $realtime;
                fork
                    begin
                        repeat (3) @(negedge clk_bit);
                        cal_start = 1'b0;
                    end
                join_none
            end
            HOLD_START: begin
                cal_start = 1'b1;
                start_time = $realtime;
            end
            default: ;
        endcase
    endtask

    // Steps through one frame from its period 0 and checks the outputs of every period. It returns in period 15.
    task automatic check_frame(input int kind, input int frame_code, input bit valid_first,
                               input int action, input int action_period, input int action_value,
                               input bit expect_abort);
        int  p;
        int  waited;
        bit  expect_bit;
        string where;

        for (p = 0; p < 16; p++) begin
            @(posedge clk_bit);
            #SETTLE;
            where = $sformatf("kind %0d code %0d period %0d", kind, frame_code, p);
            if (p == 0) busy_at_start = cal_busy;

            // A conversion waits in period 14 until its discharge is done, then comp_pwr falls into period 15.
            if (kind == CAL && p == 15) begin
                waited = 0;
                while (comp_pwr && waited < 1100) begin
                    check(drv_rel && !drv_bit && !samp && !valid, {where, ": outputs moved while waiting"});
                    @(posedge clk_bit);
                    #SETTLE;
                    waited++;
                end
                // An abort puts the saved trim back after a code-0 frame, so the flags wait for that frame too.
                check(!comp_pwr, {where, ": the wait never ended"});
                check(dut.cal_control.abort === expect_abort, {where, ": abort after the wait"});
                check(cal_busy === 1'b1 && cal_fail === 1'b0, {where, ": flags after the wait"});
            end

            expect_bit = p >= 3 && p <= 12 ? frame_code[p - 3] : 1'b0;
            check(drv_bit === expect_bit, {where, ": drv_bit"});
            check(drv_rel === (p >= 13 && kind != ZERO), {where, ": drv_rel"});
            check(samp === (p >= 13 && kind == USER), {where, ": samp"});
            check(valid === (p == 0 && valid_first), {where, ": valid"});
            check(comp_pwr === (kind == CAL && (p == 13 || p == 14)), {where, ": comp_pwr"});
            if (p <= 13) check(sink_en === 1'b0, {where, ": sink_en"});
            if (kind == CAL && p < 15) check(cal_busy === 1'b1, {where, ": cal_busy"});

            // samp must still be high just before the falling edge of period 15, and low just after it.
            if (p == 15 && kind == USER) begin
                #(T_BIT / 2 - 2 * SETTLE);
                check(samp === 1'b1, {where, ": samp before the falling edge"});
                @(negedge clk_bit);
                #1;
                check(samp === 1'b0, {where, ": samp after the falling edge"});
            end

            // The samp check of a user frame's period 15 has already passed the falling edge.
            if (action != NONE && p == action_period) begin
                if (!(p == 15 && kind == USER)) @(negedge clk_bit);
                apply(action, action_value);
            end
        end
    endtask

    task automatic frame(input int kind, input int frame_code, input bit valid_first);
        check_frame(kind, frame_code, valid_first, NONE, 0, 0, 1'b0);
    endtask

    task automatic frame_with(input int kind, input int frame_code, input bit valid_first, input int action,
                              input int action_period, input int action_value);
        check_frame(kind, frame_code, valid_first, action, action_period, action_value, 1'b0);
    endtask

    // CALIBRATION STEP
    function automatic int expected_count(input int mode, input int trip);
        if (mode == STUCK_HIGH) return 0;
        if (mode == STUCK_LOW) return 4095;
        return trip + 1 > 4095 ? 4095 : trip + 1;  // one period of the comp_q synchroniser
    endfunction

    // Frames of the steps after the first.
    task automatic later_steps(input int steps);
        repeat (steps) begin
            frame(ZERO, 0, 1'b0);
            frame(CAL, 511, 1'b0);
            frame(CAL, 512, 1'b0);
            frame(CAL, 512, 1'b0);
            frame(CAL, 513, 1'b0);
        end
    endtask

    // Runs a calibration from a user frame of user_code and checks the first step's counts and q, the flags and
    // the trim. The comparator gives the same sign in every later step, so every bit goes the same way.
    task automatic calibration(input string name, input int mode, input int trip0, input int trip1,
                               input int trip2, input int trip3, input int user_code);
        int counts[4];
        int q_expected;
        bit fail_expected;
        logic [11:0] trim_before;

        case_name = name;
        comparator.mode = mode;
        comparator.trips = '{trip0, trip1, trip2, trip3};
        comparator.index = 0;
        discharges = 0;
        trim_before = trim_out;
        counts = '{expected_count(mode, trip0), expected_count(mode, trip1), expected_count(mode, trip2),
                   expected_count(mode, trip3)};
        q_expected = counts[0] - counts[1] - counts[2] + counts[3];
        fail_expected = (counts[0] < 16 && counts[1] < 16 && counts[2] < 16 && counts[3] < 16) ||
                        (counts[0] == 4095 && counts[1] == 4095 && counts[2] == 4095 && counts[3] == 4095);

        frame_with(USER, user_code, 1'b1, START_CAL, 4, 0);
        check(cal_busy === 1'b1, "cal_busy did not rise");
        frame(ZERO, 0, 1'b1);
        check(trim_out === trim_before, "trim_out moved before the code-0 frame ended");
        frame(CAL, 511, 1'b0);
        check(trim_out === 12'h800, "first trial is not the largest bit alone");
        frame(CAL, 512, 1'b0);
        frame(CAL, 512, 1'b0);
        frame(CAL, 513, 1'b0);
        check(discharges == 4, $sformatf("%0d discharges", discharges));
        for (int i = 0; i < 4; i++)
            check(lengths[i] == counts[i] + 1, $sformatf("discharge %0d: sink_en high %0d periods, not %0d",
                                                         i, lengths[i], counts[i] + 1));
        if (!fail_expected)
            check(dut.q == 14'(q_expected), $sformatf("q = %0d, not %0d", dut.q, q_expected));

        // Short discharges of the same sign keep the later steps quick.
        if (fail_expected) begin
            frame(ZERO, 0, 1'b0);
        end else begin
            if (q_expected < 0) comparator.trips = '{50, 60, 60, 50};
            else                comparator.trips = '{60, 50, 50, 60};
            later_steps(17);
            frame(ZERO, 0, 1'b0);
        end
        check(cal_busy === 1'b1, "cal_busy fell before the last code-0 frame ended");
        frame(USER, user_code, 1'b0);
        check(!busy_at_start, "cal_busy still high in the first frame after the search");
        check(cal_done === !fail_expected, $sformatf("cal_done = %b", cal_done));
        check(cal_fail === fail_expected, $sformatf("cal_fail = %b", cal_fail));
        if (fail_expected)
            check(trim_out === trim_before, "trim_out not put back after the failure");
        else
            check(trim_out === (q_expected < 0 ? 12'hFFF : 12'h000), $sformatf("trim_out = %h", trim_out));
        if (!fail_expected) check(discharges == 72, $sformatf("%0d discharges in the search", discharges));
        frame(USER, user_code, 1'b1);
    endtask

    // Stops clk_cal at level during the first discharge of a step and checks the abort.
    task automatic clock_stop(input string name, input logic level);
        logic [11:0] trim_before;

        case_name = name;
        trim_before = trim_out;
        comparator.mode = NORMAL;
        comparator.trips = '{3000, 3000, 3000, 3000};
        comparator.index = 0;
        discharges = 0;
        fork
            begin
                @(posedge sink_en);
                repeat (500) @(posedge clk_cal);
                if (!level) @(negedge clk_cal);
                cal_clock_on = 1'b0;
            end
        join_none
        frame_with(USER, 600, 1'b1, START_CAL, 4, 0);
        frame(ZERO, 0, 1'b1);
        check_frame(CAL, 511, 1'b0, NONE, 0, 0, 1'b1);
        check(sink_en === 1'b0 && comp_pwr === 1'b0, "sink_en or comp_pwr left high after the abort");
        check(clk_cal === level, "clk_cal was not stopped at the intended level");
        check(dut.cal_counter.sink_on === 1'b0 && dut.cal_counter.length === 12'd0,
              "the clk_cal domain was not reset by the abort");
        frame(ZERO, 0, 1'b0);
        frame(USER, 600, 1'b0);

        // The enables must also be gated in the clk_bit domain, in case the clk_cal domain is left on.
        check(dut.cal_control.power === 1'b0, "comp_pwr request left high after the abort");
        force dut.cal_counter.sink_on = 1'b1;
        force dut.cal_control.power = 1'b1;
        #1 check(sink_en === 1'b0 && comp_pwr === 1'b0, "sink_en or comp_pwr not gated by cal_busy");
        release dut.cal_counter.sink_on;
        release dut.cal_control.power;

        // A released variable keeps its forced value until its next assignment, and both are low here.
        dut.cal_counter.sink_on = 1'b0;
        dut.cal_control.power = 1'b0;
        check(cal_fail && !cal_done && !cal_busy, "flags after the abort");
        check(trim_out === trim_before, "trim_out not put back after the abort");
        check(sink_en === 1'b0 && comp_pwr === 1'b0, "sink_en or comp_pwr high after the abort");
        frame(USER, 600, 1'b1);
    endtask

    // CASES
    real longest_ms;

    initial begin
        // RESET WITH CLOCKS STOPPED AND RUNNING
        case_name = "reset";
        #10 rst_n = 1'b0;
        #50 check_reset_state("with clocks stopped");
        bit_clock_on = 1'b1;
        repeat (5) @(posedge clk_bit);
        #SETTLE check_reset_state("with clocks running");

        // FRAME TIMING
        // The first frame starts on the third clk_bit edge after release: two for the reset synchroniser.
        case_name = "frame timing";
        code = 10'd5;
        @(negedge clk_bit) rst_n = 1'b1;
        repeat (2) begin
            @(posedge clk_bit);
            #SETTLE check({drv_bit, drv_rel, samp, valid} === 4'b0000, "outputs moved before the first frame");
        end
        last_trim = trim_out;
        monitor_on = 1'b1;
        frame_with(USER, 5, 1'b0, SET_CODE, 14, 682);
        frame_with(USER, 682, 1'b1, SET_CODE, 14, 1023);
        frame_with(USER, 1023, 1'b1, SET_CODE, 14, 0);
        frame_with(USER, 0, 1'b1, SET_CODE, 14, 341);
        frame(USER, 341, 1'b1);

        // CODE CHANGE MID-FRAME
        case_name = "code change mid-frame";
        frame_with(USER, 341, 1'b1, SET_CODE, 7, 600);
        frame_with(USER, 600, 1'b1, SET_CODE, 2, 17);
        frame(USER, 17, 1'b1);
        code = 10'd600;

        // TRIM LOAD DURING A CONVERSION
        case_name = "trim load";
        frame(USER, 600, 1'b1);
        frame_with(USER, 600, 1'b1, LOAD_TRIM, 5, 12'hA5C);
        check(trim_out === 12'd0, "trim_out changed before the code-0 frame");
        frame(ZERO, 0, 1'b1);
        check(trim_out === 12'd0, "trim_out changed during the code-0 frame");
        frame(USER, 600, 1'b0);
        check(trim_out === 12'hA5C, "trim_out did not take the loaded code");
        frame(USER, 600, 1'b1);
        check(trim_changes == 1, $sformatf("%0d trim changes", trim_changes));

        // A load on the last period still gets its own code-0 frame, and a second load during that frame wins.
        case_name = "trim load at the frame edge";
        frame_with(USER, 600, 1'b1, LOAD_TRIM, 15, 12'h3F0);
        frame_with(ZERO, 0, 1'b1, LOAD_TRIM, 8, 12'h0C3);
        frame(USER, 600, 1'b0);
        check(trim_out === 12'h0C3, "trim_out did not take the later load");
        frame_with(USER, 600, 1'b1, LOAD_TRIM, 5, 12'hA5C);
        frame(ZERO, 0, 1'b1);
        frame(USER, 600, 1'b0);
        check(trim_out === 12'hA5C, "trim_out did not take the loaded code");
        frame(USER, 600, 1'b1);
        check(trim_changes == 3, $sformatf("%0d trim changes", trim_changes));

        // CALIBRATION STEPS
        calibration("calibration step", NORMAL, 300, 310, 312, 330, 600);
        calibration("capped discharges", NORMAL, 5000, 2000, 2000, 100, 600);
        calibration("negative sum", NORMAL, 100, 5000, 5000, 100, 600);
        calibration("counts of 16 pass", NORMAL, 15, 15, 15, 14, 600);
        calibration("counts under 16 fail", NORMAL, 14, 14, 14, 14, 600);
        calibration("one count under the cap passes", NORMAL, 4093, 5000, 5000, 5000, 600);

        // LONGEST SEARCH
        // Three capped discharges and one a count short of the cap in every step: the longest search that passes.
        case_name = "longest search";
        comparator.mode = NORMAL;
        comparator.trips = '{4093, 5000, 5000, 5000};
        comparator.index = 0;
        discharges = 0;
        frame_with(USER, 600, 1'b1, START_CAL, 4, 0);
        frame(ZERO, 0, 1'b1);
        frame(CAL, 511, 1'b0);
        frame(CAL, 512, 1'b0);
        frame(CAL, 512, 1'b0);
        frame(CAL, 513, 1'b0);
        later_steps(17);
        frame(ZERO, 0, 1'b0);
        frame(USER, 600, 1'b0);
        check(cal_done && trim_out === 12'hFFF && discharges == 72, "longest search did not pass");
        longest_ms = (done_time - start_time) * 1e-6;
        check(longest_ms <= 20.0, "longest search over 20 ms");
        $display("longest search: %0d steps, %0.2f ms from cal_start to cal_done", discharges / 4, longest_ms);
        frame(USER, 600, 1'b1);

        calibration("stuck-high comparator", STUCK_HIGH, 0, 0, 0, 0, 600);
        calibration("stuck-low comparator", STUCK_LOW, 0, 0, 0, 0, 600);

        // START HELD PAST THE END
        // A start still high after its calibration ends begins no other, the flags stay, and a load still works.
        case_name = "start held past the end";
        comparator.mode = STUCK_HIGH;
        comparator.index = 0;
        frame_with(USER, 600, 1'b1, HOLD_START, 4, 0);
        check(cal_busy === 1'b1, "cal_busy did not rise");
        frame(ZERO, 0, 1'b1);
        frame(CAL, 511, 1'b0);
        frame(CAL, 512, 1'b0);
        frame(CAL, 512, 1'b0);
        frame(CAL, 513, 1'b0);
        frame(ZERO, 0, 1'b0);
        frame(USER, 600, 1'b0);
        check(!busy_at_start && cal_fail && !cal_done, "flags after the held start's calibration");
        frame(USER, 600, 1'b1);
        frame_with(USER, 600, 1'b1, LOAD_TRIM, 5, 12'h0F0);
        frame(ZERO, 0, 1'b1);
        frame(USER, 600, 1'b0);
        check(trim_out === 12'h0F0, "trim_out did not take a load made while the start was held");
        check(!cal_busy && cal_fail && !cal_done, "the held start began another calibration");
        cal_start = 1'b0;
        frame(USER, 600, 1'b1);
        check(!cal_busy && cal_fail, "flags after the start fell");

        // LOADS AND STARTS DURING A CALIBRATION ARE IGNORED
        case_name = "requests while busy";
        comparator.mode = NORMAL;
        comparator.trips = '{200, 210, 210, 240};
        comparator.index = 0;
        frame_with(USER, 600, 1'b1, START_CAL, 4, 0);
        frame(ZERO, 0, 1'b1);
        frame_with(CAL, 511, 1'b0, LOAD_TRIM, 6, 12'h123);
        frame(CAL, 512, 1'b0);
        frame_with(CAL, 512, 1'b0, START_CAL, 6, 0);
        frame(CAL, 513, 1'b0);
        check(dut.q == 14'sd20, $sformatf("q = %0d, not 20", dut.q));
        comparator.trips = '{60, 50, 50, 60};
        later_steps(16);
        frame(ZERO, 0, 1'b0);
        frame_with(CAL, 511, 1'b0, LOAD_TRIM, 9, 12'h456);
        frame(CAL, 512, 1'b0);
        frame(CAL, 512, 1'b0);
        frame(CAL, 513, 1'b0);
        frame(ZERO, 0, 1'b0);
        frame(USER, 600, 1'b0);
        frame(USER, 600, 1'b1);
        check(!cal_busy && cal_done, "a start during the search began another");
        check(trim_out === 12'h000, "a load during the search changed the trim");

        // CLK_CAL STOPPED MID-DISCHARGE
        // The gate latch is closed with clk_cal stopped high and open with it stopped low.
        clock_stop("clk_cal stopped high", 1'b1);
        cal_clock_on = 1'b1;
        calibration("step after a high stop", NORMAL, 400, 390, 395, 420, 600);
        clock_stop("clk_cal stopped low", 1'b0);

        // A later step works once clk_cal runs again.
        cal_clock_on = 1'b1;
        calibration("step after an abort", NORMAL, 400, 390, 395, 420, 600);

        // RESET DURING A DISCHARGE
        case_name = "reset mid-discharge";
        comparator.trips = '{3000, 3000, 3000, 3000};
        comparator.index = 0;
        frame_with(USER, 600, 1'b1, START_CAL, 4, 0);
        frame(ZERO, 0, 1'b1);
        @(posedge sink_en);
        #1234;
        monitor_on = 1'b0;
        rst_n = 1'b0;
        #1 check_reset_state("just after rst_n fell");
        repeat (3) @(posedge clk_bit);
        #SETTLE check_reset_state("three edges into reset");
        code = 10'd777;
        @(negedge clk_bit) rst_n = 1'b1;
        repeat (2) @(posedge clk_bit);
        last_trim = trim_out;
        monitor_on = 1'b1;
        frame(USER, 777, 1'b0);
        frame(USER, 777, 1'b1);
        check(!cal_busy && !cal_done && !cal_fail, "flags after reset");

        finish_bench();
    end

    // CYCLE LIMIT
    // Stops a bench that hangs, after a number of clk_bit periods that +cycle_limit can set.
    int cycles = 0;
    int cycle_limit = 200000;

    initial void'($value$plusargs("cycle_limit=%d", cycle_limit));

    always @(posedge clk_bit) begin
        cycles++;
        if (cycles >= cycle_limit) begin
            $display("cycle limit reached after %0d clk_bit periods in %s", cycles, case_name);
            $fatal(1, "logic bench stopped at its cycle limit");
        end
    end

    // SUMMARY
    // The bench script reads these lines, and reads a log without the last one as a crash.
    task automatic finish_bench();
        $display("clk_bit periods = %0d", cycles);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of bench");
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "logic bench failed");
        $finish(0);
    endtask

endmodule
