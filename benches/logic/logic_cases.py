import dataclasses
import json
import math
import os
import traceback
from collections import deque
from pathlib import Path
from time import process_time

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer, ValueChange

from ambrate import model
from ambrate.model import Fit

CTRL, RATE, BAND, TRIM, STATUS, COUNT, ALARM_CLR, LOOP = range(8)
ENABLE, AUTO, BYPASS, RESTART = 1, 2, 4, 8
TARGET = model.REFERENCE_HZ * model.FEEDBACK_DIVIDE
RATE_SETTINGS = {0: (0b001, 0b1111, 0b11), 1: (0b010, 0b0011, 0b01), 2: (0b100, 0b0001, 0b00)}
CONTROLS = ("bias_en", "vco_fast", "vco_en", "hold", "cp_en", "bypass", "band", "trim", "tap_en", "sel")
WATCHED = CONTROLS + ("lock", "alarm", "seg_en", "obias")
COLD_LIMIT = 40e-6
START_CYCLES = 16
RELOCK_LIMIT = 600e-6          # three slow slips of 85 us, a search and the relocks between them
ACQUIRE_WINDOW = (32 + 1024) * 4 / model.REFERENCE_HZ
CREDIT_CYCLES = 2 ** 16
SEARCH_STATE = 3
RAMP_S = 200e-6
GAP_S = 2e-3                   # longer than the 2^16 cycles of lock that return the search credit
APPROACH_DRIFT = 2.5e6 / 1e-6  # Hz/s
EDGE_DRIFT = 0.1e6 / 1e-6      # Hz/s past a band's edge
HALF_PERIODS = {"clk_log": 2, "clk_fbc": 2, "fb2": 1}  # reference periods between edges in lock

# clk_log delays that step the write across an eighth of each tap's period
WRITE_PHASES = [index * (model.RATE_PERIOD[2] + model.RATE_PERIOD[0]) / 8 for index in range(8)]


class CaseFailure(Exception):
    pass


def main_fit():
    return Fit.load(os.environ["LOGIC_FIT"])


def low_supply_fit():
    return Fit.load(os.environ.get("LOGIC_FIT_LOW", os.environ["LOGIC_FIT"]))


def fast_fit():
    default = Path(os.environ["LOGIC_FIT"]).with_name("logic_fit_fast.json")
    return Fit.load(os.environ.get("LOGIC_FIT_FAST", default))


# HARNESS

