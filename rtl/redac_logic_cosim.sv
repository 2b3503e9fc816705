// Wrapper that packs the logic ports into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module redac_logic_cosim (
    input  logic [27:0] inputs,
    output logic [20:0] outputs
);

    // d_cosim gives the first node of a vector its most significant bit, so these read in the order of the subcircuit.
    logic        clk_bit, clk_cal, rst_n, cal_start, trim_load, comp_q;
    logic [9:0]  code;
    logic [11:0] trim_in;
    logic        drv_bit, drv_rel, samp, sink_en, comp_pwr, cal_busy, cal_done, cal_fail, valid;
    logic [11:0] trim_out;

    assign {clk_bit, clk_cal, rst_n,
            code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7], code[8], code[9],
            cal_start, trim_load,
            trim_in[0], trim_in[1], trim_in[2], trim_in[3], trim_in[4], trim_in[5],
            trim_in[6], trim_in[7], trim_in[8], trim_in[9], trim_in[10], trim_in[11],
            comp_q} = inputs;

    assign outputs = {drv_bit, drv_rel, samp, sink_en, comp_pwr,
                      trim_out[0], trim_out[1], trim_out[2], trim_out[3], trim_out[4], trim_out[5],
                      trim_out[6], trim_out[7], trim_out[8], trim_out[9], trim_out[10], trim_out[11],
                      cal_busy, cal_done, cal_fail, valid};

    redac_logic logic_core (
        .clk_bit(clk_bit), .clk_cal(clk_cal), .rst_n(rst_n), .code(code), .cal_start(cal_start),
        .trim_load(trim_load), .trim_in(trim_in), .comp_q(comp_q), .drv_bit(drv_bit), .drv_rel(drv_rel),
        .samp(samp), .sink_en(sink_en), .comp_pwr(comp_pwr), .trim_out(trim_out), .cal_busy(cal_busy),
        .cal_done(cal_done), .cal_fail(cal_fail), .valid(valid)
    );

endmodule
