// behavioural divider of the intermediate loops: a counter reloaded from p once per divided cycle
module loop_counter (
    input  logic       vco,
    input  logic [4:0] p,
    output logic       divr
);
    logic [4:0] count;

    initial begin
        count = 5'd1;
        divr = 1'b0;
    end

    always @(posedge vco) begin
        if (count == 5'd1) begin
            count <= p;
            divr <= 1'b1;
        end else begin
            count <= count - 5'd1;
            if (count == 5'd4) divr <= 1'b0;
        end
    end
endmodule