class Bench:
    """The logic under test with the loop model closed around it."""

    def __init__(self, dut, fit, reference_hz=model.REFERENCE_HZ, log_delay_s=0.0):
        self.dut = dut
        self.fit = fit
        self.loop = model.Loop(fit, band=0, powered=False, reference_hz=reference_hz, log_delay_s=log_delay_s)
        self.base = get_sim_time("fs")
        self.now = self.base
        self.writes = deque()
        self.driving = None
        self.write_times = []
        self.seen = {}
        self.status = 0
        self.trace = []
        self.history = {name: [] for name in WATCHED + ("vwin",)}
        self.status_history = []
        self.unknown = set()
        self.idle_edges = 0
        self.read_only = False
        self.last_edge = {}
        self.searches = []

    # DRIVE AND SAMPLE

    async def start(self):
        dut = self.dut
        dut.clk_log.value = 0
        dut.clk_fbc.value = 0
        dut.fb2.value = 0
        dut.cfg_we.value = 0
        dut.cfg_addr.value = STATUS
        dut.cfg_wdata.value = 0
        dut.vwin.value = self.loop.vwin
        dut.rst_n.value = 0
        await self.run(0.2e-6)
        dut.rst_n.value = 1
        self.note("rst_n", 1)
        await self.run(0.3e-6)

    def note(self, name, value):
        self.trace.append((round(self.loop.time * 1e6, 4), name, value))

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknown.add(name)
            return self.seen.get(name, 0)
        return int(value)

    def sample(self):
        time = self.loop.time
        for name in WATCHED:
            value = self.read(name)
            if self.seen.get(name) != value:
                self.seen[name] = value
                self.history[name].append((time, value))
                self.note(name, value)
                if name == "hold" and value and self.internal("state") == SEARCH_STATE:
                    self.searches.append(time)
        self.loop.set(**{name: self.seen[name] for name in CONTROLS})
        if self.idle_edges >= 2:
            status = self.read("cfg_rdata")
            if status != self.status:
                self.status_history.append((time, status))
                self.note("status", f"{status:08b}")
            self.status = status

    def internal(self, name):
        return int(getattr(self.dut.u_sequencer, name).value)

    async def read_register(self, address):
        """Read one register between clock edges; STATUS is read again from the next idle edges."""
        expect(not self.writes and self.driving is None, "register read with a write pending")
        if self.read_only:
            await self.run(1e-9)
        self.dut.cfg_addr.value = address
        await ReadOnly()
        self.read_only = True
        self.idle_edges = 0
        value = self.dut.cfg_rdata.value
        expect(value.is_resolvable, f"register {address} reads {value}")
        return int(value)

    async def loop_register(self):
        value = await self.read_register(LOOP)
        return {"vwin": value & 1, "credit": value >> 1 & 1, "relock_pending": value >> 2 & 1}

    def write(self, address, data):
        self.writes.append((address, data))

    def bus(self):
        dut = self.dut
        self.driving = None
        if self.writes:
            self.driving = self.writes.popleft()
            address, data = self.driving
            dut.cfg_addr.value = address
            dut.cfg_wdata.value = data
            dut.cfg_we.value = 1
            self.idle_edges = 0
            self.note("write", f"{address}:{data}")
        else:
            dut.cfg_we.value = 0
            dut.cfg_addr.value = STATUS
            self.idle_edges += 1

    async def run(self, duration, stop=None):
        """Advance the loop and the logic together for duration seconds, or until stop() holds."""
        end = self.loop.time + duration
        while True:
            time, name, level = self.loop.next_event(end)
            target = self.base + round(time * 1e15)
            if self.read_only and target <= self.now:
                target = self.now + 1
            if target > self.now:
                await Timer(target - self.now, "fs")
                self.now = target
                self.read_only = False
            if name is None:
                self.sample()
                return bool(stop is not None and stop())
            if name == "clk_log" and level == 0:
                self.bus()
            getattr(self.dut, name).value = level
            self.last_edge[name] = (time, level)
            if name == "vwin":
                self.history[name].append((time, level))
                self.note(name, level)
            if name == "clk_log" and level == 1 and self.driving is not None:
                self.write_times.append((time, *self.driving))

            # The logic's outputs are read in the same time step as its clock edge, so the
            # model takes them at the edge and the write phase reaches the rate mux.
            if name != "fb2" and not (self.loop.outputs and self.loop.outputs[0][0] <= time):
                await ReadOnly()
                self.read_only = True
                self.sample()
                if stop is not None and stop():
                    return True

    async def coast(self, duration):
        """Hold a settled lock for whole clk_log cycles, with the clocks run by the simulator.

        The model skips the time (Loop.coast), and the three logic clocks toggle in the
        simulator at the phases they had, at a period rounded to the femtosecond. Lock and
        alarm are watched through it, and any change of the logic's controls fails the case.
        """
        expect(not self.writes and self.driving is None, "coast with a register write pending")
        cpu = process_time()
        await self.run(1e-9)
        cycles = round(duration * model.REFERENCE_HZ / 4)
        reference_fs = round(1e15 / model.REFERENCE_HZ)
        start = self.loop.time
        next_edges = {}
        for name, half in HALF_PERIODS.items():
            last, level = self.last_edge[name]
            step = half / model.REFERENCE_HZ
            count = math.floor((start - last) / step) + 1
            next_edges[name] = (last + count * step, level ^ (count % 2))
        controls = {name: self.seen[name] for name in CONTROLS}

        changes = []

        async def watch(name):
            signal = getattr(self.dut, name)
            while True:
                await ValueChange(signal)
                changes.append(((get_sim_time("fs") - self.base) * 1e-15, name, int(signal.value)))

        watchers = [cocotb.start_soon(watch(name)) for name in ("lock", "alarm")]
        clocks = []
        for name, (time, level) in sorted(next_edges.items(), key=lambda item: item[1][0]):
            target = self.base + round(time * 1e15)
            if target > self.now:
                await Timer(target - self.now, "fs")
                self.now = target
            clock = Clock(getattr(self.dut, name), 2 * HALF_PERIODS[name] * reference_fs, "fs", impl="gpi")
            clock.start(start_high=bool(level))
            clocks.append(clock)
        end = self.base + round(start * 1e15) + cycles * 4 * reference_fs
        await Timer(end - self.now, "fs")
        for clock in clocks:
            clock.stop()
        for watcher in watchers:
            watcher.cancel()
        self.now = end

        shift = self.loop.coast(cycles)
        self.base = end - round((start + shift) * 1e15)
        for time, name, value in changes:
            self.history[name].append((time, value))
            self.note(name, value)
        self.note("model", f"coasted {cycles} clk_log cycles")
        await self.run(1e-9)
        moved = {name: self.seen[name] for name in CONTROLS if self.seen[name] != controls[name]}
        expect(not changes and not moved, f"the logic moved while the loop coasted: {changes[:4]} {moved}")
        return {"cycles": cycles, "cpu_s": round(process_time() - cpu, 2)}

    async def settle_writes(self):
        await self.run(2e-6, lambda: not self.writes and self.driving is None)
        await self.run(60e-9)

    # QUERIES

    def rises(self, name, after=0.0):
        return [time for time, value in self.history[name] if value and time >= after]

    def ever(self, name, after=0.0):
        history = self.history[name]
        if any(value for time, value in history if time >= after):
            return True
        before = [value for time, value in history if time < after]
        return bool(before and before[-1])

    def falls(self, name, after=0.0):
        return [time for time, value in self.history[name] if not value and time >= after]

    def status_bit(self, bit, after=0.0):
        return any(status >> bit & 1 for time, status in self.status_history if time >= after)

    def enable_time(self):
        for time, address, data in self.write_times:
            if address == CTRL and data & ENABLE:
                return time
        raise CaseFailure("enable was never written")

    async def cold_start(self, limit=COLD_LIMIT):
        await self.start()
        self.write(CTRL, ENABLE | AUTO)
        await self.run(limit + 20e-6, lambda: self.seen.get("lock") == 1 and self.driving is None)
        if self.seen.get("lock") != 1:
            raise CaseFailure(f"no lock within {(limit + 20e-6) * 1e6:.0f} us of enable")
        lock = self.loop.time - self.enable_time()
        if lock > limit:
            raise CaseFailure(f"lock after {lock * 1e6:.2f} us, more than {limit * 1e6:.0f} us")
        return lock


