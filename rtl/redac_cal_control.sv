// Calibration step controller in the clk_bit domain: frame order, comparator power, handshake and flags.
module redac_cal_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,        // synchronised cal_start
    input  logic [3:0] period,
    input  logic       frame_start,
    input  logic       frame_cal,
    input  logic       done,         // synchronised discharge done
    input  logic       low_all,      // every count of the step under 16
    input  logic       cap_all,      // every count of the step capped
    output logic       busy,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       abort,        // holds the clk_cal domain in reset
    output logic       request,      // discharge request
    output logic       power,        // comparator power
    output logic       zero_request,
    output logic       cal_request,
    output logic [9:0] cal_code,
    output logic       hold,
    output logic       count_down,
    output logic       step_first
);

    // FRAME ORDER
    // stage 0 waits for a frame start, 1 is the code-0 frame, 2 to 5 convert 511, 512, 512 and 513.
    logic [2:0] stage;
    logic       started;
    logic       measure;
    logic       measured;
    logic       waiting;
    logic       timeout;
    logic       step_end;
    logic [9:0] watchdog;
    logic       start_seen;

    assign started = start && !start_seen && !busy;
    assign zero_request = busy && stage == 3'd0;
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

    // START EDGE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_seen <= 1'b0;
        else        start_seen <= start;

    // STATE AND FLAGS
    // cal_done and cal_fail stay high until the next calibration starts.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy     <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            abort    <= 1'b0;
            stage    <= 3'd0;
        end else if (started) begin
            busy     <= 1'b1;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            abort    <= 1'b0;
            stage    <= 3'd0;
        end else if (timeout) begin
            busy     <= 1'b0;
            cal_fail <= 1'b1;
            abort    <= 1'b1;
        end else if (step_end) begin
            busy     <= 1'b0;
            cal_done <= !(low_all || cap_all);
            cal_fail <= low_all || cap_all;
        end else if (busy && frame_start) begin
            stage    <= stage + 3'd1;
        end

    // COMPARATOR POWER AND DISCHARGE REQUEST
    // The comparator wakes at release, one period ahead of the request that starts the sink.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            power   <= 1'b0;
            request <= 1'b0;
        end else begin
            power   <= busy && frame_cal && !timeout && (period == 4'd12 || period == 4'd13 || hold);
            request <= busy && frame_cal && !timeout && (period == 4'd13 || period == 4'd14) && !done;
        end

    // WATCHDOG
    always_ff @(posedge clk)
        if (busy && frame_cal && period == 4'd13) watchdog <= 10'd0;
        else if (waiting)                         watchdog <= watchdog + 10'd1;

endmodule
