`timescale 1ps/1ps

// every output of haifrac_top must be known once reset is released with the clocks running
module logic_reset;
    logic ref_clk = 1'b0, ckdiv = 1'b0, ckq = 1'b0, rst_n = 1'b0;
    logic reg_write = 1'b0;
    logic [2:0] reg_addr = '0;
    logic [19:0] reg_wdata = '0;
    logic [19:0] reg_rdata;
    logic en, preset, pfden, lock, lost_lock, cal_done, cal_error, word_error;
    logic [3:0] band;
    logic [4:0] p;
    logic [2:0] icp;

    haifrac_top dut (.*);

    // unrelated clock periods, so that no edges line up
    // ckq follows the band, 4 % a band, so that the search ends near band 8 and the loop is released
    always #10000 ref_clk = !ref_clk;
    always #9767 ckdiv = !ckdiv;
    always #(4883.0 * 1.04 ** ($itor(band) - 8.0)) ckq = !ckq;

    // each output once, reg_rdata once an address
    localparam int OUTPUTS = 11 + 8;
    bit unknown [OUTPUTS];
    int samples = 0;
    int count = 0;

    task automatic note(int index, logic [19:0] value);
        if ($isunknown(value) && !unknown[index]) begin
            unknown[index] = 1'b1;
            $display("unknown output %0d at %0t ps: %b", index, $time, value);
        end
    endtask

    task automatic sample();
        note(0, 20'(en));
        note(1, 20'(preset));
        note(2, 20'(pfden));
        note(3, 20'(band));
        note(4, 20'(p));
        note(5, 20'(icp));
        note(6, 20'(lock));
        note(7, 20'(lost_lock));
        note(8, 20'(cal_done));
        note(9, 20'(cal_error));
        note(10, 20'(word_error));
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #1;
            note(11 + address, reg_rdata);
        end
        samples++;
    endtask

    task automatic write(logic [2:0] address, logic [19:0] data);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    initial begin
        // reset held for 20 reference cycles with every clock running
        repeat (20) @(posedge ref_clk);
        sample();
        @(negedge ref_clk);
        rst_n = 1'b1;

        // idle after release
        repeat (4) begin
            repeat (5) @(posedge ref_clk);
            #3000 sample();
        end

        // through start-up, search and release, and a second reset
        write(3'd1, 20'd16);
        write(3'd2, 20'd402652);
        write(3'd0, 20'd11);
        repeat (40) begin
            repeat (25) @(posedge ref_clk);
            #3000 sample();
        end
        $display("reset test: released %0d at band %0d before the second reset", !preset, band);
        #7000 rst_n = 1'b0;
        #1000 sample();
        repeat (3) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (5) @(posedge ref_clk);
        #3000 sample();

        begin
            foreach (unknown[i]) count += unknown[i];
            $display("reset_samples = %0d", samples);
            $display("reset_unknowns = %0d", count);
            if (count != 0) $fatal(1, "outputs unknown after reset");
        end
        $finish;
    end
endmodule
