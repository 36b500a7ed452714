from sheet import Sheet

N_MODEL, P_MODEL = "nfet_01v8", "pfet_01v8"
N_WIDTH, P_WIDTH, LENGTH = 3, 6, 0.15
DIRECT_UNITS, FEEDFORWARD_UNITS = 2, 5
BAND_UNIT = 3.6
SWITCH_WIDTH, SWITCH_LENGTH = 1, 0.15
KEEPER_WIDTH, KEEPER_LENGTH = 0.42, 1
NODE_WIRE, VRING_WIRE, GATE_WIRE = "20f", "50f", "25f"
STAGES, BITS = 5, 3


def draw():
    sheet = Sheet("ring_core")
    ports = [("io", "vring")] + [("in", f"band{bit}") for bit in range(BITS)]
    ports += [("out", f"ph{stage}") for stage in range(STAGES)] + [("io", "vdd"), ("io", "vss")]
    sheet.pin_column(-600, -1200, ports)
    alpha = FEEDFORWARD_UNITS / DIRECT_UNITS
    sheet.text(f"five-stage feedforward ring with alpha {alpha:g}, band b leaves 7 - b units on every node",
               -600, -1400, 0.4)

    for stage in range(STAGES):
        node, next_node, skip_node = f"ph{stage}", f"ph{(stage + 1) % STAGES}", f"ph{(stage + 2) % STAGES}"
        x0 = stage * 1800
        sheet.text(f"stage {stage}, {node} drives {next_node} directly and {skip_node} through the feedforward pair",
                   x0, -1000, 0.3)

        # direct pair
        for unit in range(DIRECT_UNITS):
            x = x0 + unit * 120
            sheet.mos(P_MODEL, f"Mdp{stage}_{unit}", x, -700, next_node, node, "vring", "vring", P_WIDTH, LENGTH)
            sheet.mos(N_MODEL, f"Mdn{stage}_{unit}", x, -500, next_node, node, "vss", "vss", N_WIDTH, LENGTH)
        if stage == 0:
            sheet.text(f"direct pair of {DIRECT_UNITS} units, n {N_WIDTH}/{LENGTH} and p {P_WIDTH}/{LENGTH}, "
                       "p twice n for symmetric taps", x0, -880)
            sheet.text("minimum length, since longer gates cost the band-7 speed and skew the taps", x0, -850)

        # feedforward pair
        for unit in range(FEEDFORWARD_UNITS):
            x = x0 + 360 + unit * 120
            sheet.mos(P_MODEL, f"Mfp{stage}_{unit}", x, -700, skip_node, node, "vring", "vring", P_WIDTH, LENGTH)
            sheet.mos(N_MODEL, f"Mfn{stage}_{unit}", x, -500, skip_node, node, "vss", "vss", N_WIDTH, LENGTH)
        if stage == 0:
            sheet.text(f"feedforward pair of {FEEDFORWARD_UNITS} units for alpha {alpha:g}", x0 + 360, -820)

        # band capacitors, 1, 2 and 4 units per bit
        column = 0
        for bit in range(BITS):
            plate = f"plate{stage}_{bit}"
            for unit in range(2 ** bit):
                x = x0 + column * 120
                sheet.mim(f"Cu{stage}_{bit}_{unit}", x, -200, node, plate, BAND_UNIT, BAND_UNIT)
                sheet.mos("nfet_01v8", f"Msw{stage}_{bit}_{unit}", x, 0, plate, f"connect{bit}", "vss", "vss",
                          SWITCH_WIDTH, SWITCH_LENGTH)
                column += 1
            sheet.mos("nfet_01v8", f"Mkeep{stage}_{bit}", x0 + column * 120 + 40, 200, node, f"keep{bit}", plate,
                      "vss", KEEPER_WIDTH, KEEPER_LENGTH)
            column += 1
        if stage == 0:
            sheet.text(f"band units {BAND_UNIT} um square, about 0.14 of the fixed node load each", x0, -300)
            sheet.text(f"switch n {SWITCH_WIDTH}/{SWITCH_LENGTH} per unit, 40 ps with its unit at the slow corner",
                       x0, 80)
            sheet.text(f"weak keeper n {KEEPER_WIDTH}/{KEEPER_LENGTH} holds an open plate at the node mean", x0, 300)

        sheet.wire_load(f"Cw{stage}", x0 + 1300, 200, node, NODE_WIRE)
        sheet.text("estimated wire load, 100 um of metal", x0 + 1340, 150)

    # band drivers
    for bit in range(BITS):
        y = 600 + bit * 200
        sheet.cell("inv_1", f"xconnect{bit}", 0, y, dict(A=f"band{bit}", Y=f"connect{bit}"))
        sheet.cell("inv_1", f"xkeep{bit}", 300, y, dict(A=f"connect{bit}", Y=f"keep{bit}"))
        sheet.wire_load(f"Cwc{bit}", 600, y, f"connect{bit}", GATE_WIRE)
        sheet.wire_load(f"Cwk{bit}", 720, y, f"keep{bit}", GATE_WIRE)
    sheet.text("band drivers from vdd, connect high grounds the plates of that bit", 0, 500)
    sheet.text("estimated wire loads of the gate lines, 120 um each", 600, 500)

    sheet.wire_load("Cwvring", 1200, 600, "vring", VRING_WIRE)
    sheet.text("estimated wire load of the vring strap, 150 um wide metal", 1240, 550)
    sheet.write()


if __name__ == "__main__":
    draw()
