import math
import pathlib
import sys

import numpy as np

from berylpll import measure, spice
from berylpll.characterise import loop, pushing

ROOT = pathlib.Path(__file__).resolve().parents[2]

VMID = 0.85
WINDOW = (0.45, 1.25)
RING_LEVELS = (1.1, 1.31)
PUMP_LEVELS = (0.6, 0.85)
MARGIN_POINTS = (0.45, 0.85, 1.25)
CROSSOVER_HZ = 1.32e6

# start and stop run: en from the sequencer through 100 ohm, START of 200 reference cycles
REFERENCE_HZ = 50e6
START_CYCLES = 200
START = START_CYCLES / REFERENCE_HZ
EN_RISE = 0.1e-6
EN_EDGE = 80e-12
EN_SOURCE = 100
RUNNING = 0.3e-6
OFF_DELAY = 0.2e-6
READ_WINDOW = 20e-9
TRAN_STEP = 2e-9
TRAN_MAX_STEP = 5e-9

# the loop-gain probe goes in front of the gate of the amplifier's input device
INPUT_DEVICE = "xm50"
INPUT_NODE = "xs"
PROBE_NODE = "xg"
PROBE_CELL = "v2i_probe"

FB_LOAD = 5e-15


# measurements

def _record(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("the ring current needs one sample for every time, two at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("the ring current record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the ring current record is not in rising time")
    return time, current


def _reference(value, what):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"the {what} ring current must be a positive current, got {value!r}")
    return value


def enable_edges(time, enable, level):
    """The one rising and the one falling crossing of en, in that order."""
    rises = measure.crossings(time, enable, level, "rise")
    falls = measure.crossings(time, enable, level, "fall")
    if rises.size != 1 or falls.size != 1:
        raise ValueError(f"en must rise once and fall once, it rose {rises.size} and fell {falls.size} times")
    if not rises[0] < falls[0]:
        raise ValueError("en falls before it rises")
    return float(rises[0]), float(falls[0])


def read_current(time, current, at, window=READ_WINDOW):
    """Mean of the ring current over the window that ends at `at`."""
    time, current = _record(time, current)
    if not window > 0:
        raise ValueError("the read window must be positive")
    if at - window < time[0] or at > time[-1]:
        raise ValueError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold the read at {at:g} s")
    return measure.window_mean(time, current, at - window, at)


def start_error(time, current, rise, settled, start=START, window=READ_WINDOW):
    """Ring current at the end of START against the settled current, signed, in %."""
    settled = _reference(settled, "settled")
    return 100.0 * (read_current(time, current, rise + start, window) / settled - 1.0)


def off_current(time, current, fall, running, delay=OFF_DELAY, window=READ_WINDOW):
    """Ring current `delay` after en falls as a share (%) of its running value."""
    running = _reference(running, "running")
    return 100.0 * read_current(time, current, fall + delay, window) / running


# netlists

def v2i_lines(text):
    """Logical lines of the v2i subcircuit, from .subckt to .ends."""
    lines = spice.logical_lines(text)
    begins = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == "v2i"]
    if len(begins) != 1:
        raise ValueError(f"the netlist defines the v2i {len(begins)} times, not once")
    for index in range(begins[0] + 1, len(lines)):
        if lines[index].split()[0].lower() == ".ends":
            return lines[begins[0]:index + 1]
    raise ValueError("the v2i subcircuit has no .ends")


def probe_copy(text):
    """The v2i renamed to v2i_probe, with a 0 V source vloop between xs and the gate of its input device."""
    lines = v2i_lines(text)
    found = 0
    copy = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            copy.append(" ".join([words[0], PROBE_CELL, *words[2:]]))
            continue
        if keyword == ".ends":
            copy.append(f".ends {PROBE_CELL}")
            continue
        if keyword == INPUT_DEVICE:
            if len(words) < 5 or words[2].lower() != INPUT_NODE:
                raise ValueError(f"the gate of {words[0]} is {words[2] if len(words) > 2 else 'missing'}, not {INPUT_NODE}")
            words[2] = PROBE_NODE
            copy.append(" ".join(words))
            copy.append(f"vloop {PROBE_NODE} {INPUT_NODE} 0")
            found += 1
            continue
        if any(word.lower() == PROBE_NODE for word in words[1:]):
            raise ValueError(f"the v2i already has a node {PROBE_NODE}")
        copy.append(line)
    if found != 1:
        raise ValueError(f"the v2i holds {found} devices named {INPUT_DEVICE}, not one")
    return copy


