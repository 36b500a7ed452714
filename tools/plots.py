import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from berylpll import measure, spice


def lock_transient(path, output, title, fontsize):
    data = measure.load_wrdata(path)
    time = data["time"]
    vdd = float(np.max(data["v(ref)"]))
    stamps, errors = measure.phase_errors(time, data["v(ref)"], data["v(fb)"], vdd / 2)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(stamps * 1e6, errors * 1e12, ".-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title(title, fontsize=fontsize)
    lower.plot(time * 1e6, data["v(xdut.vctrl)"], linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output)


def ring_core_source(folder):
    """'extracted' or 'schematic', by the ring core in the netlist that the run included"""
    return spice.cell_source("ring_core", (pathlib.Path(folder) / "cells.spice").read_text(errors="replace"))


def band_curves(log):
    # every start of a band at a vctrl settles to the same mode-1 frequency, so the first is kept
    pattern = re.compile(r"# band (\d) at vctrl ([\d.]+) V from [^:]*: ([\d.]+) MHz, mode 1")
    points = {}
    for band, vctrl, megahertz in pattern.findall(pathlib.Path(log).read_text()):
        points.setdefault((int(band), float(vctrl)), float(megahertz))
    curves = {}
    for (band, vctrl), megahertz in points.items():
        curves.setdefault(band, []).append((vctrl, megahertz))
    if not curves:
        raise SystemExit(f"plots: no band lines in {log}")
    return {band: sorted(points) for band, points in sorted(curves.items())}


def tuning(logs, output):
    """one panel for each corner's command.log of the ring bench, the corner read from its folder's name"""
    figure, panels = plt.subplots(1, len(logs), sharey=True, figsize=(4.0 * len(logs), 4.8), dpi=100, squeeze=False)
    cores = set()
    for axes, log in zip(panels[0], logs):
        corner = pathlib.Path(log).parent.name
        cores.add(ring_core_source(pathlib.Path(log).parent))
        for band, points in band_curves(log).items():
            axes.plot(*zip(*points), "o-", label=f"band {band}", markersize=4)
        axes.axhspan(600, 800, color="grey", alpha=0.15)
        axes.set_xlabel("vctrl (V)")
        axes.set_title(corner, fontsize=10)
    panels[0][0].set_ylabel("ring frequency (MHz)")
    panels[0][-1].legend(fontsize=7, ncol=2)
    figure.suptitle(f"bands with the real bias and v2i ({' and '.join(sorted(cores))} ring core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="the PNG plots of doc/plots, from the run folders of signoff")
    parser.add_argument("--loop", help="run folder of the whole transistor loop of make loop-transistor (holds whole.txt)")
    parser.add_argument("--settling", help="run folder of the loop bench (holds settling.txt)")
    parser.add_argument("--ring", nargs="+", help="command.log of the ring bench at each corner, in its corner's folder")
    parser.add_argument("--corner", default="tt_27c_1v80")
    parser.add_argument("--out", default="doc/plots")
    options = parser.parse_args()
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    if options.loop:
        core = ring_core_source(options.loop)
        source = "schematic" if core == "schematic" else "schematic, extracted ring core"
        lock_transient(pathlib.Path(options.loop) / "whole.txt", out / "lock_transient.png",
                       f"whole transistor loop, {options.corner}, 800 MHz, N = 16, 2 ns start\n({source})", 10)
    if options.settling:
        core = ring_core_source(options.settling)
        lock_transient(pathlib.Path(options.settling) / "settling.txt", out / "lock_transient.png",
                       f"settling run, {options.corner}, 800 MHz, N = 16, 2 ns start\n"
                       f"(schematic pfd, cp, lpf, bias and v2i, behavioural ring fitted to the {core} ring core, "
                       "behavioural dividers)", 9)
    if options.ring:
        tuning(options.ring, out / "tuning.png")


if __name__ == "__main__":
    main()
