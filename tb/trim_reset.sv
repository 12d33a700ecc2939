// Icarus reset test of the trim search: no output bit may be unknown once RST_N has risen.
`timescale 1ns / 1ps

// "Every level" is 0 and 1 on each of CLK, TRIM_CLK, TRIM_REQ and CMP. A mode is one of the
// sixteen combinations held with both clocks stopped, or one of the four TRIM_REQ and CMP
// combinations with both clocks running. x and z are never driven, because an unknown input
// may rightly give an unknown output.
module trim_reset_case #(
    parameter int DURING = 0,  // mode held as RST_N rises
    parameter int AFTER  = 0   // first mode after the release
) (
    output int unknowns,
    output int samples
);

    localparam int MODES = 20;
    localparam real HOLD_RESET = 130.0;  // ns each mode is held in reset
    localparam real HOLD_AFTER = 310.0;  // ns each mode is held after the release
    localparam real SAMPLE = 7.3;        // ns between samples, never on a clock edge

    logic       clk = 1'b0, trim_clk = 1'b0, rst_n, trim_req = 1'b0, cmp = 1'b0;
    logic [5:0] code;
    logic       busy, fail, own, search;
    logic       running = 1'b0;
    logic       released = 1'b0;

    scrivet_trim dut (.*);

    // CLOCKS
    always begin
        #5.0;
        if (running) clk = ~clk;
    end

    initial begin
        #23.7;
        forever begin
            #50.0;
            if (running) trim_clk = ~trim_clk;
        end
    end

    task automatic apply(input int mode);
        if (mode < 16) begin
            running = 1'b0;
            {clk, trim_clk, trim_req, cmp} = 4'(mode);
        end else begin
            running = 1'b1;
            {trim_req, cmp} = 2'(mode - 16);
        end
    endtask

    // STIMULUS
    // Reset walks every mode and ends on DURING, then the release walks every mode from AFTER.
    // RST_N starts unknown, so its fall at 1 ns is an edge for the asynchronous resets.
    initial begin
        rst_n = 1'bx;
        #1.0 rst_n = 1'b0;
        for (int step = 1; step <= MODES; step++) begin
            apply((DURING + step) % MODES);
            #(HOLD_RESET);
        end
        rst_n    = 1'b1;
        released = 1'b1;
        for (int step = 0; step < MODES; step++) begin
            apply((AFTER + step) % MODES);
            #(HOLD_AFTER);
        end
        released = 1'b0;
    end

    // SAMPLES
    initial begin
        unknowns = 0;
        samples  = 0;
        wait (released);
        while (released) begin
            #(SAMPLE);
            samples++;
            foreach (code[bit_index])
                if (code[bit_index] !== 1'b0 && code[bit_index] !== 1'b1) unknowns++;
            if (busy !== 1'b0 && busy !== 1'b1) unknowns++;
            if (fail !== 1'b0 && fail !== 1'b1) unknowns++;
            if (own !== 1'b0 && own !== 1'b1) unknowns++;
            if (search !== 1'b0 && search !== 1'b1) unknowns++;
        end
    end

endmodule

module trim_reset;

    localparam int MODES = 20;
    localparam int CASES = MODES * MODES;

    int unknowns[CASES];
    int samples[CASES];

    for (genvar during = 0; during < MODES; during++) begin : reset_mode
        for (genvar after = 0; after < MODES; after++) begin : release_mode
            trim_reset_case #(.DURING(during), .AFTER(after)) run (
                .unknowns(unknowns[during * MODES + after]),
                .samples (samples[during * MODES + after])
            );
        end
    end

    initial begin
        int total_unknowns, total_samples;
        #(1.0 + MODES * 130.0 + MODES * 310.0 + 50.0);
        total_unknowns = 0;
        total_samples  = 0;
        for (int index = 0; index < CASES; index++) begin
            if (unknowns[index] != 0)
                $display("failed: RST_N held in mode %0d, released into mode %0d: %0d unknown output bits",
                         index / MODES, index % MODES, unknowns[index]);
            total_unknowns += unknowns[index];
            total_samples += samples[index];
        end
        $display("%0d samples after release", total_samples);
        $display("trim_rtl.reset_unknowns = %0d", total_unknowns);
        $finish;
    end

endmodule
