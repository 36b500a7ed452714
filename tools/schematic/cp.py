from sheet import Sheet

PORTS = [("in", "up"), ("in", "up_b"), ("in", "dn"), ("in", "dn_b"), ("in", "en"),
         ("in", "trim0"), ("in", "trim1"), ("in", "trim2"), ("in", "trim3"),
         ("in", "nbias"), ("io", "vctrl"), ("io", "vdd"), ("io", "vss")]
WIRES = [("vctrl", "6f"), ("pu", "4f"), ("pu0", "4f"), ("pd", "4f"), ("pd0", "2f"), ("vrep", "8f"),
         ("pbias", "12f"), ("nbias", "8f"), ("up", "4f"), ("up_b", "4f"), ("dn", "4f"), ("dn_b", "4f")]
TRIM_UNITS = (1, 2, 4, 8)


def draw():
    sheet = Sheet("cp", note_offset=(40, -50), compact_diffusion=True)
    sheet.pin_column(-500, -900, PORTS)

    sheet.text("pmos reference", -100, -1100, 0.3)
    sheet.mos("pfet_01v8_lvt", "MP1", 0, -900, "pbias", "pbias", "vdd", "vdd", 68, 2, nf=34,
              note="34 units of 2/2: the source runs at higher vsd, so 33 units match at vmid")
    sheet.mos("nfet_01v8", "MN1", 0, -600, "pbias", "nbias", "vss", "vss", 4, 1,
              note="4/1: same as the nbias diode")

    sheet.text("enable", -100, -400, 0.3)
    sheet.mos("pfet_01v8", "MP5", 0, -300, "en_b", "en", "vdd", "vdd", 0.84, note="twice minimum, static")
    sheet.mos("nfet_01v8", "MN5", 0, -150, "en_b", "en", "vss", "vss", 0.42, note="minimum, static")

    sheet.text("up source, 0.76 icp plus 3, 6, 12 and 24 % legs", 300, -1100, 0.3)
    sheet.mos("pfet_01v8_lvt", "MP3", 400, -900, "pu0", "pbias", "vdd", "vdd", 50, 2, nf=25,
              note="25 units: base of 0.76 icp")
    for bit, units in enumerate(TRIM_UNITS):
        x = 700 + 300 * bit
        plural = "s" if units > 1 else ""
        sheet.mos("pfet_01v8_lvt", f"MPT{bit}", x, -900, "pu0", f"g{bit}", "vdd", "vdd", 2 * units, 2, nf=units,
                  note=f"{units} unit{plural}: {3 * units} % leg")
        sheet.mos("pfet_01v8", f"MPK{bit}", x, -700, f"g{bit}", f"trim{bit}", "vdd", "vdd", 0.42,
                  note="minimum, static")
        sheet.mos("nfet_01v8_lvt", f"MNK{bit}", x, -500, "pbias", f"trim{bit}", f"g{bit}", "vss", 0.42,
                  note="minimum lvt: passes pbias at 1.1 v")
    sheet.mos("pfet_01v8", "MPE", 400, -600, "pu", "en_b", "pu0", "vdd", 8,
              note="8/0.15 on the drain side: 25 mv of headroom, no degeneration")
    sheet.mos("nfet_01v8", "MNO", 1900, -250, "pu0", "en_b", "vss", "vss", 1, 0.3,
              note="1/0.3: dumps the source while off, so mpe sees reverse vgs")

    sheet.text("up switches", 300, -350, 0.3)
    sheet.mos("pfet_01v8_lvt", "MSU", 400, -250, "vctrl", "up_b", "pu", "vdd", 4, 0.35,
              note="4/0.35: 60 mv drop at 1.25 v")
    sheet.mos("pfet_01v8_lvt", "MSUB", 700, -250, "vrep", "up", "pu", "vdd", 4, 0.35,
              note="same as msu, so pu stays put")
    sheet.mos("pfet_01v8_lvt", "MDU", 1000, -250, "vctrl", "up", "vctrl", "vdd", 2, 0.35,
              note="half of msu: cancels its feedthrough")

    sheet.text("down switches", 300, -50, 0.3)
    sheet.mos("nfet_01v8_lvt", "MSD", 400, 50, "vctrl", "dn", "pd", "vss", 2,
              note="2/0.15: under 30 mv drop at 0.45 v")
    sheet.mos("nfet_01v8_lvt", "MSDB", 700, 50, "vrep", "dn_b", "pd", "vss", 2,
              note="same as msd, so pd stays put")
    sheet.mos("nfet_01v8_lvt", "MDD", 1000, 50, "vctrl", "dn_b", "vctrl", "vss", 1,
              note="half of msd: cancels its feedthrough")

    sheet.text("down sink", 300, 250, 0.3)
    sheet.mos("nfet_01v8", "MNE", 400, 350, "pd", "en", "pd0", "vss", 4,
              note="4/0.15 on the drain side, regular vt for low leakage")
    sheet.mos("pfet_01v8", "MPO", 1900, 350, "pd0", "en", "vdd", "vdd", 2, 0.3,
              note="2/0.3: feeds the sink while off, so mne sees reverse vgs")
    sheet.mos("nfet_01v8", "MN3", 400, 550, "pd0", "nbias", "vss", "vss", 4, 1,
              note="4/1: same as the nbias diode")

    sheet.text("vrep follower, complementary pairs for the whole window", 1900, -1100, 0.3)
    sheet.mos("pfet_01v8_lvt", "MA3", 2000, -900, "a1", "a1", "vdd", "vdd", 8, 2,
              note="8/2 lvt: keeps ma1 saturated at 1.25 v")
    sheet.mos("pfet_01v8_lvt", "MA4", 2300, -900, "vrep", "a1", "vdd", "vdd", 8, 2, note="matches ma3")
    sheet.mos("nfet_01v8_lvt", "MA1", 2000, -700, "a1", "vctrl", "tn", "vss", 10, 2,
              note="10/2: n pair for the top, long against dibl offset")
    sheet.mos("nfet_01v8_lvt", "MA2", 2300, -700, "vrep", "vrep", "tn", "vss", 10, 2, note="matches ma1")
    sheet.mos("nfet_01v8", "MA5", 2000, -500, "tn", "nbias", "vss", "vss", 2, 1,
              note="2/1: 16 ua tail, on while the pump is off")
    sheet.mos("pfet_01v8_lvt", "MB5", 2700, -900, "tp", "pbias", "vdd", "vdd", 32, 2, nf=16,
              note="16 units: 16 ua tail")
    sheet.mos("pfet_01v8_lvt", "MB1", 2700, -700, "b1", "vctrl", "tp", "vdd", 20, 2,
              note="20/2: p pair for the bottom")
    sheet.mos("pfet_01v8_lvt", "MB2", 3000, -700, "vrep", "vrep", "tp", "vdd", 20, 2, note="matches mb1")
    sheet.mos("nfet_01v8", "MB3", 2700, -500, "b1", "b1", "vss", "vss", 4, 2,
              note="4/2: long for a low mirror error")
    sheet.mos("nfet_01v8", "MB4", 3000, -500, "vrep", "b1", "vss", "vss", 4, 2, note="matches mb3")
    sheet.mim("C1", 2300, -250, "vrep", "vss", 15, 15, note="0.46 pf: holds vrep while one source is switched")

    sheet.text("estimated wire loads, 2 ff per 10 um of metal", 1900, 250, 0.3)
    for index, (net, value) in enumerate(WIRES):
        sheet.wire_load(f"CW{index + 1}", 2000 + 120 * index, 400, net, value)
    sheet.write()


if __name__ == "__main__":
    draw()
