import concurrent.futures
import re

import numpy as np

from berylpll import spice

VMID = 0.85
WINDOW = (0.45, 1.25)
CHARGE_CONTROLS = (0.45, 0.85, 1.25)
CHARGE_CODES = (0, 8, 15)
EDGE = 60e-12
# decks of the pump alone take ipump from the v2i with vring held where the ring settles near 800 MHz
VRING_HOLD = 1.1
PUMP_REFERENCE = ["xv2i vctrl en pref vring ipump vdd 0 v2i", f"vringhold vring 0 {VRING_HOLD}"]
MISMATCH_SAMPLES = 30


def pump_lines(vdd, vctrl, vring):
    # the v2i's ipump passes through vipsense so that its copy of the ring current is read
    return [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}",
        *spice.bus("trim", 8, 4, vdd),
        "vup up 0 0", f"vupb up_b 0 {vdd}", "vdn dn 0 0", f"vdnb dn_b 0 {vdd}",
        f"vhold vctrl 0 {vctrl:.5f}", f"vringhold vring 0 {vring:.5f}",
        "xbias en pref vdd 0 bias", "xv2i vctrl en pref vring ipump_v2i vdd 0 v2i", "vipsense ipump_v2i ipump 0",
        "xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp",
    ]


def pump_runs(vdd, pairs, codes):
    runs = []
    for index, (vctrl, vring) in enumerate(pairs):
        runs += [f"alter vhold dc = {vctrl:.5f}", f"alter vringhold dc = {vring:.5f}", "op",
                 f'echo "idle_{index} = $&i(vhold)"', f'echo "iring_{index} = $&i(vringhold)"',
                 f'echo "ipump_{index} = $&i(vipsense)"',
                 f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op", f'echo "down_{index} = $&i(vhold)"',
                 "alter vdn dc = 0", f"alter vdnb dc = {vdd}", f"alter vup dc = {vdd}", "alter vupb dc = 0"]
        for code in codes:
            runs += [f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(code, 4))]
            runs += ["op", f'echo "up_{index}_{code} = $&i(vhold)"']
        runs += ["alter vup dc = 0", f"alter vupb dc = {vdd}"]
        runs += [f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(8, 4))]
    return runs


def pump_read(log, count, codes):
    found = []
    for index in range(count):
        idle = spice.measure(log, f"idle_{index}")
        found.append({
            "iring": spice.measure(log, f"iring_{index}"),
            "ipump": abs(spice.measure(log, f"ipump_{index}")),
            "dn": idle - spice.measure(log, f"down_{index}"),
            "up": {code: spice.measure(log, f"up_{index}_{code}") - idle for code in codes},
        })
    return found


def pump_currents(supply, pairs, codes, name, starts=None, header=None):
    """The pump's currents, the ring current and ipump at each (vctrl, vring), UP at each pair's own codes.

    Each pair runs in its own deck, started from its own operating point, which a first deck
    finds for every pair unless starts gives them.
    """
    if starts is None:
        starts = spice.operating_starts(f"{name}_start", pump_lines(supply, *pairs[0]), [
            [f"alter vhold dc = {vctrl:.5f}", f"alter vringhold dc = {vring:.5f}"] for vctrl, vring in pairs])
    found = []
    for index, ((vctrl, vring), chosen, start) in enumerate(zip(pairs, codes, starts)):
        deck = pump_lines(supply, vctrl, vring) + start + spice.control(pump_runs(supply, [(vctrl, vring)], chosen))
        found.append(pump_read(spice.run_deck(f"{name}_{index}", "\n".join(deck), header=header), 1, chosen)[0])
    return found, starts


