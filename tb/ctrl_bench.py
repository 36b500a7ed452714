import copy
import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

from berylpll.cycle import RATIOS, CycleModel, load_parameters

CTRL, TRIM, STATUS = range(3)
STATES = {0: "OFF", 1: "START", 2: "SEARCH", 3: "ACQUIRE", 4: "LOCKED"}
RATIO_CODES = {12: 0, 14: 1, 16: 2}

# SAR: four steps of 32 cycles of settling and 64 samples, plus the synchroniser
SAR_CYCLES = 4 * 96 + 8
START_CYCLES = 200
LOCK_BUDGET = 40e-6
FB_HIGH = 2e-9

# static error after the trim
STATIC_SETTLE = 50
STATIC_COMPARISONS = 64


def ctrl_word(enable=True, ratio=16, override=None):
    word = int(enable) | RATIO_CODES[ratio] << 1
    if override is not None:
        word |= 1 << 3 | override << 4
    return word


def nearest_band(parameters, target):
    errors = [abs(parameters.frequency(band, parameters.vmid) - target) for band in range(8)]
    return int(np.argmin(errors))


def expected_code(parameters, vctrl):
    # the highest code that leaves fb settling after the arbiter's flip point
    offset = parameters.arbiter_offset
    late = [code for code in range(16)
            if -parameters.net_charge(vctrl, code) > offset * parameters.up_current(code)]
    return max(late) if late else 0


class Bench:
    def __init__(self, dut, parameters, name):
        self.dut = dut
        self.parameters = parameters
        self.name = name
        self.period = 1 / parameters.reference_hz
        self.model = CycleModel(parameters, ratio=16, vctrl=0.0, band=4, trim=8)
        self.model.set_controls(en=False, cp_en=False, force=False, div_rst=True)
        self.origin = 0
        self.next_rise = self.period
        self.next_fall = None
        self.fb_fall = None
        self.reference_running = True
        self.jitter = 0.0
        self.jitter_stream = None
        self.reference_offset = 0.0
        self.writes = []
        self.write_active = False
        self.write_times = []
        self.status = 0
        self.pins = {}
        self.pin_changes = []
        self.history = []
        self.failures = []
        self.figures = {}

    @classmethod
    async def start(cls, dut, parameters, name):
        bench = cls(dut, parameters, name)
        dut.rst_n.value = 0
        dut.clk_ref.value = 0
        dut.clk_fb.value = 0
        dut.early.value = 0
        dut.slip.value = 0
        dut.address.value = STATUS
        dut.write_data.value = 0
        dut.write_enable.value = 0
        await Timer(5, unit="ns")
        dut.rst_n.value = 1
        await Timer(1, unit="ns")
        bench.origin = get_sim_time(unit="ps")
        bench.read_pins(0.0)
        # the reset synchroniser releases the register port on the second clk_ref edge
        await bench.run(4 * bench.period)
        return bench

    # checks and figures

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
            self.dut._log.error("%s: %s", self.name, message)
        return bool(condition)

    def finish(self):
        out = os.environ.get("BERYLPLL_OUT")
        if out:
            folder = pathlib.Path(out) / "cases"
            folder.mkdir(parents=True, exist_ok=True)
            transitions = []
            for entry in self.history:
                if not transitions or transitions[-1][1] != entry["state"]:
                    transitions.append((round(entry["time"] * 1e6, 3), entry["state"]))
            record = {"case": self.name, "failures": self.failures, "figures": self.figures,
                      "transitions": transitions,
                      "pin_changes": [(round(t * 1e6, 4), n, v) for t, n, v in self.pin_changes]}
            (folder / f"{self.name}.json").write_text(json.dumps(record, indent=1) + "\n")
        assert not self.failures, "; ".join(self.failures)

    # pins

    def read_pins(self, time):
        dut = self.dut
        values = {}
        for name in ("en", "cp_en", "force_vmid", "div_rst", "band", "trim", "ratio", "locked", "lol"):
            handle = getattr(dut, name)
            if not handle.value.is_resolvable:
                self.check(False, f"{name} is unknown ({handle.value}) at {time * 1e6:.3f} us")
                raise AssertionError(f"{name} is unknown")
            values[name] = int(handle.value)
        for name, value in values.items():
            if self.pins.get(name) != value:
                self.pin_changes.append((time, name, value))
        self.pins = values
        self.model.set_controls(en=bool(values["en"]), cp_en=bool(values["cp_en"]),
                                force=bool(values["force_vmid"]), div_rst=bool(values["div_rst"]),
                                band=values["band"], trim=values["trim"], ratio=RATIOS[values["ratio"]])

    def state(self):
        return STATES.get(self.status >> 4 & 7, "?")

    @property
    def search_fail(self):
        return bool(self.status >> 2 & 1)

    @property
    def trim_fail(self):
        return bool(self.status >> 3 & 1)

    @property
    def status_lol(self):
        return bool(self.status >> 1 & 1)

    # stimulus

    def write(self, address, data):
        self.writes.append((address, data))

    def stop_reference(self):
        self.reference_running = False

    def restart_reference(self, delay):
        self.reference_running = True
        self.next_rise = self.model.time + delay

    def shift_reference(self, delay):
        self.next_rise += delay

    def jitter_reference(self, rms, seed):
        # every rising edge is moved off its grid by its own draw, so the jitter does not accumulate
        self.jitter = rms
        self.jitter_stream = np.random.default_rng(seed)

    async def _wait_until(self, time):
        target = self.origin + round(time * 1e12)
        now = get_sim_time(unit="ps")
        if target > now:
            await Timer(target - now, unit="ps")

    async def run(self, duration, until=None):
        """Runs the loop for duration, or until until() holds at an edge; returns whether it held."""
        stop = self.model.time + duration
        while self.model.time < stop:
            target = stop
            if self.reference_running:
                target = min(target, self.next_rise + self.reference_offset)
            if self.next_fall is not None:
                target = min(target, self.next_fall)
            if self.fb_fall is not None:
                target = min(target, self.fb_fall)
            edge = self.model.advance(target)
            now = self.model.time
            await self._wait_until(now)

            reference = False
            if edge is not None:
                self.dut.clk_fb.value = 1
                self.fb_fall = now + FB_HIGH
            elif self.reference_running and target == self.next_rise + self.reference_offset:
                self.dut.clk_ref.value = 1
                self.model.reference_edge()
                self.next_fall = now + self.period / 2
                self.next_rise = now - self.reference_offset + self.period
                if self.jitter:
                    self.reference_offset = self.jitter * float(self.jitter_stream.standard_normal())
                reference = True
            elif target == self.next_fall:
                self.dut.clk_ref.value = 0
                self.next_fall = None
            elif target == self.fb_fall:
                self.dut.clk_fb.value = 0
                self.fb_fall = None
            else:
                continue

            await Timer(1, unit="ps")
            self.read_pins(now)
            self.dut.early.value = int(self.model.early)
            self.dut.slip.value = int(self.model.slip)
            if reference:
                self._reference_edge(now)
                if until is not None and until():
                    return True
        return until is not None and until()

    def _reference_edge(self, now):
        dut = self.dut
        if self.write_active:
            self.write_times.append(now)
            dut.write_enable.value = 0
            dut.address.value = STATUS
            self.write_active = False
        elif self.writes:
            address, data = self.writes.pop(0)
            dut.address.value = address
            dut.write_data.value = data
            dut.write_enable.value = 1
            self.write_active = True
        else:
            value = dut.read_data.value
            if not value.is_resolvable:
                self.check(False, f"read_data is unknown at {now * 1e6:.3f} us")
            else:
                self.status = int(value)
        comparison = self.model.comparisons[-1] if self.model.comparisons else None
        self.history.append({
            "time": now,
            "state": self.state(),
            "vctrl": self.model.vctrl,
            "frequency": self.model.ring_frequency,
            "error": comparison.error if comparison else None,
            "search_fail": self.search_fail,
            "trim_fail": self.trim_fail,
            **self.pins,
        })

    async def settle_write(self):
        while self.writes or self.write_active:
            await self.run(self.period)

    # common phases

    async def enable(self, ratio=16, override=None):
        self.write(CTRL, ctrl_word(True, ratio, override))
        await self.settle_write()
        return self.write_times[-1]

    async def lock(self, ratio=16, calibrate=True):
        enabled = await self.enable(ratio)
        locked = await self.run(LOCK_BUDGET, until=lambda: self.pins["locked"] == 1)
        self.check(locked, f"no lock within {LOCK_BUDGET * 1e6:.0f} us at N = {ratio}")
        lock_time = self.model.time - enabled
        if locked and calibrate:
            await self.run(SAR_CYCLES * self.period)
        return locked, lock_time

    async def trim_done(self):
        """Runs until the SAR's done flag is seen at a reference edge; returns that edge's time or None."""
        done = await self.run((SAR_CYCLES + 8) * self.period, until=lambda: self.dut.trim_sar.done.value == 1)
        return self.model.time if done else None

    def states_since(self, time):
        return [record["state"] for record in self.history if record["time"] >= time]

    def mean_error(self, count):
        errors = [comparison.error for comparison in self.model.comparisons[-count:]]
        return float(np.mean(errors)) if errors else float("nan")


