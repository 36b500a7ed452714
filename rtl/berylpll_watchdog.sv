module berylpll_watchdog (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_fb,
    input  logic rst_fb_n,
    input  logic locked,
    input  logic acknowledge,
    output logic hold,
    output logic hold_seen,
    output logic missing
);

    logic [1:0] marker;
    logic [1:0] sample;
    logic [1:0] marker_fb;
    logic [1:0] marker_last;
    logic [1:0] held;
    logic [1:0] hold_cycles;
    logic       locked_fb;
    logic       acknowledge_fb;
    logic [3:0] idle;
    logic       gap;
    logic       expired;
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

    // marker synchroniser, sample being its first flop
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            sample <= 2'b00;
            marker_fb <= 2'b00;
            marker_last <= 2'b00;
        end else begin
            sample <= marker;
            marker_fb <= sample;
            marker_last <= marker_fb;
        end
    end

    // The marker is compared unsynchronised so that the pump stops on the first fb cycle
    // without a reference edge. A capture near a reference edge can only set the hold early,
    // and a set hold is cleared by the synchronised marker alone, so either outcome is safe.
    assign gap = locked_fb && (marker == sample);

    // hold: set-only, cleared once the synchronised marker differs from its value at the set.
    // The value is taken from the first flop, so an edge still in the synchroniser counts as old.
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            hold <= 1'b0;
            held <= 2'b00;
            hold_cycles <= 2'd0;
        end else if (!hold) begin
            hold_cycles <= 2'd0;
            if (gap) begin
                hold <= 1'b1;
                held <= sample;
            end
        end else if (marker_fb != held) begin
            hold <= 1'b0;
        end else if (hold_cycles != 2'd3) begin
            hold_cycles <= hold_cycles + 2'd1;
        end
    end

    // four fb cycles after the set: two for the synchroniser, one for the edge's phase and one
    // for resolution; the pump is already off, so the wait costs nothing on vctrl
    assign expired = hold && marker_fb == held && hold_cycles == 2'd3;

    // one fb cycle after the hold, resolved; kept until the sequencer has left LOCKED
    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) hold_seen <= 1'b0;
        else if (hold) hold_seen <= 1'b1;
        else if (!locked_fb) hold_seen <= 1'b0;
    end

    // eight fb cycles without a synchronised reference edge in any state
    assign idle_gap = (marker_fb == marker_last) && (idle >= 4'd7);

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) idle <= 4'd0;
        else if (marker_fb != marker_last) idle <= 4'd0;
        else if (idle != 4'd8) idle <= idle + 4'd1;
    end

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) missing <= 1'b0;
        else if (acknowledge_fb) missing <= 1'b0;
        else if (expired || idle_gap) missing <= 1'b1;
    end

endmodule
