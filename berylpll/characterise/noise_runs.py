import math
import pathlib

import numpy as np

from berylpll import measure, noise, spice
from berylpll.characterise import chain
from berylpll.characterise.pump import PUMP_REFERENCE

KICKS = 24
KICK_SPACING = 3
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 4e-12
KICK_START = 15e-9
KICK_STEP = 10e-12
NOISE_PHASES = 16
ISF_HARMONICS = 6
FLICKER_HZ = 10e3
RING_NODES = 5
OFFSETS = np.logspace(3, 8.5, 111)
RING_GROUPS = {"ring core": "xring", "restorers": tuple(f"xrestore{tap}" for tap in range(5))}


def read_raw(path):
    """Vectors of an ASCII rawfile from ngspice's write, real plots only."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"rawfile {path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise spice.SimulationError(f"rawfile {path} has no variables or values") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = " ".join(lines[values:]).split()
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise spice.SimulationError(f"rawfile {path} holds {len(numbers)} numbers for {points} points of {count}") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def device_noise(raw):
    """Per-device output noise (V²/Hz) as flicker and the rest, keyed by device.

    A device's own entry holds its total, and its parts hang below it. ngspice writes a
    MOS device as onoise.m.NAME with parts .1overf, .id and so on, but a resistor or a
    bipolar as onoise_r.NAME or onoise_q.NAME with parts _1overf, _thermal, _ic and so on.
    The devices must add up to the run's total output noise.
    """
    names = {name for name in raw if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    parts = {name for name in names
             if any(name.rsplit(mark, 1)[0] in names for mark in (".", "_") if mark in name)}
    devices = {}
    for name in names - parts:
        total = raw[name] ** 2
        flicker = np.zeros_like(total)
        for mark in (".", "_"):
            if f"{name}{mark}1overf" in parts:
                flicker = raw[f"{name}{mark}1overf"] ** 2
        devices[name[len("onoise."):]] = (flicker, np.maximum(total - flicker, 0.0))
    orphans = [name for name in names if name.endswith("1overf") and name not in parts]
    if orphans:
        raise spice.SimulationError(f"the noise run holds flicker parts without their device: {', '.join(sorted(orphans))}")
    if not devices:
        raise spice.SimulationError("the noise run lists no device contributions")
    if "onoise_spectrum" in raw:
        summed = sum(flicker + rest for flicker, rest in devices.values())
        total = raw["onoise_spectrum"] ** 2
        if np.any(np.abs(summed - total) > 0.01 * total):
            raise spice.SimulationError("the devices of the noise run do not add up to its total output noise")
    return devices


def instance(device):
    """The top-level instance that a device of device_noise belongs to (xbias for m.xbias.xm30.m...)."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return parts[0].lower()


def grouped(devices, groups):
    """Noise summed over the devices of each group, where groups maps a name to its top-level instances.

    Every device must fall in one group and every group must hold a device, so that no noise
    of the run is left out of the sums.
    """
    owner = {}
    for group, instances in groups.items():
        for name in ((instances,) if isinstance(instances, str) else instances):
            owner[name.lower()] = group
    sums = {}
    strays = []
    for device, (flicker, rest) in devices.items():
        group = owner.get(instance(device))
        if group is None:
            strays.append(device)
            continue
        sums[group] = sums.get(group, 0.0) + flicker + rest
    if strays:
        raise spice.SimulationError(f"the noise of {', '.join(sorted(strays))} falls in none of the groups "
                                    f"{', '.join(groups)}")
    missing = set(groups) - set(sums)
    if missing:
        raise spice.SimulationError(f"the noise run names no device of {', '.join(sorted(missing))}")
    return sums


