// behavioural divider around the modulator rtl; in = {start, vco}, out = divr
module loop_swap #(
    parameter int NINT = 16,
    parameter int FRAC = 402652
) (
    input  logic [1:0] in,
    output logic [0:0] out
);
    logic vco, start, divr;
    assign {start, vco} = in;

    // power-on reset on the first divided edge, as in loop_mash
    logic rst_n = 1'b0;
    always @(posedge divr) rst_n <= 1'b1;

    logic [4:0] p;
    haifrac_mash mash (
        .clk(divr), .rst_n(rst_n), .start(start), .nint(5'(NINT)), .frac(20'(FRAC)), .p(p)
    );

    loop_counter counter (.vco(vco), .p(p), .divr(divr));

    assign out = divr;
endmodule
