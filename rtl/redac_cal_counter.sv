// Discharge counter in the gated clk_cal domain: sink enable, trip synchroniser and the signed sum q.
module redac_cal_counter (
    input  logic               clk,         // gated clk_cal
    input  logic               arst_n,
    input  logic               request,     // from the clk_bit domain
    input  logic               count_down,  // steady while request is high
    input  logic               step_first,  // steady while request is high
    input  logic               comp_q,
    output logic               sink_on,
    output logic               done,
    output logic               low_all,
    output logic               cap_all,
    output logic signed [13:0] q
);

    // SYNCHRONISERS
    logic rst_n;
    logic requested;
    logic tripped;

    redac_reset_sync reset_sync (.clk(clk), .arst_n(arst_n), .rst_n(rst_n));
    redac_sync #(.STAGES(2)) request_sync (.clk(clk), .rst_n(rst_n), .in(request), .out(requested));

    // A single stage has a whole clk_cal period to settle, and a late trip moves a count by one at most.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) tripped <= 1'b0;
        else        tripped <= comp_q;

    // DISCHARGE
    logic [11:0] length;
    logic        stop;

    assign stop = tripped || length == 12'd4095;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sink_on <= 1'b0;
            done    <= 1'b0;
            low_all <= 1'b0;
            cap_all <= 1'b0;
            length  <= 12'd0;
            q       <= 14'sd0;
        end else if (sink_on) begin
            if (stop) begin
                sink_on <= 1'b0;
                done    <= 1'b1;
                low_all <= low_all && length < 12'd16;
                cap_all <= cap_all && length == 12'd4095;
            end else begin
                length  <= length + 12'd1;
                q       <= count_down ? q - 14'sd1 : q + 14'sd1;
            end
        end else if (done) begin
            if (!requested) done <= 1'b0;
        end else if (requested) begin
            sink_on <= 1'b1;
            length  <= 12'd0;
            if (step_first) begin
                low_all <= 1'b1;
                cap_all <= 1'b1;
                q       <= 14'sd0;
            end
        end

endmodule
