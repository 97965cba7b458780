import numpy as np

from . import measure, plan, spicerun
from .decks import KICK

CHAIN = ["div2", "div4", "div8", "div16", "fb"]


def oscillator_deck(band, points, stop, chain=True):
    """The oscillator with its coil, bias and real divider load, run once for each vctrl in points."""
    lines = ["vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vvctrl vctrl 0 0.6"]
    lines += [f"vband{index} band{index} 0 {'{vdd}' if bit else 0}" for index, bit in enumerate(plan.bits(band, 4))]
    lines += [
        "xbias vdd 0 en vmid iref_cp iref_vco iref_div iref_out bias",
        "xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias",
        "xvco vdd 0 en vctrl vmid band0 band1 band2 band3 iref_vco tankp tankn vco",
        "xcoil tankp tankn vdd coil",
        "xwvco 0 tankp tankn wires_vco",
        "xcml vdd 0 en iref_div tankp tankn div2 cml_div2",
        "xwcml 0 div2 wires_cml_div2",
        "xdiv4 vdd 0 div2 div4 tspc_div2",
        "xwdiv4 0 div4 wires_tspc_div2",
    ]
    # The tank sees only the CML divider, so a frequency run stops the chain at div4.
    if chain:
        lines += [
            "xtap0 vdd 0 0 div4 tap0 aon0 tapbuf",
            "xdiv8 vdd 0 div4 div8 tspc_div2", "xwdiv8 0 div8 wires_tspc_div2",
            "xtap1 vdd 0 0 div8 tap1 aon1 tapbuf",
            "xdiv16 vdd 0 div8 div16 tspc_div2", "xwdiv16 0 div16 wires_tspc_div2",
            "xdiv32 vdd 0 div16 fb tspc_div2", "xwdiv32 0 fb wires_tspc_div2",
            "xtap2 vdd 0 0 fb tap2 aon2 tapbuf",
            "xfb2 vdd 0 fb fb2 tspc_div2", "xwfb2 0 fb2 wires_tspc_div2",
        ]
    vectors = ["v(tankp)", "v(tankn)"] + [f"v({node})" for node in (CHAIN if chain else CHAIN[:2])]
    lines += [f".ic {KICK.format(prefix='')}", ".options method=trap", f".save {' '.join(vectors)}",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, vctrl in enumerate(points):
        lines += [f"alter vvctrl dc={vctrl:.5f}", f"tran 1p {stop:.4e} 0 2p", f"wrdata point{index}.txt {' '.join(vectors)}", "destroy all"]
    lines += ["quit", ".endc"]
    return "\n".join(lines), vectors


def oscillator_frequency(wave, settle):
    difference = wave["v(tankp)"] - wave["v(tankn)"]
    edges = measure.crossings(wave["time"], difference, 0.0, "rise")
    edges = edges[edges > settle]
    return measure.frequency(edges), edges


def stage_delays(wave, vdd, settle):
    """Clock-to-output delay of each divider stage, rising output edges, from the latest rising input edge."""
    time, half = wave["time"], vdd / 2
    inputs = measure.crossings(time, wave["v(tankp)"] - wave["v(tankn)"], 0.0, "rise")
    delays = []
    for node in CHAIN:
        if f"v({node})" not in wave:
            break
        outputs = measure.crossings(time, wave[f"v({node})"], half, "rise")
        outputs = outputs[outputs > settle]
        if len(outputs) == 0:
            raise measure.MeasureError(f"{node} never rose after {settle * 1e9:.1f} ns")
        latest = [inputs[inputs < edge].max() for edge in outputs if np.any(inputs < edge)]
        delays.append(float(np.median(np.array(outputs[-len(latest):]) - np.array(latest))))
        inputs = measure.crossings(time, wave[f"v({node})"], half, "rise")
    return delays


def count_ratio(wave, node, vdd, settle):
    """Oscillator cycles for each period of a divider node, over whole periods after settle."""
    oscillator = measure.crossings(wave["time"], wave["v(tankp)"] - wave["v(tankn)"], 0.0, "rise")
    divided = measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, "rise")
    divided = divided[divided > settle]
    if len(divided) < 2:
        raise measure.MeasureError(f"{node} gave fewer than two edges")
    return [measure.count_between(oscillator, start, stop) for start, stop in zip(divided[:-1], divided[1:])]


def measure_points(corner, name, band, points, stop, settle, chain=True):
    """Frequency and the divider's waves at each vctrl."""
    body, vectors = oscillator_deck(band, points, stop, chain)
    spicerun.run(corner, name, spicerun.deck_text(corner, f"* oscillator, band {band}", body, ["spice/ambrate_analog.spice"]))
    results = []
    for index in range(len(points)):
        wave = spicerun.waves(corner, f"point{index}.txt", vectors)
        frequency, _ = oscillator_frequency(wave, settle)
        results.append((frequency, wave))
    return results


def fit(points, frequencies, degree=2):
    """Tuning curve f(vctrl) as polynomial coefficients, lowest power first."""
    return np.polynomial.polynomial.polyfit(points, frequencies, degree)


def lock_voltage(coefficients, target, low, high):
    roots = np.polynomial.polynomial.polyroots(np.array(coefficients) - np.eye(len(coefficients))[0] * target)
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if not inside:
        raise measure.MeasureError(f"the preset band does not reach {target / 1e6:.2f} MHz between {low} and {high} V")
    return min(inside, key=lambda root: abs(root - (low + high) / 2))


def gain(coefficients, vctrl):
    return float(np.polynomial.polynomial.polyval(vctrl, np.polynomial.polynomial.polyder(coefficients)))
