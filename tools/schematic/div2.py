from sheet import Sheet

WIDTHS = dict(p_rst=1.5, p_data=1.5, p_clk1=1.0, n_data=0.5, n_rst=0.5,
              p_pre=0.8, n_eval=1.0, n_clk2=1.0,
              p_out=1.2, n_out=0.8, n_clk3=0.8, n_hold=0.42,
              n_inv1=0.84, p_inv1=1.68, n_inv2=1.5, p_inv2=3.0, n_inv3=0.42, p_inv3=0.84)
WIRES = (("clk", "2f"), ("first", "0.6f"), ("second", "0.6f"), ("state", "0.8f"), ("state_b", "0.8f"),
         ("copy", "0.4f"), ("q", "1f"), ("q_b", "1f"))
MODELS = {"n": "nfet_01v8", "p": "pfet_01v8"}
PITCH = 160


def draw():
    sheet = Sheet("div2", compact_diffusion=True)

    def mos(kind, name, x, y, d, g, s, b, size, reason):
        sheet.mos(MODELS[kind], name, x, y, d, g, s, b, WIDTHS[size], note=f"w {WIDTHS[size]:g}: {reason}")

    sheet.pin_column(-400, -400, (("in", "clk"), ("in", "rst"), ("out", "q"), ("out", "q_b"),
                                  ("io", "vdd"), ("io", "vss")))

    x = 0
    sheet.text("input latch", x, -480, 0.3)
    mos("p", "M1", x, -400, "stack_rst", "rst", "vdd", "vdd", "p_rst",
        "cuts the pull-up in reset, so M5 never fights it")
    mos("p", "M2", x, -400 + PITCH, "stack_data", "state", "stack_rst", "vdd", "p_data", "three in series")
    mos("p", "M3", x, -400 + 2 * PITCH, "first", "clk", "stack_data", "vdd", "p_clk1", "clock load kept small")
    mos("n", "M4", x, -400 + 3 * PITCH, "first", "state", "vss", "vss", "n_data", "one device alone")
    mos("n", "M5", x, -400 + 4 * PITCH, "first", "rst", "vss", "vss", "n_rst", "holds first low in reset")

    x = 500
    sheet.text("precharge stage", x, -480, 0.3)
    mos("p", "M6", x, -400, "second", "clk", "vdd", "vdd", "p_pre", "precharge within half a cycle")
    mos("n", "M7", x, -400 + PITCH, "second", "first", "stack_eval", "vss", "n_eval", "fast evaluate, two in series")
    mos("n", "M8", x, -400 + 2 * PITCH, "stack_eval", "clk", "vss", "vss", "n_clk2", "fast evaluate, two in series")

    x = 900
    sheet.text("output latch", x, -480, 0.3)
    mos("p", "M9", x, -400, "state", "second", "vdd", "vdd", "p_out", "drives state, feedback and M13, M14")
    mos("n", "M10", x, -400 + PITCH, "state", "second", "stack_out", "vss", "n_out", "two in series")
    mos("n", "M11", x, -400 + 2 * PITCH, "stack_out", "clk", "vss", "vss", "n_clk3", "two in series")
    mos("n", "M12", x, -400 + 3 * PITCH, "state", "rst", "vss", "vss", "n_hold",
        "holds state low with the clock stopped")

    x = 1400
    sheet.text("output drivers", x, -480, 0.3)
    mos("p", "M13", x, -400, "state_b", "state", "vdd", "vdd", "p_inv1", "the only load on state")
    mos("n", "M14", x, -400 + PITCH, "state_b", "state", "vss", "vss", "n_inv1", "p/n 2")
    mos("p", "M15", x + 300, -400, "q", "state_b", "vdd", "vdd", "p_inv2", "30 fF of div678 clock and wire")
    mos("n", "M16", x + 300, -400 + PITCH, "q", "state_b", "vss", "vss", "n_inv2", "p/n 2")
    mos("p", "M17", x + 600, -400, "copy", "state_b", "vdd", "vdd", "p_inv3", "drives M19, M20 only")
    mos("n", "M18", x + 600, -400 + PITCH, "copy", "state_b", "vss", "vss", "n_inv3", "minimum")
    mos("p", "M19", x + 900, -400, "q_b", "copy", "vdd", "vdd", "p_inv2", "as M15")
    mos("n", "M20", x + 900, -400 + PITCH, "q_b", "copy", "vss", "vss", "n_inv2", "as M16")
    sheet.text("q_b has a branch of its own, so that its load never slows q", x, -400 + 2 * PITCH)

    sheet.text("estimated wire loads, 2 fF per 10 um of metal1", x, 0, 0.3)
    for index, (net, value) in enumerate(WIRES):
        sheet.wire_load(f"C{index + 1}", x + 120 * index, 100, net, value)
    sheet.write()


if __name__ == "__main__":
    draw()