# RESULTS

def save(case, passed, reason="", bench=None, **figures):
    folder = Path(os.environ.get("LOGIC_RESULTS", "."))
    record = {"case": case, "passed": bool(passed), "reason": reason, **figures}
    if bench is not None:
        record["trace"] = bench.trace[-80:]
        record["unknown_outputs"] = sorted(bench.unknown)
        record["model_us"] = round(bench.loop.time * 1e6, 3)
    (folder / f"{case}.json").write_text(json.dumps(record, indent=1, default=str) + "\n")


def case(function):
    name = function.__name__

    async def wrapper(dut):
        holder = {}
        try:
            figures = await function(dut, holder) or {}
            bench = holder.get("bench")
            if bench is not None and bench.unknown:
                raise CaseFailure(f"unknown outputs {sorted(bench.unknown)}")
            save(name, True, bench=bench, **figures)
        except CaseFailure as failure:
            save(name, False, str(failure), bench=holder.get("bench"), **holder.get("figures", {}))
        except Exception:
            save(name, False, "harness error: " + traceback.format_exc(limit=4).replace("\n", " | "),
                 bench=holder.get("bench"))

    wrapper.__name__ = name
    wrapper.__qualname__ = name
    return cocotb.test()(wrapper)


def expect(condition, reason):
    if not condition:
        raise CaseFailure(reason)


async def expect_cal_fail(bench, limit, lock_from=0.0):
    ended = await bench.run(limit, lambda: bench.status >> 3 & 1)
    expect(ended, f"no cal_fail within {limit * 1e6:.0f} us (status {bench.status:08b})")
    failed_at = bench.loop.time
    await bench.run(5e-6)
    expect(bench.status >> 3 & 1, "cal_fail did not stay set")
    expect(bench.seen.get("alarm") == 1, "alarm pin low after cal_fail")
    expect(not bench.ever("lock", lock_from), "lock went high")
    return failed_at


# CASES

@case
async def cold_start(dut, holder):
    bench = holder["bench"] = Bench(dut, main_fit())
    lock = await bench.cold_start()
    figures = holder["figures"] = {"lock_s": lock, "band": bench.seen["band"], "vctrl": bench.loop.vctrl,
                                   "fit": bench.fit.source}

    # vco_fast from the bias enable to one cycle past START
    fast_on, bias_on, vco_on = bench.rises("vco_fast"), bench.rises("bias_en"), bench.rises("vco_en")
    fast_off = bench.falls("vco_fast", fast_on[0]) if fast_on else []
    expect(fast_on[:1] == bias_on[:1] and len(fast_on) == 1, f"vco_fast rose at {fast_on}, bias_en at {bias_on}")
    start_cycles = (fast_off[0] - vco_on[0]) * model.REFERENCE_HZ / 4 if fast_off and vco_on else math.nan
    expect(round(start_cycles) == START_CYCLES, f"vco_fast fell {start_cycles:.2f} cycles after vco_en rose")
    locked_at = bench.loop.time
    await bench.run(20e-6)
    expect(not bench.falls("lock", locked_at), "lock dropped after it was declared")
    expect(bench.seen.get("alarm") == 0, "alarm high in lock")
    expect(bench.status >> 2 & 1, "cal_done not set")
    return figures


@case
async def reference_outside_every_band(dut, holder):
    fit = main_fit()
    lowest = min(fit.frequency(band, fit.vctrl_low) for band in range(16))
    bench = holder["bench"] = Bench(dut, fit, reference_hz=(lowest - 300e6) / model.FEEDBACK_DIVIDE)
    await bench.start()
    bench.write(CTRL, ENABLE | AUTO)
    await expect_cal_fail(bench, 80e-6)