def pump_at_points(vdd, supplies, points, extra):
    """The pump's currents at each lock point's vctrl and vring at each supply, and at the extra pairs.

    The bias, v2i and pump run on the supply together, with vring held at the lock point's,
    so the pump current is what the v2i's copy gives there. supplies maps each supply to the
    UP codes read at the lock points, and extra holds (vctrl, vring, codes) read at the corner's
    own supply alone. Each lock point keeps its operating point at vdd as point.start. The
    supplies' decks run side by side.
    """
    def at_supply(supply, codes):
        pairs = [(point.vctrl, point.vring) for point in points]
        chosen = [codes] * len(points)
        if supply == vdd:
            pairs += [(vctrl, vring) for vctrl, vring, _ in extra]
            chosen += [codes for *_, codes in extra]
        return pump_currents(supply, pairs, chosen, f"pump_points_{supply * 1000:.0f}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(supplies))) as pool:
        runs = list(pool.map(at_supply, supplies.keys(), supplies.values()))
    for supply, (found, starts) in zip(supplies, runs):
        for point, values, start in zip(points, found, starts):
            point.pump[supply] = values
            if supply == vdd:
                point.start = start
        if supply == vdd:
            extra_values = found[len(points):]
    return extra_values


def pump_reference(values):
    """Pump current (mean of UP at code 8 and DN) and trim step (UP from code 0 to 15 over 15 codes) of one pair."""
    current = 0.5 * (values["up"][8] + values["dn"])
    step = (values["up"][15] - values["up"][0]) / (15 * current)
    print(f"# pump at vmid: up {values['up'][8] * 1e6:.2f} uA at code 8, dn {values['dn'] * 1e6:.2f} uA, "
          f"trim {values['up'][0] * 1e6:.2f} to {values['up'][15] * 1e6:.2f} uA")
    return current, step


def pump_mismatch(vdd, point, start):
    """Untrimmed UP over DN less one at code 8, one dc run for each of MISMATCH_SAMPLES device mismatch samples.

    Each sample is the corner's header with the kit's mismatch switched on and its own seed,
    as signoff samples the pump's mismatch bench, at the lock point's vctrl and vring. Every
    sample starts from start, the nominal operating point there.
    """
    text = spice.header_path().read_text()
    if "MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise spice.SimulationError("the corner's header sets no mismatch switch or seed to sample with")
    mismatch = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        header = spice.run_folder() / f"header_mismatch_{seed}.spice"
        header.write_text(re.sub(r"^\.option seed=\d+", f".option seed={seed}",
                                 text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), flags=re.M))
        pair = (point.vctrl, point.vring)
        values = pump_currents(vdd, [pair], [(8,)], f"pump_mismatch_{seed}", [start], header)[0][0]
        mismatch.append(values["up"][8] / values["dn"] - 1)
    return np.array(mismatch)


def pfd_lines(vdd, vctrl, code):
    rise = f"4n {4e-9 + EDGE:.4e}"
    return [
        f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}",
        *spice.bus("trim", code, 4, vdd),
        f"vref ref_src 0 pwl(0 0 {rise.split()[0]} 0 {rise.split()[1]} {vdd} 14n {vdd} {14e-9 + EDGE:.4e} 0)",
        f"vfb fb_src 0 pwl(0 0 {rise.split()[0]} 0 {rise.split()[1]} {vdd} 14n {vdd} {14e-9 + EDGE:.4e} 0)",
        "rref ref_src ref 100", "rfb fb_src fb 100",
        "xbias en pref vdd 0 bias", *PUMP_REFERENCE,
        "xpfd ref fb en up up_b dn dn_b early slip vdd 0 pfd",
        "xcp up up_b dn dn_b en trim0 trim1 trim2 trim3 ipump vctrl vdd 0 cp",
        f"vhold vctrl 0 {vctrl}",
        # wire loads of the top level
        "cw_up up 0 4f", "cw_up_b up_b 0 4f", "cw_dn dn 0 4f", "cw_dn_b dn_b 0 4f",
        "cw_vctrl vctrl 0 12f", "cw_ipump ipump 0 8f", "cw_pref pref 0 8f",
        "cw_ref ref 0 10f", "cw_fb fb 0 15f", "cearly early 0 5f", "cslip slip 0 5f",
        ".options method=trap trtol=1 reltol=2e-4 abstol=1e-13",
    ]


def end_check(seen, error, stop, read, node, wrong, result):
    """Control lines that run the end of a search range at error when seen is 0, and set result to 1
    where node, read at read, lies on the wrong side (lt or gt) of half."""
    return [
        f"if {seen} eq 0",
        f"  let rise = 4n + {error}", "  let top = rise + edge", f"  let stop = {stop}",
        "  alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]",
        "  tran 20p $&stop 0 200p", f"  let stop = {read}",
        f"  meas tran at_end find {node} at=$&stop",
        f"  if at_end {wrong} half", f"    let {result} = 1", "  end",
        "end",
    ]