def load():
    path = os.environ.get("BERYLPLL_PARAMS")
    if not path:
        raise RuntimeError("BERYLPLL_PARAMS names no parameter file")
    return load_parameters(path)


def variant(parameters, change):
    data = copy.deepcopy(parameters)
    change(data)
    return data


def settled_comparisons(bench, applied):
    """The last STATIC_COMPARISONS comparisons, checked to start STATIC_SETTLE cycles or more after applied."""
    window = bench.model.comparisons[-STATIC_COMPARISONS:]
    bench.check(len(window) >= 32, f"{len(window)} comparisons after the trim, fewer than 32")
    if window:
        first = window[0].time - abs(window[0].error)
        bench.check(first >= applied + (STATIC_SETTLE - 1e-3) * bench.period,
                    f"static error read from {(first - applied) / bench.period:.1f} cycles after the final code, "
                    f"not {STATIC_SETTLE}")
    changes = [time for time, pin, value in bench.pin_changes if pin == "trim" and time > applied]
    bench.check(not changes, f"trim changed {len(changes)} times after the SAR was done")
    return window


def check_locked_loop(bench, ratio, applied):
    p = bench.parameters
    target = ratio * p.reference_hz
    frequency = bench.model.ring_frequency
    band = bench.pins["band"]
    bench.check(bench.pins["locked"] == 1 and bench.state() == "LOCKED",
                f"not LOCKED after calibration (state {bench.state()})")
    bench.check(bench.pins["lol"] == 0, "lol set in a clean lock")
    bench.check(abs(frequency / target - 1) < 1e-3,
                f"ring at {frequency / 1e6:.2f} MHz, not {target / 1e6:.0f} MHz")
    bench.check(band == nearest_band(p, target),
                f"band {band}, but band {nearest_band(p, target)} is nearest at vmid")
    code = expected_code(p, bench.model.vctrl)
    bench.check(abs(bench.pins["trim"] - code) <= 1, f"trim code {bench.pins['trim']}, expected {code} +-1")
    bench.check(not bench.trim_fail and not bench.search_fail,
                f"trim_fail {bench.trim_fail}, search_fail {bench.search_fail}")
    window = settled_comparisons(bench, applied)
    error = float(np.mean([comparison.error for comparison in window])) if window else float("nan")
    bench.check(abs(error) < 20e-12, f"static phase error {error * 1e12:.1f} ps after trim")
    bench.figures.update(band=band, trim_code=bench.pins["trim"], vctrl_v=round(bench.model.vctrl, 4),
                         static_error_ps=round(error * 1e12, 2))
    if window:
        bench.figures["settled_cycles"] = round((window[0].time - abs(window[0].error) - applied) / bench.period, 1)


