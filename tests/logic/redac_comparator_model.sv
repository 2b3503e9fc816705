// Behavioural comparator that trips a set number of clk_cal periods after the sink starts, or sticks.
`timescale 1ns / 1ps

module redac_comparator_model (
    input  logic clk_cal,
    input  logic sink_en,
    input  logic comp_pwr,
    output logic q
);

    localparam int NORMAL = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW = 2;

    int   mode = NORMAL;
    int   trips[4] = '{100, 100, 100, 100};  // clk_cal periods from sink_en to the trip, one per discharge
    int   index = 0;
    logic tripped = 1'b0;

    always @(posedge sink_en) begin : discharge
        int periods;

        tripped = 1'b0;
        periods = trips[index % 4];
        index = index + 1;
        repeat (periods) @(posedge clk_cal);
        #3 tripped = 1'b1;
    end

    // The sink stopping at the cap ends a discharge that has not tripped.
    always @(negedge sink_en) disable discharge;

    always @(negedge comp_pwr) tripped = 1'b0;

    assign q = mode == STUCK_HIGH ? 1'b1 : mode == STUCK_LOW ? 1'b0 : tripped && comp_pwr;

endmodule
