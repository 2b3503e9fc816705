// Frame sequencer that streams the code to the driver and times release, sampling and valid.
module redac_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    input  logic       zero_request,  // next frame converts 0 and is not sampled
    input  logic       cal_request,   // next frame converts cal_code for a calibration
    input  logic [9:0] cal_code,
    input  logic       hold,          // stay in the present period
    output logic [3:0] period,
    output logic       frame_start,   // this edge starts period 0
    output logic       frame_zero,
    output logic       frame_cal,
    output logic       drv_bit,
    output logic       drv_rel,
    output logic       samp,
    output logic       valid
);

    // PERIOD COUNTER
    logic [3:0] gray;
    logic [3:0] next;

    assign period = {gray[3], gray[3] ^ gray[2], gray[3] ^ gray[2] ^ gray[1], ^gray};
    assign next = hold ? period : period + 4'd1;
    assign frame_start = !hold && period == 4'd15;

    // Reset leaves the counter in period 15, so the first edge after release starts a frame.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) gray <= 4'b1000;
        else        gray <= next ^ (next >> 1);

    // FRAME REGISTER
    // These registers load only as a frame starts, so their clock is gated by frame_start and needs no enable.
    logic       frame_clock;
    logic [9:0] frame_code;

    redac_clock_gate frame_gate (.clk(clk), .enable(frame_start), .gclk(frame_clock));

    always_ff @(posedge frame_clock)
        frame_code <= cal_request ? cal_code : zero_request ? 10'd0 : code;

    always_ff @(posedge frame_clock or negedge rst_n)
        if (!rst_n) begin
            frame_zero <= 1'b1;
            frame_cal  <= 1'b0;
        end else begin
            frame_zero <= zero_request && !cal_request;
            frame_cal  <= cal_request;
        end

    // BIT MULTIPLEXER
    // Periods 3 to 12 carry b0 to b9, every other period drives 0.
    logic [15:0] frame_bits;
    logic        code_bit;

    assign frame_bits = {3'b000, frame_code, 3'b000};
    assign code_bit = frame_bits[next];

    // DRIVER AND SAMPLING CONTROLS
    // A code-0 frame keeps the driver low through periods 13 to 15, so the node has 16 periods to clear before
    // a trim change.
    logic user_frame;
    logic track;
    logic keep;

    assign user_frame = !frame_zero && !frame_cal;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            drv_bit <= 1'b0;
            drv_rel <= 1'b0;
            track   <= 1'b0;
            valid   <= 1'b0;
        end else begin
            drv_bit <= code_bit;
            drv_rel <= next >= 4'd13 && !frame_zero;
            track   <= next >= 4'd13 && user_frame;
            valid   <= frame_start && user_frame;
        end

    // The hold switch must open half a period before the clear, so keep drops on the falling edge in period 15.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) keep <= 1'b0;
        else        keep <= period != 4'd15;

    assign samp = track & keep;

endmodule