# lock at each ratio

async def lock_at(dut, ratio):
    bench = await Bench.start(dut, load(), f"lock_{ratio}")
    locked, lock_time = await bench.lock(ratio, calibrate=False)
    if locked:
        bench.figures["lock_time_us"] = round(lock_time * 1e6, 3)
        applied = await bench.trim_done()
        bench.check(applied is not None, f"SAR not done within {SAR_CYCLES + 8} cycles of lock")
        if applied is not None:
            await bench.run((STATIC_SETTLE + STATIC_COMPARISONS + 2) * bench.period)
            check_locked_loop(bench, ratio, applied)
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def lock_12(dut):
    await lock_at(dut, 12)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def lock_14(dut):
    await lock_at(dut, 14)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def lock_16(dut):
    await lock_at(dut, 16)


# trim decided by the majority of its samples

# One code moves the static error by about 17.6 ps, so the codes two away from the balance
# sit 26 to 28 ps from the arbiter's flip. At 40 ps rms a single sample there goes the wrong
# way about one time in four, while 64 samples need 33 against an expected 16.
TRIM_JITTER = 40e-12
TRIM_REPEATS = 12


@cocotb.test(timeout_time=600, timeout_unit="us")
async def trim_majority(dut):
    p = load()
    bench = await Bench.start(dut, p, "trim_majority")
    codes, expected, spread = [], [], []

    # each trim from its own START and its own jitter stream
    for seed in range(1, TRIM_REPEATS + 1):
        bench.jitter_reference(TRIM_JITTER, seed)
        if seed > 1:
            bench.write(CTRL, ctrl_word(False, 16))
            await bench.settle_write()
            await bench.run(2 * bench.period)
        locked, _ = await bench.lock(16, calibrate=False)
        if not locked:
            break
        applied = await bench.trim_done()
        if not bench.check(applied is not None, f"trim {seed}: SAR not done within {SAR_CYCLES + 8} cycles"):
            break
        await bench.run(STATIC_COMPARISONS * bench.period)
        errors = [comparison.error for comparison in bench.model.comparisons[-STATIC_COMPARISONS:]]
        code = expected_code(p, bench.model.vctrl)
        bench.check(abs(bench.pins["trim"] - code) <= 1,
                    f"trim {seed}: code {bench.pins['trim']}, expected {code} +-1")
        bench.check(not bench.trim_fail, f"trim {seed}: trim_fail set")
        codes.append(bench.pins["trim"])
        expected.append(code)
        spread.append(float(np.std(errors)))
    bench.check(len(codes) == TRIM_REPEATS, f"{len(codes)} of {TRIM_REPEATS} trims ran")
    bench.figures.update(jitter_ps=round(TRIM_JITTER * 1e12, 1), codes="/".join(str(code) for code in codes),
                         expected="/".join(str(code) for code in dict.fromkeys(expected)))
    if spread:
        rms = float(np.mean(spread))
        bench.check(0.8 < rms / TRIM_JITTER < 1.5,
                    f"phase error of {rms * 1e12:.1f} ps rms at the pfd, not about {TRIM_JITTER * 1e12:.0f} ps")
        bench.figures["error_rms_ps"] = round(rms * 1e12, 1)
    bench.finish()


# a pump mismatch beyond the trim range

@cocotb.test(timeout_time=200, timeout_unit="us")
async def trim_fail(dut):
    p = load()
    excess = 8e-15
    p = variant(p, lambda data: setattr(data, "charge", data.charge + excess))
    bench = await Bench.start(dut, p, "trim_fail")
    locked, _ = await bench.lock(16)
    if locked:
        bench.check(bench.trim_fail, "trim_fail not set with 8 fC more UP charge than the trim can take out")
        bench.check(bench.pins["trim"] == 0, f"end code {bench.pins['trim']}, not 0")
        bench.check(bench.pins["locked"] == 1, "lock lost while the trim saturated")
        await bench.run(64 * bench.period)
        bench.check(bench.pins["trim"] == 0, "end code not kept")
        bench.figures.update(trim_code=bench.pins["trim"], trim_fail=int(bench.trim_fail),
                             static_error_ps=round(bench.mean_error(32) * 1e12, 1))
    bench.finish()


# reference stopped while locked

