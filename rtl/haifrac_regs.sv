module haifrac_regs (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [19:0] reg_wdata,
    output logic [19:0] reg_rdata,

    output logic        enable,
    output logic        start,
    output logic        manual_band,
    output logic        modulator_enable,
    output logic [4:0]  nint,
    output logic [19:0] frac,
    output logic [3:0]  band_setting,
    output logic [2:0]  icp,
    output logic [2:0]  band_tolerance,

    input  logic        band_load,
    input  logic [3:0]  band_found,
    input  logic [3:0]  band,
    input  logic        lock,
    input  logic        cal_done,
    input  logic        lost_lock_set,
    input  logic        cal_error_set,
    output logic        lost_lock,
    output logic        cal_error,
    output logic        word_error
);
    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] NINT = 3'd1;
    localparam logic [2:0] FRAC = 3'd2;
    localparam logic [2:0] BAND = 3'd3;
    localparam logic [2:0] ICP = 3'd4;
    localparam logic [2:0] BANDTOL = 3'd5;
    localparam logic [2:0] STATUS = 3'd6;

    // pump trim at reset, set for the ring's tuning gain; the benches read it from here
    localparam logic [2:0] ICP_RESET = 3'd0;

    // end-band tolerance at reset in search counts; 640 MHz lies 4.7 counts beyond band 15 at ff_cold
    localparam logic [2:0] BANDTOL_RESET = 3'd6;

    // M - a: larger words overflow the first modulator stage
    localparam logic [19:0] FRAC_LIMIT = 20'd1048573;

    logic write_ctrl, write_frac, write_status, frac_refused;

    assign write_ctrl = reg_write && reg_addr == CTRL;
    assign start = write_ctrl && reg_wdata[1];
    assign write_frac = reg_write && reg_addr == FRAC;
    assign write_status = reg_write && reg_addr == STATUS;
    assign frac_refused = write_frac && reg_wdata >= FRAC_LIMIT;

    // control and word
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            enable <= 1'b0;
            manual_band <= 1'b0;
            modulator_enable <= 1'b0;
            nint <= 5'd16;
            frac <= '0;
            band_setting <= 4'd8;
            icp <= ICP_RESET;
            band_tolerance <= BANDTOL_RESET;
        end else begin
            if (write_ctrl) begin
                enable <= reg_wdata[0];
                manual_band <= reg_wdata[2];
                modulator_enable <= reg_wdata[3];
            end
            if (reg_write && reg_addr == NINT) nint <= reg_wdata[4:0];
            if (write_frac && !frac_refused) frac <= reg_wdata;
            if (band_load) band_setting <= band_found;
            else if (reg_write && reg_addr == BAND) band_setting <= reg_wdata[3:0];
            if (reg_write && reg_addr == ICP) icp <= reg_wdata[2:0];
            if (reg_write && reg_addr == BANDTOL) band_tolerance <= reg_wdata[2:0];
        end

    // sticky flags
    // A start clears lost lock and the calibration error on its own write, so that no status read
    // after it shows the old ones. An event in the same cycle as a clear wins.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            lost_lock <= 1'b0;
            cal_error <= 1'b0;
            word_error <= 1'b0;
        end else begin
            if (lost_lock_set) lost_lock <= 1'b1;
            else if (start || (write_status && reg_wdata[1])) lost_lock <= 1'b0;

            if (cal_error_set) cal_error <= 1'b1;
            else if (start || (write_status && reg_wdata[3])) cal_error <= 1'b0;

            if (frac_refused) word_error <= 1'b1;
            else if (write_status && reg_wdata[4]) word_error <= 1'b0;
        end

    // read port
    always_comb
        case (reg_addr)
            CTRL: reg_rdata = {16'd0, modulator_enable, manual_band, 1'b0, enable};
            NINT: reg_rdata = {15'd0, nint};
            FRAC: reg_rdata = frac;
            BAND: reg_rdata = {16'd0, band_setting};
            ICP: reg_rdata = {17'd0, icp};
            BANDTOL: reg_rdata = {17'd0, band_tolerance};
            STATUS: reg_rdata = {8'd0, band, 3'd0, word_error, cal_error, cal_done, lost_lock, lock};
            default: reg_rdata = '0;
        endcase
endmodule