@case
async def pinned_20mhz_short(dut, holder):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    await bench.start()
    bench.write(CTRL, ENABLE | AUTO)
    released = await bench.run(60e-6, lambda: bench.seen.get("hold") == 0 and bench.seen.get("cp_en") == 1)
    expect(released, "hold never released")
    band = bench.seen["band"]
    bench.loop.set(vctrl_pin=fit.vmid, offset_hz=TARGET - 20e6 - fit.frequency(band, fit.vmid))
    bench.note("model", f"vctrl pinned at vmid, band {band} 20 MHz short")
    await expect_cal_fail(bench, 100e-6)


# The reference stays at 155.52 MHz in the next cases and the oscillator moves instead,
# because the logic's windows and limits are counted in reference cycles.

@case
async def reference_70mhz_above_top_band(dut, holder):
    fit = low_supply_fit()
    bench = holder["bench"] = Bench(dut, fit)
    bench.loop.set(offset_hz=TARGET - 70e6 - fit.frequency(0, fit.vmid))
    reach = fit.frequency(0, fit.vctrl_high) - fit.frequency(0, fit.vmid)
    figures = holder["figures"] = {"fit": fit.source, "vdd": fit.vdd, "band0_reach_mhz": round(reach / 1e6, 1)}
    await bench.start()
    bench.write(CTRL, ENABLE | AUTO)
    await expect_cal_fail(bench, 80e-6)
    return figures


@case
async def clipped_edge_cold_start(dut, holder):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    bench.loop.set(offset_hz=TARGET - 3e6 - fit.frequency(0, fit.vctrl_high))
    await bench.start()
    bench.write(CTRL, ENABLE | AUTO)

    # CHECK catches this when the band reaches well past 58 MHz. Otherwise the loop may
    # lock and slip, and the relock rule must end it in cal_fail.
    ended = await bench.run(RELOCK_LIMIT, lambda: bench.status >> 3 & 1)
    expect(ended, f"no cal_fail within {RELOCK_LIMIT * 1e6:.0f} us (status {bench.status:08b})")
    failed_at = bench.loop.time
    await bench.run(5e-6)
    expect(bench.status >> 3 & 1 and bench.seen.get("lock") == 0, "cal_fail did not hold with lock low")
    return {"cal_fail_us": round(failed_at * 1e6, 2), "lock_seen": bench.ever("lock")}


@case
async def clipped_edge_drift_in_lock(dut, holder):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    bench.loop.set(offset_hz=TARGET - 30e6 - fit.frequency(0, fit.vmid))
    await bench.cold_start(COLD_LIMIT + 20e-6)
    expect(bench.seen["band"] == 0, f"search chose band {bench.seen['band']}, not the top band")
    await bench.run(5e-6)
    final = TARGET - 3e6 - fit.frequency(0, fit.vctrl_high)
    bench.loop.set(drift=(final, 2.5e6 / 1e-6))
    bench.note("model", f"oscillator drifting to {final / 1e6:.1f} MHz")
    ended = await bench.run(RELOCK_LIMIT, lambda: bench.status >> 3 & 1)
    expect(ended, f"no cal_fail within {RELOCK_LIMIT * 1e6:.0f} us of the drift (status {bench.status:08b})")
    await bench.run(5e-6)
    expect(bench.seen.get("lock") == 0, "lock high after cal_fail")
    return {"cal_fail_after_drift_us": round((bench.loop.time - 5e-6) * 1e6, 2)}


@case
async def recovered_slip_then_alarm_clear(dut, holder):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    await bench.cold_start()
    await bench.run(5e-6)
    band = bench.seen["band"]
    start = bench.loop.time
    bench.loop.set(vctrl_pin=bench.loop.vctrl, offset_hz=-20e6)
    bench.note("model", "vctrl frozen, oscillator 20 MHz short")
    alarmed = await bench.run(20e-6, lambda: bench.seen.get("alarm") == 1)
    expect(alarmed, "alarm never rose during the slip")
    expect(bench.seen.get("lock") == 0 or bench.falls("lock", start), "lock stayed high through the slip")
    bench.loop.set(vctrl_pin=None, offset_hz=0.0)
    bench.note("model", "oscillator released")
    released = bench.loop.time
    relocked = await bench.run(30e-6, lambda: bench.seen.get("lock") == 1)
    expect(relocked, "no lock after the slip")
    expect(bench.loop.time - released > 32 / (model.REFERENCE_HZ / 4), "lock back before ACQUIRE could run")
    expect(bench.seen.get("alarm") == 1, "alarm latch cleared without ALARM_CLR")
    bench.write(ALARM_CLR, 1)
    await bench.settle_writes()
    cleared = bench.loop.time
    expect(bench.seen.get("alarm") == 0, "alarm still high after ALARM_CLR")
    await bench.run(10e-6)
    expect(not bench.ever("alarm", cleared), "alarm came back after ALARM_CLR")
    expect(not bench.falls("lock", cleared), "lock dropped after ALARM_CLR")
    expect(bench.seen["band"] == band, "band changed")


