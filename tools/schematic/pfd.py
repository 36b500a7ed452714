from sheet import Sheet

PORTS = [("in", "ref"), ("in", "fb"), ("in", "en"), ("out", "up"), ("out", "up_b"), ("out", "dn"),
         ("out", "dn_b"), ("out", "early"), ("out", "slip"), ("io", "vdd"), ("io", "vss")]

# driver widths of each side, the dn side drives smaller pump switches
DRIVERS = {
    "up": dict(x=900, first=1, inverter_p=3.2, inverter_n=1.2, pass_p=2, pass_n=1.7, output_p=6, output_n=3,
               keeper_p=2.5, keeper_n=1),
    "dn": dict(x=1700, first=15, inverter_p=3.2, inverter_n=1.2, pass_p=2, pass_n=1.7, output_p=4, output_n=2,
               keeper_p=1.7, keeper_n=0.7),
}
SLIP_DELAYS = {"up": (17, -100), "dn": (20, 20)}
WIRES = [("ref_buf", "3f"), ("fb_buf", "3f"), ("up_q", "2f"), ("dn_q", "2f"), ("clear_b", "2f"), ("up_n", "2f"),
         ("dn_n", "2f"), ("up_a", "1f"), ("up_t", "1f"), ("dn_a", "1f"), ("dn_t", "1f"), ("up", "2f"),
         ("up_b", "2f"), ("dn", "2f"), ("dn_b", "2f"), ("arbiter_ref", "1f"), ("arbiter_fb", "1f"),
         ("inputs_high", "1f"), ("inputs_high_mirror", "1f"), ("capture", "2f"), ("early", "2f"), ("late", "1f"),
         ("outputs_high", "1f"), ("slip", "2f")]


def driver(sheet, side):
    size = DRIVERS[side]
    x, first = size["x"], size["first"]
    pulse, inverted, passed, bar = f"{side}_n", f"{side}_a", f"{side}_t", f"{side}_b"
    rows = [
        ("pfet_01v8", 0, -620, pulse, f"{side}_q", "vdd", "vdd", 4, "w 4: fast end of the pulse"),
        ("nfet_01v8", 0, -500, pulse, f"{side}_q", "vss", "vss", 1, "w 1: slow start trims the pulse"),
        ("pfet_01v8", 160, -620, inverted, pulse, "vdd", "vdd", size["inverter_p"],
         f"w {size['inverter_p']:g}: {side}_b path, set against the pass gate"),
        ("nfet_01v8", 160, -500, inverted, pulse, "vss", "vss", size["inverter_n"],
         f"w {size['inverter_n']:g}: aligns the {side}_b rising edge"),
        ("pfet_01v8", 160, -380, passed, "vss", pulse, "vdd", size["pass_p"],
         f"w {size['pass_p']:g}: pass gate in place of an inverter delay"),
        ("nfet_01v8", 160, -280, passed, "vdd", pulse, "vss", size["pass_n"],
         f"w {size['pass_n']:g}: aligns the {side} rising edge"),
        ("pfet_01v8", 360, -620, bar, inverted, "vdd", "vdd", size["output_p"],
         f"w {size['output_p']:g}: drives the pump switch gates"),
        ("nfet_01v8", 360, -500, bar, inverted, "vss", "vss", size["output_n"],
         f"w {size['output_n']:g}: half the pmos"),
        ("pfet_01v8", 360, -380, side, passed, "vdd", "vdd", size["output_p"], f"twin of the {side}_b driver"),
        ("nfet_01v8", 360, -280, side, passed, "vss", "vss", size["output_n"],
         f"w {size['output_n']:g}: half the pmos"),
        ("pfet_01v8", 520, -620, side, bar, "vdd", "vdd", size["keeper_p"],
         f"w {size['keeper_p']:g}: cross pair pulls the crossings together"),
        ("nfet_01v8", 520, -500, side, bar, "vss", "vss", size["keeper_n"],
         f"w {size['keeper_n']:g}: weaker than the driver"),
        ("pfet_01v8", 520, -380, bar, side, "vdd", "vdd", size["keeper_p"], "twin of the cross pair"),
        ("nfet_01v8", 520, -280, bar, side, "vss", "vss", size["keeper_n"], "twin, same width"),
    ]
    for index, (model, dx, y, drain, gate, source, bulk, width, note) in enumerate(rows):
        sheet.mos(model, f"M{first + index}", x + dx, y, drain, gate, source, bulk, width, note=note)


