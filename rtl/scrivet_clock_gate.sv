// Clock gate that latches its enable while the clock is low, as the kit's dlclkp cell does.
module scrivet_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic open;
    always_latch
        if (!clk) open = enable;
    assign gated = clk & open;
`endif

endmodule