def pfd_timing(vdd, controls=CHARGE_CONTROLS):
    """Net pump charge per comparison at zero error at each vctrl of controls, reset width, arbiter flip and slip threshold.

    Three decks of the same circuit run side by side, each tran from its own operating point: the
    whole-cycle charge runs, the arbiter's flip search and the two slip searches.
    """
    if VMID not in controls:
        controls = tuple(sorted({*controls, VMID}))
    # vectors made before the first run live in the const plot and outlast every run
    setup = [f"let half = {vdd / 2}", f"let supply = {vdd}", "let edge = 60p"]
    setup += [f"let {name} = 0" for name in ("low", "high", "middle", "rise", "top", "stop", "flip", "threshold",
                                             "seen_early", "seen_late", "seen_slip", "charge", "width_up", "width_dn")]
    charges = []
    for index, vctrl in enumerate(controls):
        charges.append(f"alter vhold dc = {vctrl:.5f}")
        for code in CHARGE_CODES:
            charges += [f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(code, 4))]
            charges += ["tran 20p 22n 0 200p", "meas tran charge integ i(vhold) from=2n to=22n",
                        f'echo "charge_{index}_{code} = $&charge"']
            if vctrl == VMID and code == 8:
                charges += [
                    "meas tran width_up trig v(up) val=half rise=1 targ v(up) val=half fall=1",
                    "meas tran width_dn trig v(dn) val=half rise=1 targ v(dn) val=half fall=1",
                    'echo "width_up = $&width_up"', 'echo "width_dn = $&width_dn"',
                    *[f"meas tran {node}_{level} when v(xpfd.{node}_buf)={vdd * fraction} rise=1"
                      for node in ("ref", "fb") for level, fraction in (("low", 0.4), ("high", 0.6))],
                    *[f'echo "{node}_{level} = $&{node}_{level}"' for node in ("ref", "fb") for level in ("low", "high")],
                ]

    # the searches give fb a single rising edge at 4 ns plus the error, as the pfd bench does, at
    # vmid and code 8; an end of a search range is run only when no step of the search fell on its side
    held = [f"alter vhold dc = {VMID}", *[f"alter vtrim{bit} dc = {vdd * high}" for bit, high in enumerate(spice.bits(8, 4))]]
    arbiter = held + [
        "let low = -20p", "let high = 20p", "let seen_early = 0", "let seen_late = 0",
        "while high - low > 0.5p",
        "  let middle = (low + high)/2", "  let rise = 4n + middle", "  let top = rise + edge",
        "  alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]",
        "  tran 20p 7.5n 0 200p", "  meas tran early_middle find v(early) at=7.5n",
        "  if early_middle > half", "    let low = middle", "    let seen_early = 1",
        "  else", "    let high = middle", "    let seen_late = 1", "  end",
        "end",
        "let flip = (low + high)/2",
        *end_check("seen_early", "-20p", "7.5n", "7.5n", "v(early)", "lt", "flip"),
        *end_check("seen_late", "20p", "7.5n", "7.5n", "v(early)", "gt", "flip"),
        'echo "arbiter_flip = $&flip"',
    ]
    slip = list(held)
    for sign, label in ((1, "late"), (-1, "early")):
        slip += [
            "let low = 0", "let high = 2.56n", "let seen_slip = 0",
            "while high - low > 40p",
            "  let middle = (low + high)/2", f"  let rise = 4n + {sign}*middle", "  let top = rise + edge",
            "  let stop = 4n + middle + 3n",
            "  alter @vfb[pwl] = [ 0 0 $&rise 0 $&top $&supply ]",
            "  tran 20p $&stop 0 200p", "  let stop = stop - 10p",
            "  meas tran slip_middle find v(slip) at=$&stop",
            "  if slip_middle > half", "    let high = middle", "    let seen_slip = 1", "  else", "    let low = middle", "  end",
            "end",
            "let threshold = (low + high)/2",
            *end_check("seen_slip", f"{sign}*2.56n", "4n + 2.56n + 3n", "stop - 10p", "v(slip)", "lt", "threshold"),
            f'echo "slip_{label} = $&threshold"',
        ]
    start = spice.operating_starts("pfd_start", pfd_lines(vdd, VMID, 8), [[]])[0]

    def deck(name, runs):
        return spice.run_deck(name, "\n".join(pfd_lines(vdd, VMID, 8) + start + [".control", "set num_threads=1", *setup, *runs, ".endc"]))

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        logs = list(pool.map(deck, ("pfd_pump", "pfd_arbiter", "pfd_slip"), (charges, arbiter, slip)))
    log = logs[0]
    values = spice.measures(logs[1]) | spice.measures(logs[2])

    charge = np.array([[spice.measure(log, f"charge_{index}_{code}") for code in CHARGE_CODES]
                       for index in range(len(controls))])
    table = [list(np.interp(range(16), CHARGE_CODES, row)) for row in charge]
    flip = values.get("arbiter_flip")
    if flip is None or flip == 1:
        raise ValueError("the arbiter does not flip between fb 20 ps early and 20 ps late")
    slips = [values.get("slip_late"), values.get("slip_early")]
    if None in slips or 1 in slips:
        raise ValueError("slip is not set by a 2.56 ns phase error on both sides")
    width = 0.5 * (spice.measure(log, "width_up") + spice.measure(log, "width_dn"))
    return {
        "net_charge": {"vctrl": [float(vctrl) for vctrl in controls], "code": list(range(16)), "coulomb": table},
        "reset_width": width,
        "arbiter_offset": flip,
        "slip_threshold": min(abs(value) for value in slips),
        "slopes": tuple(0.2 * vdd / (spice.measure(log, f"{node}_high") - spice.measure(log, f"{node}_low"))
                        for node in ("ref", "fb")),
    }
