module berylpll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    output logic [7:0] read_data,
    input  logic       missing,
    input  logic       handshake,
    input  logic       locked,
    input  logic       lol_set,
    input  logic       search_fail,
    input  logic       trim_fail,
    input  logic [2:0] state,
    input  logic [2:0] band,
    input  logic [3:0] trim,
    output logic       enable,
    output logic [1:0] ratio,
    output logic       band_override_en,
    output logic [2:0] band_override,
    output logic       trim_override_en,
    output logic [3:0] trim_override,
    output logic       restart,
    output logic       lol
);

    localparam logic [1:0] CTRL = 2'd0;
    localparam logic [1:0] TRIM = 2'd1;
    localparam logic [1:0] STATUS = 2'd2;
    localparam logic [1:0] CODES = 2'd3;

    logic write_ctrl;
    logic write_trim;
    logic clear_lol;
    logic setup_changed;

    // ratio codes 10 and 11 both divide by 16
    function automatic logic [1:0] divide(input logic [1:0] code);
        divide = code == 2'b11 ? 2'b10 : code;
    endfunction

    assign write_ctrl = write_enable && address == CTRL;
    assign write_trim = write_enable && address == TRIM;

    // a clear during the watchdog's handshake is dropped, so that missing is released with D high
    assign clear_lol = write_enable && address == STATUS && write_data[1] && !handshake;

    // a write changes the setup only by what it means; the override value counts while enabled
    assign setup_changed = divide(write_data[2:1]) != divide(ratio)
                           || write_data[3] != band_override_en
                           || (write_data[3] && write_data[6:4] != band_override);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            ratio <= 2'b10;
            band_override_en <= 1'b0;
            band_override <= 3'd0;
            restart <= 1'b0;
        end else begin
            // a new ratio or band override while running starts the PLL again
            restart <= write_ctrl && enable && write_data[0] && setup_changed;
            if (write_ctrl) begin
                enable <= write_data[0];
                ratio <= write_data[2:1];
                band_override_en <= write_data[3];
                band_override <= write_data[6:4];
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_override_en <= 1'b0;
            trim_override <= 4'd8;
        end else if (write_trim) begin
            trim_override_en <= write_data[0];
            trim_override <= write_data[4:1];
        end
    end

    // the lol pin itself; missing sets it with clk_ref stopped, and a set wins over a clear
    always_ff @(posedge clk or negedge rst_n or posedge missing) begin
        if (!rst_n) lol <= 1'b0;
        else if (missing) lol <= 1'b1;
        else if (lol_set) lol <= 1'b1;
        else if (clear_lol) lol <= 1'b0;
    end

    always_comb begin
        case (address)
            CTRL: read_data = {1'b0, band_override, band_override_en, ratio, enable};
            TRIM: read_data = {3'b000, trim_override, trim_override_en};
            STATUS: read_data = {1'b0, state, trim_fail, search_fail, lol, locked};
            CODES: read_data = {1'b0, trim, band};
            default: read_data = 8'd0;
        endcase
    end

endmodule