async def stop_after_rise(bench, before_fb=None):
    """Stops clk_ref after its next rising edge; before_fb moves that cycle's falling edge to
    that long before the fb edge that follows in lock."""
    await bench.run(2 * bench.period, until=lambda: True)
    rise = bench.model.reference_edges[-1]
    if before_fb is not None:
        edges = bench.model.fb_edges
        fb_period = edges[-1] - edges[-2]
        following = [edges[-1] + count * fb_period for count in (1, 2)]
        target = [edge for edge in following if rise + bench.period / 2 < edge <= rise + 1.5 * bench.period][0]
        bench.next_fall = target - before_fb
        bench.last_fall = bench.next_fall
    bench.stop_reference()
    await bench.run(bench.period / 4)
    return rise


async def check_reference_stop(bench, before_fb=None):
    stopped_rise = await stop_after_rise(bench, before_fb)
    stopped = bench.model.time
    vctrl = bench.model.vctrl
    charge_voltage = bench.model.charge_voltage
    await bench.run(300e-9)

    # fb edges from the first one without a reference edge
    missing = stopped_rise + bench.period
    fb_after = [edge for edge in bench.model.fb_edges if edge > missing - bench.period / 2]
    changes = {name: [time for time, pin, value in bench.pin_changes if pin == name and time > stopped]
               for name in ("locked", "lol", "cp_en")}
    for name in ("locked", "lol", "cp_en"):
        bench.check(changes[name], f"{name} pin did not change with clk_ref stopped")

    # the hold stops the pump on the second fb edge, the locked flop follows one fb edge later,
    # and missing (lol) comes four fb edges after the hold
    deadlines = {"cp_en": 1, "locked": 2, "lol": 5}
    for name, index in deadlines.items():
        if changes[name] and len(fb_after) > index:
            late = changes[name][0] - fb_after[index]
            bench.check(late <= 1e-12, f"{name} changed {late * 1e9:.1f} ns after fb edge {index + 1} "
                                       f"without a reference edge")
    rises = [time for time, pin, value in bench.pin_changes if pin == "cp_en" and value == 1 and time > stopped]
    bench.check(not rises, f"cp_en rose again at {rises[0] * 1e6:.4f} us with clk_ref stopped" if rises else "")

    # two fb edges with no reference edge between them stop the pump, so DN runs for at
    # most one fb period, which DN itself stretches: its I*R step of about 0.5 V on vctrl
    # slows the ring by some 8 %. I * T / (C1 + C2) over that period is the bound (the
    # plan's "about 20 mV" assumed 32 uA and an unstretched 20 ns); 5 % on top holds the
    # filter's own R-C1 redistribution
    drift = bench.model.vctrl - vctrl
    held = bench.model.charge_voltage - charge_voltage
    p = bench.parameters
    dn_period = fb_after[1] - fb_after[0] if len(fb_after) > 1 else bench.period
    bound = 1.05 * p.pump_current * dn_period / (p.filter.c1 + p.filter.c2)
    bench.check(abs(drift) <= bound,
                f"vctrl moved {drift * 1e3:.1f} mV before the pump stopped, more than one fb period of DN "
                f"({bound * 1e3:.1f} mV)")
    bench.figures.update(vctrl_step_mv=round(drift * 1e3, 2), held_step_mv=round(held * 1e3, 2),
                         bound_mv=round(bound * 1e3, 2), dn_period_ns=round(dn_period * 1e9, 2))
    for name in ("cp_en", "locked", "lol"):
        if changes[name]:
            bench.figures[f"{name}_ns"] = round((changes[name][0] - missing) * 1e9, 2)

    await bench.run(2e-6)
    bench.check(bench.pins["locked"] == 0 and bench.pins["lol"] == 1 and bench.pins["cp_en"] == 0,
                "pins moved back while clk_ref was stopped")
    bench.restart_reference(bench.period)
    back = bench.model.time
    relocked = await bench.run(LOCK_BUDGET, until=lambda: bench.pins["locked"] == 1)
    bench.check(relocked, "no relock after the reference came back")
    bench.check("SEARCH" in bench.states_since(back), "no SEARCH after the reference came back")
    bench.check(bench.status_lol, "sticky lol not kept after relock")
    bench.write(STATUS, 0b10)
    await bench.settle_write()
    await bench.run(2 * bench.period)
    bench.check(not bench.status_lol and bench.pins["lol"] == 0, "writing 1 did not clear lol")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def reference_stop(dut):
    bench = await Bench.start(dut, load(), "reference_stop")
    locked, _ = await bench.lock(16)
    if locked:
        await check_reference_stop(bench)
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def reference_stop_after_edge(dut):
    # the last falling reference edge is placed just ahead of an fb edge, so it is still in
    # the watchdog's synchroniser when the hold sets and must not clear it
    bench = await Bench.start(dut, load(), "reference_stop_after_edge")
    locked, _ = await bench.lock(16)
    if locked:
        await check_reference_stop(bench, before_fb=0.3e-9)
        after = [edge - bench.last_fall for edge in bench.model.fb_edges if edge > bench.last_fall]
        bench.check(after and after[0] < 1e-9, "the last falling edge did not land within 1 ns of the next fb edge")
        if after:
            bench.figures["fall_to_fb_ps"] = round(after[0] * 1e12, 1)
    bench.finish()


# band override out of reach

