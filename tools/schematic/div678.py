from sheet import Sheet

WIDTHS = dict(p_data=1.2, p_clk1=1.2, n_data=0.6, p_cut=1.5, n_force=0.42, p_force=0.42, n_data2=0.84, n_cut=0.84,
              p_pre=0.8, n_eval=1.0, n_clk2=1.0,
              p_out=1.0, n_out=0.6, n_clk3=0.6, n_rst=0.42, p_rst=0.42,
              p_sel=1.2, n_sel=0.8, p_clk0=1.5,
              n_inv=0.42, p_inv=0.84, n_fb1=0.6, p_fb1=1.2, n_fb2=1.2, p_fb2=2.4)
MODELS = {"n": "nfet_01v8", "p": "pfet_01v8"}
WIRES = [("clk", "6f"), ("rst", "4f"), ("rst_b", "4f"), ("use_q2", "1f"), ("use_q3", "1f")]
WIRES += [(f"first{stage}", "0.6f") for stage in range(4)] + [(f"second{stage}", "0.6f") for stage in range(4)]
WIRES += [("state0", "1.5f"), ("state1", "1.5f"), ("state2", "1.5f"), ("state3", "0.8f"),
          ("state3_b", "1.5f"), ("state2_b", "1f"), ("state0_b", "1.5f"), ("fb", "1f")]


def mos(sheet, kind, name, x, y, d, g, s, b, size, reason):
    sheet.mos(MODELS[kind], name, x, y, d, g, s, b, WIDTHS[size], note=f"w {WIDTHS[size]:g}: {reason}")


def output_latch(sheet, x, y, stage, state, reset):
    first, second, evaluate, hold = f"first{stage}", f"second{stage}", f"eval{stage}", f"hold{stage}"
    mos(sheet, "p", f"MP{stage}3", x, y, second, "clk", "vdd", "vdd", "p_pre", "precharge within half a cycle")
    mos(sheet, "n", f"MN{stage}2", x, y + 160, second, first, evaluate, "vss", "n_eval",
        "evaluates ahead of the output latch")
    mos(sheet, "n", f"MN{stage}3", x, y + 320, evaluate, "clk", "vss", "vss", "n_clk2", "as above")
    mos(sheet, "p", f"MP{stage}4", x + 250, y, state, second, "vdd", "vdd", "p_out", "drives two or three gates")
    mos(sheet, "n", f"MN{stage}4", x + 250, y + 160, state, second, hold, "vss", "n_out",
        f"weaker than MN{stage}2, MN{stage}3 to keep the dip on a held high small")
    mos(sheet, "n", f"MN{stage}5", x + 250, y + 320, hold, "clk", "vss", "vss", "n_clk3", "as above")
    if reset == "low":
        mos(sheet, "n", f"MN{stage}6", x + 450, y + 160, state, "rst", "vss", "vss", "n_rst",
            "holds state with the clock stopped")
    else:
        mos(sheet, "p", f"MP{stage}6", x + 450, y, state, "rst_b", "vdd", "vdd", "p_rst",
            "holds state with the clock stopped")


def shift_stage(sheet, x, y, stage, data, state, reset):
    first, data_node, cut = f"first{stage}", f"data{stage}", f"cut{stage}"
    sheet.text(f"stage {stage}", x, y - 220, 0.3)
    if reset == "low":
        mos(sheet, "p", f"MP{stage}0", x, y - 160, cut, "rst", "vdd", "vdd", "p_cut",
            "cuts the pull-up in reset, third in series")
        mos(sheet, "p", f"MP{stage}1", x, y, data_node, data, cut, "vdd", "p_data", "three in series")
        mos(sheet, "p", f"MP{stage}2", x, y + 160, first, "clk", data_node, "vdd", "p_clk1",
            "in series with the data device")
        mos(sheet, "n", f"MN{stage}1", x, y + 320, first, data, "vss", "vss", "n_data", "one device alone")
        mos(sheet, "n", f"MN{stage}0", x + 150, y + 320, first, "rst", "vss", "vss", "n_force",
            "holds first low in reset")
    else:
        mos(sheet, "p", f"MP{stage}1", x, y, data_node, data, "vdd", "vdd", "p_data", "two in series")
        mos(sheet, "p", f"MP{stage}2", x, y + 160, first, "clk", data_node, "vdd", "p_clk1",
            "in series with the data device")
        mos(sheet, "p", f"MP{stage}0", x + 150, y + 160, first, "rst_b", "vdd", "vdd", "p_force",
            "holds first high in reset")
        mos(sheet, "n", f"MN{stage}1", x, y + 320, first, data, cut, "vss", "n_data2", "two in series")
        mos(sheet, "n", f"MN{stage}0", x, y + 480, cut, "rst_b", "vss", "vss", "n_cut", "cuts the pull-down in reset")
    output_latch(sheet, x + 300, y, stage, state, reset)


def inverter(sheet, x, y, name, out, gate, n_size, p_size, reason="minimum, static or light load"):
    mos(sheet, "p", f"MP{name}", x, y, out, gate, "vdd", "vdd", p_size, reason)
    mos(sheet, "n", f"MN{name}", x, y + 160, out, gate, "vss", "vss", n_size, "p/n 2")


