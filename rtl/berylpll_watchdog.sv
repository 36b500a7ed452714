module berylpll_watchdog (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_fb,
    input  logic rst_fb_n,
    input  logic locked,
    input  logic acknowledge,
    output logic missing
);

    logic [1:0] marker;
    logic [1:0] seen;
    logic [1:0] seen_sync;
    logic [1:0] seen_last;
    logic       locked_fb;
    logic       acknowledge_fb;
    logic [3:0] idle;
    logic       gap;
    logic       idle_gap;

    // reference edges counted on the falling edge, half a period away from fb in lock
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) marker <= 2'b00;
        else marker <= {marker[0], ~marker[1]};
    end

    berylpll_sync #(.WIDTH(2)) sync_control (
        .clk(clk_fb),
        .rst_n(rst_fb_n),
        .d({locked, acknowledge}),
        .q({locked_fb, acknowledge_fb})
    );

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            seen <= 2'b00;
            seen_sync <= 2'b00;
            seen_last <= 2'b00;
        end else begin
            seen <= marker;
            seen_sync <= seen;
            seen_last <= seen_sync;
        end
    end

    // in lock the marker changes about 10 ns before each fb edge, so it is compared
    // unsynchronised to stop the pump on the first fb cycle without a reference edge
    assign gap = locked_fb && (marker == seen);

    // otherwise eight fb cycles without a reference edge, from the synchronised copy
    assign idle_gap = (seen_sync == seen_last) && (idle >= 4'd7);

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) idle <= 4'd0;
        else if (seen_sync != seen_last) idle <= 4'd0;
        else if (idle != 4'd8) idle <= idle + 4'd1;
    end

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) missing <= 1'b0;
        else if (acknowledge_fb) missing <= 1'b0;
        else if (gap || idle_gap) missing <= 1'b1;
    end

endmodule
