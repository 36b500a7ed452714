import sys

from berylpll import spice
from berylpll.characterise import chain, ring

ENDS = ring.WINDOW_ENDS
BANDS = ring.BANDS
HEADROOM = 0.2
CURRENT_TOLERANCE = 0.005
ATTEMPTS = 3
FIXTURES = ("bias", "v2i", "restorer")

# band 0 at the low end of the extracted core runs at 470 to 570 MHz per mA of drive over the
# three corners; the guess sizes the first deck only, and one more than 10 % off reruns it
FREQUENCY_PER_AMPERE = 5.2e11


def netlist(vdd, band, current, capacitance):
    """Ring core and restorers fed by a bench source of the v2i's current, with its capacitance on vring."""
    # the source gives out as vring nears vdd, which the v2i cannot pass either, so that a ring
    # that stops drawing current (a latch) cannot charge vring without bound
    return [
        f"vsupply vdd 0 {vdd}",
        f"bv2i vdd vring i = {current:.5e} * max(0, min(1, ({vdd} - v(vring)) / {HEADROOM}))",
        f"cv2i vring 0 {capacitance:.4e}",
        *chain.loaded_ring(vdd, band),
    ]


def guess(found, band, end, sources):
    """vring and frequency that size the runs of a band at a window end, from the cases before it."""
    if band > 0:
        below = found[(band - 1, end)]
        if end == ENDS[0]:
            return below["vring"], below["frequency"] * ring.BAND_STEP
        # the high end keeps the spacing of the bands that the low end found
        bottom, bottom_below = found[(band, ENDS[0])], found[(band - 1, ENDS[0])]
        return below["vring"], below["frequency"] * bottom["frequency"] / bottom_below["frequency"]
    if end == ENDS[0]:
        return ring.VRING_GUESS, FREQUENCY_PER_AMPERE * sources[end].at(ring.VRING_GUESS)
    bottom = found[(0, ENDS[0])]
    ratio = sources[end].at(bottom["vring"]) / sources[ENDS[0]].at(bottom["vring"])
    return bottom["vring"], bottom["frequency"] * ratio


def settled(running, source, current, frequency):
    """Whether the running start kept to the frequency that sized the deck and to the source's current at its vring."""
    if running["mode"] != 1:
        return False
    off = abs(running["frequency"] / frequency - 1)
    return off < chain.FREQUENCY_TOLERANCE and abs(source.at(running["vring"]) / current - 1) < CURRENT_TOLERANCE


def measure_case(vdd, band, end, source, vring, frequency, retime=False):
    """Every start of one band from the v2i's current at one window end, run in one deck.

    Returns the current, the result of every start, and the vring, frequency and mode that
    the start from the mode-2 pattern at phase 0 ended in (the guess where that is not mode 1).
    retime allows one rerun at the edge rate of a running start that held too few cycles.
    """
    guessed = {"vring": vring, "frequency": frequency}
    for attempt in range(ATTEMPTS):
        current = source.at(vring)
        name = f"band{band}_{end}" + (f"_{attempt}" if attempt else "")
        circuit = netlist(vdd, band, current, source.capacitance)
        results = chain.simulate(circuit, vdd, name, ring.window_starts(vring, frequency), frequency, supplies={})
        running = results[0]
        if settled(running, source, current, frequency):
            break

        # every record was sized from the guess, and the source set at the guessed vring
        if running["mode"] == 1:
            vring, frequency = running["vring"], running["frequency"]
        elif retime and attempt == 0 and 0 < running["rate"] < (1 - chain.FREQUENCY_TOLERANCE) * frequency:
            frequency = running["rate"]
        else:
            break
    point = {key: running[key] for key in guessed} if running["mode"] == 1 else guessed
    return current, results, dict(point, mode=running["mode"])


def report(band, end, current, result):
    frequency = f"{result['frequency'] / 1e6:.1f} MHz" if result["mode"] else "no steady mode"
    print(
        f"# band {band}, {end} end ({current * 1e3:.3f} mA), from {ring.STARTS[result['label']]}: "
        f"{frequency}, vring {result['vring']:.3f} V"
    )
    print(f"mode = {result['mode']}")


def run():
    corner = spice.corner()
    vdd = corner["vdd"]

    # the core is the cell under test; the v2i that sets its current and the restorers that load
    # it are the fixture, simulated from their schematics
    spice.use_fixtures(FIXTURES)
    print(f"# ring_core: {spice.netlist_kind()} netlist at {corner['name']}")
    print("# fixture, schematic: " + ", ".join(str(path) for path in spice.fixture_paths()))
    sources = {end: ring.measure_source(vdd, end) for end in ENDS}
    for end, source in sources.items():
        print(
            f"# v2i at vctrl {source.vctrl:.2f} V ({end} end): {source.at(ring.VRING_GUESS) * 1e3:.3f} mA at "
            f"vring {ring.VRING_GUESS:.2f} V, {source.capacitance * 1e12:.3f} pF on vring"
        )

    found = {}
    for end in ENDS:
        for band in BANDS:
            vring, frequency = guess(found, band, end, sources)
            # only the first case is sized by a guess that no band has measured, and retiming
            # the others would let a faulty core that never settles stretch every record
            first = not found
            current, results, found[(band, end)] = measure_case(vdd, band, end, sources[end], vring, frequency, first)
            for result in results:
                report(band, end, current, result)

    for band, end in ((BANDS[0], ENDS[0]), (BANDS[-1], ENDS[-1])):
        point = found[(band, end)]
        if point["mode"] == 1:
            print(f"# band {band} at the {end} end: {point['frequency'] / 1e6:.1f} MHz, vring {point['vring']:.3f} V")
        else:
            print(f"# band {band} at the {end} end: mode {point['mode']} from the mode-2 pattern at phase 0")

    spice.print_cpu_time()


def main():
    return spice.bench_main("core", run)


if __name__ == "__main__":
    sys.exit(main())