def ring_noise(vdd, point):
    """Phase density of the ring from charge kicks and from .noise at the cycle's bias points."""
    period = 1 / point.target
    times = [KICK_START + index * (KICK_SPACING * period + period / KICKS) for index in range(KICKS)]
    stop = times[-1] + (KICK_SPACING + 0.5) * period
    amplitude = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    pulse = ["0 0"]
    for start in times:
        pulse += [f"{start:.5e} 0", f"{start + KICK_EDGE:.5e} {amplitude:.4e}",
                  f"{start + KICK_WIDTH:.5e} {amplitude:.4e}", f"{start + KICK_WIDTH + KICK_EDGE:.5e} 0"]
    ring = [
        f"vsupply vdd 0 {vdd}", f"vring vring 0 dc {point.vring:.5f} ac 1",
        *spice.bus("band", point.band, 3, vdd),
        "xring vring band0 band1 band2 ph0 ph1 ph2 ph3 ph4 vdd 0 ring_core",
        *[f"xrestore{tap} ph{tap} out{tap} vring vdd 0 restorer" for tap in range(5)],
        *[f"cload{tap} out{tap} 0 {chain.CLOCK_LOAD}" for tap in range(5)],
    ]
    # vring is held at the lock point's mean so that only the kick moves the phase
    lines = ring + [
        f"ikick 0 ph0 pwl({' '.join(pulse)})",
        ".ic v(ph0)=0 v(ph1)=0.2 v(ph2)=0.4 v(ph3)=0.6 v(ph4)=0.8",
        ".options method=trap",
        *spice.control([f"tran {KICK_STEP} {stop} 0 {KICK_STEP}",
                  "wrdata isf.txt " + " ".join(f"v(ph{tap})" for tap in range(5))]),
    ]
    spice.run_deck("isf", "\n".join(lines))
    data = measure.load_wrdata(spice.run_folder() / "isf.txt")
    kicks = np.array(times) + 0.5 * (KICK_WIDTH + KICK_EDGE)
    phase, sensitivity, period, first_rise = noise.isf_from_kicks(
        data["time"], [data[f"v(ph{tap})"] for tap in range(5)], point.vring / 2, kicks, KICK_CHARGE)

    # bias points: the five taps at even phases of the cycle before the first kick
    samples = []
    for step in range(NOISE_PHASES):
        at = first_rise + step / NOISE_PHASES * period
        samples.append([float(np.interp(at, data["time"], data[f"v(ph{tap})"])) for tap in range(5)])
    lines = ring + [f"vhold{tap} ph{tap} 0 {samples[0][tap]:.5f}" for tap in range(5)] + ["hsense sense 0 vhold0 1"]
    runs = ["set filetype=ascii"]
    for step, levels in enumerate(samples):
        runs += [f"alter vhold{tap} dc = {level:.5f}" for tap, level in enumerate(levels)]
        runs += [f"noise v(sense) vring dec 1 {FLICKER_HZ:g} {10 * FLICKER_HZ:g} 1",
                 "setplot previous", f"write ring_noise_{step}.raw"]
    spice.run_deck("ring_noise", "\n".join(lines + spice.control(runs)))

    flicker, white, slope = {}, np.zeros(NOISE_PHASES), {}
    for step in range(NOISE_PHASES):
        devices = device_noise(read_raw(spice.run_folder() / f"ring_noise_{step}.raw"))
        grouped(devices, RING_GROUPS)
        for device, (low, rest) in devices.items():
            flicker.setdefault(device, np.zeros(NOISE_PHASES))[step] = low[0]
            white[step] += rest[0]
            if low[0] > 0 and low[1] > 0:
                slope.setdefault(device, []).append(math.log10(low[0] / low[1]))
    names = sorted(flicker)
    grid = 2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    isf = noise.periodic_fit(phase, sensitivity, ISF_HARMONICS)(grid)
    exponents = [float(np.median(slope[name])) if name in slope else 1.0 for name in names]
    density = noise.ring_phase_density(OFFSETS, grid, isf, white, np.array([flicker[name] for name in names]),
                                       FLICKER_HZ, exponents, nodes=RING_NODES)
    return density, isf, period