@cocotb.test(timeout_time=200, timeout_unit="us")
async def override_unreachable(dut):
    bench = await Bench.start(dut, load(), "override_unreachable")
    await bench.enable(16, override=0)
    await bench.run(30e-6)
    states = bench.states_since(0.0)
    bench.check(bench.search_fail, "search_fail not set with band 0 at N = 16")
    bench.check(bench.state() == "ACQUIRE", f"state {bench.state()}, not ACQUIRE")
    if "ACQUIRE" in states:
        after = states[states.index("ACQUIRE"):]
        bench.check("SEARCH" not in after, "searched again although the band is overridden")
    bench.check(all(record["locked"] == 0 for record in bench.history), "locked at an unreachable band")
    bench.check(all(record["band"] == 0 for record in bench.history if record["state"] == "ACQUIRE"),
                "band moved from the override")
    flagged = [record["time"] for record in bench.history if record["search_fail"]]
    if flagged:
        bench.figures["search_fail_us"] = round(flagged[0] * 1e6, 2)
    bench.finish()


# bands that overlap by 3 %

NARROW_VCTRL = np.array([0.2, 0.45, 0.85, 1.25, 1.45])


def narrow_plan(parameters, top):
    # the plan's band shape, f proportional to vctrl + 1.65 V, tabulated from 0.2 V to 1.45 V
    # and held flat beyond, with band 3 ending at top and every band starting 3 % below the
    # end of the band beneath it. The tables stop at 1.45 V rather than at the window's 1.25 V
    # because the v2i keeps its gain that far, and a band held flat just above 1.25 V winds
    # the pull-in up to the rail.
    p = copy.deepcopy(parameters)
    span = (NARROW_VCTRL[-1] + 1.65) / (NARROW_VCTRL[0] + 1.65)
    step = span / 1.03
    p.band_vctrl = [NARROW_VCTRL.copy() for _ in range(8)]
    p.band_frequency = [top * step ** (band - 3) * (NARROW_VCTRL + 1.65) / (NARROW_VCTRL[-1] + 1.65)
                        for band in range(8)]
    return p


def spans(parameters, band, frequency):
    curve = parameters.band_frequency[band]
    return bool(curve[0] <= frequency <= curve[-1])


@cocotb.test(timeout_time=400, timeout_unit="us")
async def overlap_3pct(dut):
    # the target lies 0.3 % either side of the end of band 3, within one count of the decision
    target = 16 * 50e6
    previous = None
    for side, top in (("above", target / 1.003), ("below", target * 1.003)):
        p = narrow_plan(load(), top)
        bench = await Bench.start(dut, p, "overlap_3pct")
        if previous is not None:
            bench.failures = previous.failures + bench.failures
            bench.figures = previous.figures
        bench.check(spans(p, 3, target) == (side == "below"),
                    f"target {side} band 3: band 3 ends at {p.band_frequency[3][-1] / 1e6:.2f} MHz")

        enabled = await bench.enable(16)
        locked = await bench.run(60e-6, until=lambda: bench.pins["locked"] == 1)
        bench.check(locked, f"target {side} band 3: no lock within 60 us")
        bench.check(not any(record["search_fail"] for record in bench.history),
                    f"target {side} band 3: search_fail set")
        runs = []
        for record in bench.history:
            if runs and runs[-1][0] == record["state"]:
                runs[-1][1] += 1
            else:
                runs.append([record["state"], 1])
        limits = {"START": START_CYCLES + 2, "SEARCH": 245, "ACQUIRE": 2 * 300 + 4}
        for state, cycles in runs:
            if state in limits:
                bench.check(cycles <= limits[state], f"target {side} band 3: {state} lasted {cycles} cycles")
        searches = sum(state == "SEARCH" for state, _ in runs)
        bench.check(searches == 1, f"target {side} band 3: {searches} searches")

        band = bench.pins["band"]
        if locked:
            bench.check(spans(p, band, target), f"target {side} band 3: locked in band {band}, which does not span it")
            await bench.run(64 * bench.period)
            offset = bench.model.ring_frequency / target - 1
            bench.check(abs(offset) < 1e-3 and bench.pins["locked"],
                        f"target {side} band 3: {offset * 100:.2f} % off target, locked {bench.pins['locked']}")
        bands = [record["band"] for record in bench.history if record["state"] == "ACQUIRE"]
        bench.figures[side] = (f"locked {bench.pins['locked']} search_fail {int(bench.search_fail)} "
                               f"bands tried {'/'.join(str(b) for b in dict.fromkeys(bands))} "
                               f"vctrl {bench.model.vctrl:.3f} V in {(bench.model.time - enabled) * 1e6:.2f} us")
        previous = bench
    bench.finish()


# a band that cannot reach, tried once on each side

