// Latch-based clock gate that passes clk while enable is high.
module redac_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    logic latched;

    // The latch only moves while clk is low, so gclk can never be cut short.
    always_latch
        if (!clk) latched = enable;

    assign gclk = clk & latched;
`endif

endmodule
