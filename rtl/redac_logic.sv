// Logic of the relaxation DAC: frame sequencer, trim register and the calibration search.
module redac_logic (
    input  logic        clk_bit,
    input  logic        clk_cal,
    input  logic        rst_n,
    input  logic [9:0]  code,
    input  logic        cal_start,
    input  logic        trim_load,
    input  logic [11:0] trim_in,
    input  logic        comp_q,
    output logic        drv_bit,
    output logic        drv_rel,
    output logic        samp,
    output logic        sink_en,
    output logic        comp_pwr,
    output logic [11:0] trim_out,
    output logic        cal_busy,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        valid
);

    // CLK_BIT DOMAIN
    logic       rst_bit_n;
    logic       start;
    logic [3:0] period;
    logic       frame_start;
    logic       frame_zero;
    logic       frame_cal;
    logic       hold;
    logic       trim_zero;
    logic       cal_zero;
    logic       cal_request;
    logic [9:0] cal_code;
    logic       abort;
    logic       request;
    logic       power;
    logic       count_down;
    logic       step_first;
    logic       trim_set;
    logic [11:0] trim_code;
    logic [11:0] trim_current;

    // CLK_CAL DOMAIN
    logic       cal_clock;
    logic       sink_on;
    logic       done_cal;
    logic       low_all;
    logic       cap_all;
    logic       negative;
    // Only the sign is used. The whole sum is kept through synthesis so that benches can read it by name.
    /* verilator lint_off UNUSEDSIGNAL */
    (* keep *) logic signed [13:0] q;
    /* verilator lint_on UNUSEDSIGNAL */

    redac_reset_sync reset_sync (.clk(clk_bit), .arst_n(rst_n), .rst_n(rst_bit_n));

    redac_sync #(.STAGES(2)) start_sync (.clk(clk_bit), .rst_n(rst_bit_n), .in(cal_start), .out(start));

    redac_sequencer sequencer (
        .clk(clk_bit), .rst_n(rst_bit_n), .code(code),
        .zero_request(trim_zero || cal_zero), .cal_request(cal_request), .cal_code(cal_code), .hold(hold),
        .period(period), .frame_start(frame_start), .frame_zero(frame_zero), .frame_cal(frame_cal),
        .drv_bit(drv_bit), .drv_rel(drv_rel), .samp(samp), .valid(valid)
    );

    redac_trim_register trim_register (
        .clk(clk_bit), .rst_n(rst_bit_n), .trim_load(trim_load), .trim_in(trim_in), .cal_busy(cal_busy),
        .search_set(trim_set), .search_code(trim_code), .frame_start(frame_start), .frame_zero(frame_zero),
        .trim_out(trim_out), .current(trim_current), .zero_request(trim_zero)
    );

    // q is read only after the synchronised done, by which time the clk_cal domain has stopped changing it.
    assign negative = q[13];

    redac_cal_control cal_control (
        .clk(clk_bit), .rst_n(rst_bit_n), .start(start), .period(period), .frame_start(frame_start),
        .frame_cal(frame_cal), .done_cal(done_cal), .low_all(low_all), .cap_all(cap_all),
        .negative(negative), .trim_current(trim_current), .busy(cal_busy), .cal_done(cal_done),
        .cal_fail(cal_fail), .abort(abort), .request(request),
        .power(power), .zero_request(cal_zero), .cal_request(cal_request), .cal_code(cal_code), .hold(hold),
        .count_down(count_down), .step_first(step_first), .trim_set(trim_set), .trim_code(trim_code)
    );

    // The clk_cal domain is reset at once on an abort, so a stopped clk_cal cannot leave the sink on.
    redac_clock_gate cal_gate (.clk(clk_cal), .enable(cal_busy), .gclk(cal_clock));

    redac_cal_counter cal_counter (
        .clk(cal_clock), .arst_n(rst_n && !abort), .request(request), .count_down(count_down),
        .step_first(step_first), .comp_q(comp_q), .sink_on(sink_on), .done(done_cal),
        .low_all(low_all), .cap_all(cap_all), .q(q)
    );

    // ANALOG ENABLES
    assign sink_en = sink_on && cal_busy;
    assign comp_pwr = power && cal_busy;

endmodule