async def neighbour_case(dut, name, side):
    # once the search is over, every band moves until the chosen band's end on the target's
    # side lies 5 % beyond 800 MHz, so that band cannot reach the target while the neighbour
    # on that side still spans it; side is -1 for the band below and +1 for the band above
    bench = await Bench.start(dut, load(), name)
    await bench.enable(16)
    searched = await bench.run(LOCK_BUDGET, until=lambda: bench.state() == "ACQUIRE")
    bench.check(searched, "no ACQUIRE after the search")
    first = bench.pins["band"]
    p = bench.parameters
    target = 16 * p.reference_hz
    if side < 0:
        scale = 1.05 * target / p.band_frequency[first][0]
    else:
        scale = target / (1.05 * p.band_frequency[first][-1])
    neighbour = first + side
    table = p.band_frequency[neighbour] if 0 <= neighbour < 8 else None
    bench.check(table is not None and scale * table[0] < target < scale * table[-1],
                f"band {neighbour} does not span {target / 1e6:.0f} MHz once the bands are scaled by {scale:.3f}")
    bench.model.frequency_scale = scale
    acquiring = bench.model.time
    locked = await bench.run(LOCK_BUDGET, until=lambda: bench.pins["locked"] == 1)
    bench.check(locked, f"no lock in band {neighbour}")
    bands = [record["band"] for record in bench.history if record["time"] >= acquiring]
    tried = list(dict.fromkeys(bands))
    bench.check(tried == [first, neighbour], f"bands {tried} in ACQUIRE, not {first} then {neighbour}")
    bench.check("SEARCH" not in bench.states_since(acquiring), "searched again before the neighbour was tried")
    bench.check(not bench.search_fail, "search_fail set although the neighbour locked")
    bench.check(abs(bench.model.ring_frequency / target - 1) < 1e-3, "locked off target")
    bench.figures.update(bands="/".join(str(band) for band in tried), scale=round(scale, 4),
                         lock_us=round((bench.model.time - acquiring) * 1e6, 2))
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def neighbour_band(dut):
    await neighbour_case(dut, "neighbour_band", -1)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def neighbour_band_up(dut):
    await neighbour_case(dut, "neighbour_band_up", +1)


# reference phase step while locked

@cocotb.test(timeout_time=200, timeout_unit="us")
async def reference_step(dut):
    bench = await Bench.start(dut, load(), "reference_step")
    locked, _ = await bench.lock(16)
    if locked:
        band = bench.pins["band"]
        start = len(bench.model.comparisons)
        bench.shift_reference(2e-9)
        stepped = bench.model.time
        await bench.run(20e-6)
        states = bench.states_since(stepped)
        bench.check("ACQUIRE" in states, "no return to ACQUIRE after a 2 ns step")
        bench.check("SEARCH" not in states, "a 2 ns step sent the loop back to SEARCH")
        bench.check(bench.pins["lol"] == 1, "lol not set by the slips")
        bench.check(bench.pins["locked"] == 1, "no relock after the step")
        bench.check(bench.pins["band"] == band, "band changed after the step")
        slips = sum(comparison.slip for comparison in bench.model.comparisons[start:start + 16])
        bench.figures["slips_in_16"] = slips
    bench.finish()


# reference phase steps of up to most of a period while locked

STEP_SWEEP = [round(-19e-9 + 38e-9 * index / 26, 13) for index in range(27) if index != 13]
STEP_SETTLE = 150
STEP_BUDGET = 1000


async def rising_times(bench, signal, times):
    while True:
        await RisingEdge(signal)
        times.append((get_sim_time(unit="ps") - bench.origin) * 1e-12)


@cocotb.test(timeout_time=600, timeout_unit="us")
async def reference_step_sweep(dut):
    # A step applied at a rising edge shortens or stretches that one reference cycle, so an
    # advance of 19 ns leaves a 1 ns cycle. After steps beyond about half a period the loop pulls
    # fb across a falling reference edge, which leaves one fb interval without one.
    bench = await Bench.start(dut, load(), "reference_step_sweep")
    holds, missing = [], []
    cocotb.start_soon(rising_times(bench, dut.watchdog.hold, holds))
    cocotb.start_soon(rising_times(bench, dut.watchdog.missing, missing))
    locked, _ = await bench.lock(16)
    if locked:
        band = bench.pins["band"]
        trim = bench.pins["trim"]
        outcome = []
        for step in STEP_SWEEP:
            await bench.run(STEP_SETTLE * bench.period)
            bench.write(STATUS, 0b10)
            await bench.settle_write()
            await bench.run(2 * bench.period, until=lambda: True)
            rise = bench.model.reference_edges[-1]
            bench.next_fall = rise + (bench.period + step) / 2
            bench.next_rise = rise + bench.period + step
            first = len(bench.history)
            held = len(holds)

            # back in LOCKED, or never out of it, for 64 cycles
            def settled():
                records = bench.history[first:]
                return len(records) >= 64 and all(record["state"] == "LOCKED" for record in records[-64:])
            done = await bench.run(STEP_BUDGET * bench.period, until=settled)

            records = bench.history[first:]
            states = list(dict.fromkeys(record["state"] for record in records))
            dropped = any(record["locked"] == 0 for record in records)
            name = f"{step * 1e9:+.2f} ns"
            bench.check(done, f"{name}: not settled in LOCKED within {STEP_BUDGET} cycles")
            bench.check("SEARCH" not in states, f"{name}: SEARCH after the step")
            bench.check(all(record["div_rst"] == 0 for record in records), f"{name}: dividers reset")
            bench.check(all(record["band"] == band for record in records), f"{name}: band changed")
            bench.check(not dropped or "ACQUIRE" in states, f"{name}: locked fell without ACQUIRE")
            bench.check(bench.pins["trim"] == trim, f"{name}: trim code {bench.pins['trim']}, was {trim}")
            cycles = next((index for index, record in enumerate(records) if index > 0 and record["locked"] == 1
                           and records[index - 1]["locked"] == 0), 0)
            outcome.append((round(step * 1e9, 2), int(len(holds) > held), int(dropped), cycles))
        bench.check(not missing, f"missing set at {', '.join(f'{time * 1e6:.3f}' for time in missing)} us")
        through_hold = [step for step, hold, dropped, cycles in outcome if hold]
        through_acquire = [step for step, hold, dropped, cycles in outcome if dropped]
        bench.figures.update(steps=len(outcome), holds=len(through_hold), relocks=len(through_acquire),
                             hold_steps_ns="/".join(f"{step:g}" for step in through_hold),
                             longest_relock_cycles=max(cycles for *_, cycles in outcome))
    bench.finish()


