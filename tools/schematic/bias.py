from sheet import Sheet

PORTS = [("in", "en"), ("out", "nbias"), ("io", "pref"), ("io", "vdd"), ("io", "vss")]
EMITTERS = 8
DIVIDER = ["dtop", "d1", "d2", "vk", "vss"]
WIRES = [("pref", "20f"), ("nbias", "20f"), ("pg", "4f"), ("nb", "4f"), ("qa", "2f"), ("qb", "2f")]


def draw():
    sheet = Sheet("bias", note_offset=(40, 40), compact_diffusion=True)
    sheet.pin_column(-1600, -1200, PORTS)

    sheet.text("enable", -1640, -940, 0.3)
    sheet.mos("pfet_01v8", "M1", -1440, -800, "en_b", "en", "vdd", "vdd", 1, note="inverter, minimum")
    sheet.mos("nfet_01v8", "M2", -1440, -600, "en_b", "en", "vss", "vss", 0.5)
    sheet.mos("pfet_01v8", "M3", -1200, -800, "pg", "en", "vdd", "vdd", 1, note="core off")
    sheet.mos("nfet_01v8", "M4", -960, -800, "nb", "en_b", "vss", "vss", 0.5, note="rails low when off")
    sheet.mos("nfet_01v8", "M5", -720, -800, "ncas", "en_b", "vss", "vss", 0.5)
    sheet.mos("pfet_01v8", "M6", -480, -800, "vdp", "en_b", "vdd", "vdd", 8, nf=2,
              note="switched supply: the native pair conducts with its gates low")
    sheet.mos("nfet_01v8", "M7", -240, -800, "fg", "en_b", "vss", "vss", 0.5)
    sheet.mos("nfet_01v8", "M8", 0, -800, "nbias", "en_b", "vss", "vss", 0.5)
    sheet.mos("pfet_01v8", "M9", 240, -800, "dtop", "en_b", "vdd", "vdd", 4, note="0.2 % of the divider")

    sheet.text("offset reference core", -1640, -440, 0.3)
    sheet.mos("pfet_01v8_lvt", "M10", -1440, -400, "qa", "pg", "vdd", "vdd", 20, 4, nf=4,
              note="6 uA a branch, l = 4 for gain")
    sheet.mos("pfet_01v8_lvt", "M11", -1200, -400, "qb", "pg", "vdd", "vdd", 20, 4, nf=4)
    sheet.mos("pfet_01v8_lvt", "M12", -960, -400, "nb", "pg", "vdd", "vdd", 20, 4, nf=4)
    sheet.mos("pfet_01v8_lvt", "M13", -720, -400, "ncas", "pg", "vdd", "vdd", 10, 4, nf=2,
              note="half current for the cascode bias")
    sheet.pnp("Q1", -1440, 0, "vss", "vss", "qa", note="1 : 8 emitters")
    sheet.resistor("R1", -1440, 200, "qa", "vss", "vss", 0.5, 370, note="240k: vbe/r1 share")
    sheet.resistor("R2", -1200, 0, "qb", "qe", "vss", 0.5, 28, note="sets the ptat share for a flat i*r")
    sheet.resistor("R3", -1200, 200, "qb", "vss", "vss", 0.5, 370)
    for index in range(EMITTERS):
        sheet.pnp(f"Q{index + 2}", -960 + 240 * (index % 4), 200 * (index // 4), "vss", "vss", "qe")

    sheet.text("core amplifier", -1640, 560, 0.3)
    sheet.mos("nfet_03v3_nvt", "M20", -1440, 800, "oa", "qb", "ts", "vss", 10, 0.9, note="native pair works at vbe")
    sheet.mos("nfet_03v3_nvt", "M21", -960, 800, "pg", "qa", "ts", "vss", 10, 0.9)
    sheet.mos("pfet_01v8_lvt", "M22", -1440, 600, "oa", "oa", "vdd", "vdd", 10, 4, nf=2,
              note="same density as the core: no offset")
    sheet.mos("pfet_01v8_lvt", "M23", -960, 600, "pg", "oa", "vdd", "vdd", 10, 4, nf=2)
    sheet.mos("nfet_01v8", "M24", -1200, 1000, "ts", "nb", "vss", "vss", 2, 2, note="6 uA tail")
    sheet.mim("C1", -720, 600, "vdd", "pg", 22, 22, note="1 pF: dominant pole on pg")

    sheet.text("start-up", -1640, 1160, 0.3)
    sheet.mos("pfet_01v8", "M25", -1440, 1200, "su", "en_b", "vdd", "vdd", 1, 20, note="weak pull-up")
    sheet.mos("nfet_01v8", "M26", -1200, 1200, "su", "qa", "vss", "vss", 10, 1, note="off until qa nears vbe")
    sheet.mos("nfet_01v8", "M27", -960, 1200, "pg", "su", "vss", "vss", 1, 1, note="pulls pg down until the core runs")
    sheet.mos("nfet_01v8", "M28", -720, 1200, "su", "en_b", "vss", "vss", 0.5)

    sheet.text("offset reference output", -60, -440, 0.3)
    sheet.mos("nfet_01v8", "M30", 0, -200, "nb", "nb", "vss", "vss", 2, 2, note="6 uA diode")
    sheet.mos("nfet_01v8", "M31", 240, -200, "ps", "nb", "vss", "vss", 8, 2, note="pref sinks 4x the core current")
    sheet.mos("nfet_01v8", "M32", 240, -400, "pref", "ncas", "ps", "vss", 20, 1, note="pref independent of vdd")
    sheet.mos("nfet_01v8", "M33", 480, -200, "ncas", "ncas", "vss", "vss", 1, 10, note="long: about 1 V")

    sheet.text("pump reference", -60, 160, 0.3)
    for index in range(4):
        note = "identical units: vk = vdd/4" if index == 3 else None
        sheet.resistor(f"R{10 + index}", 720, 200 * index, DIVIDER[index], DIVIDER[index + 1], "vss", 0.35, 275,
                       note=note)
    sheet.mos("nfet_03v3_nvt", "M40", 0, 400, "ob", "vk", "tb", "vss", 10, 0.9, note="native pair works at vdd/4")
    sheet.mos("nfet_03v3_nvt", "M41", 480, 400, "fg", "rb", "tb", "vss", 10, 0.9)
    sheet.mos("pfet_01v8_lvt", "M42", 0, 200, "ob", "ob", "vdp", "vdd", 10, 4, nf=2)
    sheet.mos("pfet_01v8_lvt", "M43", 480, 200, "fg", "ob", "vdp", "vdd", 10, 4, nf=2)
    sheet.mos("nfet_01v8", "M44", 240, 600, "tb", "nb", "vss", "vss", 2, 2, note="6 uA tail")
    sheet.mim("C2", 240, 800, "fg", "vss", 16, 16, note="0.5 pF: dominant pole on fg")
    sheet.mos("nfet_01v8", "M45", 480, 1000, "pb", "fg", "rb", "vss", 4, 1, note="holds rb at vdd/4")
    sheet.resistor("R14", 480, 1200, "rb", "vss", "vss", 1, 172, note="rb: ib follows res_high_po")
    sheet.mos("pfet_01v8_lvt", "M46", 720, 800, "pb", "pb", "vdp", "vdd", 20, 8, nf=4,
              note="1:4, l = 8 for output resistance")
    sheet.mos("pfet_01v8_lvt", "M47", 960, 800, "nbias", "pb", "vdp", "vdd", 80, 8, nf=16)
    sheet.mos("nfet_01v8", "M48", 960, 1000, "nbias", "nbias", "vss", "vss", 4, 1, note="copied by the pump: keep 4/1")

    sheet.text("estimated wire loads", -1640, 1760, 0.3)
    for index, (net, value) in enumerate(WIRES):
        sheet.wire_load(f"C{10 + index}", -1440 + 240 * index, 1800, net, value)
    sheet.write()


if __name__ == "__main__":
    draw()
