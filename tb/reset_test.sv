`timescale 1ns / 1ps

module reset_test;

    logic       clk_ref;
    logic       rst_n;
    logic       clk_fb;
    logic       early;
    logic       slip;
    logic [1:0] address;
    logic [7:0] write_data;
    logic       write_enable;
    logic       fb_running;

    wire  [7:0] read_data;
    wire        en;
    wire        cp_en;
    wire        force_vmid;
    wire        div_rst;
    wire  [2:0] band;
    wire  [3:0] trim;
    wire  [1:0] ratio;
    wire        locked;
    wire        lol;

    // every output bit, read_data last
    wire  [22:0] outputs = {lol, locked, ratio, trim, band, div_rst, force_vmid, cp_en, en, read_data};
    logic [22:0] unknown;
    int          samples;

    berylpll_ctrl dut (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .address(address),
        .write_data(write_data),
        .write_enable(write_enable),
        .read_data(read_data),
        .clk_fb(clk_fb),
        .early(early),
        .slip(slip),
        .en(en),
        .cp_en(cp_en),
        .force_vmid(force_vmid),
        .div_rst(div_rst),
        .band(band),
        .trim(trim),
        .ratio(ratio),
        .locked(locked),
        .lol(lol)
    );

    task automatic sample();
        for (int index = 0; index < 23; index++)
            if ($isunknown(outputs[index])) unknown[index] = 1'b1;
        samples++;
    endtask

    // every register address is read at each check
    task automatic check();
        for (int register = 0; register < 4; register++) begin
            address = register[1:0];
            #0.1 sample();
        end
        address = 2'd2;
    endtask

    always #10 if (clk_ref !== 1'bx) clk_ref = ~clk_ref;
    always #9.5 if (fb_running) clk_fb = ~clk_fb;

    initial begin
        unknown = '0;
        samples = 0;
        fb_running = 1'b0;
        clk_ref = 1'bx;
        clk_fb = 1'b0;
        early = 1'b0;
        slip = 1'b0;
        address = 2'd2;
        write_data = 8'd0;
        write_enable = 1'b0;

        // power-up: reset falls from unknown before any clock edge
        #1 rst_n = 1'b0;
        #1 check();
        clk_ref = 1'b0;
        repeat (3) @(negedge clk_ref) check();

        // released, clk_fb still stopped as the dividers are held
        rst_n = 1'b1;
        repeat (10) @(negedge clk_ref) check();

        // enabled, with the ring running and both pfd flags toggling
        @(negedge clk_ref);
        address = 2'd0;
        write_data = 8'b0000_0101;
        write_enable = 1'b1;
        @(negedge clk_ref);
        write_enable = 1'b0;
        address = 2'd2;
        fb_running = 1'b1;
        repeat (400) begin
            @(negedge clk_ref);
            early = ~early;
            slip = ($urandom_range(0, 7) == 0);
            check();
        end

        // reset again while both clocks run
        rst_n = 1'b0;
        repeat (3) @(negedge clk_ref) check();
        rst_n = 1'b1;
        repeat (10) @(negedge clk_ref) check();

        for (int index = 0; index < 23; index++)
            if (unknown[index]) $display("unknown output bit %0d", index);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
