import math
from dataclasses import dataclass

import numpy as np

from . import measure, plan

PERIOD = 1 / plan.REFERENCE_HZ
RATE_TOLERANCE = 0.01
LOCK_LIMIT = 100e-12       # fb against the reference edge placed on it


# FIRST FB EDGE

def first_fb_edge(points, waves, vlock, vdd):
    """First rising fb edge of the power deck at vlock, from div4 and div8 in tuning waves at points.

    div4 and div8 start high, so div8 first rises on the second rising div4 edge. div16
    starts low and fb high, so fb first rises on the third rising div8 edge, two stage
    delays on. div8's first edge and the stage delay are read at each point and taken at
    the lock voltage.
    """
    firsts, delays = [], []
    for vctrl, wave in zip(points, waves):
        div4 = measure.crossings(wave["time"], wave["v(div4)"], vdd / 2, "rise")
        div8 = measure.crossings(wave["time"], wave["v(div8)"], vdd / 2, "rise")
        if len(div4) < 2 or len(div8) < 1 or div8[0] < div4[1]:
            raise measure.MeasureError(f"div4 and div8 did not start from their preset state at {vctrl:.3f} V")
        firsts.append(div8[0])
        delays.append(div8[0] - div4[1])
    return float(np.interp(vlock, points, firsts) + 2 * 8 / plan.OSCILLATOR_HZ + 2 * np.interp(vlock, points, delays))


# SUPPLY POWER

def supply_power(time, current, vdd, start):
    """Mean power that the supply delivers from start to the end of the run.

    ngspice gives a source's current flowing into its positive node, so a supply that
    delivers power reads a negative current.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise measure.MeasureError("time and supply current differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and math.isfinite(vdd) and math.isfinite(start)):
        raise measure.MeasureError("a supply figure is not finite")
    if not vdd > 0:
        raise measure.MeasureError(f"a supply of {vdd} V")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time runs backwards")
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"the power window from {start * 1e9:.3f} ns lies outside the run")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two points in the power window")
    mean = -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    power = vdd * mean
    if not power > 0:
        raise measure.MeasureError(f"the supply takes in {-power * 1e3:.3g} mW instead of delivering it")
    return float(power)


def saving(powers, slower, faster=0):
    """Supply power saved in mode slower against mode faster, from {rate: power}."""
    for rate in (faster, slower):
        if rate not in powers:
            raise measure.MeasureError(f"no power for rate {rate}")
        if not (math.isfinite(powers[rate]) and powers[rate] > 0):
            raise measure.MeasureError(f"rate {rate}: {powers[rate]} W of supply power")
    return float(powers[faster] - powers[slower])


# RATE RUN

def corrector(rate):
    """The selected tap buffer's duty corrector, whose drift over the window is read."""
    return f"v(xana.xtap{rate}.vc)"


def vectors(rate):
    return ["v(ref_clk)", "v(fb)", "v(clk_out)", "v(vctrl)", "i(vdd)", corrector(rate)]


@dataclass(frozen=True)
class RateRun:
    power: float           # W, over the last reference period
    rate_hz: float         # clk_out
    lag: float             # fb behind the first reference edge, s
    drift: float           # corrector's change over the power window, V
    vctrl_change: float    # vctrl at the end less the lock voltage, V


def rate_run(wave, rate, stop, vdd, vlock):
    """Power and the checks of one rate's run, from its wave.

    Power is read over the last reference period, which must open after clk_out has
    started. clk_out must run at the rate's frequency, and fb must lie within LOCK_LIMIT
    of the first reference edge, which was placed on it.
    """
    for name in vectors(rate):
        if name not in wave:
            raise measure.MeasureError(f"rate {rate}: the run has no vector {name}")
    time, half = wave["time"], vdd / 2
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"rate {rate}: the run ended at {time[-1] * 1e9:.3f} ns")

    start = stop - PERIOD
    output = wave["v(clk_out)"]
    edges = np.sort(np.concatenate([measure.crossings(time, output, half, "rise"),
                                    measure.crossings(time, output, half, "fall")]))
    if len(edges) == 0 or edges[0] > start:
        raise measure.MeasureError(f"rate {rate}: clk_out was not running when the power window opened")
    rate_hz = measure.clock_frequency(time, output, half, plan.RATE_MHZ[rate] * 1e6, RATE_TOLERANCE)
    power = supply_power(time, wave["i(vdd)"], vdd, start)

    references = measure.crossings(time, wave["v(ref_clk)"], half, "rise")
    feedback = measure.crossings(time, wave["v(fb)"], half, "rise")
    if len(references) == 0 or len(feedback) == 0:
        raise measure.MeasureError(f"rate {rate}: no reference or fb edge in the run")
    lag = float(feedback[np.argmin(np.abs(feedback - references[0]))] - references[0])
    if abs(lag) > LOCK_LIMIT:
        raise measure.MeasureError(f"rate {rate}: fb {lag * 1e12:.0f} ps from the reference, so the deck is not in lock")

    drift = np.interp([start, stop], time, wave[corrector(rate)])
    return RateRun(power=power, rate_hz=rate_hz, lag=lag, drift=float(drift[1] - drift[0]),
                   vctrl_change=float(wave["v(vctrl)"][-1] - vlock))


# FIGURES

def rate_figures(rate, run):
    """One rate's figures in the units that the power bench prints."""
    name = int(plan.RATE_MHZ[rate])
    return {f"p{name}_mw": run.power * 1e3, f"clk_out{rate}_mhz": run.rate_hz / 1e6, f"lag{rate}_ps": run.lag * 1e12,
            f"corrector{rate}_drift_mv": run.drift * 1e3, f"vctrl{rate}_change_mv": run.vctrl_change * 1e3}


def saving_figures(powers):
    """The saving of the 155.52 MHz mode against the 1244.16 MHz mode, in mW, from {rate: power}."""
    return {"saving_155_mw": saving(powers, 2) * 1e3}