def write_probe():
    path = spice.run_folder().resolve() / f"{PROBE_CELL}.spice"
    path.write_text("\n".join(["* bench copy of the v2i with the loop-gain source", *probe_copy(spice.netlist_text()), ""]))
    return path


def supplies(vdd):
    # bias and v2i, the cp and the ring on their own sources, so that the v2i's own power is read
    return [f"vsup vdd 0 {vdd}", f"vsupv vddv 0 {vdd}", f"vsupc vddc 0 {vdd}", f"vsupr vddr 0 {vdd}"]


def pump_diode():
    # ipump flows into the pump's own diode, the cp enabled with its switches idle and code 8
    return ["vlow low 0 0", "xcp low vddc low vddc vddc low low low vddc ipump vctrl vddc 0 cp", "cw_ipump ipump 0 8f"]


def fitted_ring(fit):
    parameters = " ".join(f"{key}={value:.10g}" for key, value in fit.parameters().items())
    return [
        f".include \"{ROOT / 'benches' / 'behavioural.spice'}\"",
        f"xring vring ringfb vddr 0 ring_divider_fit {parameters}",
        # only the ring's current and capacitance load the v2i, so the behavioural divider is
        # held a quarter period in, with its edge still
        "vperiods xring.periods 0 0.25",
        f"cfb ringfb 0 {FB_LOAD}",
    ]


def control(lines):
    return spice.control(lines)


# decks

def held_deck(vdd, transfer_only=False):
    rows = transfer_lines() if transfer_only else [*transfer_lines(), *headroom_lines(), *supply_lines()]
    return "\n".join([
        *supplies(vdd),
        f"ven en 0 {vdd}",
        "xbias en pref vdd 0 bias",
        f"vctrl vctrl 0 {VMID}",
        # the transfer and headroom rows are defined at vring 1.1 and 1.31 V, or sweep vring,
        # so a source holds the ring supply there
        f"vring vring 0 {RING_LEVELS[0]}",
        "xv2i vctrl en pref vring ipump vddv 0 v2i",
        *pump_diode(),
        *control([
            "op",
            "let supply = v(vdd)",
            'set vnom = "$&supply"',
            "let overhead_uw = -1e6 * supply * (i(vsupv) + i(vring))",
            'echo "overhead_uw = $&overhead_uw"',
            *rows,
        ]),
    ])


def transfer_lines():
    lines = []
    for index, level in enumerate(RING_LEVELS):
        lines += [
            f"alter vring dc = {level}",
            f"dc vctrl {WINDOW[0]} {WINDOW[1]} 0.01",
            "let x = v(vctrl)",
            "let y = i(vring)",
            "let mx = mean(x)",
            "let my = mean(y)",
            "let slope = (mean(x * y) - mx * my) / (mean(x * x) - mx * mx)",
            f"let offset_{index} = (my - slope * mx) / slope",
            f"let gm_{index} = 1e3 * slope",
            "let local = deriv(y) / slope - 1",
            f"let linearity_{index} = 100 * vecmax(abs(local))",
            f'echo "gm_{index} = $&gm_{index}"',
            f'echo "offset_{index} = $&offset_{index}"',
            f'echo "linearity_{index} = $&linearity_{index}"',
        ]
        if index == 0:
            lines.append('set gm_window = "$&slope"')
    return lines


def headroom_lines():
    return [
        # mirror headroom: how far above the window the slope stays within 10 %
        f"alter vring dc = {RING_LEVELS[0]}",
        "let top = $vnom - 0.1",
        'set top = "$&top"',
        f"dc vctrl {WINDOW[1] - 0.05} $top 0.01",
        "let deviation = abs(deriv(i(vring)) / $gm_window - 1)",
        "meas dc knee when deviation=0.1 rise=1",
        f"let mirror_headroom_v = knee - {WINDOW[1]}",
        'echo "mirror_headroom_v = $&mirror_headroom_v"',
        # ring supply headroom at the top of the window: highest vring within 1 % of the current at 1.0 V
        f"alter vctrl dc = {WINDOW[1]}",
        "dc vring 0.9 $top 0.01",
        "let iout = i(vring)",
        "meas dc iref find iout at=1.0",
        "let droop = iout / iref",
        "meas dc vring_max_v when droop=0.99 fall=last",
        'echo "vring_max_v = $&vring_max_v"',
    ]


