import json
import math
import pathlib
from dataclasses import dataclass

import numpy as np

from berylpll.loop import Filter

BANDS = 8
CODES = 16
RATIOS = {0: 12, 1: 14, 2: 16, 3: 16}

# longest step of the phase integration; vctrl moves by at most a few mV in it
STEP_LIMIT = 0.5e-9


def _number(data, key, minimum=None, above=None):
    if key not in data:
        raise ValueError(f"parameter {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"parameter {key}={value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"parameter {key} is {value}, not a finite number")
    if minimum is not None and value < minimum:
        raise ValueError(f"parameter {key}={value:g} is below {minimum:g}")
    if above is not None and value <= above:
        raise ValueError(f"parameter {key}={value:g} must be above {above:g}")
    return value


def _vector(name, values):
    if not isinstance(values, list) or not values:
        raise ValueError(f"{name} must be a non-empty list")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} holds {value!r}, not a finite number")
    return np.asarray(values, dtype=float)


def _grid(name, values):
    grid = _vector(name, values)
    if grid.size > 1 and np.any(np.diff(grid) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return grid


class Parameters:
    def __init__(self, data):
        if not isinstance(data, dict):
            raise ValueError("the parameter file must hold one JSON object")
        source = data.get("source")
        if not isinstance(source, str) or not source.strip():
            raise ValueError("parameter source must name the run that made the file")
        self.source = source
        self.reference_hz = _number(data, "reference_hz", above=0)
        self.vdd = _number(data, "vdd", above=0)
        self.vmid = _number(data, "vmid", above=0)
        if self.vmid >= self.vdd:
            raise ValueError(f"vmid {self.vmid:g} V is not below vdd {self.vdd:g} V")
        self.pump_current = _number(data, "pump_current", above=0)
        self.trim_step = _number(data, "trim_step", above=0)
        if self.trim_step * 8 >= 1:
            raise ValueError(f"trim_step {self.trim_step:g} leaves no up current at code 0")
        self.reset_width = _number(data, "reset_width", above=0)
        self.arbiter_offset = _number(data, "arbiter_offset")
        self.slip_threshold = _number(data, "slip_threshold", above=0)
        self.start_time = _number(data, "start_time", minimum=0)

        values = data.get("filter")
        if not isinstance(values, dict):
            raise ValueError("parameter filter must hold resistance, c1 and c2")
        self.filter = Filter(*(_number(values, key, above=0) for key in ("resistance", "c1", "c2")))

        poles = data.get("v2i_poles")
        if not isinstance(poles, list):
            raise ValueError("parameter v2i_poles must be a list")
        self.v2i_poles = [float(pole) for pole in _vector("v2i_poles", poles)] if poles else []
        if any(pole <= 0 for pole in self.v2i_poles):
            raise ValueError("every v2i pole must be a positive frequency")

        self._read_net_charge(data.get("net_charge"))
        self._read_bands(data.get("bands"))
        self._read_pump_curve(data.get("pump_curve"))

    def _read_pump_curve(self, curve):
        # a file of the first release, whose pump current was fixed, has no curve
        if curve is None:
            self.pump_vctrl = np.array([self.vmid])
            self.up_scale, self.dn_scale = np.array([1.0]), np.array([1.0])
            return
        if not isinstance(curve, dict):
            raise ValueError("parameter pump_curve must hold vctrl, up and dn")
        self.pump_vctrl = _grid("pump_curve vctrl", curve.get("vctrl"))
        up, dn = _vector("pump_curve up", curve.get("up")), _vector("pump_curve dn", curve.get("dn"))
        if not up.size == dn.size == self.pump_vctrl.size or up.size < 2:
            raise ValueError("pump_curve needs equal vctrl, up and dn lists of two points or more")
        if np.any(up <= 0) or np.any(dn <= 0):
            raise ValueError("pump_curve has a current that is not positive")
        if not self.pump_vctrl[0] <= self.vmid <= self.pump_vctrl[-1]:
            raise ValueError("pump_curve does not span vmid")
        middle = np.interp(self.vmid, self.pump_vctrl, 0.5 * (up + dn))
        self.up_scale, self.dn_scale = up / middle, dn / middle

    def _read_net_charge(self, table):
        if not isinstance(table, dict):
            raise ValueError("parameter net_charge must hold vctrl, code and coulomb")
        self.charge_vctrl = _grid("net_charge vctrl", table.get("vctrl"))
        codes = table.get("code")
        if codes != list(range(CODES)):
            raise ValueError(f"net_charge code must list 0 to {CODES - 1}, got {codes!r}")
        rows = table.get("coulomb")
        if not isinstance(rows, list) or len(rows) != self.charge_vctrl.size:
            raise ValueError("net_charge coulomb needs one row for each vctrl")
        charge = np.array([_vector(f"net_charge coulomb row {index}", row) for index, row in enumerate(rows)]
                          if all(isinstance(row, list) and len(row) == CODES for row in rows) else [])
        if charge.shape != (self.charge_vctrl.size, CODES):
            raise ValueError(f"every net_charge coulomb row needs {CODES} values")
        if np.any(np.abs(charge) > 1e-12):
            raise ValueError("a net charge above 1 pC a comparison is not a pump figure")
        self.charge = charge

    def _read_bands(self, bands):
        if not isinstance(bands, list) or len(bands) != BANDS:
            raise ValueError(f"parameter bands must list {BANDS} bands")
        self.band_vctrl = []
        self.band_frequency = []
        for band, curve in enumerate(bands):
            if not isinstance(curve, dict):
                raise ValueError(f"band {band} must hold vctrl and frequency")
            vctrl = _grid(f"band {band} vctrl", curve.get("vctrl"))
            frequency = _vector(f"band {band} frequency", curve.get("frequency"))
            if vctrl.size != frequency.size or vctrl.size < 2:
                raise ValueError(f"band {band} needs equal vctrl and frequency lists of two points or more")
            if np.any(frequency <= 0):
                raise ValueError(f"band {band} has a frequency that is not positive")
            if vctrl[0] > 0.2 + 1e-9 or vctrl[-1] < self.vdd - 0.2 - 1e-9:
                raise ValueError(f"band {band} does not cover 0.2 V to vdd - 0.2 V")
            self.band_vctrl.append(vctrl)
            self.band_frequency.append(frequency)

    def frequency(self, band, vctrl):
        # held at the end values outside the table, as the v2i saturates there
        return float(np.interp(vctrl, self.band_vctrl[band], self.band_frequency[band]))

    def net_charge(self, vctrl, code):
        return float(np.interp(vctrl, self.charge_vctrl, self.charge[:, code]))

    def dn_current(self, vctrl=None):
        """DN current at vctrl, pump_current at vmid; the pump copies the ring current, so it follows vctrl."""
        if vctrl is None:
            return self.pump_current
        return self.pump_current * float(np.interp(vctrl, self.pump_vctrl, self.dn_scale))

    def up_current(self, code, vctrl=None):
        share = 1 + self.trim_step * (code - 8)
        if vctrl is None:
            return self.pump_current * share
        return self.pump_current * float(np.interp(vctrl, self.pump_vctrl, self.up_scale)) * share

    def vctrl_for(self, band, frequency):
        """Control voltage at which a band runs at frequency, by the same interpolation."""
        curve = self.band_frequency[band]
        if np.any(np.diff(curve) <= 0):
            raise ValueError(f"band {band} is not monotonic in vctrl")
        if not curve[0] <= frequency <= curve[-1]:
            raise ValueError(f"band {band} does not reach {frequency / 1e6:.1f} MHz")
        return float(np.interp(frequency, curve, self.band_vctrl[band]))


def load_parameters(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"parameter file {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ValueError(f"parameter file {path} is not JSON: {error}") from None
    return Parameters(data)


@dataclass(frozen=True)
class Comparison:
    time: float
    error: float
    early: bool
    slip: bool


class CycleModel:
    """The loop around the logic, stepped edge by edge in a reference cycle.

    advance() moves time on to the next fb edge or to a given time, and reference_edge()
    places a reference edge at the present time, so that a caller can stop the reference
    or move an edge. The pfd is the tri-state kind: a pending UP or DN runs until the
    other edge arrives or cp_en falls.
    """

    def __init__(self, parameters, ratio=16, vctrl=0.0, vc1=None, phase=0.0, band=4, trim=8):
        self.parameters = parameters
        self.time = 0.0
        self.vctrl = float(vctrl)
        self.vc1 = self.vctrl if vc1 is None else float(vc1)
        self.phase = float(phase)
        if not 0 <= self.phase < 1:
            raise ValueError(f"phase {phase!r} must lie in [0, 1)")
        self.ratio = self._ratio(ratio)
        self.band = self._band(band)
        self.trim = self._code(trim)
        self.en = True
        self.en_since = -math.inf
        self.cp_en = True
        self.force = False
        self.div_rst = False
        self.frequency_scale = 1.0
        self.up_since = None
        self.dn_since = None
        self.comparisons = []
        self.fb_edges = []
        self.reference_edges = []

    @staticmethod
    def _ratio(ratio):
        if ratio not in (12, 14, 16):
            raise ValueError(f"ratio {ratio!r} is not 12, 14 or 16")
        return ratio

    @staticmethod
    def _band(band):
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
            raise ValueError(f"band {band!r} is not 0 to {BANDS - 1}")
        return band

    @staticmethod
    def _code(code):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"trim code {code!r} is not 0 to {CODES - 1}")
        return code

    # controls from the logic

    def set_controls(self, en=None, cp_en=None, force=None, div_rst=None, band=None, trim=None, ratio=None):
        if en is not None:
            if en and not self.en:
                self.en_since = self.time
            if not en:
                self.up_since = self.dn_since = None
                self.comparisons.clear()
            self.en = bool(en)
        if cp_en is not None:
            self.cp_en = bool(cp_en)
        if force is not None:
            self.force = bool(force)
            if self.force:
                self.vc1 = self.vctrl = self.parameters.vmid
        if div_rst is not None:
            if self.div_rst and not div_rst:
                # the first fb edge follows one ring cycle after the release
                self.phase = 1 - 1 / self.ratio
            self.div_rst = bool(div_rst)
        if band is not None:
            self.band = self._band(band)
        if trim is not None:
            self.trim = self._code(trim)
        if ratio is not None:
            self.ratio = self._ratio(ratio)

    # state seen by the logic and the bench

    @property
    def early(self):
        return bool(self.comparisons) and self.comparisons[-1].early

    @property
    def slip(self):
        return bool(self.comparisons) and self.comparisons[-1].slip

    @property
    def ring_frequency(self):
        return self.frequency_scale * self.parameters.frequency(self.band, self.vctrl)

    @property
    def charge_voltage(self):
        """Voltage that C1 and C2 settle to once no current flows."""
        c1, c2 = self.parameters.filter.c1, self.parameters.filter.c2
        return (c1 * self.vc1 + c2 * self.vctrl) / (c1 + c2)

    def _running(self):
        return self.en and not self.div_rst and self.time >= self.en_since + self.parameters.start_time

    def _current(self):
        if not self.cp_en or self.force:
            return 0.0
        if self.up_since is not None:
            return self.parameters.up_current(self.trim, self.vctrl)
        if self.dn_since is not None:
            return -self.parameters.dn_current(self.vctrl)
        return 0.0

    def _filter(self, current, duration):
        if self.force:
            vmid = self.parameters.vmid
            return vmid, vmid
        vc1, vctrl = self.parameters.filter.step(self.vc1, self.vctrl, current, duration)
        vdd = self.parameters.vdd
        return min(max(vc1, 0.0), vdd), min(max(vctrl, 0.0), vdd)

    def _rate(self, vctrl):
        return self.frequency_scale * self.parameters.frequency(self.band, vctrl) / self.ratio

    # time

    def advance(self, until):
        """Move on to until or to the next fb edge, whichever comes first; returns the edge time or None."""
        if until < self.time - 1e-15:
            raise ValueError(f"cannot go back from {self.time:g} s to {until:g} s")
        while self.time < until:
            step = min(until - self.time, STEP_LIMIT)
            start = self.en_since + self.parameters.start_time
            if self.en and self.time < start:
                step = min(step, start - self.time)
            current = self._current()
            vc1, vctrl = self._filter(current, step)

            if self._running():
                rate = self._rate(self.vctrl)
                slope = (self._rate(vctrl) - rate) / step
                gain = rate * step + slope * step * step / 2
                remaining = 1.0 - self.phase
                if gain >= remaining:
                    if abs(slope) * step < 1e-9 * rate:
                        part = remaining / rate
                    else:
                        part = (math.sqrt(rate * rate + 2 * slope * remaining) - rate) / slope
                    part = min(max(part, 0.0), step)
                    self.vc1, self.vctrl = self._filter(current, part)
                    self.time += part
                    self._fb_edge()
                    return self.time
                self.phase += gain

            self.vc1, self.vctrl = vc1, vctrl
            self.time += step
        self.time = max(self.time, until)
        return None

    def reference_edge(self):
        self.reference_edges.append(self.time)
        if not self.en:
            return
        if self.dn_since is not None:
            self._compare(self.dn_since - self.time)
        elif self.up_since is None:
            self.up_since = self.time

    def _fb_edge(self):
        self.phase = 0.0
        self.fb_edges.append(self.time)
        if self.up_since is not None:
            self._compare(self.time - self.up_since)
        elif self.dn_since is None:
            self.dn_since = self.time

    def _compare(self, error):
        self.up_since = self.dn_since = None
        if self.cp_en and not self.force:
            charge = self.parameters.net_charge(self.vctrl, self.trim)
            width = self.parameters.reset_width
            self.vc1, self.vctrl = self._filter(charge / width, width)
        p = self.parameters
        self.comparisons.append(Comparison(self.time, error, error < p.arbiter_offset, abs(error) > p.slip_threshold))

    def cycle(self, reference=True, period=None):
        """One reference period; returns the fb edge times in it."""
        period = 1 / self.parameters.reference_hz if period is None else period
        end = self.time + period
        edges = []
        while (edge := self.advance(end)) is not None:
            edges.append(edge)
        if reference:
            self.reference_edge()
        return edges
