import heapq
import json
import math
import shutil
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

REFERENCE_HZ = 155.52e6
FEEDBACK_DIVIDE = 32
TAPS = (4, 8, 32)
RATE_TAP = {0: 0, 1: 1, 2: 2}
RATE_PERIOD = {rate: TAPS[tap] / (REFERENCE_HZ * FEEDBACK_DIVIDE) for rate, tap in RATE_TAP.items()}
PUMP_STEP = 0.2e-9         # the pump current is re-read from its table this often while it flows
PHASE_STEP = 1e-9          # longest Gauss-Legendre panel of the phase integral
# With vco_fast low the oscillator's filtered varactor bias came within 5 mV 19 us after
# the bias enable (typical, schematic), because MP2 alone charges CVB through 200 kOhm.
FILTER_SETTLE_S = 20e-6
WINDOW_MARGIN = 0.28       # vwin is high from this far above ground to this far below vdd
ROOT = Path(__file__).resolve().parent.parent


class FitError(ValueError):
    pass


# FIT

@dataclass
class Fit:
    corner: str
    vdd: float
    temp: float
    max_step_s: float
    band_coefficients: list
    vctrl_low: float
    vctrl_high: float
    pump_vctrl: list
    pump_up_a: list
    pump_down_a: list
    reset_s: float
    detector_offset_s: float
    r_ohm: float
    c1_f: float
    c2_f: float
    divider_delay_s: float
    tap_delay_s: dict
    mux_delay_s: float
    bias_start_s: float
    vco_start_s: float
    source: str
    # Relative path to sha256 of each netlist and layout source the fit was made on, or a
    # text starting "none:" that says why there is none. benches/logic_bench.py --take writes it.
    cells_digest: dict | str = "none: not taken into tests/cases"

    def save(self, path):
        self.check()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FitError(f"no fit file {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FitError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise FitError(f"{path} holds no object")
        names = {field.name for field in fields(cls)}
        missing, unknown = names - set(data), set(data) - names
        if missing or unknown:
            raise FitError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        fit = cls(**data)
        try:
            fit.check()
        except FitError as error:
            raise FitError(f"{path}: {error}") from None
        return fit

    def check(self):
        def number(name, value, positive=False):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FitError(f"{name} is not a finite number")
            if positive and value <= 0:
                raise FitError(f"{name} must be positive")

        if not isinstance(self.corner, str) or not isinstance(self.source, str) or not self.source:
            raise FitError("corner and source must be text")
        for name in ("vdd", "max_step_s", "r_ohm", "c1_f", "c2_f", "reset_s"):
            number(name, getattr(self, name), positive=True)
        for name in ("temp", "vctrl_low", "vctrl_high", "detector_offset_s", "divider_delay_s",
                     "mux_delay_s", "bias_start_s", "vco_start_s"):
            number(name, getattr(self, name))
        if not 0 < self.vctrl_low < self.vctrl_high < self.vdd:
            raise FitError("vctrl window must lie inside the supply")
        if not isinstance(self.band_coefficients, list) or len(self.band_coefficients) != 16:
            raise FitError("band_coefficients needs 16 bands")
        for band, coefficients in enumerate(self.band_coefficients):
            if not isinstance(coefficients, list) or not coefficients:
                raise FitError(f"band {band} has no coefficients")
            for value in coefficients:
                number(f"band {band} coefficient", value)
            for vctrl in (self.vctrl_low, self.vctrl_high):
                if not 1e9 < _polynomial(coefficients, vctrl) < 20e9:
                    raise FitError(f"band {band} gives no oscillator frequency at {vctrl} V")
        tables = (self.pump_vctrl, self.pump_up_a, self.pump_down_a)
        if not all(isinstance(table, list) for table in tables) or len({len(table) for table in tables}) != 1:
            raise FitError("pump tables must be lists of one length")
        if len(self.pump_vctrl) < 2:
            raise FitError("pump tables need two points or more")
        for table, name in zip(tables, ("pump_vctrl", "pump_up_a", "pump_down_a")):
            for value in table:
                number(name, value)
        if any(b <= a for a, b in zip(self.pump_vctrl, self.pump_vctrl[1:])):
            raise FitError("pump_vctrl must ascend")
        if self.pump_vctrl[0] > 0.1 + 1e-6 or self.pump_vctrl[-1] < self.vdd - 0.1 - 1e-6:
            raise FitError("pump tables must reach 0.1 V and vdd - 0.1 V")
        # Leakage can read a little below zero at the rails, and the table clamps it to zero.
        if min(self.pump_up_a + self.pump_down_a) < -5e-6 or max(self.pump_up_a + self.pump_down_a) > 1e-3:
            raise FitError("pump currents must lie between 0 and 1 mA")
        if not isinstance(self.tap_delay_s, dict) or set(self.tap_delay_s) != {"4", "8", "32"}:
            raise FitError('tap_delay_s needs keys "4", "8" and "32"')
        for key, value in self.tap_delay_s.items():
            number(f"tap_delay_s {key}", value)
        if isinstance(self.cells_digest, str):
            if not self.cells_digest.startswith("none:"):
                raise FitError('cells_digest must map paths to digests or be a text starting "none:"')
        elif not isinstance(self.cells_digest, dict) or not self.cells_digest:
            raise FitError("cells_digest must map paths to digests")
        else:
            for name, value in self.cells_digest.items():
                if not isinstance(value, str) or len(value) != 64 or value.strip("0123456789abcdef"):
                    raise FitError(f"cells_digest of {name} is not a sha256 digest")

    # TUNING AND PUMP

    def frequency(self, band, vctrl):
        vctrl = min(max(vctrl, self.vctrl_low), self.vctrl_high)
        return _polynomial(self.band_coefficients[band], vctrl)

    def kvco(self, band, vctrl):
        if not self.vctrl_low <= vctrl <= self.vctrl_high:
            return 0.0
        coefficients = self.band_coefficients[band]
        return sum(power * value * vctrl ** (power - 1) for power, value in enumerate(coefficients) if power)

    def pump(self, vctrl, trim=3):
        """Up and down currents at vctrl, each positive."""
        scale = (52 + 10.4 * trim) / 83.2
        up = _table(self.pump_vctrl, self.pump_up_a, vctrl, rail=self.vdd)
        down = _table(self.pump_vctrl, self.pump_down_a, vctrl, rail=0.0)
        return up * scale, down * scale

    @property
    def vmid(self):
        return self.vdd / 2


def _polynomial(coefficients, x):
    value = 0.0
    for coefficient in reversed(coefficients):
        value = value * x + coefficient
    return value


def _table(points, values, x, rail):
    """Linear in the table, extrapolated from its end segments, and no faster than a ramp to zero at the rail."""
    if x <= points[0]:
        index = 0
    elif x >= points[-1]:
        index = len(points) - 2
    else:
        index = int(np.searchsorted(points, x)) - 1
    x0, x1 = points[index], points[index + 1]
    y0, y1 = values[index], values[index + 1]
    value = min(max(y0 + (y1 - y0) * (x - x0) / (x1 - x0), 0.0), max(values))
    if rail > 0 and x > points[-1]:
        value = min(value, values[-1] * max(0.0, rail - x) / (rail - points[-1]))
    elif rail == 0 and x < points[0]:
        value = min(value, values[0] * max(0.0, x) / points[0])
    return max(value, 0.0)


def nominal_fit(vdd=1.2, source=None):
    """Loop from the architecture's figures: 300 MHz/V, bands 33 MHz apart around 4976.64 MHz, 83 uA."""
    vmid = vdd / 2
    target = REFERENCE_HZ * FEEDBACK_DIVIDE
    bands = [[target + (7.5 - band) * 33e6 - 300e6 * vmid, 300e6] for band in range(16)]
    points = [round(0.1 * index, 10) for index in range(1, int(round(vdd * 10)))]
    if points[-1] < vdd - 0.1 - 1e-9:
        points.append(round(vdd - 0.1, 10))
    return Fit(corner="nominal", vdd=vdd, temp=27.0, max_step_s=4e-12, band_coefficients=bands,
               vctrl_low=0.3, vctrl_high=round(vdd - 0.3, 10), pump_vctrl=points,
               pump_up_a=[83e-6] * len(points), pump_down_a=[83e-6] * len(points), reset_s=200e-12,
               detector_offset_s=0.0, r_ohm=13.9e3, c1_f=40e-12, c2_f=1.7e-12, divider_delay_s=300e-12,
               tap_delay_s={"4": 380e-12, "8": 380e-12, "32": 380e-12}, mux_delay_s=100e-12,
               bias_start_s=1e-6, vco_start_s=200e-9, cells_digest="none: nominal, not from a simulation",
               source=source or ("nominal, from the architecture's figures (300 MHz/V at vmid, bands 33 MHz apart "
                                 "centred on 4976.64 MHz, 83 uA, 13.9 kOhm, 40 pF, 1.7 pF); delays and start-up "
                                 "times assumed; not from a simulation"))


def vwin(fit, vctrl):
    """The pump's window comparator: 1 while vctrl lies between its two thresholds."""
    return int(WINDOW_MARGIN <= vctrl <= fit.vdd - WINDOW_MARGIN)


# FILTER

def filter_step(vctrl, zero, current, duration, r_ohm, c1_f, c2_f):
    """Closed form of R in series with C1, C2 across, driven by a constant current into vctrl."""
    total = c1_f + c2_f
    tau = r_ohm * c1_f * c2_f / total
    charge = c1_f * zero + c2_f * vctrl + current * duration
    settled = current * tau / c2_f
    difference = settled + (vctrl - zero - settled) * math.exp(-duration / tau)
    return (charge + c1_f * difference) / total, (charge - c2_f * difference) / total


def cycle_charge(fit, vctrl, error_s, trim=3):
    """Charge into the filter for one detector cycle, fb lagging the reference by error_s."""
    up, down = fit.pump(vctrl, trim)
    return up * (max(error_s, 0.0) + fit.reset_s) - down * (max(-error_s, 0.0) + fit.reset_s)


def _detector_skew(fit):
    """Extra delay of fb inside the detector, so that lock at vmid lands at the fitted static offset."""
    up, down = fit.pump(fit.vmid)
    natural = fit.reset_s * (down - up) / up if up > 0 else 0.0
    return natural - fit.detector_offset_s


_NODES = [(0.5 - math.sqrt(3 / 7 + 2 / 7 * math.sqrt(6 / 5)) / 2, (18 - math.sqrt(30)) / 72),
          (0.5 - math.sqrt(3 / 7 - 2 / 7 * math.sqrt(6 / 5)) / 2, (18 + math.sqrt(30)) / 72),
          (0.5 + math.sqrt(3 / 7 - 2 / 7 * math.sqrt(6 / 5)) / 2, (18 + math.sqrt(30)) / 72),
          (0.5 + math.sqrt(3 / 7 + 2 / 7 * math.sqrt(6 / 5)) / 2, (18 - math.sqrt(30)) / 72)]


# LOOP

class Loop:
    """Detector, pump, filter and oscillator, advanced from one edge to the next.

    next_event() hands out the logic's clocks (clk_log, clk_fbc, fb2) in time order.
    Controls set by set() act from the time of the last event handed out.
    """

    def __init__(self, fit, band=0, vctrl=None, zero=None, powered=False, trim=3, reference_hz=REFERENCE_HZ,
                 reference_start_s=None, log_delay_s=0.0):
        self.fit = fit
        self.coefficients = [list(coefficients) for coefficients in fit.band_coefficients]
        self.total_c = fit.c1_f + fit.c2_f
        self.tau = fit.r_ohm * fit.c1_f * fit.c2_f / self.total_c
        self.tau_zero = fit.r_ohm * fit.c1_f
        self.skew = _detector_skew(fit)
        self.time = 0.0
        self.vctrl = fit.vmid if vctrl is None else vctrl
        self.zero = self.vctrl if zero is None else zero
        self.phase = 0.0
        self.next_fb_phase = float(FEEDBACK_DIVIDE)
        self.band, self.trim = band, trim
        self.hold = not powered
        self.cp_en = powered
        self.bias_en = self.vco_en = powered
        self.vco_fast = False
        self.bias_ready = -1.0 if powered else math.inf
        self.filter_ready = -1.0 if powered else math.inf
        self.vco_ready = -1.0 if powered else math.inf
        self.bypass = False
        self.tap_en = 0
        self.sel = 0
        self.mux_reset = False
        self.ext_hz = None
        self.ext_next = math.inf
        self.offset_hz = 0.0
        self.drift_rate = 0.0
        self.drift_end = math.inf
        self.ramp = None
        self.vctrl_pin = None
        self.log_delay_s = log_delay_s

        self.reference_hz = reference_hz
        self.ref_next = (1.0 / reference_hz if reference_start_s is None else reference_start_s) if reference_hz else math.inf
        self.ref_last = None
        self.ref_count = 0
        self.clk_log = 0
        self.fb2 = 0
        self.clk_fbc = 0
        self.vwin = self._window()

        self.up = self.down = False
        self.reset_end = math.inf
        self.pending = []
        self.sequence = 0
        self.outputs = []
        self.reference_edges = []
        self.feedback_edges = []
        self.keep_edges = False
        self.samples = None
        self.changes = None

    # CONTROLS

    def set(self, **controls):
        for name, value in controls.items():
            if name == "bias_en":
                value = bool(value)
                if value and not self.bias_en:
                    self.bias_ready = self.time + self.fit.bias_start_s
                    self.filter_ready = self.bias_ready + (0.0 if self.vco_fast else FILTER_SETTLE_S)
                    self.bias_en = True
                    self._vco_restart()
                elif not value:
                    self.bias_ready = self.vco_ready = self.filter_ready = math.inf
                self.bias_en = value
            elif name == "vco_fast":
                self._set_fast(bool(value))
            elif name == "vco_en":
                value = bool(value)
                if value and not self.vco_en:
                    self.vco_en = True
                    self._vco_restart()
                elif not value:
                    self.vco_en = False
                    self.vco_ready = math.inf
            elif name in ("hold", "cp_en", "bypass", "mux_reset"):
                if name == "mux_reset" and bool(value) != self.mux_reset and self.changes is not None:
                    self.changes.append((self.time, name, bool(value)))
                setattr(self, name, bool(value))
                if name == "bypass" and value and self.ext_hz and self.ext_next == math.inf:
                    self.ext_next = self.time + 1.0 / self.ext_hz
            elif name in ("band", "trim"):
                setattr(self, name, int(value))
            elif name in ("tap_en", "sel"):
                value = int(value)
                if value != getattr(self, name) and self.changes is not None:
                    self.changes.append((self.time, name, value))
                setattr(self, name, value)
            elif name == "reference_hz":
                self._set_reference(value)
            elif name == "ext_hz":
                self.ext_hz = value
                self.ext_next = self.time + 1.0 / value if value else math.inf
            elif name == "offset_hz":
                self.offset_hz, self.drift_rate, self.drift_end = float(value), 0.0, math.inf
            elif name == "drift":
                target, rate = value
                if rate <= 0 or target == self.offset_hz:
                    self.offset_hz, self.drift_rate, self.drift_end = float(target), 0.0, math.inf
                else:
                    self.drift_rate = math.copysign(rate, target - self.offset_hz)
                    self.drift_end = self.time + abs(target - self.offset_hz) / rate
            elif name == "ramp":
                coefficients, duration = value
                if len(coefficients) != 16:
                    raise ValueError("a ramp needs the curves of 16 bands")
                self.ramp = (self.time, self.time + duration, [list(band) for band in coefficients])
            elif name == "vctrl_pin":
                self.vctrl_pin = value
                if value is not None:
                    self.vctrl = value
            elif name == "log_delay_s":
                self.log_delay_s = float(value)
            else:
                raise KeyError(f"no control {name}")

    def _vco_restart(self):
        if self.vco_en and self.bias_en:
            self.vco_ready = max(self.time, self.bias_ready, self.filter_ready) + self.fit.vco_start_s

    def _set_fast(self, value):
        """vco_fast shorts the filter resistors, so the filtered nodes settle with the bias.

        Opened before they settle, they take the whole settling time from then on. A tank
        that already runs keeps running either way.
        """
        if value == self.vco_fast:
            return
        self.vco_fast = value
        if not self.bias_en:
            return
        waiting = self.vco_en and self.vco_ready > self.time
        if value:
            self.filter_ready = min(self.filter_ready, max(self.time, self.bias_ready))
            if waiting:
                self.vco_ready = min(self.vco_ready, max(self.time, self.bias_ready) + self.fit.vco_start_s)
        elif self.filter_ready > self.time:
            self.filter_ready = max(self.time, self.bias_ready) + FILTER_SETTLE_S
            if waiting:
                self.vco_ready = max(self.vco_ready, self.filter_ready + self.fit.vco_start_s)

    def _window(self):
        return vwin(self.fit, self.vctrl) if self.time >= self.bias_ready else 0

    def _set_reference(self, hz):
        self.reference_hz = hz
        if not hz:
            self.ref_next = math.inf
            return
        period = 1.0 / hz
        if self.ref_last is None or self.ref_next == math.inf:
            self.ref_next = self.time + period
        else:
            self.ref_next = max(self.time, self.ref_last + period)

    # CONTINUOUS STATE

    def oscillating(self):
        return self.time >= self.vco_ready and self.time >= self.bias_ready

    def frequency(self, band=None, vctrl=None):
        """Oscillator frequency now, with the offset and any ramp of the curves."""
        band = self.band if band is None else band
        vctrl = self.vctrl if vctrl is None else vctrl
        vctrl = min(max(vctrl, self.fit.vctrl_low), self.fit.vctrl_high)
        frequency = _polynomial(self.coefficients[band], vctrl)
        if self.ramp is not None:
            frequency = self._ramped(frequency, band, vctrl, self.time)
        return frequency + self.offset_hz

    def _ramped(self, frequency, band, vctrl, time):
        start, end, target = self.ramp
        share = min(max((time - start) / (end - start), 0.0), 1.0)
        return frequency + share * (_polynomial(target[band], vctrl) - frequency)

    def pump_current(self):
        if self.hold or self.vctrl_pin is not None or not self.cp_en or self.time < self.bias_ready:
            return 0.0
        if not (self.up or self.down):
            return 0.0
        up, down = self.fit.pump(self.vctrl, self.trim)
        return (up if self.up else 0.0) - (down if self.down else 0.0)

    def _segment(self, current):
        """vctrl over the next interval as a + b s + c exp(-s / tau), and the C1 node's decay."""
        if self.vctrl_pin is not None or self.hold:
            level = self.vctrl_pin if self.vctrl_pin is not None else self.fit.vmid
            return (level, 0.0, 0.0, self.tau, level, self.zero - level, self.tau_zero)
        c1 = self.fit.c1_f
        settled = current * self.tau / self.fit.c2_f
        charge = c1 * self.zero + self.fit.c2_f * self.vctrl
        start = self.vctrl - self.zero
        return ((charge + c1 * settled) / self.total_c, current / self.total_c,
                c1 * (start - settled) / self.total_c, self.tau, None, current, None)

    def _frequency(self, segment, s):
        a, b, c, tau = segment[:4]
        vctrl = a + b * s + (c * math.exp(-s / tau) if c else 0.0)
        fit = self.fit
        vctrl = min(max(vctrl, fit.vctrl_low), fit.vctrl_high)
        frequency = _polynomial(self.coefficients[self.band], vctrl)
        if self.ramp is not None:
            frequency = self._ramped(frequency, self.band, vctrl, self.time + s)
        return frequency + self.offset_hz + self.drift_rate * s

    def _phase_gain(self, segment, h):
        if h <= 0:
            return 0.0
        panels = max(1, math.ceil(h / PHASE_STEP))
        width = h / panels
        total = 0.0
        for panel in range(panels):
            start = panel * width
            for node, weight in _NODES:
                total += weight * self._frequency(segment, start + node * width)
        return total * width

    def _crossing(self, segment, h, needed):
        low, high = 0.0, h
        guess = min(max(needed / max(self._frequency(segment, 0.0), 1e6), 0.0), h)
        for _ in range(60):
            error = self._phase_gain(segment, guess) - needed
            if abs(error) < 1e-9:
                return guess
            if error > 0:
                high = guess
            else:
                low = guess
            step = guess - error / max(self._frequency(segment, guess), 1e6)
            guess = step if low < step < high else (low + high) / 2
            if high - low < 1e-18:
                return guess
        return guess

    def _advance(self, segment, h):
        if h <= 0:
            return
        if self.oscillating():
            self.phase += self._phase_gain(segment, h)
        a, b, c, tau, level, extra, tau_zero = segment
        if level is not None:
            self.vctrl = level
            self.zero = level + extra * math.exp(-h / tau_zero)
        else:
            self.vctrl, self.zero = filter_step(self.vctrl, self.zero, extra, h, self.fit.r_ohm,
                                                self.fit.c1_f, self.fit.c2_f)
            self.vctrl = min(max(self.vctrl, 0.0), self.fit.vdd)
        if self.drift_rate:
            self.offset_hz += self.drift_rate * h
        self.time += h
        if self.samples is not None:
            self.samples.append((self.time, self.phase))
        window = self._window()
        if window != self.vwin:
            self.vwin = window
            self.outputs.append((self.time, "vwin", window))

    # EVENTS

    def _push(self, time, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.pending, (time, self.sequence, kind, value))

    def _next_time(self, limit):
        candidates = [limit, self.ref_next, self.reset_end, self.drift_end]
        if self.ramp is not None:
            candidates.append(self.ramp[1])
        if self.pending:
            candidates.append(self.pending[0][0])
        if self.bypass:
            candidates.append(self.ext_next)
        for ready in (self.bias_ready, self.vco_ready):
            if ready > self.time:
                candidates.append(ready)
        if self.pump_current() != 0.0:
            candidates.append(self.time + PUMP_STEP)
        return max(min(candidates), self.time)

    def _step(self, limit):
        target = self._next_time(limit)
        segment = self._segment(self.pump_current())
        h = target - self.time
        if self.oscillating() and h > 0:
            gain = self._phase_gain(segment, h)
            if self.phase + gain >= self.next_fb_phase:
                h = self._crossing(segment, h, self.next_fb_phase - self.phase)
                self._advance(segment, h)
                self.phase = max(self.phase, self.next_fb_phase)
                pin = self.time + self.fit.divider_delay_s
                self._push(pin, "fb_pin")
                self._push(pin + self.skew, "fb_detector")
                self.next_fb_phase += FEEDBACK_DIVIDE
                return
        self._advance(segment, h)
        self.time = target
        self._events()

    def _events(self):
        now = self.time + 1e-18
        if self.drift_end <= now:
            self.drift_rate, self.drift_end = 0.0, math.inf
        if self.ramp is not None and self.ramp[1] <= now:
            self.coefficients, self.ramp = self.ramp[2], None
        if self.reset_end <= now:
            self.up = self.down = False
            self.reset_end = math.inf
        if self.ref_next <= now:
            self.ref_last = self.ref_next
            self.ref_next = self.ref_last + 1.0 / self.reference_hz if self.reference_hz else math.inf
            if self.keep_edges:
                self.reference_edges.append(self.ref_last)
            if self.ref_count % 2 == 0:
                self.clk_log ^= 1
                self._push(self.ref_last + self.log_delay_s, "clk_log", self.clk_log)
            self.ref_count += 1
            self._detector("up")
        if self.bypass and self.ext_next <= now:
            self.ext_next += 1.0 / self.ext_hz
            self._detector("down")
        while self.pending and self.pending[0][0] <= now:
            _, _, kind, value = heapq.heappop(self.pending)
            if kind == "fb_pin":
                if self.keep_edges:
                    self.feedback_edges.append(self.time)
                self.fb2 ^= 1
                self.outputs.append((self.time, "fb2", self.fb2))
                if self.fb2:
                    self.clk_fbc ^= 1
                    self.outputs.append((self.time, "clk_fbc", self.clk_fbc))
            elif kind == "fb_detector":
                if not self.bypass:
                    self._detector("down")
            elif kind == "clk_log":
                self.outputs.append((self.time, "clk_log", value))

    def _detector(self, side):
        if self.reset_end != math.inf:
            return
        setattr(self, side, True)
        if self.up and self.down:
            self.reset_end = self.time + self.fit.reset_s

    def next_event(self, limit=math.inf):
        """Advance to the next logic clock edge: (time_s, name, level), or (limit, None, None)."""
        while not self.outputs:
            if self.time >= limit:
                return limit, None, None
            self._step(limit)
        return self.outputs.pop(0)

    def coast(self, cycles, tolerance_hz=100e3):
        """Move a settled loop on by whole clk_log cycles without stepping it.

        The oscillator is taken as exactly on frequency, so every clock keeps its level
        and its phase to the reference, and vctrl stays where it is. A loop that is not
        settled on the reference is refused.
        """
        target = self.reference_hz * FEEDBACK_DIVIDE if self.reference_hz else 0.0
        if self.outputs or self.samples is not None or self.keep_edges:
            raise RuntimeError("coast needs every edge handed out and no record running")
        if not self.oscillating() or not target or self.hold or self.bypass or self.vctrl_pin is not None:
            raise RuntimeError("coast needs a running loop on its reference")
        if self.drift_rate or self.ramp is not None or self.up or self.down:
            raise RuntimeError("coast needs a quiet detector and no drift")
        error = self.frequency() - target
        if abs(error) > tolerance_hz:
            raise RuntimeError(f"coast refused: the oscillator is {error / 1e3:.0f} kHz off the reference")
        shift = cycles * 4 / self.reference_hz
        self.time += shift
        self.ref_next += shift
        if self.ref_last is not None:
            self.ref_last += shift
        self.ref_count += 4 * cycles
        self.phase += 4 * FEEDBACK_DIVIDE * cycles
        self.next_fb_phase += 4 * FEEDBACK_DIVIDE * cycles
        self.pending = [(time + shift, sequence, kind, value) for time, sequence, kind, value in self.pending]
        heapq.heapify(self.pending)
        return shift

    def run_until(self, stop):
        while self.time < stop:
            self.next_event(stop)
        self.outputs.clear()

    def align(self, error_s=0.0):
        """Place the next fb edge error_s after the next reference edge, for a loop started in lock."""
        frequency = _polynomial(self.coefficients[self.band], min(max(self.vctrl, self.fit.vctrl_low),
                                                                     self.fit.vctrl_high)) + self.offset_hz
        crossing = self.ref_next + error_s - self.fit.divider_delay_s
        self.phase = self.next_fb_phase - frequency * (crossing - self.time)

    # OUTPUT PATH

    def record(self):
        """Start keeping the oscillator phase and the output controls for clk_out()."""
        self.samples = [(self.time, self.phase)]
        self.changes = []
        self.record_start = (self.time, self.tap_en, self.sel, self.mux_reset)

    def taps(self):
        """Tap buffer outputs since record(), {divide: [(time, level)]}, low while a buffer is off."""
        times, phases = np.array(self.samples).T
        outputs = {}
        for channel, divide in enumerate(TAPS):
            delay = self.fit.tap_delay_s[str(divide)]
            marks = np.arange(math.ceil(phases[0] / (divide / 2)), math.floor(phases[-1] / (divide / 2)) + 1)
            events = [(when + delay, 1, int(mark) % 2 == 0) for mark, when in
                      zip(marks, np.interp(marks * (divide / 2), phases, times)) if when + delay <= times[-1]]
            events += [(when, 0, value) for when, name, value in self.changes if name == "tap_en"]
            events.sort(key=lambda event: (event[0], event[1]))
            enabled = (self.record_start[1] >> channel) & 1
            chain = int((phases[0] - delay * (phases[-1] - phases[0]) / (times[-1] - times[0])) % divide < divide / 2)
            level, edges = chain and enabled, []
            for when, kind, value in events:
                if kind:
                    chain = int(value)
                else:
                    enabled = (value >> channel) & 1
                if (chain and enabled) != level:
                    level = chain and enabled
                    edges.append((when, int(level)))
            outputs[divide] = edges
        return outputs

    def clk_out(self):
        """clk_out edges, (time, level), from record() to now, through the behavioural rate mux."""
        if self.samples is None:
            raise RuntimeError("clk_out() needs record() first")
        times, phases = np.array(self.samples).T
        start, tap_en, sel, reset = self.record_start
        stop = times[-1]
        events = []
        for channel, divide in enumerate(TAPS):
            delay = self.fit.tap_delay_s[str(divide)]
            first = math.ceil(phases[0] / (divide / 2))
            last = math.floor(phases[-1] / (divide / 2))
            marks = np.arange(first, last + 1) * (divide / 2)
            edge_times = np.interp(marks, phases, times)
            for mark, when in zip(marks, edge_times):
                rising = int(round(mark / (divide / 2))) % 2 == 0
                if not rising:
                    events.append((when, 1, channel, "clock", 0))
                if when + delay <= stop:
                    events.append((when + delay, 2, channel, "tap", int(rising)))
        for when, name, value in self.changes:
            events.append((when, 0, -1, name, value))
        events.sort(key=lambda event: (event[0], event[1]))

        # steady state at the start of the record
        ready = [0 if reset else (sel >> channel) & 1 for channel in range(3)]
        first_flop, second_flop, gate = list(ready), list(ready), list(ready)
        average = (phases[-1] - phases[0]) / max(times[-1] - times[0], 1e-15)
        raw = []
        for channel, divide in enumerate(TAPS):
            phase = phases[0] - self.fit.tap_delay_s[str(divide)] * average
            raw.append(int((phase % divide) < divide / 2))
        edges = []

        def level():
            return int(any(gate[ch] and raw[ch] and (tap_en >> ch) & 1 for ch in range(3)))

        output = level()
        for when, _, channel, kind, value in events:
            if kind == "tap_en":
                tap_en = value
            elif kind == "sel":
                sel = value
            elif kind == "mux_reset":
                reset = value
                if reset:
                    first_flop, second_flop = [0, 0, 0], [0, 0, 0]
            elif kind == "clock":
                if reset:
                    first_flop[channel] = second_flop[channel] = 0
                else:
                    others = any(second_flop[other] for other in range(3) if other != channel)
                    second_flop[channel] = first_flop[channel]
                    first_flop[channel] = int((sel >> channel) & 1 and not others)
            elif kind == "tap":
                raw[channel] = value
            for ch in range(3):
                buffered = raw[ch] and (tap_en >> ch) & 1
                if not buffered:
                    gate[ch] = second_flop[ch]
            new = level()
            if new != output:
                output = new
                edges.append((when + self.fit.mux_delay_s, new))
        return edges


def runt_times(edges, period):
    """High and low times between clk_out edges, and the shortest as a share of period."""
    widths = [later[0] - earlier[0] for earlier, later in zip(edges, edges[1:])]
    return widths, (min(widths) / period if widths else math.nan)


# LINEAR LOOP

def linear_constants(fit, band, vctrl, trim=3):
    up, down = fit.pump(vctrl, trim)
    return (up + down) / 2, fit.kvco(band, vctrl)


def open_loop(fit, band, vctrl, frequencies, trim=3, delay=True):
    current, kvco = linear_constants(fit, band, vctrl, trim)
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    total = fit.c1_f + fit.c2_f
    series = fit.c1_f * fit.c2_f / total
    impedance = (1 + s * fit.r_ohm * fit.c1_f) / (s * total * (1 + s * fit.r_ohm * series))
    gain = current * kvco * impedance / (FEEDBACK_DIVIDE * s)
    if delay:
        gain = gain * np.exp(-s / (2 * REFERENCE_HZ))
    return gain


def bandwidth_peaking(fit, band, vctrl, trim=3):
    """-3 dB bandwidth in Hz and peaking in dB of the closed loop, with the detector's half-period delay."""
    frequencies = np.logspace(4, 8.5, 4000)
    gain = open_loop(fit, band, vctrl, frequencies, trim)
    closed = np.abs(gain / (1 + gain))
    decibels = 20 * np.log10(closed)
    below = np.nonzero(decibels < -3.0)[0]
    if len(below) == 0:
        raise ValueError("closed loop never falls 3 dB")
    index = below[0]
    bandwidth = float(np.interp(-3.0, decibels[index:index - 2:-1], frequencies[index:index - 2:-1]))
    return bandwidth, float(max(decibels.max(), 0.0))


def linear_step(fit, band, vctrl, error_s, times, trim=3):
    """Detector error after a phase step, from the continuous linear loop without the detector delay."""
    current, kvco = linear_constants(fit, band, vctrl, trim)
    gain = current * kvco / FEEDBACK_DIVIDE
    r, c1, c2 = fit.r_ohm, fit.c1_f, fit.c2_f
    total, series = c1 + c2, c1 * c2 / (c1 + c2)
    numerator = np.array([total * r * series, total, 0.0])
    denominator = np.array([total * r * series, total, gain * r * c1, gain])
    poles = np.roots(denominator)
    times = np.asarray(times, dtype=float)
    response = np.zeros_like(times, dtype=complex)
    derivative = np.polyder(denominator)
    for pole in poles:
        response += np.polyval(numerator, pole) / np.polyval(derivative, pole) * np.exp(pole * times)
    return error_s * response.real


# RUNS

def phase_step(fit, band, vctrl, error_s, stop_s, trim=3):
    """Detector error (fb minus reference) once a reference cycle after a step of error_s, fb lagging."""
    period = 1.0 / REFERENCE_HZ
    start = 1e-9 + fit.divider_delay_s + max(0.0, -error_s) + max(0.0, -_detector_skew(fit))
    loop = Loop(fit, band=band, vctrl=vctrl, powered=True, trim=trim, reference_start_s=start)
    loop.set(hold=False, cp_en=True)
    loop.align(error_s)
    loop.keep_edges = True
    loop.run_until(start + stop_s + period / 2)
    references = np.array(loop.reference_edges)
    feedback = np.array(loop.feedback_edges)
    count = min(len(references), len(feedback))
    if count < 2:
        raise RuntimeError("the model gave fewer than two detector cycles")
    return references[:count] - start, feedback[:count] - references[:count]


def run_logic(cases, workdir, environment=None):
    """Build the logic under Icarus and run the named cocotb cases; returns each case's record."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    results = workdir / "results"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no RTL in rtl/")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="ambrate_logic", build_dir=workdir / "sim_build",
                 timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=workdir / "build.log", always=True)
    extra = {"LOGIC_RESULTS": str(results), **(environment or {})}

    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    added = [str(ROOT), str(ROOT / "benches" / "logic")]
    sys.path[:0] = added
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="ambrate_logic", hdl_toplevel_lang="verilog", build_dir=workdir / "sim_build",
                    test_dir=workdir, extra_env=extra, results_xml=str(workdir / "results.xml"),
                    test_filter=r"\.(" + "|".join(cases) + ")$",
                    log_file=workdir / "test.log", timescale=("1ps", "1fs"), seed=1)
    finally:
        del sys.path[:len(added)]
    records = {}
    for case in cases:
        path = results / f"{case}.json"
        records[case] = json.loads(path.read_text()) if path.is_file() else {
            "case": case, "passed": False, "reason": "the case left no result (crash or time-out)"}
    return records


def cold_start(fit_path, workdir):
    """Cold start of the logic around the model on one fit: enable to lock in seconds, band and vctrl."""
    fit = Fit.load(fit_path)
    record = run_logic(["cold_start"], workdir, {"LOGIC_FIT": str(Path(fit_path).resolve())})["cold_start"]
    if record.get("lock_s") is None:
        raise RuntimeError(f"cold start on {fit.corner} never locked: {record.get('reason')}")
    return {"lock_s": record["lock_s"], "band": record["band"], "vctrl": record["vctrl"],
            "passed": record["passed"], "reason": record.get("reason", "")}


if __name__ == "__main__":
    sys.exit("ambrate.model is a library")