def pump_noise(vdd, vctrl):
    lines = [
        f"vsupply vdd 0 dc {vdd} ac 1", f"ven en 0 {vdd}",
        *spice.bus("trim", 8, 4, vdd),
        f"vup up 0 {vdd}", "vupb up_b 0 0", f"vdn dn 0 {vdd}", "vdnb dn_b 0 0",
        f"vhold vctrl 0 {vctrl}", "hsense sense 0 vhold 1",
        "xbias en pref vdd 0 bias", *PUMP_REFERENCE,
        "xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp",
    ]
    runs = ["set filetype=ascii", "noise v(sense) vsupply dec 10 1k 1g 1", "setplot previous", "write pump_noise.raw"]
    spice.run_deck("pump_noise", "\n".join(lines + spice.control(runs)))
    raw = read_raw(spice.run_folder() / "pump_noise.raw")
    groups = grouped(device_noise(raw), {"pump": "xcp", "bias": "xbias", "v2i": "xv2i"})
    return raw["frequency"], groups


def edge_noise(vdd):
    """Output noise of the pfd's ref and fb input buffers held at their switching threshold."""
    # the pfd alone: its outputs draw no dc current from the pump's gates, so the pump, its bias
    # and the v2i add nothing at the buffers, and their operating points took most of the run
    lines = [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", "vref ref 0 dc 0 ac 0", "vfb fb 0 dc 0 ac 0",
        "xpfd ref fb en up up_b dn dn_b early slip vdd 0 pfd",
    ]
    half = vdd / 2
    # the buffer's input is set by bisection on its output, so that the op sits on the steep part
    runs = ["set filetype=ascii", "let low = 0", "let high = 0", "let middle = 0"]
    for index, (source, node) in enumerate((("vref", "ref_buf"), ("vfb", "fb_buf"))):
        runs += [
            "let low = 0", f"let high = {vdd}",
            "while high - low > 10u",
            "  let middle = (low + high)/2", f"  alter {source} dc = $&middle", "  op",
            f"  if v(xpfd.{node}) > {half}", "    let high = middle", "  else", "    let low = middle", "  end",
            "end",
            f"alter {source} dc = $&middle", f"alter @{source}[acmag] = 1",
            f"noise v(xpfd.{node}) {source} dec 10 1k 10g 1",
            "setplot previous", f"write edge_noise_{index}.raw", "setplot const",
            f"alter {source} dc = 0", f"alter @{source}[acmag] = 0",
        ]
    spice.run_deck("edge_noise", "\n".join(lines + spice.control(runs)))
    spreads = []
    for index in range(2):
        raw = read_raw(spice.run_folder() / f"edge_noise_{index}.raw")
        density = grouped(device_noise(raw), {"pfd": "xpfd"})["pfd"]
        spreads.append(math.sqrt(noise.integrate(raw["frequency"], density, 1e3, 10e9)))
    return spreads


def v2i_noise_and_supply(lines):
    """Output noise on vring of the v2i and the bias, and vring's response to the supply."""
    runs = [
        "set filetype=ascii",
        "noise v(vring) vctrl dec 10 1k 1g 1", "setplot previous", "write v2i_noise.raw", "setplot const",
        "alter @vctrl[acmag] = 0", "alter @vsupply[acmag] = 1",
        "ac dec 10 10k 100meg", "let sr = real(v(vring))", "let si = imag(v(vring))", "wrdata v2i_supply.txt sr si",
    ]
    spice.run_deck("v2i_noise", "\n".join(lines + spice.control(runs)))
    raw = read_raw(spice.run_folder() / "v2i_noise.raw")
    groups = grouped(device_noise(raw), {"v2i": "xv2i", "bias": "xbias"})
    data = measure.load_wrdata(spice.run_folder() / "v2i_supply.txt")
    return raw["frequency"], groups, data["time"], data["sr"] + 1j * data["si"]
