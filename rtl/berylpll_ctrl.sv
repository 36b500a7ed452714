module berylpll_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,

    input  logic [1:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    output logic [7:0] read_data,

    input  logic       clk_fb,
    input  logic       early,
    input  logic       slip,
    output logic       en,
    output logic       cp_en,
    output logic       force_vmid,
    output logic       div_rst,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic [1:0] ratio,

    output logic       locked,
    output logic       lol
);

    logic       rst_ref_n;
    logic       rst_fb_n;
    logic       enable;
    logic [1:0] ratio_setting;
    logic       band_override_en;
    logic [2:0] band_override;
    logic       trim_override_en;
    logic [3:0] trim_override;
    logic       restart;
    logic       lol_set;
    logic       early_ref;
    logic       slip_ref;
    logic [3:0] fb_delta;
    logic       hold;
    logic       hold_seen;
    logic       hold_ref;
    logic       missing;
    logic       missing_ref;
    logic       locked_clear_n;
    logic       acknowledge;
    logic       ref_lost;
    logic [2:0] state;
    logic       sequencer_cp_en;
    logic       sequencer_locked;
    logic       search_fail;
    logic [3:0] sar_code;
    logic       trim_fail;

    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] START = 3'd1;
    localparam logic [2:0] LOCKED = 3'd4;

    berylpll_reset_sync reset_ref (
        .clk(clk_ref),
        .rst_n(rst_n),
        .rst_sync_n(rst_ref_n)
    );

    berylpll_reset_sync reset_fb (
        .clk(clk_fb),
        .rst_n(rst_n),
        .rst_sync_n(rst_fb_n)
    );

    berylpll_regs regs (
        .clk(clk_ref),
        .rst_n(rst_ref_n),
        .missing(missing),
        .handshake(missing_ref || acknowledge),
        .address(address),
        .write_data(write_data),
        .write_enable(write_enable),
        .read_data(read_data),
        .locked(locked),
        .lol_set(lol_set),
        .search_fail(search_fail),
        .trim_fail(trim_fail),
        .state(state),
        .band(band),
        .trim(trim),
        .enable(enable),
        .ratio(ratio_setting),
        .band_override_en(band_override_en),
        .band_override(band_override),
        .trim_override_en(trim_override_en),
        .trim_override(trim_override),
        .restart(restart),
        .lol(lol)
    );

    // pfd flags

    berylpll_sync #(.WIDTH(2)) sync_pfd (
        .clk(clk_ref),
        .rst_n(rst_ref_n),
        .d({early, slip}),
        .q({early_ref, slip_ref})
    );

    berylpll_fb_count fb_count (
        .clk_fb(clk_fb),
        .rst_fb_n(rst_fb_n),
        .clk_ref(clk_ref),
        .rst_ref_n(rst_ref_n),
        .delta(fb_delta)
    );

    // missing reference: a hold passed on as a level, missing by a four-phase handshake

    berylpll_watchdog watchdog (
        .clk_ref(clk_ref),
        .rst_ref_n(rst_ref_n),
        .clk_fb(clk_fb),
        .rst_fb_n(rst_fb_n),
        .locked(sequencer_locked),
        .acknowledge(acknowledge),
        .hold(hold),
        .hold_seen(hold_seen),
        .missing(missing)
    );

    berylpll_sync #(.WIDTH(2)) sync_watchdog (
        .clk(clk_ref),
        .rst_n(rst_ref_n),
        .d({hold, missing}),
        .q({hold_ref, missing_ref})
    );

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) acknowledge <= 1'b0;
        else acknowledge <= missing_ref;
    end

    assign ref_lost = missing_ref && !acknowledge;

    berylpll_sequencer sequencer (
        .clk(clk_ref),
        .rst_n(rst_ref_n),
        .enable(enable),
        .restart(restart),
        .band_override_en(band_override_en),
        .band_override(band_override),
        .fb_delta(fb_delta),
        .slip(slip_ref),
        .hold(hold_ref),
        .ref_lost(ref_lost),
        .state(state),
        .band(band),
        .en(en),
        .cp_en(sequencer_cp_en),
        .force_vmid(force_vmid),
        .div_rst(div_rst),
        .locked(sequencer_locked),
        .lol_set(lol_set),
        .search_fail(search_fail)
    );

    berylpll_trim_sar trim_sar (
        .clk(clk_ref),
        .rst_n(rst_ref_n),
        .clear(state == OFF || state == START),
        .run(state == LOCKED && !trim_override_en),
        .early(early_ref),
        .code(sar_code),
        .done(),
        .fail(trim_fail)
    );

    // the divider ratio changes only while the dividers are held in reset
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) ratio <= 2'b10;
        else if (state == OFF || state == START) ratio <= ratio_setting;
    end

    assign trim = trim_override_en ? trim_override : sar_code;

    // The hold stops the pump on the fb edge that sets it, while clk_ref may be stopped. It is
    // the one flag from the unsynchronised compare that reaches a pin, because a late or early
    // hold only moves the end of one DN pulse.
    assign cp_en = sequencer_cp_en && !hold && !missing;

    // locked is cleared from the resolved hold or from missing, with clk_ref stopped if need
    // be. Both stay set until the sequencer has left LOCKED, so the clear is released with D low.
    assign locked_clear_n = rst_ref_n && !hold_seen && !missing;

    always_ff @(posedge clk_ref or negedge locked_clear_n) begin
        if (!locked_clear_n) locked <= 1'b0;
        else locked <= sequencer_locked;
    end

endmodule