# CTRL writes that change nothing while locked

@cocotb.test(timeout_time=200, timeout_unit="us")
async def dont_care_writes(dut):
    # 0x35 changes only the band override value with the override off, and 0x07 writes ratio
    # code 11, which divides by 16 as 10 does
    bench = await Bench.start(dut, load(), "dont_care_writes")
    locked, _ = await bench.lock(16)
    if locked:
        trim = bench.pins["trim"]
        for word in (0x35, 0x07):
            first = len(bench.history)
            bench.write(CTRL, word)
            await bench.settle_write()
            await bench.run(64 * bench.period)
            records = bench.history[first:]
            name = f"write 0x{word:02x}"
            bench.check(all(record["locked"] == 1 for record in records), f"{name}: locked fell")
            bench.check(all(record["state"] == "LOCKED" for record in records), f"{name}: left LOCKED")
            bench.check(all(record["div_rst"] == 0 for record in records), f"{name}: dividers reset")
            bench.check(bench.pins["trim"] == trim, f"{name}: trim code {bench.pins['trim']}, was {trim}")
            bench.check(bench.pins["ratio"] == RATIO_CODES[16], f"{name}: ratio pins {bench.pins['ratio']}")
            bench.dut.address.value = CTRL
            await Timer(1, unit="ps")
            readback = int(bench.dut.read_data.value)
            bench.dut.address.value = STATUS
            bench.check(readback == word, f"{name}: CTRL reads 0x{readback:02x}")
        bench.check(not bench.status_lol, "sticky lol set by a write that changes nothing")
    bench.finish()


# enable cleared by a register write

@cocotb.test(timeout_time=200, timeout_unit="us")
async def enable_clear(dut):
    bench = await Bench.start(dut, load(), "enable_clear")
    locked, _ = await bench.lock(16, calibrate=False)
    if locked:
        bench.write(CTRL, ctrl_word(False, 16))
        await bench.settle_write()
        written = bench.write_times[-1]
        await bench.run(3 * bench.period)
        bench.check(bench.state() == "OFF", f"state {bench.state()} after enable was cleared")
        pins = bench.pins
        bench.check(pins["en"] == 0 and pins["cp_en"] == 0 and pins["locked"] == 0 and pins["div_rst"] == 1,
                    f"outputs not off: {pins}")
        await bench.run(5e-6)
        bench.check(set(bench.states_since(written + 2 * bench.period)) == {"OFF"}, "left OFF with enable low")
    bench.finish()


# relock after the bands moved away, which resets the dividers

@cocotb.test(timeout_time=200, timeout_unit="us")
async def relock(dut):
    # the bands drop by 30 %, so band 4 cannot reach 800 MHz; fb stays slower than the
    # reference, the watchdog keeps quiet, and the count must send the loop back to SEARCH
    bench = await Bench.start(dut, load(), "relock")
    locked, _ = await bench.lock(16)
    if locked:
        band = bench.pins["band"]
        moved = bench.model.time
        bench.model.frequency_scale = 0.7
        lost = await bench.run(5e-6, until=lambda: bench.pins["locked"] == 0)
        bench.check(lost, "lock not lost after the bands moved down by 30 %")
        lost_at = bench.model.time
        relocked = await bench.run(LOCK_BUDGET, until=lambda: bench.pins["locked"] == 1)
        bench.check(relocked, "no relock after the bands moved down by 30 %")
        search = [record for record in bench.history if record["time"] > moved and record["state"] == "SEARCH"]
        bench.check(search and search[0]["div_rst"] == 1, "dividers not reset on entry to SEARCH")
        bench.check(search and search[0]["time"] - lost_at <= (2 * 32 + 4) * bench.period,
                    "SEARCH more than two count windows after the loss of lock")
        bench.check(not bench.search_fail, "search_fail set on the way back to SEARCH")
        resets = [time for time, pin, value in bench.pin_changes if pin == "div_rst" and time > moved]
        if len(resets) >= 2:
            quiet = [edge for edge in bench.model.fb_edges if resets[0] < edge < resets[1]]
            bench.check(not quiet, "fb edges while the dividers were held in reset")
            first = [edge for edge in bench.model.fb_edges if edge > resets[1]][0]
            ring = 1 / (bench.model.frequency_scale * bench.parameters.frequency(4, bench.parameters.vmid))
            bench.check(first - resets[1] < 1.5 * ring, "first fb edge not one ring cycle after the divider reset")
        else:
            bench.check(False, "div_rst did not pulse after the bands moved")
        bench.check(bench.pins["band"] > band, f"band {bench.pins['band']} after the bands moved down from band {band}")
        target = 16 * bench.parameters.reference_hz
        bench.check(abs(bench.model.ring_frequency / target - 1) < 1e-3, "relocked off target")
        path = [state for state in dict.fromkeys(bench.states_since(moved))]
        bench.figures.update(old_band=band, new_band=bench.pins["band"], path="/".join(path))
    bench.finish()


# ratio changed while enabled

