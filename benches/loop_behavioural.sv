`timescale 1ps/1ps

// behavioural divider and pfd around the modulator rtl; in = {enable, start, ref, vco}, out = {divr, dn, up}
module loop_behavioural #(
    parameter int NINT = 16,
    parameter int FRAC = 402652,
    parameter int RESET_DELAY_PS = 250
) (
    input  logic [3:0] in,
    output logic [2:0] out
);
    logic vco, ref_clk, start, enable;
    assign {enable, start, ref_clk, vco} = in;

    // power-on reset pulse; a reset that is low from time zero gives no edge to the flops
    logic rst_n;
    initial begin
        rst_n = 1'b1;
        #10 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
    end

    logic [4:0] p;
    logic divr;
    haifrac_mash mash (
        .clk(divr), .rst_n(rst_n), .start(start), .nint(5'(NINT)), .frac(20'(FRAC)), .p(p)
    );

    loop_counter counter (.vco(vco), .p(p), .divr(divr));

    // tri-state pfd with a reset delay against the dead zone
    logic up = 1'b0, dn = 1'b0, reset;
    assign #(RESET_DELAY_PS) reset = up & dn;
    always @(posedge ref_clk or posedge reset)
        if (reset) up <= 1'b0;
        else up <= enable;
    always @(posedge divr or posedge reset)
        if (reset) dn <= 1'b0;
        else dn <= enable;

    assign out = {divr, dn, up};
endmodule
