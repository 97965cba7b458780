import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ambrate import tuning
from known_bands import STEP, TOP, check_cover, check_gains

SPEC = importlib.util.spec_from_file_location("vco_bench", Path(__file__).resolve().parent.parent / "benches" / "vco.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NETLIST = """.subckt vco vdd vss en tankp tankn
XM1 tankp tankn tail vss sg13_lv_nmos w=336u l=0.13u ng=56 m=1
XM2 tankn tankp tail vss sg13_lv_nmos w=336u l=0.13u ng=56 m=1
.ends
"""
SLOPE = 260e6             # at vmid
CURVE = 102.25e6          # quadratic term, so the gain is 215, 260 and 305 MHz/V at the lock points


def tuning_frequency(band, vctrl):
    return TOP - band * STEP + SLOPE * (vctrl - 0.6) + CURVE * (vctrl - 0.6) ** 2


def tank(frequency, stop, band, step=1e-12):
    """A settled tank at one frequency, div4 from its own phase, and a tail current set by the band."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time
    difference = np.sin(phase)
    return {"time": time, "v(tankp)": 1.2 + difference / 2, "v(tankn)": 1.2 - difference / 2,
            "v(div4)": np.where(np.sin(phase / 4 + 0.3) > 0, 1.2, 0.0),
            "i(vcentre)": np.full(time.shape, -(5e-3 + 1e-4 * band))}


@pytest.fixture
def printed(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    for name, value in {"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)

    def run_bands(corner, name, bands, points, stop, chain=False, preset=None):
        return {(band, index): tank(tuning_frequency(band, point), stop, band)
                for band in bands for index, point in enumerate(points)}

    def run_deck(corner, deck, name, params=None, includes=()):
        assert (deck, params["code"], params["pair"], params["pair_schematic"]) == ("vco_tb.sp", 15, 1, 1)
        folder = tmp_path / name
        folder.mkdir()
        (folder / "ngspice.log").write_text("startup_gain = 3.9\ngm_ms = 40\nloss_ms = 5.1\nresonance_mhz = 4700\n")
        return folder

    monkeypatch.setattr(tuning, "run_bands", run_bands)
    monkeypatch.setattr(tuning.spicerun, "run_deck", run_deck)
    bench.main()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_vco_bench_prints_the_known_gain(printed):
    check_gains(printed)
    assert printed["mid_mhz"] == pytest.approx((TOP - 9 * STEP + CURVE * 0.03 ** 2) / 1e6, abs=0.01)


def test_vco_bench_prints_the_known_bands(printed):
    check_cover(printed, tuning_frequency)
    assert printed["window_margin_mhz"] == pytest.approx(10.7975, abs=0.01)
    assert printed["width_min_mhz"] == pytest.approx((tuning_frequency(0, 0.9) - tuning_frequency(0, 0.3)) / 1e6, abs=0.01)
    assert printed["step_max_mhz"] == pytest.approx(19, abs=0.01)
    assert printed["band07_high_mhz"] == pytest.approx(tuning_frequency(7, 0.9) / 1e6, abs=0.01)


def test_vco_bench_prints_the_known_spread_and_start_up(printed):
    assert printed["tail_min_ma"] == pytest.approx(5.0, rel=1e-6)
    assert printed["tail_max_ma"] == pytest.approx(6.5, rel=1e-6)
    assert printed["count_min"] == printed["count_max"] == 4
    assert printed["amplitude_min_v"] == pytest.approx(1.0, rel=1e-3)
    assert printed["startup_gain"] == pytest.approx(3.9)
