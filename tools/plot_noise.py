import argparse
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#") or not lines[1].startswith("offset_hz,"):
        raise ValueError(f"{path} is not the phase_noise.csv of a model run")
    names = lines[1].split(",")[1:]
    rows = [line.split(",") for line in lines[2:] if line.strip()]
    if any(len(row) != len(names) + 1 for row in rows):
        raise ValueError(f"{path} has a row whose length differs from its header")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or infinite values")
    return lines[0].lstrip("# "), table[:, 0], dict(zip(names, table[:, 1:].T))


def plot(title, offsets, curves, output, run):
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    for name, values in curves.items():
        if name == "total":
            axes.semilogx(offsets, values, color="black", linewidth=1.8, label="total")
        else:
            axes.semilogx(offsets, values, linewidth=1.0, label=name)
    axes.axvspan(10e3, 100e6, color="grey", alpha=0.08)
    top = max(values.max() for values in curves.values())
    axes.set_ylim(top - 80, top + 5)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(textwrap.fill(f"{title}. {run}", 100), fontsize=7)
    axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="phase noise by source, from the phase_noise.csv of a model run")
    parser.add_argument("csv", help="phase_noise.csv in the run folder of the model bench")
    parser.add_argument("--run", required=True, help="the run that wrote it, as the plot names it")
    parser.add_argument("--out", default="doc/plots/phase_noise.png")
    options = parser.parse_args()
    try:
        title, offsets, curves = read(options.csv)
    except (OSError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    plot(title, offsets, curves, options.out, options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
