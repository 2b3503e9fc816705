// Reset that asserts at once and releases on the second clock edge.
module redac_reset_sync (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n
);

    logic [1:0] chain;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) chain <= 2'b00;
        else         chain <= {chain[0], 1'b1};

    assign rst_n = chain[1];

endmodule
