import math
from dataclasses import dataclass

import numpy as np

from . import measure, plan, spicerun
from .measure import MeasureError

DECK = "spur_offset.sp"

# The pump's inner nodes move from their idle operating point to their switching state
# over about 12 reference cycles, so nothing is read before then.
SETTLE_CYCLES = 12
READ_CYCLES = 4

# fb is held for the settling cycles and then slides later by 5 ps a cycle, in one run.
# A slide read this way gave the offset of two fixed-delay runs either side within
# 0.1 ps at typical for half their CPU. The read cycles come in pairs, because the
# counting stages load the clocks differently on alternate edges.
START_DELAY = -30e-12
SLIDE = 5e-12

# A charge off the line by more than 1 ps of delay means an unsettled pump or a pulse in
# the detector's dead zone.
LINE_TOLERANCE = 1e-12


@dataclass(frozen=True)
class Reading:
    offset_s: float        # fb minus reference at the detector's pins, at zero net charge
    gain_a: float          # net charge a cycle over delay
    source_delay_s: float  # fb source delay of the deck's drive at zero net charge


# READING

def cycle_charges(time, reference, feedback, charge, vdd, skip):
    """fb-minus-reference delay and net charge into vctrl of each whole reference cycle.

    A cycle runs from half a period before a reference edge to half a period after it,
    so each pump pulse lies wholly inside one cycle. The first skip reference edges are
    left out.
    """
    references = measure.crossings(time, reference, vdd / 2, "rise")
    feedbacks = measure.crossings(time, feedback, vdd / 2, "rise")
    if len(references) < 2:
        raise MeasureError("fewer than two reference edges")
    period = float(np.median(np.diff(references)))
    delays, charges = [], []
    for edge in references[skip:]:
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            continue
        nearest = feedbacks[np.argmin(np.abs(feedbacks - edge))] if len(feedbacks) else math.inf
        if abs(nearest - edge) > period / 4:
            raise MeasureError(f"no fb edge within a quarter period of the reference edge at {edge * 1e9:.3f} ns")
        before, after = np.interp([start, stop], time, charge)
        delays.append(nearest - edge)
        charges.append(after - before)
    if len(delays) < 3:
        raise MeasureError(f"only {len(delays)} whole cycles after the first {skip}")
    return np.array(delays), np.array(charges)


def zero_charge_delay(delays, charges, tolerance=LINE_TOLERANCE):
    """The delay at which a straight-line fit of charge against delay crosses zero, and its slope.

    The slope is the pump current, so it must be positive: fb late means more up charge.
    A point further than tolerance (in delay) from the line raises.
    """
    delays, charges = np.asarray(delays, dtype=float), np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape or len(delays) < 2:
        raise MeasureError("a line needs at least two delays with one charge each")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise MeasureError("a delay or charge is not finite")
    if np.ptp(delays) <= 0:
        raise MeasureError("the delays do not differ")
    slope, intercept = np.polyfit(delays, charges, 1)
    if slope <= 0:
        raise MeasureError(f"net charge falls as fb lags ({slope * 1e6:.1f} uA), so up and down are swapped")
    worst = float(np.max(np.abs(charges - (slope * delays + intercept)))) / slope
    if worst > tolerance:
        raise MeasureError(f"a cycle's charge lies {worst * 1e12:.2f} ps off the line")
    return -intercept / slope, slope


def worst_magnitude(values):
    """The largest magnitude among the figures, as a positive number."""
    return measure.worst([abs(float(value)) for value in values], "max")


def slid_source_delays(count, start_delay=START_DELAY, slide=SLIDE):
    """fb source delay at each of the first count reference edges after the settling cycles.

    The slide starts half a period before the first of them.
    """
    return start_delay + slide * (np.arange(count) + 0.5)


def reading(wave, vdd, settle=SETTLE_CYCLES, start_delay=START_DELAY, slide=SLIDE):
    """The offset deck's Reading from its wave (time, v(ref_clk), v(fb), charge)."""
    missing = [name for name in ("time", "v(ref_clk)", "v(fb)", "charge") if name not in wave]
    if missing:
        raise MeasureError(f"the offset wave has no {', '.join(missing)}")
    delays, charges = cycle_charges(wave["time"], wave["v(ref_clk)"], wave["v(fb)"], wave["charge"], vdd, settle)
    offset, gain = zero_charge_delay(delays, charges)
    # The pins see fb later than its source by the drive's own delay, which holds over the slide.
    shift = float(np.mean(delays - slid_source_delays(len(delays), start_delay, slide)))
    return Reading(offset_s=float(offset), gain_a=float(gain), source_delay_s=float(offset) - shift)


# RUN

def measure_offset(corner, name, vctrl, fb_gain):
    """Reading of the offset deck at the corner, with vctrl held and fb's tanh edge of slope fb_gain.

    The run's folder is corner.folder / name.
    """
    if not (math.isfinite(vctrl) and 0 < vctrl < corner.vdd):
        raise MeasureError(f"vctrl of {vctrl} V lies off the supply")
    if not (math.isfinite(fb_gain) and fb_gain > 0):
        raise MeasureError(f"an fb edge slope of {fb_gain}")
    folder = spicerun.run_deck(corner, DECK, name, params={
        "vhold": vctrl, "fb_gain": fb_gain, "trim": plan.PUMP_TRIM, "fref": plan.REFERENCE_HZ,
        "delay": START_DELAY, "slide": SLIDE, "settle": SETTLE_CYCLES, "cycles": SETTLE_CYCLES + READ_CYCLES})
    wave = measure.read_wrdata(folder / "offset.txt", ["v(ref_clk)", "v(fb)", "charge"])
    return reading(wave, corner.vdd)


def settled_offset(corner, name, vctrl, fb_gain):
    """Static offset in seconds (fb minus reference at the detector's pins, at zero net charge)
    of the detector and pump driven as the settling run, read after SETTLE_CYCLES cycles."""
    return measure_offset(corner, name, vctrl, fb_gain).offset_s
