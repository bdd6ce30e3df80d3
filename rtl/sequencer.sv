module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [7:0] sel,
    output logic [2:0] pair,
    output logic       descending,
    output logic       busy
);

    localparam logic [3:0] LAST_STEP = 4'd15;

    logic [3:0] step;
    logic [3:0] step_next;
    logic       busy_next;
    logic [2:0] pair_next;

    // start is sampled only while idle, so a pulse during a sequence is ignored
    always_comb begin
        busy_next = busy;
        step_next = step;
        if (!busy) begin
            if (start) begin
                busy_next = 1'b1;
                step_next = '0;
            end
        end else if (step == LAST_STEP) begin
            busy_next = 1'b0;
            step_next = '0;
        end else begin
            step_next = step + 4'd1;
        end
    end

    // steps 8 to 15 count the pairs back down from 7 to 0
    assign pair_next = step_next[3] ? ~step_next[2:0] : step_next[2:0];

    // every output is registered to keep glitches off the monitor's select lines
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            step       <= '0;
            sel        <= '0;
            pair       <= '0;
            descending <= 1'b0;
        end else begin
            busy       <= busy_next;
            step       <= step_next;
            sel        <= busy_next ? 8'(1) << pair_next : '0;
            pair       <= busy_next ? pair_next : '0;
            descending <= busy_next & step_next[3];
        end
    end

endmodule