@case
async def bypass_count_runaway(dut, holder):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    await bench.cold_start()
    await bench.run(3e-6)
    bench.loop.set(ext_hz=model.REFERENCE_HZ * 1.01)
    bench.write(CTRL, ENABLE | AUTO | BYPASS)
    await bench.settle_writes()
    expect(bench.seen.get("bypass") == 1, "bypass output never rose")
    start = bench.loop.time
    await bench.run(10e-6)
    frequency = fit.frequency(bench.seen["band"], bench.loop.vctrl)
    expect(abs(frequency - TARGET) > 40e6, f"the oscillator stayed near the target in bypass ({frequency / 1e6:.1f} MHz)")
    alarm_in_bypass = bench.ever("alarm", start)
    bench.write(CTRL, ENABLE | AUTO)
    await bench.settle_writes()
    ended = bench.loop.time
    relocked = await bench.run(40e-6, lambda: bench.seen.get("lock") == 1 and bench.loop.time > ended + 1e-6)
    expect(relocked, "no lock after bypass ended")
    await bench.run(10e-6)
    expect(not bench.falls("lock", bench.rises("lock", ended)[-1]), "lock dropped again after bypass")
    expect(bench.seen.get("alarm") == 0, "alarm high after relock from bypass"
           + (" (it rose during bypass)" if alarm_in_bypass else ""))
    expect(not alarm_in_bypass, "alarm rose while in bypass")


@case
async def reference_stops_and_returns(dut, holder):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    await bench.cold_start()
    await bench.run(3e-6)
    stopped = bench.loop.time
    bench.loop.set(reference_hz=None)
    bench.note("model", "reference stopped")
    await bench.run(2e-6)
    expect(bench.seen.get("lock") == 0, "lock high with the reference stopped")
    expect(bench.seen.get("alarm") == 1, "alarm low with the reference stopped")
    lock_falls = bench.falls("lock", stopped)
    bench.loop.set(reference_hz=model.REFERENCE_HZ)
    bench.note("model", "reference back")
    back = bench.loop.time
    relocked = await bench.run(40e-6, lambda: bench.seen.get("lock") == 1)
    expect(relocked, "no lock after the reference came back")
    await bench.run(1e-6)
    expect(bench.status_bit(4, stopped), "STATUS.ref_lost never read set")
    return {"lock_low_after_us": round((lock_falls[0] - stopped) * 1e6, 3) if lock_falls else None,
            "relock_us": round((bench.rises("lock", back)[0] - back) * 1e6, 2)}


def check_switch(bench, start, rates, label):
    """clk_out since record(): no runt against the fastest rate, ending at the last rate, settings to match."""
    edges = bench.loop.clk_out()
    shortest_period = min(model.RATE_PERIOD[rate] for rate in rates)
    widths, shortest = model.runt_times(edges, shortest_period)
    expect(len(edges) > 20, f"{label}: clk_out stopped")
    expect(shortest >= 0.45, f"{label}: runt pulse of {min(widths) * 1e12:.0f} ps ({shortest * 100:.1f} % of the faster period)")
    final = rates[-1]
    rises = [time for time, level in edges if level][-9:]
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    expect(abs(period / model.RATE_PERIOD[final] - 1) < 0.01,
           f"{label}: clk_out ends at {1e-6 / period:.2f} MHz, not rate {final}")
    tap_en, segments, bias = RATE_SETTINGS[final]
    actual = (bench.seen["tap_en"], bench.seen["sel"], bench.seen["seg_en"], bench.seen["obias"])
    expect(actual == (tap_en, tap_en, segments, bias), f"{label}: output path left at tap_en, sel, seg_en, obias {actual}")
    expect(not bench.falls("lock", start), f"{label}: lock dropped")
    expect(bench.status >> 5 & 1 == 0, f"{label}: still busy")
    return shortest


async def rate_switches(dut, holder, phase):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit, log_delay_s=phase)
    await bench.cold_start()
    await bench.run(2e-6)
    start = bench.loop.time
    rate, shortest = 0, []
    for new in (1, 2, 0, 2, 1, 0):
        bench.loop.record()
        bench.write(RATE, new)
        await bench.run(1.5e-6)
        shortest.append(round(check_switch(bench, start, (rate, new), f"rate {rate} to {new}"), 4))
        rate = new
    return {"write_delay_ps": round(phase * 1e12, 1), "shortest_share": shortest}


@case
async def rate_switches_phase_0(dut, holder):
    return await rate_switches(dut, holder, WRITE_PHASES[0])


@case
async def rate_switches_phase_1(dut, holder):
    return await rate_switches(dut, holder, WRITE_PHASES[1])


@case
async def rate_switches_phase_2(dut, holder):
    return await rate_switches(dut, holder, WRITE_PHASES[2])


@case
async def rate_switches_phase_3(dut, holder):
    return await rate_switches(dut, holder, WRITE_PHASES[3])


@case
async def rate_switches_phase_4(dut, holder):
    return await rate_switches(dut, holder, WRITE_PHASES[4])


