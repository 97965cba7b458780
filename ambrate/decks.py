from . import measure, plan, spicerun
from .plan import REFERENCE_HZ

PERIOD = 1 / REFERENCE_HZ
EDGE = 40e-12             # reference and control edges, 0 to 100 %
SOURCE_OHMS = 200         # reference driver and logic output impedance
TOP = ["spice/ambrate_analog.spice"]
# A small kick starts the tank, and the divider's master latch is tipped off its
# symmetric, metastable DC point, which only numerical noise would otherwise leave.
KICK = "v(tankp)={{vdd+0.05}} v(tankn)={{vdd-0.05}} v({prefix}xcml.mp)={{vdd-0.1}} v({prefix}xcml.mn)={{vdd-0.4}}"
PINS = ("vdd 0 ref_clk ext_clk rst_n bias_en vco_en cp_en hold bypass band0 band1 band2 band3 trim0 trim1 trim2 "
        "tap_en0 tap_en1 tap_en2 sel0 sel1 sel2 seg0 seg1 seg2 seg3 obias0 obias1 clk_out clk_log clk_fbc vctrl fb tankp tankn")


def level(name, value):
    """A static control pin, driven through the logic's output impedance."""
    return f"v{name} {name}_drive 0 {'{vdd}' if value else 0}\nr{name} {name}_drive {name} {SOURCE_OHMS}"


def step(name, at):
    """A control pin that rises at a given time with a real edge."""
    return (f"v{name} {name}_drive 0 pwl(0 0 {at:.6e} 0 {at + EDGE:.6e} {{vdd}})\n"
            f"r{name} {name}_drive {name} {SOURCE_OHMS}")


def reference(delay, node="ref_clk"):
    """The reference clock, with its first rising edge half way up at delay."""
    start = delay - EDGE / 2
    return (f"vref {node}_drive 0 pulse(0 {{vdd}} {start:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})\n"
            f"rref {node}_drive {node} {SOURCE_OHMS}")


def controls(band, rate):
    """Every control of the analog top at its locked setting for a rate."""
    taps, segments, obias = plan.RATE_SETTINGS[rate]
    lines = [level("bias_en", 1), level("vco_en", 1), level("hold", 0), level("bypass", 0), level("ext_clk", 0),
             step("rst_n", 1e-9)]
    lines.append(level("cp_en", 1))
    lines += [level(f"band{index}", bit) for index, bit in enumerate(plan.bits(band, 4))]
    lines += [level(f"trim{index}", bit) for index, bit in enumerate(plan.bits(plan.PUMP_TRIM, 3))]
    # The logic turns a tap buffer on after reset, and its corrector starts from that edge.
    # With the tap buffer on at the operating point, ngspice finds none.
    lines += [step(f"tap_en{index}", 0.5e-9) if bit else level(f"tap_en{index}", 0) for index, bit in enumerate(taps)]
    lines += [level(f"sel{index}", bit) for index, bit in enumerate(taps)]
    lines += [level(f"seg{index}", bit) for index, bit in enumerate(segments)]
    lines += [level("obias1", obias[0]), level("obias0", obias[1])]
    return "\n".join(lines)


def whole(band, rate, vctrl, ref_delay, stop, saves, step_max=4e-12):
    """The whole transistor deck: supplies, controls, reference, analog top and the pad."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        controls(band, rate),
        reference(ref_delay),
        f"xana {PINS} ambrate_analog",
        "cpad clk_out 0 1p",
        f".ic v(vctrl)={vctrl:.5f} v(xana.xlpf.zero)={vctrl:.5f} {KICK.format(prefix='xana.')}",
        ".options method=trap",
        f".save {' '.join(saves)}",
        f".tran 1p {stop:.6e} 0 {step_max:.3e}",
    ])


def control_block(name, vectors):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run",
                      f"wrdata {name}.txt {' '.join(vectors)}", "quit", ".endc"])


def locked_start(corner, band, vctrl, lag, stop=14e-9, settle=3e-9):
    """(reference delay, first fb edge) for a whole deck started in lock with fb lag behind the reference.

    The prerun is the same deck with no reference edge. Until the first reference edge
    nothing in the two runs differs, so the first fb edge comes at the same time in both,
    and the reference is started lag ahead of it.
    """
    vectors = ["v(fb)"]
    body = whole(band, 0, vctrl, 1.0, stop, vectors) + "\n" + control_block("prerun", vectors)
    spicerun.run(corner, "prerun", spicerun.deck_text(corner, "* whole deck with no reference edge", body, TOP))
    wave = spicerun.waves(corner, "prerun.txt", vectors)
    edges = measure.crossings(wave["time"], wave["v(fb)"], corner.vdd / 2, "rise")
    edges = edges[edges > settle]
    if len(edges) == 0:
        raise spicerun.SimulationError(f"fb never rose between {settle * 1e9:.0f} and {stop * 1e9:.0f} ns")
    if edges[0] - lag < EDGE:
        raise spicerun.SimulationError("the first fb edge comes too early for the reference to lead it")
    return edges[0] - lag, edges[0]
