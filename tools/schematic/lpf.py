from sheet import Sheet

ZERO_WIDTH, ZERO_LENGTH = 1.41, 13.32
C1_SIDE, C1_UNITS = 28.57, 20
C2_SIDE = 29.43
DIVIDER_WIDTH, TOP_LENGTH, BOTTOM_LENGTH = 0.69, 12.3, 10.67
SWITCH_WIDTH = 8
WIRES = [("vctrl", "10f"), ("vc1", "40f"), ("vmid", "6f"), ("force", "4f")]


def draw():
    sheet = Sheet("lpf", note_offset=(40, -50), compact_diffusion=True)
    sheet.pin_column(-500, -600, [("io", "vctrl"), ("in", "force"), ("io", "vdd"), ("io", "vss")])

    sheet.text("zero resistor, 13.4 kohm", -100, -800, 0.3)
    chain = ["vctrl", "r1", "r2", "r3", "vc1"]
    for index in range(4):
        sheet.resistor(f"R{index + 1}", 250 * index, -650, chain[index], chain[index + 1], "vss",
                       ZERO_WIDTH, ZERO_LENGTH, note="3.35 kohm each")

    sheet.text("c1, 20 units of 1.65 pf", -100, -450, 0.3)
    for index in range(C1_UNITS):
        sheet.mim(f"C{index + 1}", 150 * (index % 10), -300 + 250 * (index // 10), "vc1", "vss", C1_SIDE, C1_SIDE,
                  note="28.57 um square")

    sheet.text("c2", 1650, -450, 0.3)
    sheet.mim("C21", 1700, -300, "vctrl", "vss", C2_SIDE, C2_SIDE, note="one 1.75 pf unit")

    sheet.text("vmid divider, 150 ua while forced", 2100, -800, 0.3)
    sheet.resistor("R5", 2120, -650, "vdd", "vmid", "vss", DIVIDER_WIDTH, TOP_LENGTH,
                   note="with r6 sets vmid/vdd to 0.472")
    sheet.resistor("R6", 2120, -450, "vmid", "dbot", "vss", DIVIDER_WIDTH, BOTTOM_LENGTH,
                   note="3 kohm thevenin with r5")
    sheet.mos("nfet_01v8", "MN1", 2100, -250, "dbot", "force", "vss", "vss", 8,
              note="8/0.15: small against the divider")

    sheet.text("force switches, vmid sits at vdd while off", 2500, -800, 0.3)
    sheet.mos("nfet_01v8_lvt", "MN3", 2500, -650, "vctrl", "force", "vmid", "vss", SWITCH_WIDTH,
              note="lvt 8/0.15: on at the slow cold corner, reverse vgs while off")
    sheet.mos("nfet_01v8_lvt", "MN4", 2800, -650, "vc1", "force", "vmid", "vss", SWITCH_WIDTH,
              note="lvt 8/0.15: charges c1 without the 13.4 kohm")

    sheet.text("estimated wire loads, 2 ff per 10 um of metal", 2100, 100, 0.3)
    for index, (net, value) in enumerate(WIRES):
        sheet.wire_load(f"CW{index + 1}", 2150 + 120 * index, 250, net, value)
    sheet.write()


if __name__ == "__main__":
    draw()
