// Trim register that changes the bank only at the end of a code-0 frame.
module redac_trim_register (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_load,
    input  logic [11:0] trim_in,
    input  logic        cal_busy,
    input  logic        search_set,   // the search stages a trial, its result or the saved code
    input  logic [11:0] search_code,
    input  logic        frame_start,
    input  logic        frame_zero,
    output logic [11:0] trim_out,
    output logic [11:0] current,      // code that the bank will hold once nothing waits
    output logic        zero_request
);

    logic [11:0] staged;
    logic        pending;
    logic        capture;
    logic        apply;

    // A load during a calibration, or in the cycle that starts one, is dropped.
    assign capture = trim_load && !cal_busy && !search_set;
    assign apply = frame_start && frame_zero && pending;
    assign zero_request = capture || search_set || (pending && !apply);
    assign current = pending ? staged : trim_out;

    // CLOCK GATE
    // Every register here changes only on a capture, on a search code or while a code waits (pending falls
    // only on apply), so the clock stops once a staged code has reached the bank.
    logic active;
    logic trim_clock;

    assign active = capture || search_set || pending;

    redac_clock_gate trim_gate (.clk(clk), .enable(active), .gclk(trim_clock));

    // REGISTERS
    always_ff @(posedge trim_clock)
        if (search_set)   staged <= search_code;
        else if (capture) staged <= trim_in;

    always_ff @(posedge trim_clock or negedge rst_n)
        if (!rst_n) begin
            trim_out <= 12'd0;
            pending  <= 1'b0;
        end else begin
            if (apply) trim_out <= staged;
            pending <= zero_request;
        end

endmodule
