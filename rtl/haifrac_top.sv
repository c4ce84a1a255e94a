module haifrac_top (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        ckdiv,
    input  logic        ckq,

    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [19:0] reg_wdata,
    output logic [19:0] reg_rdata,

    output logic        en,
    output logic        preset,
    output logic        pfden,
    output logic [3:0]  band,
    output logic [4:0]  p,
    output logic [2:0]  icp,

    output logic        lock,
    output logic        lost_lock,
    output logic        cal_done,
    output logic        cal_error,
    output logic        word_error
);
    // reference reset release
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic start, manual_band, modulator_enable;
    logic [4:0] nint, word_nint;
    logic [19:0] frac, word_frac;
    logic [3:0] band_setting, search_band, found;
    logic [2:0] band_tolerance;
    logic search_go, search_busy, search_done, search_error;
    logic released, lost, lock_error, sequence_error;

    haifrac_regs regs (
        .clk(ref_clk), .reset_n(reset_n),
        .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .enable(en), .start(start), .manual_band(manual_band), .modulator_enable(modulator_enable),
        .nint(nint), .frac(frac), .band_setting(band_setting), .icp(icp), .band_tolerance(band_tolerance),
        .band_load(search_done), .band_found(found), .band(band), .lock(lock), .cal_done(cal_done),
        .lost_lock_set(lost), .cal_error_set(lock_error || sequence_error),
        .lost_lock(lost_lock), .cal_error(cal_error), .word_error(word_error)
    );

    haifrac_seq sequencer (
        .clk(ref_clk), .reset_n(reset_n),
        .enable(en), .start(start), .manual_band(manual_band), .modulator_enable(modulator_enable),
        .nint(nint), .frac(frac),
        .search_go(search_go), .search_done(search_done), .search_error(search_error),
        .word_nint(word_nint), .word_frac(word_frac), .released(released),
        .cal_done(cal_done), .cal_error_set(sequence_error)
    );

    haifrac_band search (
        .clk(ref_clk), .reset_n(reset_n), .ckq(ckq), .rst_n(rst_n),
        .go(search_go), .abort(start || !en), .nint(word_nint), .frac(word_frac), .tolerance(band_tolerance),
        .busy(search_busy), .band(search_band), .done(search_done), .found(found), .error(search_error)
    );

    haifrac_lockdet detector (
        .clk(ref_clk), .reset_n(reset_n), .ckdiv(ckdiv), .rst_n(rst_n),
        .released(released), .lock(lock), .lost(lost), .error(lock_error)
    );

    // modulator, holding P at 16 while released is low
    // released crosses to ckdiv through the modulator's own two-flop synchroniser. word_nint and
    // word_frac cross unsynchronised as a multicycle path: they change only at a start, at least
    // 300 reference cycles before released rises, and are captured three ckdiv edges after it.
    haifrac_mash modulator (
        .clk(ckdiv), .rst_n(rst_n), .start(released), .nint(word_nint), .frac(word_frac), .p(p)
    );

    assign preset = !released;
    assign pfden = released;
    assign band = search_busy ? search_band : band_setting;
endmodule
