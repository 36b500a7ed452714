module berylpll_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       band_override_en,
    input  logic [2:0] band_override,
    input  logic [3:0] fb_delta,
    input  logic       slip,
    input  logic       hold,
    input  logic       ref_lost,
    output logic [2:0] state,
    output logic [2:0] band,
    output logic       en,
    output logic       cp_en,
    output logic       force_vmid,
    output logic       div_rst,
    output logic       locked,
    output logic       lol_set,
    output logic       search_fail
);

    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] START = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] LOCKED = 3'd4;

    localparam logic [1:0] RESET = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] COUNT = 2'd2;
    localparam logic [1:0] DECIDE = 2'd3;

    // the v2i's 25 pF offset filter settles 1.8 to 2.9 us after en, so the search waits 4 us
    localparam int START_CYCLES = 200;
    localparam int RESET_CYCLES = 2;
    localparam int SETTLE_CYCLES = 16;
    localparam int SHORT_COUNT = 32;
    localparam int LONG_COUNT = 128;
    localparam int ACQUIRE_CYCLES = 300;
    localparam int LOCK_WINDOW = 32;
    localparam int SLIP_WINDOW = 16;
    localparam int SLIP_LIMIT = 4;

    logic [2:0]  next;
    logic        reenter;
    logic        entry;
    logic [8:0]  timer;
    logic [1:0]  phase;
    logic [1:0]  step;

    // band search
    logic [9:0]  window;
    logic [10:0] window_sum;
    logic [9:0]  window_next;
    logic        window_done;
    logic        slow;
    logic [11:0] scaled;
    logic [1:0]  bit_index;
    logic [2:0]  trial;
    logic        below_valid;
    logic        above_valid;
    logic [2:0]  below_band;
    logic [2:0]  above_band;
    logic [11:0] below_count;
    logic [11:0] above_count;
    logic [2:0]  chosen;

    // acquisition
    logic        tried;
    logic        relock;
    logic [9:0]  acquire_count;
    logic [10:0] acquire_sum;
    logic [9:0]  acquire_next;
    logic        timeout;
    logic        faster;
    logic        slower;
    logic        neighbour;
    logic        realign;
    logic        realigned;

    // lock monitor
    logic [4:0]  monitor_timer;
    logic [9:0]  monitor_count;
    logic [10:0] monitor_sum;
    logic [9:0]  monitor_next;
    logic        monitor_slip;
    logic        window_end;
    logic        count_ok;
    logic        lock_found;
    logic [9:0]  last_count;
    logic        last_ok;
    logic        slip_active;
    logic [3:0]  slip_timer;
    logic [2:0]  slips;
    logic [2:0]  slips_next;
    logic        slip_limit;

    // window counts, saturating

    assign window_sum = {1'b0, window} + {7'd0, fb_delta};
    assign window_next = window_sum[10] ? 10'h3ff : window_sum[9:0];
    assign monitor_sum = {1'b0, monitor_count} + {7'd0, fb_delta};
    assign monitor_next = monitor_sum[10] ? 10'h3ff : monitor_sum[9:0];
    assign acquire_sum = {1'b0, acquire_count} + {7'd0, fb_delta};
    assign acquire_next = acquire_sum[10] ? 10'h3ff : acquire_sum[9:0];

    // search step: a count below target keeps the trial bit

    assign window_done = phase == COUNT
                         && timer == (step == 2'd2 ? LONG_COUNT - 1 : SHORT_COUNT - 1);
    assign slow = window_next < (step == 2'd2 ? LONG_COUNT : SHORT_COUNT);
    assign scaled = step == 2'd2 ? {2'b00, window_next} : {window_next, 2'b00};
    assign bit_index = 2'd2 - step;

    always_comb begin
        trial = band;
        if (!slow) trial[bit_index] = 1'b0;
        if (step != 2'd2) trial[bit_index - 2'd1] = 1'b1;
    end

    // nearest of the two bands either side of the target, in counts of 128 cycles;
    // band 0 is never counted, and is taken when every step counts fast
    always_comb begin
        if (band_override_en) chosen = band_override;
        else if (!above_valid) chosen = below_band;
        else if (!below_valid) chosen = 3'd0;
        else if (12'd128 - below_count <= above_count - 12'd128) chosen = below_band;
        else chosen = above_band;
    end

    // acquisition and lock; the fb edges of the whole time-out tell which neighbour to try

    assign timeout = timer == ACQUIRE_CYCLES - 1;
    assign faster = acquire_next < ACQUIRE_CYCLES;
    assign slower = acquire_next > ACQUIRE_CYCLES;
    assign neighbour = !tried && ((faster && band != 3'd7) || (slower && band != 3'd0));

    assign window_end = monitor_timer == LOCK_WINDOW - 1;
    assign count_ok = monitor_next >= LOCK_WINDOW - 1 && monitor_next <= LOCK_WINDOW + 1;
    assign lock_found = window_end && count_ok && !monitor_slip && !slip;
    assign last_ok = last_count >= LOCK_WINDOW - 1 && last_count <= LOCK_WINDOW + 1;

    // a pull-in that ends on the right frequency with the phase still slipping restarts the
    // dividers once, because near a band's end the ring cannot run fast enough to take the
    // error out before the time-out; two whole windows of exactly 32 edges, and never on a relock
    assign realign = state == ACQUIRE && next == ACQUIRE && window_end && monitor_next == LOCK_WINDOW
                     && last_count == LOCK_WINDOW && (monitor_slip || slip) && !realigned;

    assign slips_next = (slip_active ? slips : 3'd0) + {2'd0, slip};
    assign slip_limit = slip && slips_next >= SLIP_LIMIT;

    // next state

    always_comb begin
        next = state;
        reenter = 1'b0;
        if (!enable) begin
            next = OFF;
        end else if (restart || state == OFF) begin
            next = START;
        end else if (ref_lost && state != START) begin
            next = SEARCH;
            reenter = state == SEARCH;
        end else begin
            case (state)
                START: if (timer == START_CYCLES - 1) next = SEARCH;
                SEARCH: if (phase == DECIDE) next = ACQUIRE;
                ACQUIRE: begin
                    if (lock_found) next = LOCKED;
                    // a first window still off after a loss of lock: the band no longer fits
                    else if (relock && window_end && !count_ok) next = SEARCH;
                    else if (timeout && !band_override_en && !neighbour) next = SEARCH;
                end
                LOCKED: begin
                    // the watchdog's hold has stopped the pump: closed again from ACQUIRE
                    if (hold) next = ACQUIRE;
                    else if (window_end && !count_ok) next = SEARCH;
                    else if (slip_limit) next = last_ok ? ACQUIRE : SEARCH;
                end
                default: next = OFF;
            endcase
        end
    end

    assign entry = next != state || reenter;
    assign lol_set = enable && !restart && state != OFF && state != START
                     && (ref_lost || (state == LOCKED && next != LOCKED));

    // state and its counters

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            timer <= 9'd0;
            phase <= RESET;
            step <= 2'd0;
            band <= 3'd4;
            window <= 10'd0;
            below_valid <= 1'b0;
            above_valid <= 1'b0;
            below_band <= 3'd0;
            above_band <= 3'd0;
            below_count <= 12'd0;
            above_count <= 12'd0;
            tried <= 1'b0;
            realigned <= 1'b0;
            relock <= 1'b0;
            acquire_count <= 10'd0;
            search_fail <= 1'b0;
        end else begin
            state <= next;
            if (entry) begin
                timer <= 9'd0;
                phase <= RESET;
                step <= 2'd0;
                window <= 10'd0;
                below_valid <= 1'b0;
                above_valid <= 1'b0;
                tried <= 1'b0;
                realigned <= state == LOCKED;
                acquire_count <= 10'd0;
                relock <= state == LOCKED;
                case (next)
                    START: begin
                        search_fail <= 1'b0;
                        band <= band_override_en ? band_override : 3'd4;
                    end
                    SEARCH: begin
                        band <= band_override_en ? band_override : 3'd4;
                        if (state == ACQUIRE && timeout) search_fail <= 1'b1;
                    end
                    ACQUIRE: if (state == SEARCH) band <= chosen;
                    default: ;
                endcase
            end else begin
                case (state)
                    START: timer <= timer + 9'd1;
                    SEARCH: begin
                        case (phase)
                            RESET: begin
                                timer <= timer + 9'd1;
                                if (timer == RESET_CYCLES - 1) begin
                                    phase <= SETTLE;
                                    timer <= 9'd0;
                                end
                            end
                            SETTLE: begin
                                timer <= timer + 9'd1;
                                window <= 10'd0;
                                if (timer == SETTLE_CYCLES - 1) begin
                                    phase <= band_override_en ? DECIDE : COUNT;
                                    timer <= 9'd0;
                                end
                            end
                            COUNT: begin
                                timer <= timer + 9'd1;
                                window <= window_next;
                                if (window_done) begin
                                    if (slow) begin
                                        below_valid <= 1'b1;
                                        below_band <= band;
                                        below_count <= scaled;
                                    end else begin
                                        above_valid <= 1'b1;
                                        above_band <= band;
                                        above_count <= scaled;
                                    end
                                    band <= trial;
                                    timer <= 9'd0;
                                    window <= 10'd0;
                                    step <= step + 2'd1;
                                    phase <= step == 2'd2 ? DECIDE : SETTLE;
                                end
                            end
                            default: ;
                        endcase
                    end
                    ACQUIRE: begin
                        timer <= timer + 9'd1;
                        acquire_count <= acquire_next;
                        if (realign) realigned <= 1'b1;
                        if (window_end) relock <= 1'b0;
                        if (timeout) begin
                            timer <= 9'd0;
                            acquire_count <= 10'd0;
                            if (band_override_en) begin
                                search_fail <= 1'b1;
                            end else if (neighbour) begin
                                band <= faster ? band + 3'd1 : band - 3'd1;
                                tried <= 1'b1;
                                realigned <= 1'b0;
                            end
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // lock monitor: fb edges in 32-cycle windows and slips in 16 cycles from the first

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            monitor_timer <= 5'd0;
            monitor_count <= 10'd0;
            monitor_slip <= 1'b0;
            last_count <= 10'd0;
            slip_active <= 1'b0;
            slip_timer <= 4'd0;
            slips <= 3'd0;
        end else if (entry || (state == ACQUIRE && timeout) || (next != ACQUIRE && next != LOCKED)) begin
            monitor_timer <= 5'd0;
            monitor_count <= 10'd0;
            monitor_slip <= 1'b0;
            // a count from another band or ratio must not realign the dividers, so only the
            // lock window itself is carried into LOCKED
            last_count <= next == LOCKED ? monitor_next : 10'd0;
            slip_active <= 1'b0;
            slip_timer <= 4'd0;
            slips <= 3'd0;
        end else begin
            monitor_timer <= monitor_timer + 5'd1;
            if (window_end) begin
                monitor_count <= 10'd0;
                monitor_slip <= 1'b0;
                last_count <= monitor_next;
            end else begin
                monitor_count <= monitor_next;
                monitor_slip <= monitor_slip || slip;
            end
            if (state == LOCKED && (slip_active || slip)) begin
                slips <= slips_next;
                slip_timer <= slip_active ? slip_timer + 4'd1 : 4'd1;
                slip_active <= !(slip_active && slip_timer == SLIP_WINDOW - 1);
            end
        end
    end

    // outputs, registered with the state

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en <= 1'b0;
            cp_en <= 1'b0;
            force_vmid <= 1'b0;
            div_rst <= 1'b1;
            locked <= 1'b0;
        end else begin
            en <= next != OFF;
            cp_en <= (next == ACQUIRE || next == LOCKED) && !realign;
            force_vmid <= next == START || next == SEARCH;
            div_rst <= next == OFF || next == START || (next == SEARCH && (entry || phase == RESET)) || realign;
            locked <= next == LOCKED;
        end
    end

endmodule
