`timescale 1ps/1ps

// modulator alone in d_cosim; in = {start, ckdiv}, out = p
module loop_mash #(
    parameter int NINT = 16,
    parameter int FRAC = 402652
) (
    input  logic [1:0] in,
    output logic [4:0] out
);
    logic ckdiv, start;
    logic [4:0] p;
    assign {start, ckdiv} = in;

    // power-on reset, released by the first ckdiv edge
    // That edge still sees rst_n low and resets the modulator, so no delay is needed and the
    // wrapper runs in Verilator as well as in Icarus. Until then the register is unknown (Icarus)
    // or 0 (Verilator), so the output is held at 16: the divider chain can stall when it starts
    // with P4 low. A start that is already high still gives the modulator its rising edge,
    // because its synchroniser leaves reset low.
    logic rst_n = 1'b0;
    always @(posedge ckdiv) rst_n <= 1'b1;

    haifrac_mash mash (
        .clk(ckdiv), .rst_n(rst_n), .start(start), .nint(5'(NINT)), .frac(20'(FRAC)), .p(p)
    );

    assign out = rst_n ? p : 5'd16;
endmodule
