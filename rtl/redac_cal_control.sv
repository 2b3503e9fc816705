// Calibration controller in the clk_bit domain: step frames, trim search, comparator power, handshake and flags.
module redac_cal_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,         // synchronised cal_start
    input  logic [3:0]  period,
    input  logic        frame_start,
    input  logic        frame_cal,
    input  logic        done_cal,      // discharge done, in the clk_cal domain
    input  logic        low_all,       // every count of the step under 16
    input  logic        cap_all,       // every count of the step capped
    input  logic        negative,      // sign of q, steady once the step's last discharge is done
    input  logic [11:0] trim_current,  // code in use, or a load still waiting for its code-0 frame
    output logic        busy,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        abort,         // holds the clk_cal domain in reset
    output logic        request,       // discharge request
    output logic        power,         // comparator power
    output logic        zero_request,
    output logic        cal_request,
    output logic [9:0]  cal_code,
    output logic        hold,
    output logic        count_down,
    output logic        step_first,
    output logic        trim_set,      // stage trim_code in the trim register
    output logic [11:0] trim_code
);

    // FRAME ORDER
    // Stage 0 waits for a frame start, 1 is the code-0 frame at whose end the trial code reaches the bank,
    // 2 to 5 convert 511, 512, 512 and 513, and 6 is the code-0 frame that puts the result or the saved code back.
    logic [2:0] stage;
    logic       started;
    logic       measure;
    logic       measured;
    logic       waiting;
    logic       timeout;
    logic       step_end;
    logic       closing;
    logic [9:0] watchdog;
    logic       start_seen;
    logic       done;

    assign started = start && !start_seen && !busy;
    assign zero_request = busy && (stage == 3'd0 || stage == 3'd5);
    assign cal_request = busy && stage >= 3'd1 && stage <= 3'd4;
    assign cal_code = stage == 3'd1 ? 10'd511 : stage == 3'd4 ? 10'd513 : 10'd512;
    assign count_down = stage == 3'd3 || stage == 3'd4;
    assign step_first = stage == 3'd2;

    // The sequencer waits in period 14 of a conversion until the discharge is done.
    assign measure = busy && frame_cal && period == 4'd14;
    assign measured = request && done;
    assign waiting = measure && !measured;
    assign timeout = waiting && watchdog == 10'd1023;
    assign hold = waiting && !timeout;
    assign step_end = busy && frame_start && stage == 3'd5;
    assign closing = busy && frame_start && stage == 3'd6;

    // SEARCH
    // The bank's bits are tried from the largest. Each of the last three is measured in three steps and kept on a
    // majority, because their weights (0.2 to 0.7 LSB of mid-code step) are within the noise of q and no smaller
    // weight is left to make up a wrong decision. Above them the sub-binary bank's redundancy absorbs a wrong sign
    // near the target, so one step a bit is enough and a search takes 9 + 3 x 3 = 18 steps.
    logic [11:0] kept;      // bits decided so far
    logic [11:0] trial;     // one-hot bit under trial
    logic [11:0] saved;     // code put back on a failure
    logic [1:0]  repeats;   // steps already taken on this bit
    logic [1:0]  votes;     // of them, steps with q negative
    logic        failed;    // a discharge timed out in this step
    logic        step_fail;
    logic        majority;
    logic        decided;
    logic        keep;
    logic        last;
    logic [2:0]  tally;
    logic [11:0] kept_next;

    // A negative second difference means the mid-code step is too large, so the capacitance is too small.
    assign majority = |trial[2:0];
    assign tally = {1'b0, votes} + {2'b00, negative};
    assign keep = majority ? tally >= 3'd2 : negative;
    assign decided = !majority || repeats == 2'd2;
    assign kept_next = decided && keep ? kept | trial : kept;
    assign step_fail = failed || low_all || cap_all;

    assign last = decided && trial[0];
    assign trim_set = started || step_end;
    assign trim_code = started   ? 12'h800 :
                       step_fail ? saved :
                       last      ? kept_next :
                       decided   ? kept_next | trial >> 1 : kept | trial;

    // The search registers change only when a code is staged, so their clock is gated off between steps.
    logic search_clock;

    redac_clock_gate search_gate (.clk(clk), .enable(trim_set), .gclk(search_clock));

    always_ff @(posedge search_clock or negedge rst_n)
        if (!rst_n) begin
            kept    <= 12'd0;
            trial   <= 12'd0;
            saved   <= 12'd0;
            repeats <= 2'd0;
            votes   <= 2'd0;
        end else if (started) begin
            kept    <= 12'd0;
            trial   <= 12'h800;
            saved   <= trim_current;
            repeats <= 2'd0;
            votes   <= 2'd0;
        end else if (step_end && !step_fail) begin
            kept    <= kept_next;
            trial   <= decided ? trial >> 1 : trial;
            repeats <= decided ? 2'd0 : repeats + 2'd1;
            votes   <= decided ? 2'd0 : tally[1:0];
        end

    // START EDGE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_seen <= 1'b0;
        else        start_seen <= start;

    // STATE CLOCK
    // Every register below changes only while busy or on a start, so its clock stops while the controller is
    // idle. power and request are low by the time busy falls, and they are in the enable as well so that this
    // does not rest on the frame order.
    logic active;
    logic state_clock;

    assign active = busy || started || power || request;

    redac_clock_gate state_gate (.clk(clk), .enable(active), .gclk(state_clock));

    // The done synchroniser keeps a stale value while idle. done is read only in a conversion frame, which
    // comes after the code-0 frame that opens every calibration, so that value has long been flushed by then.
    redac_sync #(.STAGES(2)) done_sync (.clk(state_clock), .rst_n(rst_n), .in(done_cal), .out(done));

    // STATE AND FLAGS
    // cal_done and cal_fail stay high until the next calibration starts. A timeout ends the step at once and
    // leaves the clk_cal domain in reset, but the saved code still waits for a code-0 frame like any trim change.
    logic result_fail;

    always_ff @(posedge state_clock or negedge rst_n)
        if (!rst_n) begin
            busy        <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            abort       <= 1'b0;
            failed      <= 1'b0;
            result_fail <= 1'b0;
            stage       <= 3'd0;
        end else if (started) begin
            busy        <= 1'b1;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            abort       <= 1'b0;
            failed      <= 1'b0;
            result_fail <= 1'b0;
            stage       <= 3'd0;
        end else if (timeout) begin
            abort       <= 1'b1;
            failed      <= 1'b1;
            stage       <= 3'd5;
        end else if (step_end) begin
            result_fail <= step_fail;
            stage       <= step_fail || last ? 3'd6 : 3'd1;
        end else if (closing) begin
            busy        <= 1'b0;
            cal_done    <= !result_fail;
            cal_fail    <= result_fail;
        end else if (busy && frame_start) begin
            stage       <= stage + 3'd1;
        end

    // COMPARATOR POWER AND DISCHARGE REQUEST
    // The comparator wakes at release, one period ahead of the request that starts the sink.
    always_ff @(posedge state_clock or negedge rst_n)
        if (!rst_n) begin
            power   <= 1'b0;
            request <= 1'b0;
        end else begin
            power   <= busy && frame_cal && !timeout && (period == 4'd12 || period == 4'd13 || hold);
            request <= busy && frame_cal && !timeout && (period == 4'd13 || period == 4'd14) && !done;
        end

    // WATCHDOG
    always_ff @(posedge state_clock)
        if (busy && frame_cal && period == 4'd13) watchdog <= 10'd0;
        else if (waiting)                         watchdog <= watchdog + 10'd1;

endmodule
