module berylpll_fb_count (
    input  logic       clk_fb,
    input  logic       rst_fb_n,
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    output logic [3:0] delta
);

    logic [3:0] count;
    logic [3:0] gray;
    logic [3:0] gray_ref;
    logic [3:0] binary;
    logic [3:0] previous;

    // fb edges, passed on in Gray code so that a sample is never more than one step off
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            count <= 4'd0;
            gray <= 4'd0;
        end else begin
            count <= count + 4'd1;
            gray <= (count + 4'd1) ^ ((count + 4'd1) >> 1);
        end
    end

    berylpll_sync #(.WIDTH(4)) sync_gray (
        .clk(clk_ref),
        .rst_n(rst_ref_n),
        .d(gray),
        .q(gray_ref)
    );

    assign binary = {gray_ref[3],
                     gray_ref[3] ^ gray_ref[2],
                     gray_ref[3] ^ gray_ref[2] ^ gray_ref[1],
                     gray_ref[3] ^ gray_ref[2] ^ gray_ref[1] ^ gray_ref[0]};

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) previous <= 4'd0;
        else previous <= binary;
    end

    assign delta = binary - previous;

endmodule
