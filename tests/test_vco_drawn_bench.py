import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ambrate import tuning
from ambrate.measure import MeasureError
from known_bands import STEP, TOP, check_cover, check_gains

SPEC = importlib.util.spec_from_file_location("vco_drawn_bench",
                                              Path(__file__).resolve().parent.parent / "benches" / "vco_drawn.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NETLIST = """.subckt vco vdd vss en tankp tankn
X1 tankp tankn tail vss sg13_lv_nmos w=6u l=0.13u m=56
X2 tankn tankp tail vss sg13_lv_nmos w=6u l=0.13u m=56
.ends
"""
VMID = 0.61               # the bias cell's vmid, off vdd/2 so that the bench must read it
SLOPE = 260e6             # at vmid
CURVE = 45e6 / 0.44       # so the gain is 215, 260 and 305 MHz/V at the lock points
STARTUP_LOG = "tail_ma = 6\nstartup_gain = 3.9\ngm_ms = 39\nnet_ms = -14.5\nloss_ms = 5\nresonance_mhz = 4820\n"


def tuning_frequency(band, vctrl):
    return TOP - band * STEP + SLOPE * (vctrl - VMID) + CURVE * (vctrl - VMID) ** 2


def write_tank(path, frequency, stop, iref, step=2e-12):
    time = np.arange(0, stop, step)
    difference = np.sin(2 * np.pi * frequency * time)
    columns = [time, 1.2 + difference / 2, 1.2 - difference / 2, np.full(time.shape, -6e-3), np.full(time.shape, iref),
               np.full(time.shape, 0.6)]
    header = " time v(tankp) v(tankn) i(vcentre) v(iref) v(vctrl)"
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=header, comments="")


def run(monkeypatch, tmp_path, capsys, iref=None, log=STARTUP_LOG + "pair_ma = 3\n"):
    """Printed figures of the bench on synthetic runs; iref maps a run's name to its iref node."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    for name, value in {"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    decks = []

    def run_deck(corner, deck, name, params=None, includes=()):
        assert list(includes) == bench.BIAS
        decks.append(name)
        folder = tmp_path / name
        folder.mkdir()
        if name == "bias":
            assert (deck, params["bias_only"]) == (bench.DECK, 1)
            sweep = params["iref_at"] + params["iref_step"] * np.array([-1, 0, 1])
            current = 20e-6 - (sweep - params["iref_at"]) / 1.5e6
            table = np.column_stack([sweep, current, np.full(3, VMID)])
            np.savetxt(folder / "bias.txt", table, fmt="%.10e", header=" v-sweep i(vprobe) v(vmid_bias)", comments="")
        elif name == "startup":
            assert deck == bench.STARTUP_DECK
            assert (params["code"], params["vtune"], params["pair"], params["pair_schematic"]) == (15, 0.3, 1, 0)
            assert params["vmid_bias"] == pytest.approx(VMID)
            (folder / "ngspice.log").write_text(log)
        else:
            assert deck == bench.DECK
            assert params["vmid_bias"] == pytest.approx(VMID)
            assert params["iref_ohms"] == pytest.approx(1.5e6)
            assert params["iref_source"] == pytest.approx(20e-6 - 0.73 / 1.5e6)
            for band in range(params["band_from"], params["band_to"] + 1):
                for index in range(params["npoints"]):
                    write_tank(folder / f"band{band}_point{index}.txt",
                               tuning_frequency(band, params[f"point{index}"]), params["stop"],
                               (iref or {}).get(name, 0.47))
        return folder

    monkeypatch.setattr(tuning.spicerun, "run_deck", run_deck)
    bench.main()
    assert decks == ["bias", "bands00", "bands04", "bands08", "bands12", "kvco", "startup"]
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.fixture
def printed(monkeypatch, tmp_path, capsys):
    return run(monkeypatch, tmp_path, capsys)


def test_drawn_bench_prints_the_known_bias_line(printed):
    assert printed["iref_ua"] == pytest.approx(20, rel=1e-6)
    assert printed["iref_kohm"] == pytest.approx(1500, rel=1e-6)
    assert printed["vmid_v"] == pytest.approx(VMID, rel=1e-6)
    assert printed["iref_node_v"] == pytest.approx(0.47, rel=1e-6)


def test_drawn_bench_prints_the_known_bands(printed):
    for band in (0, 7, 15):
        for suffix, vctrl in (("low", 0.3), ("mid", VMID), ("high", 0.9)):
            assert printed[f"band{band:02d}_{suffix}_mhz"] == pytest.approx(tuning_frequency(band, vctrl) / 1e6, abs=0.01)
    check_cover(printed, tuning_frequency)
    assert "width_min_mhz" not in printed and "step_max_mhz" not in printed


def test_drawn_bench_prints_the_known_gain_and_start_up(printed):
    check_gains(printed)
    assert printed["startup_gain"] == pytest.approx(3.9)
    assert printed["startup_gm_ms"] == pytest.approx(39)
    assert printed["startup_loss_ms"] == pytest.approx(5)
    assert printed["startup_tail_ma"] == pytest.approx(6)
    assert printed["startup_resonance_mhz"] == pytest.approx(4820)
    assert len(printed) == 70


@pytest.mark.parametrize("name", ["bands08", "kvco"])
def test_drawn_bench_fails_when_iref_leaves_the_line(monkeypatch, tmp_path, capsys, name):
    with pytest.raises(MeasureError, match="off the bias line"):
        run(monkeypatch, tmp_path, capsys, iref={name: 0.6})


@pytest.mark.parametrize("log", [STARTUP_LOG + "pair_ma = 6\n", STARTUP_LOG + "pair_ma = nan\n", STARTUP_LOG])
def test_drawn_bench_fails_on_a_device_off_the_pair_or_a_garbled_log(monkeypatch, tmp_path, capsys, log):
    with pytest.raises(MeasureError):
        run(monkeypatch, tmp_path, capsys, log=log)
