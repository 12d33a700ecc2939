// VSSM trim search: steps the ladder code up from zero until the comparator flips.
module scrivet_trim (
    input  logic       clk,       // macro clock, 100 MHz
    input  logic       trim_clk,  // trim clock, 10 MHz
    input  logic       rst_n,     // asynchronous, active low
    input  logic       trim_req,  // rising edge starts a search
    input  logic       cmp,       // high when VSSM is above VREF_VSSM
    output logic [5:0] code,
    output logic       busy,
    output logic       fail,
    output logic       own,       // CLK domain: writes are ignored while high
    output logic       search     // trim domain: array switch and replica load on
);

    localparam int unsigned OWN_DELAY = 4;      // CLK cycles of synchronised take before the search owns the array
    localparam int unsigned SETTLE_CLOCKS = 2;  // trim clocks for the follower gate to settle after the replica load goes

    typedef enum logic [2:0] {
        IDLE,
        WAIT_OWN,
        STEP,
        SETTLE,
        RELEASE
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] rst_sync;
    always_ff @(posedge trim_clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire trim_rst_n = rst_sync[1];

    // REQUEST EDGE
    logic [2:0] req_sync;
    always_ff @(posedge trim_clk or negedge trim_rst_n)
        if (!trim_rst_n) req_sync <= 3'b000;
        else             req_sync <= {req_sync[1:0], trim_req};
    wire req_rise = req_sync[1] & ~req_sync[2];

    // TRIM CLOCK GATE
    // Only the two synchronisers above run on the free trim clock. The rest holds its state in
    // IDLE and is clocked again by the request edge that ends it. It is also clocked while the
    // reset synchroniser holds it, because d_cosim's Verilator model resets only on an edge and
    // sees none when RST_N is low from the start.
    state_t state;
    logic   trim_gated;
    scrivet_clock_gate trim_gate (.clk(trim_clk), .enable(!trim_rst_n || state != IDLE || req_rise),
                                  .gated(trim_gated));

    // OWNERSHIP BACK IN THE TRIM DOMAIN
    // Reset leaves the array owned, so the power-up search starts without waiting for CLK.
    logic [1:0] own_sync;
    always_ff @(posedge trim_gated or negedge trim_rst_n)
        if (!trim_rst_n) own_sync <= 2'b11;
        else             own_sync <= {own_sync[0], own};
    wire own_trim = own_sync[1];

    // SEARCH
    logic       want;    // BUSY's trim side: search pending, running or settling
    logic       take;    // asks the CLK domain for the array
    logic       wake;    // CLK domain clock enable
    logic       again;   // request taken during a search or its hand-back, runs once that ends
    logic [1:0] settle;  // trim clocks left before the array is handed back

    always_ff @(posedge trim_gated or negedge trim_rst_n) begin
        if (!trim_rst_n) begin
            state  <= WAIT_OWN;
            want   <= 1'b1;
            take   <= 1'b1;
            wake   <= 1'b1;
            again  <= 1'b0;
            code   <= '0;
            fail   <= 1'b0;
            settle <= 2'd0;
        end else begin
            // A request during WAIT_OWN is served by the search about to start, so only
            // one taken while stepping, settling or handing back is kept for another search.
            if (req_rise && (state == STEP || state == SETTLE || state == RELEASE))
                again <= 1'b1;

            case (state)
                IDLE:
                    if (req_rise) begin
                        state <= WAIT_OWN;
                        want  <= 1'b1;
                        wake  <= 1'b1;
                    end
                WAIT_OWN: begin
                    // take rises a trim clock after wake, so the CLK domain's first gated edge
                    // meets registers whose inputs equal their state.
                    take <= 1'b1;
                    if (own_trim) begin
                        state <= STEP;
                        code  <= '0;
                        fail  <= 1'b0;
                    end
                end
                STEP:
                    if (cmp) begin
                        state  <= SETTLE;
                        settle <= 2'(SETTLE_CLOCKS - 1);
                        fail   <= (code == 6'd0);
                    end else if (code == 6'd63) begin
                        state  <= SETTLE;
                        settle <= 2'(SETTLE_CLOCKS - 1);
                        fail   <= 1'b1;
                    end else begin
                        code <= code + 6'd1;
                    end
                SETTLE:
                    if (settle == 2'd0) begin
                        // The array stays owned into the next search, so BUSY never drops between them.
                        if (again || req_rise) begin
                            state <= WAIT_OWN;
                            again <= 1'b0;
                        end else begin
                            state <= RELEASE;
                            want  <= 1'b0;
                            take  <= 1'b0;
                        end
                    end else begin
                        settle <= settle - 2'd1;
                    end
                RELEASE: begin
                    // wake falls only once own is seen low here, so the CLK domain's last gated
                    // edge also meets registers whose inputs equal their state.
                    if (req_rise) want <= 1'b1;
                    if (!own_trim) begin
                        if (again || req_rise) begin
                            state <= WAIT_OWN;
                            want  <= 1'b1;
                            again <= 1'b0;
                        end else begin
                            state <= IDLE;
                            wake  <= 1'b0;
                        end
                    end
                end
                default: begin
                    state <= RELEASE;
                    want  <= 1'b0;
                    take  <= 1'b0;
                end
            endcase
        end
    end

    assign search = (state == STEP);

    // OWNERSHIP IN THE CLK DOMAIN
    // Reset sets own directly, so a write can never be latched during or just after reset.
    logic       clk_gated;
    logic [1:0] take_sync;
    logic [2:0] held;
    scrivet_clock_gate clk_gate (.clk(clk), .enable(wake), .gated(clk_gated));

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            take_sync <= 2'b11;
            held      <= 3'(OWN_DELAY - 1);
            own       <= 1'b1;
        end else begin
            take_sync <= {take_sync[0], take};
            if (!take_sync[1]) begin
                held <= '0;
                own  <= 1'b0;
            end else if (held == 3'(OWN_DELAY - 1)) begin
                own <= 1'b1;
            end else begin
                held <= held + 3'd1;
            end
        end
    end

    // BUSY stays high until the CLK domain has let go, so a low pin means writes are taken.
    assign busy = want | own;

endmodule