def supply_lines():
    return [
        # ring current at vmid with vring held, bias and v2i on the moving supply
        f"alter vctrl dc = {VMID}",
        f"alter vring dc = {RING_LEVELS[0]}",
        "op",
        "let inom = i(vring)",
        'set inom = "$&inom"',
        "let lo = $vnom * 0.99",
        "let hi = $vnom * 1.01",
        'set vlo = "$&lo"',
        'set vhi = "$&hi"',
        *[f"alter {source} dc = $vlo" for source in ("vsup", "vsupv", "ven")],
        "op",
        "let ilo = i(vring)",
        'set ilo = "$&ilo"',
        *[f"alter {source} dc = $vhi" for source in ("vsup", "vsupv", "ven")],
        "op",
        "let ihi = i(vring)",
        "let sens_lo = abs(100 * ($ilo - $inom) / $inom)",
        "let sens_hi = abs(100 * (ihi - $inom) / $inom)",
        "let iring_sens_pct_per_pct = sens_lo",
        "if sens_hi > sens_lo",
        "  let iring_sens_pct_per_pct = sens_hi",
        "end",
        'echo "iring_sens_pct_per_pct = $&iring_sens_pct_per_pct"',
    ]


def pump_deck(vdd):
    lines = []
    points = [(vctrl, ring, diode) for vctrl in MARGIN_POINTS for ring in RING_LEVELS for diode in PUMP_LEVELS]
    for index, (vctrl, ring, diode) in enumerate(points):
        lines += [
            f"alter vctrl dc = {vctrl}",
            f"alter vring dc = {ring}",
            f"alter vipump dc = {diode}",
            "op",
            f"let ratio_{index} = i(vring) / i(vipump)",
            f"let share = i(vipump) / i(vring)",
            f'set share_{index} = "$&share"',
            f'echo "# vctrl {vctrl} V, vring {ring} V, pump node {diode} V"',
            f'echo "ratio_{index} = $&ratio_{index}"',
        ]
    # spread of ipump/iring, largest less smallest over their mean
    # vectors do not outlive their analysis, so the shares are carried in variables
    shares = [f"$share_{index}" for index in range(len(points))]
    lines += [
        f"let share_sum = {' + '.join(shares)}",
        f"let share_high = {shares[0]}",
        f"let share_low = {shares[0]}",
    ]
    for name in shares[1:]:
        lines += [
            f"if {name} > share_high", f"  let share_high = {name}", "end",
            f"if {name} < share_low", f"  let share_low = {name}", "end",
        ]
    lines += [
        f"let tracking = 100 * (share_high - share_low) / (share_sum / {len(points)})",
        'echo "tracking = $&tracking"',
    ]
    return "\n".join([
        *supplies(vdd),
        f"ven en 0 {vdd}",
        "xbias en pref vdd 0 bias",
        f"vctrl vctrl 0 {VMID}",
        # v2i_pump_ratio is defined at vring 1.1 and 1.31 V and the pump node at 0.6 and 0.85 V,
        # the ends of their ranges, so sources hold both
        f"vring vring 0 {RING_LEVELS[0]}",
        "xv2i vctrl en pref vring ipump vddv 0 v2i",
        f"vipump ipump 0 {PUMP_LEVELS[0]}",
        "cw_ipump ipump 0 8f",
        *control(lines),
    ]), len(points)


