module berylpll_trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       run,
    input  logic       early,
    output logic [3:0] code,
    output logic       done,
    output logic       fail
);

    localparam int SETTLE = 32;
    localparam int SAMPLES = 64;

    logic [1:0] bit_index;
    logic [6:0] timer;
    logic [6:0] early_count;
    logic [6:0] early_next;
    logic       decide;
    logic       too_early;
    logic       any_early;
    logic       any_late;
    logic [3:0] trial;

    assign early_next = early_count + {6'd0, early && timer >= SETTLE};
    assign decide = timer == SETTLE + SAMPLES - 1;

    // fb early on most samples means too much UP charge, so the trial bit is dropped
    assign too_early = early_next > SAMPLES / 2;

    always_comb begin
        trial = code;
        if (too_early) trial[bit_index] = 1'b0;
        if (bit_index != 2'd0) trial[bit_index - 2'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 4'd8;
            done <= 1'b0;
            fail <= 1'b0;
            bit_index <= 2'd3;
            timer <= 7'd0;
            early_count <= 7'd0;
            any_early <= 1'b0;
            any_late <= 1'b0;
        end else if (clear || (!run && !done)) begin
            // a search cut short by loss of lock starts again from code 8
            code <= 4'd8;
            done <= 1'b0;
            fail <= 1'b0;
            bit_index <= 2'd3;
            timer <= 7'd0;
            early_count <= 7'd0;
            any_early <= 1'b0;
            any_late <= 1'b0;
        end else if (run && !done) begin
            if (decide) begin
                code <= trial;
                timer <= 7'd0;
                early_count <= 7'd0;
                any_early <= any_early || too_early;
                any_late <= any_late || !too_early;
                if (bit_index == 2'd0) begin
                    done <= 1'b1;
                    // saturated with every decision of one sign: the end code is kept
                    fail <= !(any_early || too_early) || !(any_late || !too_early);
                end else begin
                    bit_index <= bit_index - 2'd1;
                end
            end else begin
                timer <= timer + 7'd1;
                early_count <= early_next;
            end
        end
    end

endmodule
