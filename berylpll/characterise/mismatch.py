import os
import sys

import numpy as np

from berylpll import measure, spice
from berylpll.characterise import chain, pushing

SETTLE_CYCLES = 12
MEASURE_CYCLES = 8
STEPS_PER_CYCLE = 100
OUTPUTS = [f"v(out{tap})" for tap in range(5)]
PROBES = chain.PROBES + [output for output in OUTPUTS if output not in chain.PROBES]


def measure_spacing(vdd, band, vctrl, vring, frequency):
    """The chain's result at a held vctrl, its period, and the spacing errors at the restorer outputs and at the taps."""
    # the restorers' input coupling (1.3 ns) starts charged to the forced pattern, so the edges
    # are read only after it has settled for over ten of its time constants
    start = chain.Start("spacing", vring, chain.pattern(vring, 0.0), settle=SETTLE_CYCLES, cycles=MEASURE_CYCLES, steps=STEPS_PER_CYCLE)
    result = chain.simulate(chain.netlist(vdd, band, vctrl), vdd, "spacing", [start], frequency, probes=PROBES)[0]
    if result["mode"] != 1:
        raise spice.SimulationError(f"band {band} at vctrl {vctrl:.4f} V runs in mode {result['mode']}, not mode 1")

    data = measure.load_wrdata(spice.run_folder() / "spacing_spacing.data")
    settled = start.begin() + SETTLE_CYCLES / result["frequency"]
    period, errors = measure.spacing_errors(data["time"], [data[output] for output in OUTPUTS], vdd / 2, settled)
    taps = [data[f"v(ph{tap})"] for tap in range(5)]
    tap_errors = measure.spacing_errors(data["time"], taps, result["vring"] / 2, settled)[1]
    return result, period, errors, tap_errors


def run():
    corner = spice.corner()
    vdd = corner["vdd"]
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    sample = f"mismatch sample {seed}" if seed else "no mismatch sample"
    print(f"# ring_core: {spice.netlist_kind()} netlist at {corner['name']}, {sample}")

    band, f_mid, vring = pushing.pick_band(vdd)
    vctrl, frequency, vring = pushing.solve_vctrl(vdd, band, f_mid, vring)
    result, period, errors, tap_errors = measure_spacing(vdd, band, vctrl, vring, frequency)

    print(f"# spacing run: band {band}, vctrl {vctrl:.4f} V, {1e-6 / period:.3f} MHz, vring {result['vring']:.4f} V")
    for tap, (error, tap_error) in enumerate(zip(errors, tap_errors)):
        following = (tap + 1) % 5
        print(f"# out{following} to out{tap}: {error * 1e12:+.3f} ps (ph{following} to ph{tap}: {tap_error * 1e12:+.3f} ps)")
    print(f"spacing_error_ps = {np.abs(errors).max() * 1e12:.4f}")

    spice.print_cpu_time()


def main():
    return spice.bench_main("ring_mismatch", run)


if __name__ == "__main__":
    sys.exit(main())