@case
async def rate_switches_phase_5(dut, holder):
    return await rate_switches(dut, holder, WRITE_PHASES[5])


@case
async def rate_switches_phase_6(dut, holder):
    return await rate_switches(dut, holder, WRITE_PHASES[6])


@case
async def rate_switches_phase_7(dut, holder):
    return await rate_switches(dut, holder, WRITE_PHASES[7])


@case
async def rate_written_during_change(dut, holder):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    await bench.cold_start()
    await bench.run(2e-6)
    start = bench.loop.time
    rate = 0
    for step, first, last in ((1, 2, 1), (2, 0, 2), (3, 1, 0)):
        bench.loop.record()
        bench.write(RATE, first)
        seen = await bench.run(2e-6, lambda: bench.status >> 6 == step and not bench.writes and bench.driving is None)
        expect(seen, f"step {step} of the change from {rate} to {first} never read in STATUS")
        bench.write(RATE, last)
        bench.note("case", f"RATE {last} written in step {step}")
        await bench.run(2e-6)
        check_switch(bench, start, (rate, first, last), f"rate {rate} to {first}, {last} written in step {step}")
        rate = last


# RELOCK, PUMP WINDOW AND SEARCH CREDIT

def high_time(bench, name, start, end):
    """Seconds that an output was high between start and end."""
    level = 0
    for time, value in bench.history[name]:
        if time > start:
            break
        level = value
    total, since = 0.0, start if level else None
    for time, value in bench.history[name]:
        if not start < time < end:
            continue
        if value and since is None:
            since = time
        elif not value and since is not None:
            total, since = total + time - since, None
    if since is not None:
        total += end - since
    return total


async def hold_lock(bench, duration, label):
    held_from = bench.loop.time
    await bench.run(duration)
    expect(bench.seen.get("lock") == 1 and not bench.falls("lock", held_from), f"{label}: lock did not hold")


async def drift_beyond_clipped_edge(dut, holder, beyond_hz, top_band):
    """Drift past the top of the searched band: band 0, with no band above it, or the band at the target."""
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    if top_band:
        bench.loop.set(offset_hz=TARGET - 30e6 - fit.frequency(0, fit.vmid))
    await bench.cold_start(COLD_LIMIT + 20e-6)
    band = bench.seen["band"]
    expect(band == 0 or not top_band, f"search chose band {band}, not the top band")
    await bench.run(5e-6)

    # The band's top meets the target at edge. The drift slows 1 MHz before it, so the
    # loop is still on the curve there, and stops beyond_hz past it.
    edge = TARGET - fit.frequency(band, fit.vctrl_high)
    bench.loop.set(drift=(edge + 1e6, APPROACH_DRIFT))
    await bench.run(abs(edge + 1e6 - bench.loop.offset_hz) / APPROACH_DRIFT + 1e-6)
    crossed = bench.loop.time + 1e6 / EDGE_DRIFT
    bench.loop.set(drift=(edge - beyond_hz, EDGE_DRIFT))
    bench.note("model", f"oscillator drifting to {beyond_hz / 1e6:.0f} MHz beyond band {band}")
    figures = holder["figures"] = {"first_band": band, "edge_crossed_us": round(crossed * 1e6, 2)}

    def ended():
        relocked = bench.seen.get("lock") == 1 and bench.seen["band"] != band and bench.loop.time > crossed
        return bench.status >> 3 & 1 or relocked

    finished = await bench.run(RELOCK_LIMIT, ended)
    searches = [time for time in bench.searches if time > crossed]
    out_of_reach = searches[0] if searches else bench.loop.time
    figures.update(lock_high_beyond_us=round(high_time(bench, "lock", crossed, out_of_reach) * 1e6, 2),
                   searches_us=[round(time * 1e6, 2) for time in searches], band=bench.seen["band"],
                   cal_fail=bool(bench.status >> 3 & 1), ended_us=round(bench.loop.time * 1e6, 2))
    expect(finished, f"neither cal_fail nor a relock on a new band within {RELOCK_LIMIT * 1e6:.0f} us")
    expect(figures["lock_high_beyond_us"] <= ACQUIRE_WINDOW * 1e6,
           f"lock high for {figures['lock_high_beyond_us']} us beyond the band's reach")
    if figures["cal_fail"]:
        await bench.run(5e-6)
        expect(bench.seen.get("lock") == 0, "lock high after cal_fail")
    else:
        await hold_lock(bench, 10e-6, f"band {bench.seen['band']}")
    return figures


@case
async def drift_2mhz_beyond_clipped_edge(dut, holder):
    return await drift_beyond_clipped_edge(dut, holder, 2e6, top_band=True)


@case
async def drift_5mhz_beyond_clipped_edge(dut, holder):
    return await drift_beyond_clipped_edge(dut, holder, 5e6, top_band=False)


