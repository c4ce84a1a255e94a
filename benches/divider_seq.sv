`timescale 1ps/1ps

// ratio program and P register of the divider bench; in = {run, ckdiv}, out = p
module divider_seq (
    input  logic [1:0] in,
    output logic [4:0] out
);
    localparam int LENGTH = 81;

    // every ratio of 9 to 23 twice, each change across 15/16, then 15 and 16 in turn, then
    // 13 to 20 with the modulator's largest steps (+7 and -7)
    localparam logic [4:0] WORDS [LENGTH] = '{
        16, 16,
        9, 9, 23, 23, 10, 10, 22, 22, 11, 11, 21, 21, 12, 12, 20, 20,
        13, 13, 19, 19, 14, 14, 18, 18, 15, 15, 17, 17, 16, 16,
        15, 16, 15, 16, 15, 16, 15, 16, 15, 16, 15, 16, 15, 16, 15, 16,
        16, 13, 20, 13, 20, 15, 16, 17, 14, 19, 18, 13, 16, 20, 14, 15,
        17, 16, 19, 13, 18, 15, 20, 16, 14, 17, 13, 15, 19, 16, 18, 20,
        16
    };

    logic run, ckdiv;
    assign {run, ckdiv} = in;

    // the P register, at 16 until run has been seen on a CKDIV edge
    logic running = 1'b0;
    logic [4:0] word = 5'd16;
    int index = 0;
    always @(posedge ckdiv) begin
        running <= run;
        if (running) begin
            word <= WORDS[index];
            if (index < LENGTH - 1)
                index <= index + 1;
        end
    end

    assign out = word;
endmodule
