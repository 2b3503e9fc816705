// Behavioural RC node with its trim bank, sink and comparator, driven by the logic's analog controls.
`timescale 1ns / 1ps

module redac_node_model (
    input  logic        drv_bit,
    input  logic        drv_rel,
    input  logic        sink_en,
    input  logic        comp_pwr,
    input  logic [11:0] trim,
    output logic        q
);

    localparam int NORMAL = 0;
    localparam int STUCK_HIGH = 1;
    localparam int STUCK_LOW = 2;

    localparam real T_BIT = 625e-9;
    localparam real R_NOMINAL = 180e3;
    localparam real C_FIXED = 3.6e-12;
    localparam real C_FINEST = 1.4e-15;
    localparam real RADIX = 1.9;
    localparam real I_SINK = 10e-9;
    localparam real WAKE = 100.0;          // ns from comp_pwr to a valid output
    localparam real CHANGE_LIMIT = 1e-3;   // node level at a trim change, far from forward-biasing a switch

    // SETTINGS
    real vdd = 1.8;
    real res_scale = 1.0;      // poly resistor against nominal
    real cap_scale = 1.0;      // every MIM capacitor against nominal
    real sink_scale = 1.0;     // sink current against its V/R value
    real trip_below = 75e-3;   // comparator trip point below VDD/2
    real noise = 0.0;          // rms of the trip point, drawn again for each discharge
    real comp_delay = 40e-9;
    real t_del = 20e-9;
    int  seed = 1;
    int  mode = NORMAL;

    // RECORD
    int  discharges = 0;
    int  capped = 0;            // discharges that the sink ended before a trip
    int  trim_changes = 0;
    int  bad_changes = 0;       // trim changes with the node above CHANGE_LIMIT
    real worst_change = 0.0;    // highest node level at a trim change

    // BANK
    function automatic real weight(input int k);
        return cap_scale * C_FINEST * RADIX ** k;
    endfunction

    function automatic real capacitance(input logic [11:0] code);
        real c;

        c = cap_scale * C_FIXED;
        for (int k = 0; k < 12; k++) if (code[k] === 1'b1) c += weight(k);
        return c;
    endfunction

    function automatic real resistance();
        return res_scale * R_NOMINAL;
    endfunction

    // The sink takes its current as V/R from the same poly, so its slope tracks 1/(RC).
    function automatic real sink_current();
        return sink_scale * I_SINK / res_scale;
    endfunction

    function automatic real trip_level();
        return vdd / 2 - trip_below;
    endfunction

    // IDEAL CONVERSIONS
    // With a = exp(-T/RC), V(511) - 2V(512) + V(513) = VDD (2a - 1 + a^9 - 2a^10) after the T_del pull-low.
    function automatic real ratio(input logic [11:0] code);
        return $exp(-T_BIT / (resistance() * capacitance(code)));
    endfunction

    function automatic real second_difference(input logic [11:0] code);
        real a;

        a = ratio(code);
        return vdd * $exp(-t_del / (resistance() * capacitance(code))) * (2 * a - 1 + a ** 9 - 2 * a ** 10);
    endfunction

    function automatic real midcode_step_lsb(input logic [11:0] code);
        real a;

        a = ratio(code);
        return 1024 * (1 - 2 * a + a ** 10);
    endfunction

    function automatic logic [11:0] best_trim();
        logic [11:0] best;
        real         smallest;
        real         size;

        best = 12'd0;
        smallest = 1e9;
        for (int code = 0; code < 4096; code++) begin
            size = second_difference(12'(code));
            if (size < 0.0) size = -size;
            if (size < smallest) begin
                smallest = size;
                best = 12'(code);
            end
        end
        return best;
    endfunction

    // NODE
    real         v = 0.0;
    realtime     t_last = 0;
    real         c_node = C_FIXED;
    logic [11:0] code_now = 12'd0;
    logic        driven = 1'b0;
    logic        released = 1'b0;
    logic        sinking = 1'b0;
    logic        tripped = 1'b0;
    event        arm;
    realtime     trip_at;

    // Brings the node to the present time under the controls that held since the last event.
    function automatic void advance();
        real dt;
        real target;

        dt = ($realtime - t_last) * 1e-9;
        if (!released) begin
            target = driven ? vdd : 0.0;
            v = target + (v - target) * $exp(-dt / (resistance() * c_node));
        end else if (sinking) begin
            v = v - sink_current() * dt / c_node;
            if (v < 0.0) v = 0.0;
        end
        t_last = $realtime;
    endfunction

    always @(drv_bit, drv_rel, sink_en, trim) begin
        advance();

        if (trim !== code_now) begin
            trim_changes++;
            if (v > worst_change) worst_change = v;
            if (v > CHANGE_LIMIT) bad_changes++;
            code_now = trim;
            c_node = capacitance(trim);
        end

        // The driver pulls the node low for T_del as it releases.
        if (drv_rel === 1'b1 && !released) v = v * $exp(-t_del / (resistance() * c_node));

        if (sink_en === 1'b1 && !sinking) begin
            real level;

            discharges++;
            level = trip_level() + noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
            if (sink_current() > 0.0) begin
                trip_at = $realtime + 1e9 * (comp_delay + (v > level ? (v - level) * c_node / sink_current() : 0.0));
                -> arm;
            end
        end
        // A reset drops drv_rel and sink_en in the same time step but in either order, so the pending trip is
        // dropped as soon as either falls.
        if (sinking && (sink_en !== 1'b1 || drv_rel !== 1'b1)) begin
            if (!tripped) capped++;
            disable waiter;
        end

        driven = drv_bit === 1'b1;
        released = drv_rel === 1'b1;
        sinking = sink_en === 1'b1 && released;
    end

    // COMPARATOR
    always @(arm) begin : waiter
        #(trip_at - $realtime);
        tripped = 1'b1;
    end

    // A node already under the trip point when the comparator wakes reads as tripped at once.
    always @(posedge comp_pwr) begin
        #WAKE;
        advance();
        if (comp_pwr && v < trip_level()) tripped = 1'b1;
    end

    always @(negedge comp_pwr) tripped = 1'b0;

    assign q = mode == STUCK_HIGH ? 1'b1 : mode == STUCK_LOW ? 1'b0 : comp_pwr && tripped;

endmodule
