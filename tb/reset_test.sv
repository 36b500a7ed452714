`timescale 1ns / 1ps

`define NOTE_UNKNOWN(VALUES, SEEN, WIDTH, WHAT) \
    for (int index = 0; index < WIDTH; index++) \
        if ($isunknown(VALUES[index]) && !SEEN[index]) begin \
            SEEN[index] = 1'b1; \
            $display("unknown %s %0d %s", WHAT, index, phase); \
        end

module reset_test;

    logic       clk_ref;
    logic       rst_n;
    logic       clk_fb;
    logic       early;
    logic       slip;
    logic [1:0] address;
    logic [7:0] write_data;
    logic       write_enable;
    logic       ref_running;
    logic       fb_running;
    realtime    fb_half_period;

    // the rtl and gate netlist instances, their outputs and a probe of every flip-flop bit,
    // written by tb/reset.py from the RTL on every run
    `include "reset_views.svh"

    localparam int REGISTERS = 1 << $bits(address);

    logic [OUTPUT_BITS-1:0]    rtl_output_seen;
    logic [OUTPUT_BITS-1:0]    gate_output_seen;
    logic [FLOP_BITS-1:0]      rtl_flop_seen;
    logic [GATE_FLOP_BITS-1:0] gate_flop_seen;
    string                     phase;
    int                        samples;

    task automatic sample();
        `NOTE_UNKNOWN(rtl_outputs, rtl_output_seen, OUTPUT_BITS, "rtl output")
        `NOTE_UNKNOWN(gate_outputs, gate_output_seen, OUTPUT_BITS, "gate output")
        `NOTE_UNKNOWN(rtl_flops, rtl_flop_seen, FLOP_BITS, "rtl flop")
        `NOTE_UNKNOWN(gate_flops, gate_flop_seen, GATE_FLOP_BITS, "gate flop")
        samples++;
    endtask

    // every register address is read at each check
    task automatic check();
        for (int register = 0; register < REGISTERS; register++) begin
            address = register;
            #0.1 sample();
        end
        address = 2'd2;
    endtask

    task automatic record(string moment);
        for (int register = 0; register < REGISTERS; register++) begin
            address = register;
            #0.1 $display("reset %s %0d %b %b", moment, register, rtl_outputs, gate_outputs);
        end
        address = 2'd2;
    endtask

    task automatic write(logic [1:0] register, logic [7:0] value);
        @(negedge clk_ref);
        address = register;
        write_data = value;
        write_enable = 1'b1;
        @(negedge clk_ref);
        write_enable = 1'b0;
        address = 2'd2;
    endtask

    task automatic run_enabled(int cycles, int slip_odds);
        repeat (cycles) begin
            @(negedge clk_ref);
            early = ~early;
            slip = ($urandom_range(1, slip_odds) == 1);
            check();
        end
        slip = 1'b0;
    endtask

    always #10 if (ref_running) clk_ref = ~clk_ref;
    always #(fb_half_period) if (fb_running) clk_fb = ~clk_fb;

    initial begin
        rtl_output_seen = '0;
        gate_output_seen = '0;
        rtl_flop_seen = '0;
        gate_flop_seen = '0;
        samples = 0;
        ref_running = 1'b0;
        fb_running = 1'b0;
        fb_half_period = 9.5;
        clk_ref = 1'bx;
        clk_fb = 1'b0;
        early = 1'b0;
        slip = 1'b0;
        address = 2'd2;
        write_data = 8'd0;
        write_enable = 1'b0;

        // a probe that reads a known value here is not reading its flip-flop
        #0.5;
        for (int index = 0; index < FLOP_BITS; index++)
            if (!$isunknown(rtl_flops[index])) $display("known before reset rtl flop %0d", index);
        for (int index = 0; index < GATE_FLOP_BITS; index++)
            if (!$isunknown(gate_flops[index])) $display("known before reset gate flop %0d", index);

        // power-up: reset falls from unknown before any clock edge
        #0.5 rst_n = 1'b0;
        phase = "while reset held, clocks stopped";
        #1 check();
        clk_ref = 1'b0;
        ref_running = 1'b1;
        phase = "while reset held, clk_ref running";
        repeat (3) @(negedge clk_ref) check();
        record("power_up_reset");

        // released, clk_fb still stopped as the dividers are held
        rst_n = 1'b1;
        phase = "after release, clk_fb stopped";
        repeat (10) @(negedge clk_ref) check();
        record("after_release");

        // enabled, with the ring running and both pfd flags toggling
        write(2'd0, 8'b0000_0101);
        fb_running = 1'b1;
        phase = "while enabled, both clocks running";
        run_enabled(400, 8);

        // fb at the reference frequency and few slips, through LOCKED and the trim
        fb_half_period = 10.0;
        phase = "while enabled, fb at the reference frequency";
        run_enabled(600, 64);

        // reference stopped long enough for the watchdog, then back
        @(negedge clk_ref);
        ref_running = 1'b0;
        phase = "while enabled, clk_ref stopped";
        repeat (30) @(negedge clk_fb) check();
        ref_running = 1'b1;
        phase = "while enabled, clk_ref back";
        run_enabled(100, 8);

        // reset again while both clocks run
        rst_n = 1'b0;
        phase = "while reset held, both clocks running";
        repeat (3) @(negedge clk_ref) check();
        record("reset_running");
        rst_n = 1'b1;
        phase = "after release, both clocks running";
        repeat (10) @(negedge clk_ref) check();
        record("after_release_running");

        // reset with both clocks stopped in the middle of the search
        write(2'd0, 8'b0000_0101);
        phase = "while enabled again, both clocks running";
        run_enabled(100, 8);
        ref_running = 1'b0;
        fb_running = 1'b0;
        #50 rst_n = 1'b0;
        phase = "while reset held, clocks stopped after running";
        #5 check();
        record("reset_stopped");

        $display("samples = %0d", samples);
        $finish;
    end

endmodule
