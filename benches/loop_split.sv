`timescale 1ps/1ps

// behavioural divider and retimer around the modulator rtl; in = {start, ckint}, out = {ckdiv, p}
module loop_split #(
    parameter int NINT = 16,
    parameter int FRAC = 402652
) (
    input  logic [1:0] in,
    output logic [5:0] out
);
    logic ckint, start;
    assign {start, ckint} = in;

    // power-on reset released by the first divided edge, with P at 16 until then (as loop_mash)
    logic ckdiv = 1'b0;
    logic rst_n = 1'b0;
    always @(posedge ckdiv) rst_n <= 1'b1;

    logic [4:0] p;
    haifrac_mash mash (
        .clk(ckdiv), .rst_n(rst_n), .start(start), .nint(5'(NINT)), .frac(20'(FRAC)), .p(p)
    );
    logic [4:0] word;
    assign word = rst_n ? p : 5'd16;

    // The transistor divider counts the word that the modulator loads on the edge that starts the
    // cycle, so the counter reloads on the first CKINT edge after a divided edge.
    logic [4:0] count = 5'd1;
    logic reload = 1'b0;
    always @(posedge ckint) begin
        if (reload) begin
            count <= word - 5'd1;
            reload <= 1'b0;
        end else if (count == 5'd1) begin
            ckdiv <= 1'b1;
            reload <= 1'b1;
        end else begin
            count <= count - 5'd1;
            if (count == 5'd4) ckdiv <= 1'b0;
        end
    end

    assign out = {ckdiv, word};
endmodule
