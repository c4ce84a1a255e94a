module haifrac_lockdet (
    input  logic clk,
    input  logic reset_n,
    input  logic ckdiv,
    input  logic rst_n,

    input  logic released,
    output logic lock,
    output logic lost,
    output logic error
);
    localparam logic [9:0] SETTLE_CYCLES = 10'd100;
    localparam logic [9:0] LOCK_LIMIT_CYCLES = 10'd1000;

    // ckdiv reset release
    logic [1:0] ckdiv_reset_sync;
    logic ckdiv_reset_n;

    always_ff @(posedge ckdiv or negedge rst_n)
        if (!rst_n) ckdiv_reset_sync <= '0;
        else ckdiv_reset_sync <= {ckdiv_reset_sync[0], 1'b1};

    assign ckdiv_reset_n = ckdiv_reset_sync[1];

    // divided edge count, free running
    // It crosses to clk in Gray code through two flops. The register changes one bit an edge and
    // its path to the first flop needs only a skew limit of one ckdiv period.
    logic [3:0] divided_count, divided_gray;

    always_ff @(posedge ckdiv or negedge ckdiv_reset_n)
        if (!ckdiv_reset_n) begin
            divided_count <= '0;
            divided_gray <= '0;
        end else begin
            divided_count <= divided_count + 4'd1;
            divided_gray <= divided_count ^ (divided_count >> 1);
        end

    logic [3:0] gray_meta, gray_sync, sampled, previous, step;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            previous <= '0;
        end else begin
            gray_meta <= divided_gray;
            gray_sync <= gray_meta;
            previous <= sampled;
        end

    always_comb
        for (int i = 0; i <= 3; i++)
            sampled[i] = ^(gray_sync >> i);

    assign step = sampled - previous;

    // running difference of divided and reference edges, held to -8..7
    logic signed [3:0] difference;
    logic signed [5:0] advanced;
    logic clear, outside;

    assign advanced = 6'(difference) + 6'(step) - 6'sd1;
    assign outside = difference > 4'sd1 || difference < -4'sd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) difference <= '0;
        else if (clear) difference <= '0;
        else if (advanced > 6'sd7) difference <= 4'sd7;
        else if (advanced < -6'sd8) difference <= -4'sd8;
        else difference <= advanced[3:0];

    // qualification
    // The difference is cleared at release and again once the loop has settled, because the
    // synchroniser's one-edge ambiguity at the first clearing could otherwise hold it at 2.
    typedef enum logic [2:0] {DISARMED, SETTLING, QUALIFYING, LOCKED, STOPPED} state_t;

    state_t state;
    logic [9:0] timer;
    logic [7:0] qualified;

    assign clear = state == DISARMED || (state == SETTLING && timer == SETTLE_CYCLES - 10'd1);
    // lock falls with released, a cycle ahead of the state
    assign lock = state == LOCKED && released;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= DISARMED;
            timer <= '0;
            qualified <= '0;
            lost <= 1'b0;
            error <= 1'b0;
        end else begin
            lost <= 1'b0;
            error <= 1'b0;
            if (timer != LOCK_LIMIT_CYCLES) timer <= timer + 10'd1;

            if (!released) begin
                state <= DISARMED;
                timer <= '0;
            end else
                case (state)
                    DISARMED:
                        state <= SETTLING;
                    SETTLING:
                        if (timer == SETTLE_CYCLES - 10'd1) begin
                            state <= QUALIFYING;
                            qualified <= '0;
                        end
                    QUALIFYING:
                        if (outside || timer == LOCK_LIMIT_CYCLES) begin
                            state <= STOPPED;
                            error <= 1'b1;
                        end else begin
                            qualified <= qualified + 8'd1;
                            if (qualified == 8'd255) state <= LOCKED;
                        end
                    LOCKED:
                        if (outside) begin
                            state <= STOPPED;
                            lost <= 1'b1;
                        end
                    default: ;
                endcase
        end
endmodule