@case
async def unclipped_drift_past_window(dut, holder):
    typical = main_fit()
    fit = dataclasses.replace(typical, vctrl_low=0.1, vctrl_high=round(typical.vdd - 0.1, 10))
    bench = holder["bench"] = Bench(dut, fit)
    await bench.cold_start()
    band = bench.seen["band"]
    await bench.run(5e-6)

    # The curve goes on tuning past the window, so the count holds while vctrl leaves it.
    goal = model.WINDOW_MARGIN - 0.02
    start = bench.loop.time
    bench.loop.set(drift=(TARGET - fit.frequency(band, goal), APPROACH_DRIFT))
    bench.note("model", f"lock point drifting to {goal:.2f} V")
    relocked = await bench.run(200e-6, lambda: bench.seen.get("lock") == 1 and bench.seen["band"] != band
                               or bench.status >> 3 & 1)
    vwin_low = bench.falls("vwin", start)
    lock_low = bench.falls("lock", start)
    figures = holder["figures"] = {
        "first_band": band, "band": bench.seen["band"], "cal_fail": bool(bench.status >> 3 & 1),
        "vwin_low_us": round(vwin_low[0] * 1e6, 2) if vwin_low else None,
        "lock_low_us": round(lock_low[0] * 1e6, 2) if lock_low else None,
        "searches_us": [round(time * 1e6, 2) for time in bench.searches if time > start],
        "relock_us": round(bench.loop.time * 1e6, 2)}
    expect(relocked and not figures["cal_fail"], "no relock on a new band")
    expect(figures["searches_us"], "relocked without a search")
    await hold_lock(bench, 10e-6, f"band {bench.seen['band']}")
    figures["loop_register"] = await bench.loop_register()
    expect(figures["loop_register"] == {"vwin": 1, "credit": 0, "relock_pending": 0},
           f"LOOP reads {figures['loop_register']} after the search")
    return figures


@case
async def four_reference_dropouts(dut, holder):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    await bench.cold_start()
    band = bench.seen["band"]
    first = bench.loop.time
    relocks = []
    for dropout in range(4):
        await bench.run(5e-6)
        bench.loop.set(reference_hz=None)
        bench.note("model", f"reference stopped ({dropout + 1})")
        await bench.run(2e-6)
        expect(bench.seen.get("lock") == 0, f"lock high with the reference stopped ({dropout + 1})")
        bench.loop.set(reference_hz=model.REFERENCE_HZ)
        back = bench.loop.time
        relocked = await bench.run(40e-6, lambda: bench.seen.get("lock") == 1)
        expect(relocked, f"no lock after return {dropout + 1}")
        relocks.append(round((bench.loop.time - back) * 1e6, 2))
    await hold_lock(bench, 10e-6, "after the fourth return")
    figures = holder["figures"] = {"relock_us": relocks, "span_us": round((bench.loop.time - first) * 1e6, 1),
                                   "searches": len(bench.searches), "band": bench.seen["band"],
                                   **await bench.loop_register()}
    expect(bench.loop.time - first < CREDIT_CYCLES * 4 / model.REFERENCE_HZ, "the dropouts took longer than the credit")
    expect(not bench.status >> 3 & 1, "cal_fail after a dropout")
    expect(bench.searches == [] and bench.seen["band"] == band, "a dropout started a search")
    expect(figures["credit"] == 1 and figures["relock_pending"] == 0, "a dropout counted as a lost relock")
    return figures


async def window_dip(bench, cycles):
    """Hold the logic's vwin low for whole clk_log cycles, as a comparator would over a dip of vctrl."""
    if bench.read_only:
        await bench.run(1e-9)
    bench.dut.vwin.value = 0
    bench.note("case", f"vwin low for {cycles} cycles")
    await bench.run(cycles * 4 / model.REFERENCE_HZ)
    bench.dut.vwin.value = 1