def draw():
    sheet = Sheet("pfd", compact_diffusion=True, cell_note_offset=(-60, 40))
    sheet.pin_column(-600, -600, PORTS)

    sheet.text("input buffers", -400, -700, 0.3)
    sheet.cell("buf_16", "x1", -300, -600, dict(A="ref", X="ref_buf"),
               note="buf_16: wide devices hold the arbiter offset under mismatch")
    sheet.cell("buf_16", "x2", -300, -460, dict(A="fb", X="fb_buf"), note="buf_16: twin of x1, same four loads")

    sheet.text("phase-frequency detector", 0, -700, 0.3)
    sheet.cell("dfrtp_1", "x3", 100, -600, dict(CLK="ref_buf", D="vdd", RESET_B="clear_b", Q="up_q"),
               note="dfrtp_1: light clock load")
    sheet.cell("dfrtp_1", "x4", 100, -460, dict(CLK="fb_buf", D="vdd", RESET_B="clear_b", Q="dn_q"),
               note="dfrtp_1: twin of x3")
    sheet.cell("a21oi_1", "x5", 460, -540, dict(A1="up_q", A2="dn_q", B1="en_b", Y="clear_b"),
               note="a21oi_1: one stage in the reset loop, light load on up_q and dn_q")
    sheet.cell("inv_1", "x6", 460, -380, dict(A="en", Y="en_b"), note="inv_1: static")

    sheet.text("output drivers", 800, -700, 0.3)
    for side in DRIVERS:
        driver(sheet, side)

    sheet.text("arbiter and capture", 0, -200, 0.3)
    sheet.cell("nand2_1", "x7", 100, -100, dict(A="ref_buf", B="arbiter_fb", Y="arbiter_ref"),
               note="nand2_1: falls when ref rises first")
    sheet.cell("nand2_1", "x8", 100, 40, dict(A="fb_buf", B="arbiter_ref", Y="arbiter_fb"),
               note="nand2_1: twin of x7")
    sheet.cell("and2_1", "x9", 100, 180, dict(A="ref_buf", B="fb_buf", X="inputs_high"),
               note="and2_1: rises with the later input")
    sheet.cell("and2_1", "x10", 100, 300, dict(A="fb_buf", B="ref_buf", X="inputs_high_mirror"),
               note="and2_1: pins swapped to balance x9")
    sheet.cell("clkdlybuf4s50_1", "x11", 300, 180, dict(A="inputs_high", X="capture_1"),
               note="delay cell: waits for the arbiter")
    sheet.cell("clkdlybuf4s50_1", "x12", 450, 180, dict(A="capture_1", X="capture_2"), note="delay cell")
    sheet.cell("clkdlybuf4s50_1", "x13", 600, 180, dict(A="capture_2", X="capture"),
               note="delay cell: holds early past the next ref edge")
    sheet.cell("dfrtp_1", "x14", 400, -100, dict(CLK="capture", D="arbiter_ref", RESET_B="en", Q="early_q"),
               note="dfrtp_1: holds the decision")
    sheet.cell("dfrtp_1", "x15", 400, 40, dict(CLK="capture", D="arbiter_fb", RESET_B="en", Q="early_mirror"),
               note="dfrtp_1: load twin of x14")
    sheet.cell("buf_2", "x16", 650, -120, dict(A="early_q", X="early"), note="buf_2: drives the logic")

    sheet.text("slip detector", 800, -200, 0.3)
    for side, (first, y) in SLIP_DELAYS.items():
        sheet.cell("clkdlybuf4s50_1", f"x{first}", 900, y, dict(A=f"{side}_n", X=f"{side}_late_1"),
                   note="delay cells: about 1 ns of threshold")
        sheet.cell("clkdlybuf4s50_1", f"x{first + 1}", 1050, y, dict(A=f"{side}_late_1", X=f"{side}_late_2"),
                   note="delay cell")
        sheet.cell("clkdlybuf4s50_1", f"x{first + 2}", 1200, y, dict(A=f"{side}_late_2", X=f"{side}_late"),
                   note="delay cell")
    sheet.cell("nand2_1", "x23", 1400, -40, dict(A="up_late", B="dn_late", Y="late"),
               note="nand2_1: an output still high")
    sheet.cell("inv_1", "x24", 1400, 100, dict(A="clear_b", Y="outputs_high"), note="inv_1: clocks at each comparison")
    sheet.cell("dfrtp_1", "x25", 1600, 0, dict(CLK="outputs_high", D="late", RESET_B="en", Q="slip_q"),
               note="dfrtp_1: slip level")
    sheet.cell("buf_2", "x26", 1800, -20, dict(A="slip_q", X="slip"), note="buf_2: drives the logic")

    sheet.text("estimated wire loads, 2 fF per 10 um of metal1 and metal2", 0, 420, 0.3)
    for index, (net, value) in enumerate(WIRES):
        sheet.wire_load(f"C{index + 1}", 40 + 120 * index, 520, net, value)
    sheet.write()


if __name__ == "__main__":
    draw()
