from sheet import Sheet

COUPLING = 3
BIAS_WIDTH, BIAS_LENGTH = 0.35, 50
LENGTH = 0.15
FIRST = dict(n=0.42, p=0.84)
SECOND = dict(n=0.6, p=1.2)
THIRD = dict(n=1.2, p=2.6)
WIRES = [("x", "2f"), ("y", "1f"), ("z", "1f"), ("out", "2f")]


def inverter(sheet, name, x, out, gate, widths):
    sheet.mos("pfet_01v8", f"{name}p", x, -500, out, gate, "vdd", "vdd", widths["p"], LENGTH)
    sheet.mos("nfet_01v8", f"{name}n", x, -300, out, gate, "vss", "vss", widths["n"], LENGTH)


def draw():
    sheet = Sheet("restorer")
    sheet.pin_column(-600, -600, [("in", "in"), ("out", "out"), ("io", "vring"), ("io", "vdd"), ("io", "vss")])
    sheet.text("tap restorer, ac coupled onto a replica-biased inverter and two more inverters", -600, -800, 0.4)

    # coupling and bias
    sheet.mim("Cc", 0, -400, "x", "in", COUPLING, COUPLING)
    sheet.text(f"{COUPLING} um square coupling cap, several times the inverter gate", 40, -460)
    sheet.resistor("Rb", 0, -150, "x", "bias", "vss", BIAS_WIDTH, BIAS_LENGTH)
    sheet.text("about 50 kohm, a linear bias path keeps the half-wave symmetry of the tap", 40, -200)
    inverter(sheet, "Mr", 300, "bias", "bias", FIRST)
    sheet.text("replica of the first inverter sets bias at its switching point", 340, -600)

    # inverter chain
    inverter(sheet, "M1", 600, "y", "x", FIRST)
    sheet.text("small first stage, its crossover current flows all cycle", 640, -600)
    inverter(sheet, "M2", 900, "z", "y", SECOND)
    inverter(sheet, "M3", 1200, "out", "z", THIRD)
    sheet.text("p to n ratios of the last two stages trimmed for 50% duty into 20 fF", 940, -600)

    for index, (net, value) in enumerate(WIRES):
        sheet.wire_load(f"Cw{index + 1}", 600 + index * 150, 0, net, value)
    sheet.text("estimated wire loads", 600, 60)
    sheet.text("vring is not connected inside the restorer", -600, -300)
    sheet.write()


if __name__ == "__main__":
    draw()
