module haifrac_seq (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        enable,
    input  logic        start,
    input  logic        manual_band,
    input  logic        modulator_enable,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,

    output logic        search_go,
    input  logic        search_done,
    input  logic        search_error,

    output logic [4:0]  word_nint,
    output logic [19:0] word_frac,
    output logic        released,
    output logic        cal_done,
    output logic        cal_error_set
);
    // Bias, regulator and the ring's bias settle within 4 us of EN, and EN rises no later than the
    // start, so the 5 us waited here leave 1 us to spare. Then 1 us for VCTRL at VMID.
    localparam logic [8:0] STARTUP_CYCLES = 9'd250;
    localparam logic [8:0] PRESET_CYCLES = 9'd50;

    typedef enum logic [2:0] {IDLE, STARTUP, PRESET, SEARCH, HOLD, RUN, FAILED} state_t;

    state_t state;
    logic [8:0] timer;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            word_nint <= 5'd16;
            word_frac <= '0;
            released <= 1'b0;
            cal_done <= 1'b0;
            cal_error_set <= 1'b0;
            search_go <= 1'b0;
        end else begin
            search_go <= 1'b0;
            cal_error_set <= 1'b0;
            timer <= timer + 9'd1;

            // start is decoded from its write, a cycle before enable shows the same write
            if (start) begin
                // the held word feeds the search and the modulator until the next start
                state <= STARTUP;
                timer <= '0;
                word_nint <= nint;
                word_frac <= frac;
                released <= 1'b0;
                cal_done <= 1'b0;
            end else if (!enable) begin
                state <= IDLE;
                released <= 1'b0;
            end else
                case (state)
                    STARTUP:
                        if (timer == STARTUP_CYCLES - 9'd1) begin
                            state <= PRESET;
                            timer <= '0;
                        end
                    PRESET:
                        if (timer == PRESET_CYCLES - 9'd1) begin
                            if (manual_band) begin
                                state <= HOLD;
                                cal_done <= 1'b1;
                            end else begin
                                state <= SEARCH;
                                search_go <= 1'b1;
                            end
                        end
                    SEARCH:
                        if (search_done) begin
                            cal_done <= 1'b1;
                            if (search_error) begin
                                state <= FAILED;
                                cal_error_set <= 1'b1;
                            end else
                                state <= HOLD;
                        end
                    // preset, pfden and the modulator start all follow released, so they change together
                    HOLD:
                        if (modulator_enable || word_frac == '0) begin
                            state <= RUN;
                            released <= 1'b1;
                        end
                    default: ;
                endcase
        end
endmodule
