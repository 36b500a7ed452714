import math
import sys

import numpy as np

from berylpll import spice
from berylpll.characterise import chain

TEMPERATURES = (-40.0, 125.0)
TARGETS = {12: 600e6, 14: 700e6, 16: 800e6}
VMID = 0.85
REACH = (0.2, 0.2)
OFFSET = 1.65
BAND_STEP = 1.12
TOLERANCE = 0.002
ATTEMPTS = 6


def search(at_vmid, target):
    """The band that the logic's search picks: three binary steps on the frequency at vmid, then the nearer neighbour."""
    values = np.asarray([at_vmid[band] for band in range(8)], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"band frequencies at vmid are not all positive numbers: {values}")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"band frequencies at vmid do not rise from band 0 to band 7: {values}")
    band = 0
    for bit in (4, 2, 1):
        if values[band | bit] <= target:
            band |= bit
    if values[band] > target:
        return band
    if band < 7 and abs(values[band + 1] - target) < abs(values[band] - target):
        band += 1
    return band


def secant(points, target, low, high):
    """Next vctrl toward the target from the last two (vctrl, frequency) points, kept inside low to high."""
    (v0, f0), (v1, f1) = points[-2], points[-1]
    if not all(math.isfinite(value) for value in (v0, f0, v1, f1)):
        raise ValueError(f"points {points[-2:]} are not finite")
    if f1 == f0 or v1 == v0:
        raise ValueError(f"the frequency does not move between vctrl {v0:.4f} and {v1:.4f} V")
    slope = (f1 - f0) / (v1 - v0)
    if slope <= 0:
        raise ValueError(f"the frequency falls as vctrl rises between {v0:.4f} and {v1:.4f} V")
    return min(max(v1 + (target - f1) / slope, low), high)


def solve(vdd, band, target, temperature, middle):
    """vctrl that gives the target in the band at the temperature, from the run at vmid (frequency, vring)."""
    low, high = REACH[0], vdd - REACH[1]
    frequency, vring = middle
    points = [(VMID, frequency)]
    vctrl = min(max(target / frequency * (VMID + OFFSET) - OFFSET, low), high)
    for attempt in range(ATTEMPTS):
        name = f"solve_{int(target / 1e6)}_{temperature:g}_{attempt}".replace("-", "m")
        result = chain.oscillate(vdd, band, vctrl, name, vring, target, temperature=temperature)
        if result["mode"] != 1:
            raise ValueError(f"band {band} at vctrl {vctrl:.4f} V and {temperature:g} C runs in mode {result['mode']}")
        frequency, vring = result["frequency"], result["vring"]
        print(f"# band {band} at vctrl {vctrl:.4f} V and {temperature:g} C: {frequency / 1e6:.2f} MHz")
        points.append((vctrl, frequency))
        if abs(frequency / target - 1) < TOLERANCE:
            return vctrl
        following = secant(points, target, low, high)
        if following == vctrl:
            raise ValueError(f"band {band} does not reach {target / 1e6:.0f} MHz between {low:.2f} and {high:.2f} V at {temperature:g} C")
        vctrl = following
    raise ValueError(f"band {band} finds no vctrl for {target / 1e6:.0f} MHz at {temperature:g} C: {points}")


def bands_at_vmid(vdd, temperature):
    table = {}
    vring, frequency = chain.VRING_GUESS, chain.FREQUENCY_GUESS
    for band in range(8):
        name = f"vmid_{temperature:g}_{band}".replace("-", "m")
        result = chain.oscillate(vdd, band, VMID, name, vring, frequency, temperature=temperature)
        if result["mode"] != 1:
            raise ValueError(f"band {band} at vmid and {temperature:g} C runs in mode {result['mode']}")
        table[band] = (result["frequency"], result["vring"])
        print(f"# band {band} at vmid and {temperature:g} C: {result['frequency'] / 1e6:.2f} MHz, vring {result['vring']:.3f} V")
        vring, frequency = result["vring"], result["frequency"] * BAND_STEP
    return table


def run():
    corner = spice.corner()
    vdd = corner["vdd"]

    tables = {temperature: bands_at_vmid(vdd, temperature) for temperature in TEMPERATURES}
    for found, other in (TEMPERATURES, TEMPERATURES[::-1]):
        at_vmid = {band: value[0] for band, value in tables[found].items()}
        for ratio, target in TARGETS.items():
            band = search(at_vmid, target)
            vctrl = solve(vdd, band, target, other, tables[other][band])
            print(f"# ratio {ratio}: band {band} found at {found:g} C gives {target / 1e6:.0f} MHz at vctrl {vctrl:.4f} V at {other:g} C")
            print(f"vctrl_v = {vctrl:.4f}")

    spice.print_cpu_time()


def main():
    return spice.bench_main("drift", run)


if __name__ == "__main__":
    sys.exit(main())