@case
async def vwin_filter_and_relock_expiry(dut, holder):
    fit = main_fit()
    bench = holder["bench"] = Bench(dut, fit)
    await bench.cold_start()
    band = bench.seen["band"]
    figures = holder["figures"] = {}
    await bench.run(5e-6)

    # Three cycles low are filtered, four are a loss.
    start = bench.loop.time
    await window_dip(bench, 3)
    await bench.run(5e-6)
    expect(not bench.falls("lock", start) and not bench.ever("alarm", start), "lock lost on 3 cycles of vwin low")
    start = bench.loop.time
    await window_dip(bench, 4)
    lost = await bench.run(1e-6, lambda: bench.seen.get("lock") == 0)
    expect(lost and bench.seen.get("alarm") == 1, "no loss of lock on 4 cycles of vwin low")
    figures["lock_low_after_ns"] = round((bench.falls("lock", start)[0] - start) * 1e9, 1)
    expect(await bench.run(40e-6, lambda: bench.seen.get("lock") == 1), "no relock after the first loss")
    figures["after_first_loss"] = await bench.loop_register()
    expect(figures["after_first_loss"]["relock_pending"] == 1, "the loss left no relock pending")

    # After 2 ms of lock the pending relock is dropped and a loss counts as the first again.
    figures["coast"] = await bench.coast(GAP_S)
    figures["after_gap"] = await bench.loop_register()
    expect(figures["after_gap"]["relock_pending"] == 0, "the relock was still pending after 2 ms of lock")
    dipped = bench.loop.time
    await window_dip(bench, 4)
    relocked = await bench.run(40e-6, lambda: bench.seen.get("lock") == 1 and bench.falls("lock", dipped))
    expect(relocked, "no loss and relock on the dip that followed the gap")
    expect(not bench.searches, "the loss after the gap started a search")

    # A second loss within 2^16 cycles is a failed relock, and the credit pays for a search.
    await bench.run(5e-6)
    await window_dip(bench, 4)
    relocked = await bench.run(80e-6, lambda: bench.searches and bench.seen.get("lock") == 1)
    figures.update(searches=len(bench.searches), band=bench.seen["band"], after_second_loss=await bench.loop_register())
    expect(relocked and len(bench.searches) == 1, "the second loss in a row did not search again")
    expect(figures["after_second_loss"]["credit"] == 0 and not bench.status >> 3 & 1, "credit left or cal_fail")
    expect(bench.seen["band"] == band, f"the search moved the band from {band} to {bench.seen['band']}")
    return figures


async def ramp(bench, coefficients, label, figures):
    """Move the band curves over RAMP_S and wait for the loop to end locked."""
    start = bench.loop.time
    bench.loop.set(ramp=(coefficients, RAMP_S))
    bench.note("model", f"bands ramping {label}")
    await bench.run(RAMP_S, lambda: bench.status >> 3 & 1)
    ended = bench.loop.time
    if not bench.status >> 3 & 1:
        await bench.run(80e-6, lambda: bench.status >> 3 & 1 or bench.seen.get("lock") == 1)
    lock_high = high_time(bench, "lock", start, bench.loop.time)
    figures.update(searches_us=[round(time * 1e6, 2) for time in bench.searches if time > start],
                   lock_low_us=round((bench.loop.time - start - lock_high) * 1e6, 2), band=bench.seen["band"],
                   cal_fail=bool(bench.status >> 3 & 1), locked_after_ramp_us=round((bench.loop.time - ended) * 1e6, 2))
    expect(not figures["cal_fail"], f"ramp {label}: cal_fail")
    expect(bench.seen.get("lock") == 1, f"ramp {label}: no lock within 80 us of its end")
    await hold_lock(bench, 10e-6, f"ramp {label}")
    figures["credit_after"] = (await bench.loop_register())["credit"]
    expect(figures["credit_after"] == int(not figures["searches_us"]), f"ramp {label}: credit reads "
           f"{figures['credit_after']} after {len(figures['searches_us'])} search(es)")


@case
async def band_ramp_and_second_drift(dut, holder):
    fit, slow = fast_fit(), low_supply_fit()
    bench = holder["bench"] = Bench(dut, fit)
    await bench.cold_start()
    figures = holder["figures"] = {"fit": fit.source, "slow": slow.source, "first_band": bench.seen["band"]}
    await bench.run(5e-6)
    figures["to_slow"] = {}
    await ramp(bench, slow.band_coefficients, "to the slow fit", figures["to_slow"])
    figures["coast"] = await bench.coast(GAP_S)
    figures["credit_after_gap"] = (await bench.loop_register())["credit"]
    expect(figures["credit_after_gap"] == 1, "the search credit did not come back in 2 ms of lock")
    figures["back_to_fast"] = {}
    await ramp(bench, fit.band_coefficients, "back to the fast fit", figures["back_to_fast"])
    expect(figures["to_slow"]["searches_us"] and figures["back_to_fast"]["searches_us"],
           "a ramp ended locked without a search")
    return figures


async def target_on_slow_fit(dut, holder, target_hz):
    fit = low_supply_fit()
    bench = holder["bench"] = Bench(dut, fit)
    bench.loop.set(offset_hz=TARGET - target_hz)
    figures = holder["figures"] = {"fit": fit.source, "target_ghz": target_hz / 1e9}
    try:
        figures["lock_s"] = await bench.cold_start()
    finally:
        figures.update(band=bench.seen.get("band"), vctrl=bench.loop.vctrl, cal_fail=bool(bench.status >> 3 & 1),
                       band_at_vmid_mhz=round(fit.frequency(bench.seen.get("band", 8), fit.vmid) / 1e6, 1))
    await hold_lock(bench, 10e-6, f"{target_hz / 1e9:.2f} GHz")
    return figures


@case
async def target_4900mhz_slow(dut, holder):
    return await target_on_slow_fit(dut, holder, 4.90e9)


@case
async def target_5050mhz_slow(dut, holder):
    return await target_on_slow_fit(dut, holder, 5.05e9)
