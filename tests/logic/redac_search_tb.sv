// Self-checking testbench that runs the whole trim search of redac_logic around a behavioural node.
`timescale 1ns / 1ps

module redac_search_tb;

    localparam real T_BIT = 625.0;
    localparam real T_CAL = 62.5;
    localparam real SETTLE = 20.0;         // outputs are read this long after the clk_bit edge
    localparam real TOLERANCE = 2.0;       // finest bank weights between the reached and the best code
    localparam int  SEARCH_PERIODS = 40000;  // longest search: 18 steps with every discharge capped, and margin

    localparam int NORMAL = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW = 2;

    // DUT
    logic        clk_bit = 1'b0;
    logic        clk_cal = 1'b0;
    logic        rst_n = 1'b1;
    logic [9:0]  code = 10'd600;
    logic        cal_start = 1'b0;
    logic        trim_load = 1'b0;
    logic [11:0] trim_in = 12'd0;
    logic        comp_q;
    logic        drv_bit, drv_rel, samp, sink_en, comp_pwr, cal_busy, cal_done, cal_fail, valid;
    logic [11:0] trim_out;

    redac_logic dut (.*);

    redac_node_model node (
        .drv_bit(drv_bit), .drv_rel(drv_rel), .sink_en(sink_en), .comp_pwr(comp_pwr), .trim(trim_out), .q(comp_q)
    );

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
    int    failures = 0;
    int    unknown_outputs = 0;
    string case_name = "";
    int    worst_steps = 0;
    real   worst_ms = 0.0;

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            if (failures <= 30) $display("FAIL %0t ns %s: %s", $time / 1000, case_name, what);
        end
    endtask

    function automatic logic [20:0] outputs();
        return {drv_bit, drv_rel, samp, sink_en, comp_pwr, trim_out, cal_busy, cal_done, cal_fail, valid};
    endfunction

    function automatic int unknown_bits();
        logic [20:0] sample;
        int count;

        sample = outputs();
        count = 0;
        foreach (sample[i]) if (sample[i] !== 1'b0 && sample[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check_reset_state(input string when);
        int unknown;

        unknown = unknown_bits();
        unknown_outputs += unknown;
        check(unknown == 0, $sformatf("%0d unknown outputs %s", unknown, when));
        check(outputs() === '0, $sformatf("outputs not low %s", when));
    endtask

    // MONITORS
    bit          monitor_on = 1'b0;
    logic [11:0] last_trim = 12'd0;
    int          low_periods = 0;

    // Every output known, enables only during a calibration, and a trim change only after 16 periods with the
    // driver low and not released.
    always @(posedge clk_bit) begin
        #SETTLE;
        if (monitor_on) begin
            int unknown;

            unknown = unknown_bits();
            unknown_outputs += unknown;
            check(unknown == 0, "an output is unknown");
            if (trim_out !== last_trim)
                check(low_periods >= 16 && !samp, $sformatf("trim_out changed after %0d low periods", low_periods));
            check(!sink_en || (comp_pwr && cal_busy), "sink_en high without comp_pwr and cal_busy");
            check(!comp_pwr || cal_busy, "comp_pwr high while idle");
        end
        low_periods = drv_bit || drv_rel ? 0 : low_periods + 1;
        last_trim = trim_out;
    end

    // Extremes of the running sum, for the cases that must reach past 12 bits.
    int q_low = 0;
    int q_high = 0;

    always @(dut.q) begin
        if (dut.q < q_low) q_low = dut.q;
        if (dut.q > q_high) q_high = dut.q;
    end

    // STIMULUS
    task automatic pulse_start();
        @(negedge clk_bit) cal_start = 1'b1;
        repeat (3) @(negedge clk_bit);
        cal_start = 1'b0;
    endtask

    task automatic load_trim(input logic [11:0] value);
        @(negedge clk_bit);
        trim_in = value;
        trim_load = 1'b1;
        @(negedge clk_bit) trim_load = 1'b0;
    endtask

    task automatic wait_idle(input int limit);
        int periods;

        periods = 0;
        while (cal_busy !== 1'b0 && periods < limit) begin
            @(posedge clk_bit);
            periods++;
        end
        check(cal_busy === 1'b0, $sformatf("still busy after %0d clk_bit periods", limit));
    endtask

    task automatic set_node(input real res_scale, input real cap_scale, input real sink_scale,
                            input real trip_below, input real noise, input int mode);
        node.res_scale = res_scale;
        node.cap_scale = cap_scale;
        node.sink_scale = sink_scale;
        node.trip_below = trip_below;
        node.noise = noise;
        node.mode = mode;
    endtask

    // SEARCH
    // Runs one calibration with the node as set. A passing search must end on cal_done after 18 steps with a
    // capacitance within TOLERANCE finest weights of the code that zeroes the model's own second difference.
    // A failing one must end on cal_fail with the trim it started from.
    int          steps;
    logic [11:0] started_trim;

    task automatic search(input string name, input bit expect_fail);
        logic [11:0] best;
        logic [11:0] reached;
        int          first_discharge;
        int          first_capped;
        realtime     began;
        real         apart;
        real         ms;

        case_name = name;
        best = node.best_trim();
        started_trim = trim_out;
        first_discharge = node.discharges;
        first_capped = node.capped;
        q_low = 0;
        q_high = 0;
        began = $realtime;

        pulse_start();
        check(cal_busy === 1'b1, "cal_busy did not rise");
        wait_idle(SEARCH_PERIODS);
        ms = ($realtime - began) * 1e-6;
        reached = trim_out;
        steps = (node.discharges - first_discharge) / 4;

        if (expect_fail) begin
            check(cal_fail === 1'b1 && cal_done === 1'b0, $sformatf("cal_fail %b, cal_done %b", cal_fail, cal_done));
            check(trim_out === started_trim, $sformatf("trim_out %h, not put back to %h", trim_out, started_trim));
            $display("search %s: cal_fail after %0d steps, trim %h kept, %0.2f ms", name, steps, trim_out, ms);
        end else begin
            apart = (node.capacitance(trim_out) - node.capacitance(best)) / node.weight(0);
            check(cal_done === 1'b1 && cal_fail === 1'b0, $sformatf("cal_done %b, cal_fail %b", cal_done, cal_fail));
            check(steps == 18, $sformatf("%0d steps", steps));
            check(apart <= TOLERANCE && apart >= -TOLERANCE,
                  $sformatf("trim %h is %0.2f finest weights from the best code %h", trim_out, apart, best));
            $display("search %s: trim %h, best %h, %0.2f finest weights apart, mid-code step %0.3f LSB (best %0.3f), %0d steps, %0.2f ms, q from %0d to %0d, %0d capped",
                     name, trim_out, best, apart, node.midcode_step_lsb(trim_out), node.midcode_step_lsb(best),
                     steps, ms, q_low, q_high, node.capped - first_capped);
            if (steps > worst_steps) worst_steps = steps;
            if (ms > worst_ms) worst_ms = ms;
        end

        // The code reached stays on the bank.
        repeat (40) @(posedge clk_bit);
        check(trim_out === reached, "trim_out moved after the search");
    endtask

    // CASES
    logic [11:0] kept_trim;
    int          capped_before;
    int          bad_before_reset;
    real         worst_before_reset;

    initial begin
        // RESET
        // Every output must be known and low while reset is held, from power-up with the clocks stopped.
        case_name = "reset at power-up";
        #10 rst_n = 1'b0;
        #50 check_reset_state("with clocks stopped");
        bit_clock_on = 1'b1;
        repeat (5) @(posedge clk_bit);
        #SETTLE check_reset_state("with clocks running");
        @(negedge clk_bit) rst_n = 1'b1;
        repeat (2) @(posedge clk_bit);
        last_trim = trim_out;
        monitor_on = 1'b1;
        repeat (40) @(posedge clk_bit);

        // SEARCHES ACROSS THE RC SPREAD
        set_node(1.0, 1.0, 1.0, 75e-3, 0.0, NORMAL);
        search("nominal RC", 1'b0);
        set_node(1.14, 1.115, 1.0, 75e-3, 0.0, NORMAL);
        search("slow passives, RC 1.27", 1'b0);
        set_node(0.86, 0.885, 1.0, 75e-3, 0.0, NORMAL);
        search("fast passives, RC 0.76", 1'b0);
        set_node(0.85, 0.85, 1.0, 75e-3, 0.0, NORMAL);
        search("shortest RC in the bank's range, 0.72", 1'b0);
        set_node(1.17, 1.17, 1.0, 75e-3, 0.0, NORMAL);
        search("longest RC in the bank's range, 1.37", 1'b0);
        set_node(0.8, 0.8, 1.0, 75e-3, 0.0, NORMAL);
        search("RC 0.64, beyond the bank's top", 1'b0);
        check(trim_out === 12'hFFF, "the whole bank is not switched in");

        // Trip points at both ends of their window.
        set_node(1.0, 1.0, 1.0, 25e-3, 0.0, NORMAL);
        search("trip 25 mV under VDD/2", 1'b0);
        set_node(1.0, 1.0, 1.0, 125e-3, 0.0, NORMAL);
        search("trip 125 mV under VDD/2", 1'b0);

        // CAPPED DISCHARGES AND LARGE SUMS
        // A slow sink and a low trip point make the early trials far from the target outlast 4095 counts.
        set_node(1.15, 1.14, 0.6, 125e-3, 0.0, NORMAL);
        capped_before = node.capped;
        search("slow sink, RC 1.31, early discharges capped", 1'b0);
        check(node.capped > capped_before, "no discharge was capped");

        // A short RC with a low trip point takes the running sum past 12 bits.
        set_node(0.86, 0.85, 1.0, 125e-3, 0.0, NORMAL);
        search("RC 0.73, trip 125 mV under VDD/2, large negative sum", 1'b0);
        check(q_low < -2048, $sformatf("the running sum only reached %0d", q_low));

        // COMPARATOR NOISE
        // 0.1 mV rms on the trip point of each discharge is 1.6 counts rms on q.
        node.seed = 7;
        set_node(1.0, 1.0, 1.0, 75e-3, 0.1e-3, NORMAL);
        search("trip noise 0.1 mV rms, RC 1.0", 1'b0);
        set_node(1.07, 1.03, 1.0, 75e-3, 0.1e-3, NORMAL);
        search("trip noise 0.1 mV rms, RC 1.10", 1'b0);

        // TRIM LOAD DURING A CONVERSION
        // A load takes effect after a code-0 frame, and the next failure puts it back.
        case_name = "trim load during a conversion";
        set_node(1.0, 1.0, 1.0, 75e-3, 0.0, NORMAL);
        wait (dut.period == 4'd6);
        load_trim(12'h5A5);
        repeat (40) @(posedge clk_bit);
        check(trim_out === 12'h5A5, "trim_out did not take the loaded code");

        // FAILURES
        set_node(1.0, 1.0, 1.0, 75e-3, 0.0, STUCK_HIGH);
        search("comparator stuck high", 1'b1);
        check(steps == 1, $sformatf("%0d steps before the failure", steps));
        set_node(1.0, 1.0, 1.0, 75e-3, 0.0, STUCK_LOW);
        search("comparator stuck low", 1'b1);
        check(steps == 1, $sformatf("%0d steps before the failure", steps));
        set_node(1.0, 1.0, 0.0, 75e-3, 0.0, NORMAL);
        search("dead sink", 1'b1);

        // A comparator that sticks part way through the search.
        set_node(1.0, 1.0, 1.0, 75e-3, 0.0, NORMAL);
        fork
            begin
                @(posedge cal_busy);
                repeat (25) @(posedge sink_en);
                node.mode = STUCK_HIGH;
            end
        join_none
        search("comparator stuck high after six steps", 1'b1);
        check(steps == 7, $sformatf("%0d steps before the failure", steps));

        // CLK_CAL STOPPED MID-DISCHARGE
        // It stops high in one run and low in the other, both in the fifth step.
        for (int level = 1; level >= 0; level--) begin
            set_node(1.0, 1.0, 1.0, 75e-3, 0.0, NORMAL);
            fork
                begin
                    @(posedge cal_busy);
                    repeat (17) @(posedge sink_en);
                    repeat (200) @(posedge clk_cal);
                    if (level == 0) @(negedge clk_cal);
                    cal_clock_on = 1'b0;
                end
            join_none
            search(level ? "clk_cal stopped high mid-discharge" : "clk_cal stopped low mid-discharge", 1'b1);
            check(sink_en === 1'b0 && comp_pwr === 1'b0, "sink_en or comp_pwr left high");
            cal_clock_on = 1'b1;
        end
        set_node(1.0, 1.0, 1.0, 75e-3, 0.0, NORMAL);
        search("search after clk_cal runs again", 1'b0);

        // REQUESTS DURING A SEARCH
        // A load and a second start in the middle of a search are both ignored.
        set_node(1.1, 0.95, 1.0, 75e-3, 0.0, NORMAL);
        fork
            begin
                @(posedge cal_busy);
                repeat (30) @(posedge sink_en);
                load_trim(12'h111);
                repeat (9) @(posedge sink_en);
                pulse_start();
            end
        join_none
        search("load and start during a search", 1'b0);
        kept_trim = trim_out;
        repeat (60) @(posedge clk_bit);
        check(trim_out === kept_trim, "a load during the search was applied afterwards");

        // RESET DURING A SEARCH
        // Reset clears the trim at once whatever the node holds, so its trim change is left out of the node check.
        case_name = "reset mid-search";
        bad_before_reset = node.bad_changes;
        worst_before_reset = node.worst_change;
        fork
            pulse_start();
        join_none
        @(posedge cal_busy);
        repeat (10) @(posedge sink_en);
        #2345;
        monitor_on = 1'b0;
        rst_n = 1'b0;
        #1 check_reset_state("just after rst_n fell");
        node.bad_changes = bad_before_reset;
        node.worst_change = worst_before_reset;
        repeat (3) @(posedge clk_bit);
        #SETTLE check_reset_state("three edges into reset");
        @(negedge clk_bit) rst_n = 1'b1;
        repeat (2) @(posedge clk_bit);
        last_trim = trim_out;
        monitor_on = 1'b1;
        repeat (40) @(posedge clk_bit);
        check(!cal_busy && !cal_done && !cal_fail && trim_out === 12'd0, "state after reset");
        search("search after a reset", 1'b0);

        // R8 ON THE NODE
        case_name = "node at trim changes";
        check(node.bad_changes == 0, $sformatf("%0d of %0d trim changes with the node above 1 mV",
                                               node.bad_changes, node.trim_changes));
        $display("trim changes %0d, highest node level at a change %0.1f uV", node.trim_changes,
                 node.worst_change * 1e6);
        $display("longest passing search %0d steps, %0.2f ms", worst_steps, worst_ms);
        finish_bench();
    end

    // CYCLE LIMIT
    // Stops a bench that hangs, after a number of clk_bit periods that +cycle_limit can set.
    int cycles = 0;
    int cycle_limit = 400000;

    initial void'($value$plusargs("cycle_limit=%d", cycle_limit));

    always @(posedge clk_bit) begin
        cycles++;
        if (cycles >= cycle_limit) begin
            $display("cycle limit reached after %0d clk_bit periods in %s", cycles, case_name);
            $fatal(1, "search bench stopped at its cycle limit");
        end
    end

    // SUMMARY
    // The bench script reads these lines, and reads a log without the last one as a crash.
    task automatic finish_bench();
        $display("clk_bit periods = %0d", cycles);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of bench");
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "search bench failed");
        $finish(0);
    endtask

endmodule
