module haifrac_band (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        ckq,
    input  logic        rst_n,

    input  logic        go,
    input  logic        abort,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    input  logic [2:0]  tolerance,

    output logic        busy,
    output logic [3:0]  band,
    output logic        done,
    output logic [3:0]  found,
    output logic        error
);
    localparam int COUNT_BITS = 9;
    localparam logic [3:0] SETTLE_CYCLES = 4'd8;
    localparam logic [6:0] WINDOW_CYCLES = 7'd64;

    // ckq reset release
    logic [1:0] ckq_reset_sync;
    logic ckq_reset_n;

    always_ff @(posedge ckq or negedge rst_n)
        if (!rst_n) ckq_reset_sync <= '0;
        else ckq_reset_sync <= {ckq_reset_sync[0], 1'b1};

    assign ckq_reset_n = ckq_reset_sync[1];

    // ckq edge count, free running
    // The count crosses to clk in Gray code through two flops, so a sample is at most one edge
    // old. The Gray register changes one bit an edge, and its path to the first flop needs only
    // a skew limit of one ckq period.
    logic [COUNT_BITS-1:0] ckq_count, ckq_gray;

    always_ff @(posedge ckq or negedge ckq_reset_n)
        if (!ckq_reset_n) begin
            ckq_count <= '0;
            ckq_gray <= '0;
        end else begin
            ckq_count <= ckq_count + 1'b1;
            ckq_gray <= ckq_count ^ (ckq_count >> 1);
        end

    logic [COUNT_BITS-1:0] gray_meta, gray_sync, sampled;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= ckq_gray;
            gray_sync <= gray_meta;
        end

    always_comb
        for (int i = 0; i <= COUNT_BITS - 1; i++)
            sampled[i] = ^(gray_sync >> i);

    // target 8 (N + X/(M - a)) as whole + rest/(M - a), with M - a = 2^20 - 3
    // 8 X = q 2^20 + 8 X[16:0] = q (M - a) + 3 q + 8 X[16:0], so one correction finishes the division.
    localparam logic [20:0] CYCLE = 21'd1048573;

    logic [20:0] rough_rest;
    logic [8:0] whole;
    logic [19:0] rest;
    logic rest_small;

    always_comb begin
        rough_rest = {1'b0, frac[16:0], 3'b000} + 21'(frac[19:17]) * 21'd3;
        if (rough_rest >= CYCLE) begin
            whole = {1'b0, nint, 3'b000} + 9'(frac[19:17]) + 9'd1;
            rest = 20'(rough_rest - CYCLE);
        end else begin
            whole = {1'b0, nint, 3'b000} + 9'(frac[19:17]);
            rest = rough_rest[19:0];
        end
        rest_small = {rest, 1'b0} < CYCLE;
    end

    // a count at or above the target means the band is fast enough
    function automatic logic reaches(input logic [COUNT_BITS-1:0] count);
        logic signed [COUNT_BITS+1:0] excess;
        excess = (COUNT_BITS+2)'(count) - (COUNT_BITS+2)'(whole);
        return excess > 0 || (excess == 0 && rest == '0);
    endfunction

    // |count - target| in order: whole counts, then the rank of the leftover fraction of a count
    // (0 for none, 1 for the smaller of rest and M - a - rest, 2 for the larger)
    function automatic logic [COUNT_BITS+1:0] distance(input logic [COUNT_BITS-1:0] count);
        logic signed [COUNT_BITS+1:0] excess;
        logic [COUNT_BITS-1:0] counts;
        logic [1:0] rank;
        excess = (COUNT_BITS+2)'(count) - (COUNT_BITS+2)'(whole);
        if (rest == '0) begin
            counts = COUNT_BITS'(excess < 0 ? -excess : excess);
            rank = 2'd0;
        end else if (excess > 0) begin
            counts = COUNT_BITS'(excess - 1);
            rank = rest_small ? 2'd2 : 2'd1;
        end else begin
            counts = COUNT_BITS'(-excess);
            rank = rest_small ? 2'd1 : 2'd2;
        end
        return {counts, rank};
    endfunction

    // successive approximation, band 0 fastest
    // A trial at or above the target keeps its bit. The last kept trial and the last refused one
    // are then adjacent bands, and the nearer of the two is chosen. Band 0 is never a trial, so
    // when no bit is kept it gets a fifth count of its own.
    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISH} state_t;

    state_t state;
    logic [6:0] timer;
    logic [3:0] code;
    logic [1:0] bit_index;
    logic fifth, kept_any, refused_any;
    logic [COUNT_BITS-1:0] window_start, count, kept_count, refused_count;

    assign count = sampled - window_start;
    assign busy = state != IDLE;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            code <= '0;
            band <= 4'd8;
            bit_index <= 2'd3;
            fifth <= 1'b0;
            kept_any <= 1'b0;
            refused_any <= 1'b0;
            window_start <= '0;
            kept_count <= '0;
            refused_count <= '0;
        end else if (abort)
            state <= IDLE;
        else
            case (state)
                IDLE:
                    if (go) begin
                        state <= SETTLE;
                        timer <= '0;
                        code <= '0;
                        band <= 4'd8;
                        bit_index <= 2'd3;
                        fifth <= 1'b0;
                        kept_any <= 1'b0;
                        refused_any <= 1'b0;
                    end
                SETTLE: begin
                    timer <= timer + 7'd1;
                    if (timer[3:0] == SETTLE_CYCLES - 4'd1) begin
                        state <= COUNT;
                        timer <= '0;
                        window_start <= sampled;
                    end
                end
                COUNT: begin
                    timer <= timer + 7'd1;
                    if (timer == WINDOW_CYCLES - 7'd1) begin
                        if (fifth || reaches(count)) begin
                            code <= band;
                            kept_count <= count;
                            kept_any <= 1'b1;
                        end else begin
                            refused_count <= count;
                            refused_any <= 1'b1;
                        end
                        timer <= '0;
                        if (bit_index != 2'd0) begin
                            state <= SETTLE;
                            bit_index <= bit_index - 2'd1;
                            band <= (reaches(count) ? band : code) | (4'd1 << (bit_index - 2'd1));
                        end else if (!fifth && !kept_any && !reaches(count)) begin
                            state <= SETTLE;
                            fifth <= 1'b1;
                            band <= 4'd0;
                        end else
                            state <= FINISH;
                    end
                end
                default:
                    state <= IDLE;
            endcase

    // choice and end-band check
    // The error is taken only on the far side of an end band, where band 0 still counts below the
    // target or band 15 above it. A target between an end band and its neighbour is inside the
    // range, so it is released like any other and left to the lock detector.
    logic take_refused, beyond_range;
    logic [COUNT_BITS-1:0] chosen_count;

    always_comb begin
        take_refused = refused_any && (!kept_any || distance(refused_count) < distance(kept_count));
        found = take_refused ? code + 4'd1 : code;
        chosen_count = take_refused ? refused_count : kept_count;
        beyond_range = (found == 4'd0 && !reaches(chosen_count)) || (found == 4'd15 && reaches(chosen_count));
        error = beyond_range && distance(chosen_count) > {COUNT_BITS'(tolerance), 2'd0};
    end

    assign done = state == FINISH;
endmodule