def ring_deck(vdd, fit, vctrl, cell="v2i", margin=False):
    """Bias and v2i into the fitted ring and the pump's diode, vctrl from a source."""
    if margin:
        body = [
            "alter @vctrl[acmag] = 0",
            "alter @v.xv2i.vloop[acmag] = 1",
        ]
        for index, point in enumerate(MARGIN_POINTS):
            body += [
                f"alter vctrl dc = {point}",
                "ac dec 40 100k 1g",
                # the gate loads vloop far more lightly than xs drives it, so T = -v(xs)/v(xg)
                f"let loop = -v(xv2i.{INPUT_NODE}) / v(xv2i.{PROBE_NODE})",
                "let loop_mag = abs(loop)",
                "let loop_deg = 180 / pi * cph(loop)",
                "meas ac crossover_hz when loop_mag=1 fall=1",
                "meas ac crossover_deg find loop_deg at=crossover_hz",
                f"let margin_{index} = 180 + crossover_deg",
                f'echo "crossover_{index} = $&crossover_hz"',
                f'echo "margin_{index} = $&margin_{index}"',
            ]
    else:
        body = [
            "op",
            "let iring = i(vsense)",
            'echo "iring = $&iring"',
            "let vring_lock = v(vring)",
            'echo "vring_lock = $&vring_lock"',
            "ac dec 20 10k 300meg",
            "let gain = abs(i(vsense))",
            "let phase = 180 / pi * cph(i(vsense))",
            "let gain_ratio = gain / gain[0]",
            "meas ac bw_hz when gain_ratio=0.7071 fall=1",
            "meas ac phase_low find phase at=10k",
            f"meas ac phase_loop find phase at={CROSSOVER_HZ:g}",
            "let lag = phase_low - phase_loop",
            'echo "lag = $&lag"',
            "let peak = vecmax(gain_ratio)",
            'echo "peak = $&peak"',
        ]
    include = [f".include \"{write_probe()}\""] if margin else []
    return "\n".join([
        *include,
        *supplies(vdd),
        f"ven en 0 {vdd}",
        "xbias en pref vdd 0 bias",
        # vctrl is the row's condition, the loop filter's voltage at the lock point or a window point
        f"vctrl vctrl 0 dc {vctrl:.6f} ac 1",
        f"xv2i vctrl en pref vring_v2i ipump vddv 0 {cell}",
        "vsense vring_v2i vring 0",
        *fitted_ring(fit),
        *pump_diode(),
        *control(body),
    ])


def start_deck(vdd, fit, vctrl, name):
    rise, fall = EN_RISE, EN_RISE + START + RUNNING
    stop = fall + OFF_DELAY + 2 * READ_WINDOW
    enable = (f"pwl(0 0 {rise:.6e} 0 {rise + EN_EDGE:.6e} {vdd} {fall:.6e} {vdd} {fall + EN_EDGE:.6e} 0)")
    return "\n".join([
        *supplies(vdd),
        # the operating point takes the dc value, en high, and the transient starts with en low
        f"ven enin 0 dc {vdd} {enable}",
        f"ren enin en {EN_SOURCE}",
        "xbias en pref vdd 0 bias",
        # vctrl held at the lock point, whose settled current the row reads against
        f"vctrl vctrl 0 {vctrl:.6f}",
        "xv2i vctrl en pref vring_v2i ipump vddv 0 v2i",
        "vsense vring_v2i vring 0",
        *fitted_ring(fit),
        *pump_diode(),
        # the ammeter sits between the v2i's and the ring's capacitances, a loop that the
        # trapezoidal rule leaves ringing from step to step, so this run integrates by gear
        ".options method=gear",
        *control([
            "op",
            "let settled = i(vsense)",
            'echo "settled = $&settled"',
            f"tran {TRAN_STEP:g} {stop:.6e} 0 {TRAN_MAX_STEP:g}",
            f"wrdata {name}.txt i(vsense) v(en)",
        ]),
    ])


# the bench

def run_transfer(vdd, temperature):
    """The transfer rows alone, with vring held, at a temperature away from the corner's own."""
    values = spice.measures(spice.run_deck("v2i_held", held_deck(vdd, transfer_only=True)))
    print(f"# {temperature:g} C, away from the corner's own temperature: the offset row is the only one judged "
          "here, so only the transfer sweeps run; the headroom, supply, pump and ring-loaded decks run at the "
          "corner's own temperature")
    print(f"overhead_uw = {values['overhead_uw']:.2f}")
    for index, level in enumerate(RING_LEVELS):
        print(f"# vring held at {level} V")
        print(f"gm_ma_per_v = {values[f'gm_{index}']:.5f}")
        print(f"offset_equiv_v = {values[f'offset_{index}']:.5f}")
        print(f"linearity_pct = {values[f'linearity_{index}']:.4f}")
    spice.print_cpu_time()


