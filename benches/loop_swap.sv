// behavioural divider around the modulator rtl; in = {start, vco}, out = divr
module loop_swap #(
    parameter int NINT = 16,
    parameter int FRAC = 402652
) (
    input  logic [1:0] in,
    output logic [0:0] out
);
    logic vco, start;
    assign {start, vco} = in;

    // power-on reset on the first divided edge, as in loop_mash
    logic rst_n = 1'b0;
    always @(posedge divr) rst_n <= 1'b1;

    logic [4:0] p;
    logic divr = 1'b0;
    haifrac_mash mash (
        .clk(divr), .rst_n(rst_n), .start(start), .nint(5'(NINT)), .frac(20'(FRAC)), .p(p)
    );

    // programmable counter, reloaded from p once per divided cycle
    logic [4:0] count = 5'd1;
    always @(posedge vco) begin
        if (count == 5'd1) begin
            count <= p;
            divr <= 1'b1;
        end else begin
            count <= count - 5'd1;
            if (count == 5'd4) divr <= 1'b0;
        end
    end

    assign out = divr;
endmodule
