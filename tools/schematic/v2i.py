from sheet import Sheet

PORTS = [("in", "vctrl"), ("in", "en"), ("io", "pref"), ("io", "vring"), ("io", "vdd"), ("io", "vss")]
CELL_WIDTH, CELL_LENGTH = 130, 1
CASCODE_WIDTH, CASCODE_LENGTH = 130, 0.5
OFFSET_GROUPS = [4, 3]
VCTRL_GROUPS = [4, 4, 4]
WIRES = [("vring", "30f"), ("g", "10f"), ("pref", "10f"), ("vcas", "10f"), ("x", "4f"), ("vctrl", "4f")]


def fingers(width):
    return max(1, round(width / 5))


def draw():
    sheet = Sheet("v2i", note_offset=(40, 40), compact_diffusion=True)
    sheet.pin_column(-1920, -1200, PORTS)

    def pmos(name, x, y, d, g, s, width, length, note=None):
        sheet.mos("pfet_01v8", name, x, y, d, g, s, "vdd", width, length, nf=fingers(width), note=note)

    def nmos(name, x, y, d, g, s, width, length, nf=1, note=None):
        sheet.mos("nfet_01v8", name, x, y, d, g, s, "vss", width, length, nf=nf, note=note)

    sheet.text("enable", -1680, -1000, 0.3)
    pmos("M1", -1680, -800, "en_b", "en", "vdd", 1, 0.15, note="inverter, minimum")
    nmos("M2", -1680, -600, "en_b", "en", "vss", 0.5, 0.15)
    pmos("M3", -1440, -800, "pref", "en", "vdd", 1, 0.15, note="offset cells off")
    pmos("M4", -1200, -800, "g", "en", "vdd", 1, 0.15, note="vctrl cells off")
    nmos("M5", -960, -800, "vcas", "en_b", "vss", 0.5, 0.15, note="cascodes rest at vss for a fast start")
    nmos("M6", -720, -800, "vbn", "en_b", "vss", 0.5, 0.15, note="bias rails low")
    nmos("M7", -480, -800, "vbnc", "en_b", "vss", 0.5, 0.15)
    pmos("M8", -240, -800, "vdc", "en_b", "vdd", 2, 0.15, note="no path through m74 when off")

    sheet.text("reference and offset cells", -60, -440, 0.3)
    pmos("M10", 0, -400, "so", "pref", "vdd", 52, CELL_LENGTH, note="25 uA from bias, 0.4 of a cell")
    pmos("M11", 0, -200, "pref", "vcas", "so", 52, CASCODE_LENGTH, note="same density as a cell")
    for index, cells in enumerate(OFFSET_GROUPS):
        x = 240 * (index + 1)
        first = index == 0
        pmos(f"M{12 + 2 * index}", x, -400, "sao", "pref", "vdd", CELL_WIDTH * cells, CELL_LENGTH,
             note="offset: 7 cells of 130/1" if first else None)
        pmos(f"M{13 + 2 * index}", x, -200, "vring", "vcas", "sao", CASCODE_WIDTH * cells, CASCODE_LENGTH,
             note="cascode 130/0.5 a cell" if first else None)

    sheet.text("vctrl cells", -60, 160, 0.3)
    pmos("M30", 0, 200, "s0", "g", "vdd", CELL_WIDTH, CELL_LENGTH, note="reference cell: 30 to 55 uA")
    pmos("M31", 0, 400, "x", "vcas", "s0", CASCODE_WIDTH, CASCODE_LENGTH, note="as the array, so vsd matches")
    sheet.resistor("R1", 0, 800, "x", "vss", "vss", 1, 92, note="rv 30k: gm = 12/rv")
    for index, cells in enumerate(VCTRL_GROUPS):
        x = 240 * (index + 1)
        pmos(f"M{32 + 2 * index}", x, 200, "sat", "g", "vdd", CELL_WIDTH * cells, CELL_LENGTH,
             note="12 cells of 130/1" if index == 0 else None)
        pmos(f"M{33 + 2 * index}", x, 400, "vring", "vcas", "sat", CASCODE_WIDTH * cells, CASCODE_LENGTH)

    sheet.text("level shift and bleed", -60, 760, 0.3)
    pmos("M40", 240, 800, "ssh", "pref", "vdd", 6.5, CELL_LENGTH, note="3 uA shift current")
    pmos("M41", 240, 1000, "xs", "vcas", "ssh", 6.5, CASCODE_LENGTH)
    sheet.resistor("R2", 240, 1200, "xs", "x", "vss", 1, 123, note="x sits 0.15 V below vctrl")
    sheet.mim("C1", 480, 1200, "x", "xs", 20, 20, note="keeps the pole of r2 out of the loop")
    pmos("M42", 720, 800, "sbl", "pref", "vdd", 25.8, CELL_LENGTH, note="bleed cell, cascoded")
    pmos("M43", 720, 1000, "nbl", "vcas", "sbl", 25.8, CASCODE_LENGTH)
    nmos("M44", 720, 1200, "nbl", "ncb", "dbl", 20, 1, note="diode sees the sink's vds")
    nmos("M45", 720, 1400, "dbl", "nbl", "vss", 20, 2)
    nmos("M46", 0, 1200, "x", "ncb", "dbs", 40, 1, nf=4, note="cascode: sink holds at x = 0.3 V")
    nmos("M47", 0, 1400, "dbs", "nbl", "vss", 40, 2, nf=4, note="25 uA bleed keeps the cell current within 2:1")
    pmos("M48", 960, 800, "ncb", "pref", "vdd", 6.5, CELL_LENGTH)
    nmos("M49", 960, 1000, "ncb", "ncb", "vss", 1.5, 2, note="0.15 V across the sink")

    sheet.text("amplifier", -1680, 160, 0.3)
    sheet.mos("nfet_03v3_nvt", "M50", -1680, 600, "fa", "xs", "sa", "vss", 4, 0.9,
              note="native pair: inputs from 0.3 V")
    sheet.mos("nfet_03v3_nvt", "M51", -1200, 600, "fb", "vctrl", "sb", "vss", 4, 0.9)
    sheet.resistor("R3", -1440, 800, "sa", "sb", "vss", 0.35, 24, note="degeneration sets 25 MHz")
    nmos("M52", -1680, 1000, "sa", "vbn", "vss", 6, 1, note="14 uA tails")
    nmos("M53", -1200, 1000, "sb", "vbn", "vss", 6, 1)
    pmos("M54", -1680, 200, "fa", "vbp", "vdd", 80, 2, note="22 uA, l = 2 for gain")
    pmos("M55", -1200, 200, "fb", "vbp", "vdd", 80, 2)
    pmos("M56", -1680, 400, "oa", "vcas", "fa", 100, 0.5, note="wide: folding sources saturated")
    pmos("M57", -1200, 400, "g", "vcas", "fb", 100, 0.5)
    nmos("M58", -1920, 800, "oa", "vbnc", "na", 2, 1)
    nmos("M59", -1920, 1000, "na", "oa", "vss", 2, 1, note="small: keeps the mirror pole above 100 MHz")
    nmos("M60", -960, 800, "g", "vbnc", "nb", 2, 1)
    nmos("M61", -960, 1000, "nb", "oa", "vss", 2, 1)

    sheet.text("local bias", -1680, -440, 0.3)
    pmos("M70", -1680, -400, "vbn", "pref", "vdd", 31, 1, note="14 uA")
    nmos("M71", -1680, -200, "vbn", "vbn", "vss", 6, 1)
    pmos("M72", -1440, -400, "vbnc", "pref", "vdd", 6.5, 1)
    nmos("M73", -1440, -200, "vbnc", "vbnc", "vss", 1, 6, note="about 1 V")
    pmos("M74", -1200, -400, "vcas", "vcas", "vdc", 8, 2, note="0.2 V across each cell")
    nmos("M75", -1200, -200, "vcas", "vbn", "vss", 3.6, 1, note="8 uA")
    sheet.mim("C2", -960, -200, "vdd", "vcas", 38, 38, note="holds vcas against steps on vring")
    pmos("M76", -720, -400, "vbp", "vbp", "vdd", 80, 2)
    nmos("M77", -720, -200, "vbp", "vbn", "vss", 9, 1, note="22 uA")

    sheet.text("estimated wire loads", -1680, 1360, 0.3)
    for index, (net, value) in enumerate(WIRES):
        sheet.wire_load(f"C{10 + index}", -1680 + 240 * index, 1600, net, value)
    sheet.write()


if __name__ == "__main__":
    draw()
