from sheet import Sheet

# nfet width and p/n ratio of each stage
N_WIDTHS = [1.5, 4, 10, 26]
RATIOS = [2.0, 2.0, 2.4, 2.4]
REASONS = ["input under 7 fF on the restorer", "taper about 2.7", "p/n 2.4 here offsets the last stage",
           "edges under 90 ps at ss into 0.5 pF"]
NETS = ["in", "taper1", "taper2", "taper3", "out"]
WIRES = (("in", "1f"), ("taper1", "1f"), ("taper2", "2f"), ("taper3", "4f"), ("out", "6f"))
MAXIMUM_FINGER_WIDTH = 4.0


def fingers(width):
    count = 1
    while width / count > MAXIMUM_FINGER_WIDTH:
        count *= 2
    return count


def draw():
    sheet = Sheet("outbuf", compact_diffusion=True)
    sheet.pin_column(-400, -400, (("in", "in"), ("out", "out"), ("io", "vdd"), ("io", "vss")))

    for stage, n_width in enumerate(N_WIDTHS):
        p_width = round(n_width * RATIOS[stage], 2)
        x = 300 * stage
        gate, out = NETS[stage], NETS[stage + 1]
        sheet.mos("pfet_01v8", f"MP{stage + 1}", x, -200, out, gate, "vdd", "vdd", p_width, nf=fingers(p_width))
        sheet.mos("nfet_01v8", f"MN{stage + 1}", x, 0, out, gate, "vss", "vss", n_width, nf=fingers(n_width))
        sheet.text(f"w {n_width:g}/{p_width:g}: {REASONS[stage]}", x - 20, 80)

    sheet.text("estimated wire loads, 2 fF per 10 um of metal1", 0, 200, 0.3)
    for index, (net, value) in enumerate(WIRES):
        sheet.wire_load(f"C{index + 1}", 150 * index, 300, net, value)
    sheet.write()


if __name__ == "__main__":
    draw()
