`timescale 1ps/1ps

// recorded modulator words on the divided clock; in = {start, ckdiv}, out = p
module loop_replay (
    input  logic [1:0] in,
    output logic [4:0] out
);
    logic ckdiv, start;
    assign {start, ckdiv} = in;

    // words from p_replay.mem in the run folder, one a line in hex; 16 until start
    logic [4:0] words [0:63];
    initial $readmemh("p_replay.mem", words);

    logic [5:0] index = 6'd0;
    logic [4:0] p = 5'd16;
    always @(posedge ckdiv)
        if (start) begin
            p <= words[index];
            if (index != 6'd63) index <= index + 6'd1;
        end

    assign out = p;
endmodule