def draw():
    sheet = Sheet("div678", compact_diffusion=True)
    sheet.pin_column(-900, -800, (("in", "clk"), ("in", "rst"), ("in", "ratio0"), ("in", "ratio1"), ("out", "fb"),
                                  ("io", "vdd"), ("io", "vss")))

    sheet.text("ratio decode", -900, -300, 0.3)
    inverter(sheet, -900, -200, "D1", "use_q2", "ratio1", "n_inv", "p_inv")
    mos(sheet, "p", "MPD2", -650, -200, "nor_mid", "ratio0", "vdd", "vdd", "p_inv", "static")
    mos(sheet, "p", "MPD3", -650, -40, "use_q3_b", "ratio1", "nor_mid", "vdd", "p_inv", "static")
    mos(sheet, "n", "MND2", -650, 120, "use_q3_b", "ratio0", "vss", "vss", "n_inv", "static")
    mos(sheet, "n", "MND3", -500, 120, "use_q3_b", "ratio1", "vss", "vss", "n_inv", "static")
    inverter(sheet, -350, -200, "D4", "use_q3", "use_q3_b", "n_inv", "p_inv")
    inverter(sheet, -900, 200, "D5", "rst_b", "rst", "n_inv", "p_inv")

    x, y = 0, -600
    sheet.text("stage 0 with the ratio feedback", x, y - 220, 0.3)
    mos(sheet, "p", "MP00", x, y - 160, "cut0", "rst", "vdd", "vdd", "p_cut", "cuts the pull-up in reset")
    mos(sheet, "p", "MP01", x, y, "sel_mid", "use_q2", "cut0", "vdd", "p_sel", "four in series")
    mos(sheet, "p", "MP02", x + 150, y, "sel_mid", "state2", "cut0", "vdd", "p_sel", "four in series")
    mos(sheet, "p", "MP07", x, y + 160, "data0", "use_q3", "sel_mid", "vdd", "p_sel", "four in series")
    mos(sheet, "p", "MP08", x + 150, y + 160, "data0", "state3_b", "sel_mid", "vdd", "p_sel", "four in series")
    mos(sheet, "p", "MP09", x, y + 320, "first0", "clk", "data0", "vdd", "p_clk0", "fourth in series")
    mos(sheet, "n", "MN01", x, y + 480, "first0", "use_q2", "sel_q2", "vss", "n_sel", "two in series")
    mos(sheet, "n", "MN07", x, y + 640, "sel_q2", "state2", "vss", "vss", "n_sel", "two in series")
    mos(sheet, "n", "MN08", x + 150, y + 480, "first0", "use_q3", "sel_q3", "vss", "n_sel", "two in series")
    mos(sheet, "n", "MN09", x + 150, y + 640, "sel_q3", "state3_b", "vss", "vss", "n_sel", "two in series")
    mos(sheet, "n", "MN00", x + 300, y + 480, "first0", "rst", "vss", "vss", "n_force", "holds first low in reset")
    output_latch(sheet, x + 500, y, 0, "state0", "low")

    shift_stage(sheet, 1400, y, 1, "state0", "state1", "high")

    # stage 2 takes q1 | q0 & q2, which equals q1 in every counting state and leads any other state back
    x = 2400
    sheet.text("stage 2 with the state repair term", x, y - 220, 0.3)
    mos(sheet, "p", "MP20", x, y - 160, "cut2", "rst", "vdd", "vdd", "p_cut", "cuts the pull-up in reset")
    mos(sheet, "p", "MP21", x, y, "data2", "state1", "cut2", "vdd", "p_data", "three in series")
    mos(sheet, "p", "MP27", x + 150, y - 80, "repair2", "state0_b", "cut2", "vdd", "p_data", "four in series")
    mos(sheet, "p", "MP28", x + 150, y + 80, "data2", "state2_b", "repair2", "vdd", "p_data", "four in series")
    mos(sheet, "p", "MP22", x, y + 160, "first2", "clk", "data2", "vdd", "p_clk1", "in series with the data devices")
    mos(sheet, "n", "MN21", x, y + 320, "first2", "state1", "pick2", "vss", "n_data2", "two in series")
    mos(sheet, "n", "MN27", x, y + 480, "pick2", "state0_b", "vss", "vss", "n_data2", "two in series")
    mos(sheet, "n", "MN28", x + 150, y + 480, "pick2", "state2_b", "vss", "vss", "n_data2", "two in series")
    mos(sheet, "n", "MN20", x + 150, y + 320, "first2", "rst", "vss", "vss", "n_force", "holds first low in reset")
    output_latch(sheet, x + 450, y, 2, "state2", "low")

    shift_stage(sheet, 3500, y, 3, "state2", "state3", "high")

    sheet.text("count bit inverters", 4500, -700, 0.3)
    inverter(sheet, 4500, -600, "I1", "state3_b", "state3", "n_inv", "p_inv")
    inverter(sheet, 4750, -600, "I2", "state2_b", "state2", "n_inv", "p_inv")

    sheet.text("fb driver", 4500, -100, 0.3)
    inverter(sheet, 4500, 0, "F1", "state0_b", "state0", "n_fb1", "p_fb1", "drives MPF2, MNF2 and stage 2")
    inverter(sheet, 4750, 0, "F2", "fb", "state0_b", "n_fb2", "p_fb2", "20 fF of fb wire and pfd input")

    sheet.text("estimated wire loads, 2 fF per 10 um of metal1", 0, 400, 0.3)
    for index, (net, value) in enumerate(WIRES):
        sheet.wire_load(f"C{index + 1}", 120 * index, 500, net, value)
    sheet.write()


if __name__ == "__main__":
    draw()