def run():
    corner = spice.corner()
    vdd, corner_name = corner["vdd"], corner["name"]
    if corner["temp"] != spice.corner_temperature(corner_name):
        return run_transfer(vdd, corner["temp"])
    before = spice.cpu_seconds()

    log = spice.run_deck("v2i_held", held_deck(vdd))
    values = spice.measures(log)
    figures = {key: [values[f"{key}_{index}"] for index in range(len(RING_LEVELS))]
               for key in ("gm", "offset", "linearity")}
    print(f"overhead_uw = {values['overhead_uw']:.2f}")
    for index, level in enumerate(RING_LEVELS):
        print(f"# vring held at {level} V")
        print(f"gm_ma_per_v = {figures['gm'][index]:.5f}")
        print(f"offset_equiv_v = {figures['offset'][index]:.5f}")
        print(f"linearity_pct = {figures['linearity'][index]:.4f}")
    print(f"mirror_headroom_v = {values['mirror_headroom_v']:.4f}")
    print(f"vring_max_v = {values['vring_max_v']:.4f}")
    print(f"iring_sens_pct_per_pct = {values['iring_sens_pct_per_pct']:.5f}")

    body, count = pump_deck(vdd)
    values = spice.measures(spice.run_deck("v2i_pump", body))
    for index in range(count):
        print(f"pump_ratio = {values[f'ratio_{index}']:.4f}")
    print(f"pump_tracking_pct = {values['tracking']:.4f}")
    held = spice.cpu_seconds() - before

    # the settling run's ring at this corner, in the band that the logic's search picks
    band, f_mid, _ = pushing.pick_band(vdd)
    print(f"# band {band} at vmid: {f_mid / 1e6:.1f} MHz")
    fit = loop.fit_ring(vdd, band)
    vctrl, vring = loop.preset_vctrl(vdd, fit)
    fitted = spice.cpu_seconds() - before - held

    values = spice.measures(spice.run_deck("v2i_ring", ring_deck(vdd, fit, vctrl)))
    print(f"# into the fitted ring at vctrl {vctrl:.4f} V: {values['iring'] * 1e3:.4f} mA at vring "
          f"{values['vring_lock']:.4f} V, gain peak {values['peak']:.4f} of its low-frequency value")
    print(f"bw_mhz = {values['bw_hz'] / 1e6:.3f}")
    print(f"lag_deg = {values['lag']:.3f}")

    values = spice.measures(spice.run_deck("v2i_margin", ring_deck(vdd, fit, VMID, PROBE_CELL, margin=True)))
    for index, point in enumerate(MARGIN_POINTS):
        print(f"# vctrl {point} V: loop crossover at {values[f'crossover_{index}'] / 1e6:.2f} MHz")
        print(f"loop_margin_deg = {values[f'margin_{index}']:.3f}")

    name = "v2i_start"
    log = spice.run_deck(name, start_deck(vdd, fit, vctrl, name))
    settled = spice.measure(log, "settled")
    data = measure.load_wrdata(spice.run_folder() / f"{name}.txt")
    rise, fall = enable_edges(data["time"], data["v(en)"], vdd / 2)
    error = start_error(data["time"], data["i(vsense)"], rise, settled)
    off = off_current(data["time"], data["i(vsense)"], fall, settled)
    source = f"bias and v2i ({spice.cell_source('v2i')}) into the ring fitted to the {spice.cell_source('ring_core')} ring core"
    print(f"# {source}, band {band}, vctrl {vctrl:.4f} V, settled current {settled * 1e3:.4f} mA from the operating point")
    print(f"# ring current {START * 1e6:g} us after en rises: {error:+.3f} % from the settled current")
    print(f"start_error_pct = {abs(error):.3f}")
    print(f"# ring current {OFF_DELAY * 1e6:g} us after en falls, share of its running value")
    print(f"off_current_pct = {abs(off):.3f}")

    spent = spice.cpu_seconds() - before
    print(f"# {corner_name}: {held:.0f} s for the held decks, {fitted:.0f} s for the band and the ring fit, "
          f"{spent - held - fitted:.0f} s for the ring-loaded decks")
    spice.print_cpu_time()


def main():
    return spice.bench_main("v2i", run)


if __name__ == "__main__":
    sys.exit(main())