@cocotb.test(timeout_time=200, timeout_unit="us")
async def ratio_change(dut):
    bench = await Bench.start(dut, load(), "ratio_change")
    locked, _ = await bench.lock(16, calibrate=False)
    if locked:
        bench.write(CTRL, ctrl_word(True, 12))
        await bench.settle_write()
        written = bench.write_times[-1]
        await bench.run(2 * bench.period)
        states = bench.states_since(written)
        bench.check(states[:2] and "START" in states[:2], f"states {states[:2]} after the ratio write, not START")
        ratio_changes = [time for time, pin, value in bench.pin_changes if pin == "ratio" and time > written]
        held = all(record["div_rst"] == 1 for record in bench.history
                   if ratio_changes and abs(record["time"] - ratio_changes[0]) < bench.period / 2)
        bench.check(ratio_changes and held, "ratio changed outside the divider reset")
        relocked = await bench.run(LOCK_BUDGET, until=lambda: bench.pins["locked"] == 1)
        bench.check(relocked, "no relock at N = 12")
        target = 12 * bench.parameters.reference_hz
        bench.check(abs(bench.model.ring_frequency / target - 1) < 1e-3, "relocked off 600 MHz")
    bench.finish()


# relock after a band or ratio change, with no realignment on a count from before the search

LOCK_WINDOW = 32
# a realignment needs two windows of the band being tried, so the first can come 64 cycles
# into ACQUIRE; one at 32 cycles rests on a count left from LOCKED
EARLY_REALIGN = 48


async def relock_without_early_realign(bench, name, change, ratio):
    # a few whole windows in LOCKED first, so that the monitor's last count is 32
    await bench.run(3 * LOCK_WINDOW * bench.period)
    bench.check(bench.state() == "LOCKED", f"{name}: state {bench.state()} before the change, not LOCKED")
    changed = bench.model.time
    await change()
    searching = await bench.run(LOCK_BUDGET, until=lambda: bench.state() == "SEARCH")
    bench.check(searching, f"{name}: no SEARCH after the change")
    relocked = searching and await bench.run(LOCK_BUDGET, until=lambda: bench.pins["locked"] == 1)
    bench.check(relocked, f"{name}: no relock")

    # the first ACQUIRE after the search
    searched = next((record["time"] for record in bench.history
                     if record["time"] > changed and record["state"] == "SEARCH"), None)
    entry = next((record["time"] for record in bench.history
                  if searched is not None and record["time"] > searched and record["state"] == "ACQUIRE"), None)
    bench.check(entry is not None, f"{name}: no ACQUIRE after a SEARCH")
    if entry is not None:
        rises = [time for time, pin, value in bench.pin_changes
                 if pin == "div_rst" and value == 1 and entry <= time < entry + EARLY_REALIGN * bench.period]
        bench.check(not rises, f"{name}: div_rst pulsed {(rises[0] - entry) / bench.period:.0f} cycles into ACQUIRE"
                    if rises else "")
        realigned = [time for time, pin, value in bench.pin_changes if pin == "div_rst" and value == 1 and time >= entry]
        bench.figures[f"{name}_acquire_us"] = round(entry * 1e6, 2)
        bench.figures[f"{name}_early_div_rst"] = len(rises)
        bench.figures[f"{name}_realign_cycles"] = round((realigned[0] - entry) / bench.period) if realigned else "none"
    if relocked:
        bench.figures[f"{name}_band"] = bench.pins["band"]
        bench.figures[f"{name}_relock_us"] = round((bench.model.time - changed) * 1e6, 2)
        await bench.run(2 * LOCK_WINDOW * bench.period)
        offset = bench.model.ring_frequency / (ratio * bench.parameters.reference_hz) - 1
        bench.check(abs(offset) < 1e-3 and bench.pins["locked"] == 1,
                    f"{name}: {offset * 100:.2f} % off target, locked {bench.pins['locked']}, 64 cycles after the relock")


@cocotb.test(timeout_time=300, timeout_unit="us")
async def relock_fresh_count(dut):
    bench = await Bench.start(dut, load(), "relock_fresh_count")
    locked, _ = await bench.lock(16, calibrate=False)
    if locked:
        async def drop():
            bench.model.frequency_scale = 0.7
        await relock_without_early_realign(bench, "band_drop", drop, 16)

    first = bench
    bench = await Bench.start(dut, load(), "relock_fresh_count")
    bench.failures = first.failures + bench.failures
    bench.figures = first.figures
    locked, _ = await bench.lock(16, calibrate=False)
    if locked:
        async def rewrite():
            bench.write(CTRL, ctrl_word(True, 14))
            await bench.settle_write()
        await relock_without_early_realign(bench, "ratio_14", rewrite, 14)
    bench.finish()


# cold start from vctrl = 0

@cocotb.test(timeout_time=200, timeout_unit="us")
async def cold_start(dut):
    ratio = int(os.environ.get("BERYLPLL_RATIO", "16"))
    bench = await Bench.start(dut, load(), "cold_start")
    bench.check(bench.model.vctrl == 0.0, "model did not start at vctrl = 0")
    locked, lock_time = await bench.lock(ratio)
    bench.figures.update(ratio=ratio, locked=int(locked), search_fail=int(bench.search_fail))
    if locked:
        bench.check(bench.pins["locked"] == 1, "lock lost during calibration")
        bench.figures.update(lock_time_us=round(lock_time * 1e6, 3), band=bench.pins["band"],
                             trim_code=bench.pins["trim"], trim_fail=int(bench.trim_fail))
    bench.finish()
