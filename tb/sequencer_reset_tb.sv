`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real HALF_PERIOD = 5.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [7:0] sel;
    logic [2:0] pair;
    logic       descending;
    logic       busy;

    integer unknown_bits = 0;
    integer samples = 0;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .sel(sel),
        .pair(pair),
        .descending(descending),
        .busy(busy)
    );

    task automatic sample(input string where);
        logic [12:0] outputs;
        integer count;
        outputs = {sel, pair, descending, busy};
        count = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
            if ($isunknown(outputs[bit_index])) count++;
        end
        if (count != 0) $display("FAIL t=%0t %s: %0d unknown output bits, %b", $time, where, count, outputs);
        unknown_bits = unknown_bits + count;
        samples = samples + 1;
    endtask

    task automatic clock_edges(input integer count, input string where);
        repeat (count) begin
            #(HALF_PERIOD) clk = 1'b1;
            #1 sample(where);
            #(HALF_PERIOD - 1) clk = 1'b0;
        end
    endtask

    initial begin
        // the flops power up unknown and reset arrives with the clock stopped
        #(3 * HALF_PERIOD) rst_n = 1'b0;
        #1 sample("reset with the clock stopped");

        start = 1'b1;
        clock_edges(2, "clocked while reset is held");
        start = 1'b0;
        #2 rst_n = 1'b1;
        #1 sample("reset released");
        clock_edges(3, "idle after reset");

        // reset in the middle of each half of a sequence
        start = 1'b1;
        clock_edges(1, "sequence started");
        start = 1'b0;
        clock_edges(4, "ascending");
        #2 rst_n = 1'b0;
        #1 sample("reset while ascending");
        #2 rst_n = 1'b1;
        start = 1'b1;
        clock_edges(1, "restarted");
        start = 1'b0;
        clock_edges(10, "descending");
        #2 rst_n = 1'b0;
        #1 sample("reset while descending");
        #2 rst_n = 1'b1;
        clock_edges(2, "idle after reset");

        $display("reset_samples = %0d", samples);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
