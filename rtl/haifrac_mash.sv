// hosseini-kennedy mash 1-1-1 on the divided clock
module haifrac_mash #(
    // other widths serve the reduced-width tests, and 2^WIDTH - 3 must be prime (4, 5, 6, 9, 20)
    parameter int WIDTH = 20
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [4:0]       nint,
    input  logic [WIDTH-1:0] frac,
    output logic [4:0]       p
);
    localparam int FEEDBACK = 3;
    localparam logic [WIDTH-1:0] LIMIT = WIDTH'((1 << WIDTH) - FEEDBACK);
    localparam logic [4:0] HOLD_RATIO = 5'd16;

    // reset release
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // start from the reference domain
    logic [2:0] start_sync;
    logic running, launch;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) start_sync <= '0;
        else start_sync <= {start_sync[1:0], start};

    assign running = start_sync[1];
    assign launch = start_sync[1] & ~start_sync[2];

    // word capture
    // nint and frac cross unsynchronised: the sequencer holds them from the rise of start until
    // the capture edge three clk cycles later, so they are a multicycle path.
    // A frac of M - a or more is not captured and the last accepted word (0 after reset) is kept,
    // as the register block does with such a write. X = M - a gives a period of only (M - a)^2.
    logic [4:0] nint_word;
    logic [WIDTH-1:0] frac_word;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            nint_word <= HOLD_RATIO;
            frac_word <= '0;
        end else if (launch) begin
            nint_word <= nint;
            if (frac < LIMIT) frac_word <= frac;
        end

    // hk-efm1 stages: v = x + s[n-1] + 3 c[n-1], c = v div M, s = v mod M
    // Stages 2 and 3 take a residue of up to M - 1, so v reaches 2M + 1 and the carry can be 2.
    // Carries are two bits because a one-bit carry loses M there and breaks the period and the mean.
    logic [WIDTH-1:0] residue [3];
    logic [1:0] carry [3];
    logic [1:0] carry3_older;
    logic [WIDTH-1:0] stage_in [4];
    logic [WIDTH+1:0] sum [3];
    logic [WIDTH-1:0] residue_next [3];
    logic [1:0] carry_next [3];

    assign stage_in[0] = frac_word;

    for (genvar i = 0; i < 3; i++) begin : stage
        assign sum[i] = (WIDTH+2)'(stage_in[i]) + (WIDTH+2)'(residue[i]) + (WIDTH+2)'(carry[i]) * (WIDTH+2)'(FEEDBACK);
        assign carry_next[i] = sum[i][WIDTH+1:WIDTH];
        assign residue_next[i] = sum[i][WIDTH-1:0];
        assign stage_in[i+1] = residue_next[i];
    end

    // noise cancellation: y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    logic signed [6:0] y, ratio;

    always_comb begin
        y = 7'(carry_next[0]) + 7'(carry_next[1]) - 7'(carry[1])
          + 7'(carry_next[2]) - 7'(carry[2]) - 7'(carry[2]) + 7'(carry3_older);
        ratio = 7'(nint_word) + y;
    end

    // modulator state and registered ratio
    // The ratio is held to the divider's 8..31, which only an N outside 11..27 can reach.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            for (int i = 0; i < 3; i++) begin
                residue[i] <= '0;
                carry[i] <= '0;
            end
            carry3_older <= '0;
            p <= HOLD_RATIO;
        end else if (!running || launch) begin
            for (int i = 0; i < 3; i++) begin
                residue[i] <= '0;
                carry[i] <= '0;
            end
            carry3_older <= '0;
            p <= HOLD_RATIO;
        end else begin
            for (int i = 0; i < 3; i++) begin
                residue[i] <= residue_next[i];
                carry[i] <= carry_next[i];
            end
            carry3_older <= carry[2];
            if (ratio < 7'sd8) p <= 5'd8;
            else if (ratio > 7'sd31) p <= 5'd31;
            else p <= ratio[4:0];
        end
endmodule
