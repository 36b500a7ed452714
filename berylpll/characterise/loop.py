import argparse
import os
import pathlib
import resource
import sys

import numpy as np

from berylpll import measure, spice
from berylpll.characterise import chain

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELLS = ["pfd", "cp", "lpf", "bias", "v2i", "ring_core", "restorer", "div2", "div678", "outbuf"]

TARGET_HZ = 800e6
RATIO_CODE = 2
REFERENCE_HZ = 50e6
VMID = 0.85
WINDOW = (0.45, 1.25)
STOP = 3.5e-6
START_ERROR = 2e-9
STEP = 25e-12


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def controls(vdd, band, trim, force=0, cp_enable=1, reset_until=2e-9):
    lines = [f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", f"vcpen cp_en 0 {vdd * cp_enable}", f"vforce force 0 {vdd * force}"]
    lines.append(f"vrst div_rst 0 pwl(0 {vdd} {reset_until} {vdd} {reset_until + 100e-12} 0)")
    for index, bit in enumerate(bits(band, 3)):
        lines.append(f"vband{index} band{index} 0 {vdd * bit}")
    for index, bit in enumerate(bits(trim, 4)):
        lines.append(f"vtrim{index} trim{index} 0 {vdd * bit}")
    for index, bit in enumerate(bits(RATIO_CODE, 2)):
        lines.append(f"vratio{index} ratio{index} 0 {vdd * bit}")
    return lines


def preset(vdd):
    """Band nearest the target at vmid, as the band search picks it, then vctrl for the target within it."""
    at_vmid = {band: chain.frequency(vdd, band, VMID, f"tune_b{band}") for band in range(8)}
    for band, hertz in at_vmid.items():
        print(f"# band {band}: {hertz / 1e6:.1f} MHz at vctrl = {VMID} V")
    band = min(at_vmid, key=lambda key: abs(at_vmid[key] - TARGET_HZ))

    low, high = WINDOW[0] + 0.1, WINDOW[1] - 0.1
    f_low = chain.frequency(vdd, band, low, "tune_low")
    f_high = chain.frequency(vdd, band, high, "tune_high")
    vctrl = low + (TARGET_HZ - f_low) * (high - low) / (f_high - f_low)
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise SystemExit(f"loop: {TARGET_HZ / 1e6:g} MHz needs vctrl = {vctrl:.3f} V in band {band}, outside the window")
    f_check = chain.frequency(vdd, band, vctrl, "tune_check")
    kvco = (f_high - f_low) / (high - low)
    vctrl += (TARGET_HZ - f_check) / kvco
    print(f"# preset: band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V (ring chain at held vctrl)")
    return band, vctrl, kvco


def pump_currents(vdd, vctrl, code):
    body = "\n".join([
        *controls(vdd, 0, code),
        "vup up 0 0", f"vupb up_b 0 {vdd}", "vdn dn 0 0", f"vdnb dn_b 0 {vdd}",
        f"vhold vctrl 0 {vctrl}",
        "xbias en nbias pref vdd 0 bias",
        "xcp up up_b dn dn_b cp_en trim0 trim1 trim2 trim3 nbias vctrl vdd 0 cp",
        ".control",
        "op",
        "let held_idle = i(vhold)",
        "print held_idle",
        f"alter vup {vdd}", "alter vupb 0",
        "op",
        "let held_up = i(vhold)",
        "print held_up",
        "alter vup 0", f"alter vupb {vdd}", f"alter vdn {vdd}", "alter vdnb 0",
        "op",
        "let held_down = i(vhold)",
        "print held_down",
        ".endc",
    ])
    log = spice.run_deck(f"pump_code{code}", body)
    idle = spice.measure(log, "held_idle")
    return spice.measure(log, "held_up") - idle, idle - spice.measure(log, "held_down")


def choose_trim(vdd, vctrl):
    """Until the logic exists, the code comes from the pump's mismatch at the preset vctrl."""
    best = None
    for code in range(16):
        up, down = pump_currents(vdd, vctrl, code)
        mismatch = 100 * (up - down) / down
        print(f"# trim {code}: up {up * 1e6:.2f} uA, dn {down * 1e6:.2f} uA, mismatch {mismatch:+.2f} %")
        if best is None or abs(mismatch) < abs(best[1]):
            best = (code, mismatch)
    print(f"# trim code {best[0]} taken from the pump's mismatch at vctrl = {vctrl:.3f} V ({best[1]:+.2f} %), not from the logic")
    return best[0]


OSCILLATOR = ("v2i", "ring_core", "restorer", "div2", "div678")


def top_level(behavioural):
    """The top level, with the named leaves swapped for the stand-ins of benches/behavioural.spice."""
    path = ROOT / "spice" / "berylpll.spice"
    if not behavioural:
        return [f".include \"{path}\""]
    lines = []
    for line in path.read_text().split("\n"):
        words = line.split()
        cell = words[-1] if line.startswith("x") else ""
        if "osc" in behavioural and (cell in OSCILLATOR or line.startswith(("cw_dummy", "cw_half"))):
            if cell == "v2i":
                lines.append("xosc vctrl div_rst ratio0 ratio1 clk fb vdd vss osc_beh")
            continue
        if cell in behavioural:
            line = f"{line}_beh"
        lines.append(line)
    return [f".include \"{ROOT / 'benches' / 'behavioural.spice'}\"", *lines]


def loop_deck(vdd, band, trim, vctrl, reference_delay, stop, behavioural=()):
    return "\n".join([
        *top_level(behavioural),
        *controls(vdd, band, trim),
        f"vref ref_src 0 pulse(0 {vdd} {reference_delay} 60p 60p {0.5 / REFERENCE_HZ - 60e-12} {1 / REFERENCE_HZ})",
        "rref ref_src ref 100",
        "xdut ref clk_out en cp_en force div_rst band0 band1 band2 trim0 trim1 trim2 trim3 ratio0 ratio1 fb early slip vdd 0 berylpll",
        "cload clk_out 0 0.5p",
        f".ic v(xdut.vctrl)={vctrl} v(xdut.xlpf.vc1)={vctrl}",
        ".ic v(xdut.xosc.cycles)=0" if "osc" in behavioural else ".ic v(xdut.ph0)=0 v(xdut.ph1)=0.2 v(xdut.ph2)=0.4 v(xdut.ph3)=0.6 v(xdut.ph4)=0.8",
        ".options method=trap",
        f".tran {STEP} {stop}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata loop.txt v(ref) v(fb) v(clk_out) v(xdut.vctrl) i(vsupply)",
        ".endc",
    ])


def main():
    parser = argparse.ArgumentParser(description="closed loop at 800 MHz, N = 16")
    parser.add_argument("--behavioural", default="", help="development only: leaves in stand-ins, of pfd cp lpf bias osc")
    parser.add_argument("--stop", type=float, default=STOP, help="development only: a shorter run")
    options = parser.parse_args()
    behavioural = tuple(filter(None, options.behavioural.split(",")))
    if unknown := set(behavioural) - {"pfd", "cp", "lpf", "bias", "osc"}:
        raise SystemExit(f"loop: no stand-in for {', '.join(sorted(unknown))}")
    if behavioural:
        print(f"# development run, not a sign-off figure: stand-ins for {', '.join(behavioural)}")
    stop = options.stop

    corner = spice.corner()
    vdd = corner["vdd"]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))

    band, vctrl = (4, VMID) if "osc" in behavioural else preset(vdd)[:2]
    trim = 8 if "cp" in behavioural else choose_trim(vdd, vctrl)

    # a short run without the reference finds the divider's first edge
    spice.run_deck("first_edge", loop_deck(vdd, band, trim, vctrl, 1.0, 40e-9, behavioural).replace("loop.txt", "first_edge.txt"))
    data = measure.load_wrdata(folder / "first_edge.txt")
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    if not len(edges):
        raise SystemExit("loop: the divider gave no edge in the first 40 ns")
    reference_delay = edges[0] + START_ERROR
    print(f"# first fb edge at {edges[0] * 1e9:.3f} ns; first reference edge {START_ERROR * 1e9:g} ns later")

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run_deck("loop", loop_deck(vdd, band, trim, vctrl, reference_delay, stop, behavioural))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"# closed loop: {stop * 1e6:g} us of transistor loop took {cpu / 60:.1f} min of one core at {corner['name']}")

    data = measure.load_wrdata(folder / "loop.txt")
    time = data["time"]
    times, errors = measure.phase_errors(time, data["v(ref)"], data["v(fb)"], vdd / 2)
    for stamp, error in zip(times[::10], errors[::10]):
        print(f"# {stamp * 1e9:8.1f} ns  phase error {error * 1e12:+8.1f} ps")
    settled = (stop - 1e-6, stop)
    hold, static = measure.settle_stats(times, errors, *settled)
    spur = measure.spur_dbc(time, data["v(clk_out)"], TARGET_HZ, REFERENCE_HZ, *settled)
    window = (time >= settled[0]) & (time <= settled[1])
    current = np.trapezoid(-data["i(vsupply)"][window], time[window]) / (time[window][-1] - time[window][0])
    print(f"hold_error_ps = {hold * 1e12:.2f}")
    print(f"static_phase_error_ps = {abs(static) * 1e12:.2f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {current * vdd * 1e3:.3f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    sys.exit(main())
