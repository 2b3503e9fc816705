// Lockstep testbench that holds the gate netlist to the RTL under seeded random stimulus.
`timescale 1ns / 1ps

module redac_gates_tb;

    localparam real T_BIT = 625.0;
    localparam real T_CAL = 62.5;
    localparam real SETTLE = 40.0;  // unit-delay gates settle well inside this

    // STIMULUS
    logic        clk_bit = 1'b0;
    logic        clk_cal = 1'b0;
    logic        rst_n = 1'b0;
    logic [9:0]  code = 10'd0;
    logic        cal_start = 1'b0;
    logic        trim_load = 1'b0;
    logic [11:0] trim_in = 12'd0;
    bit          cal_clock_on = 1'b1;

    always #(T_BIT / 2) clk_bit = !clk_bit;

    initial begin
        #7;
        forever begin
            #(T_CAL / 2);
            if (cal_clock_on) clk_cal = !clk_cal;
        end
    end

    // DESIGNS
    logic        rtl_comp_q, gate_comp_q;
    logic [20:0] rtl_out, gate_out;

    redac_logic rtl (
        .clk_bit, .clk_cal, .rst_n, .code, .cal_start, .trim_load, .trim_in, .comp_q(rtl_comp_q),
        .drv_bit(rtl_out[20]), .drv_rel(rtl_out[19]), .samp(rtl_out[18]), .sink_en(rtl_out[17]),
        .comp_pwr(rtl_out[16]), .trim_out(rtl_out[15:4]), .cal_busy(rtl_out[3]), .cal_done(rtl_out[2]),
        .cal_fail(rtl_out[1]), .valid(rtl_out[0])
    );

    // The netlist has its vector ports split into bits, in the order of the RTL, so it is connected by position.
    redac_logic_gates gates (
        clk_bit, clk_cal, rst_n, code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7],
        code[8], code[9], cal_start, trim_load, trim_in[0], trim_in[1], trim_in[2], trim_in[3], trim_in[4],
        trim_in[5], trim_in[6], trim_in[7], trim_in[8], trim_in[9], trim_in[10], trim_in[11], gate_comp_q,
        gate_out[20], gate_out[19], gate_out[18], gate_out[17], gate_out[16], gate_out[4], gate_out[5],
        gate_out[6], gate_out[7], gate_out[8], gate_out[9], gate_out[10], gate_out[11], gate_out[12],
        gate_out[13], gate_out[14], gate_out[15], gate_out[3], gate_out[2], gate_out[1], gate_out[0]
    );

    redac_comparator_model rtl_comparator (
        .clk_cal(clk_cal), .sink_en(rtl_out[17]), .comp_pwr(rtl_out[16]), .q(rtl_comp_q)
    );
    redac_comparator_model gate_comparator (
        .clk_cal(clk_cal), .sink_en(gate_out[17]), .comp_pwr(gate_out[16]), .q(gate_comp_q)
    );

    // COMPARISON
    int failures = 0;
    int compared = 0;
    bit compare_on = 1'b0;

    // q moves on clk_cal, so it is compared only between discharges.
    logic signed [13:0] gate_q;

    assign gate_q = {gates.\q[13] , gates.\q[12] , gates.\q[11] , gates.\q[10] , gates.\q[9] , gates.\q[8] ,
                     gates.\q[7] , gates.\q[6] , gates.\q[5] , gates.\q[4] , gates.\q[3] , gates.\q[2] ,
                     gates.\q[1] , gates.\q[0] };

    task automatic compare(input string edge_name);
        compared++;
        if (gate_out !== rtl_out || (!rtl_out[17] && gate_q !== rtl.q)) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t ns after %s: rtl %b q %0d, gates %b q %0d", $time / 1000, edge_name,
                         rtl_out, rtl.q, gate_out, gate_q);
        end
    endtask

    always @(posedge clk_bit) if (compare_on) #SETTLE compare("clk_bit rise");
    always @(negedge clk_bit) if (compare_on) #SETTLE compare("clk_bit fall");

    // RANDOM SEQUENCE
    int seed = 7;

    task automatic set_trips(input int low, input int high);
        for (int i = 0; i < 4; i++) begin
            int trip;
            trip = low + $urandom_range(high - low);
            rtl_comparator.trips[i] = trip;
            gate_comparator.trips[i] = trip;
        end
        rtl_comparator.index = 0;
        gate_comparator.index = 0;
    endtask

    initial begin
        void'($urandom(seed));
        #100;
        compare_on = 1'b1;
        repeat (3) @(negedge clk_bit);
        rst_n = 1'b1;

        for (int step = 0; step < 120; step++) begin
            repeat ($urandom_range(3, 40)) @(negedge clk_bit);
            case ($urandom_range(9))
                0, 1, 2, 3, 4: code = 10'($urandom);
                5, 6: begin
                    trim_in = 12'($urandom);
                    trim_load = 1'b1;
                    @(negedge clk_bit) trim_load = 1'b0;
                end
                7, 8: begin
                    set_trips(5, 600);
                    cal_start = 1'b1;
                    repeat (3) @(negedge clk_bit);
                    cal_start = 1'b0;
                end
                default: begin
                    // clk_cal stops for a while during a calibration
                    set_trips(3000, 5000);
                    cal_start = 1'b1;
                    repeat (3) @(negedge clk_bit);
                    cal_start = 1'b0;
                    repeat (60) @(negedge clk_bit);
                    cal_clock_on = 1'b0;
                    repeat (1100) @(negedge clk_bit);
                    cal_clock_on = 1'b1;
                end
            endcase
        end

        $display("compared = %0d", compared);
        $display("failures = %0d", failures);
        if (failures != 0 || compared < 1000) $fatal(1, "gate netlist differs from the RTL");
        $finish(0);
    end

endmodule
