import importlib.util
from pathlib import Path

import pytest

from ambrate import spicerun

SPEC = importlib.util.spec_from_file_location("drift", Path(__file__).resolve().parent.parent / "benches" / "drift.py")
drift = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drift)

TARGET = 4976.64e6


def curve(slope=300e6, at_middle=TARGET, middle=0.6):
    points = [0.3, middle - 0.22, middle, middle + 0.22, 0.9]
    return points, [at_middle + slope * (point - middle) for point in points]


def test_lock_point_inside_the_window():
    points, frequencies = curve(at_middle=TARGET - 30e6)
    assert drift.lock_point(points, frequencies, TARGET) == pytest.approx(0.7, abs=1e-6)
    points, frequencies = curve(at_middle=TARGET + 30e6)
    assert drift.lock_point(points, frequencies, TARGET) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("offset, expected", [(-120e6, 1.0), (120e6, 0.2)])
def test_lock_point_beyond_the_curve_is_extrapolated(offset, expected):
    points, frequencies = curve(at_middle=TARGET + offset)
    assert drift.lock_point(points, frequencies, TARGET) == pytest.approx(expected, abs=1e-6)


def corner(tmp_path, header):
    path = tmp_path / "header.spice"
    path.write_text(header)
    return spicerun.Corner("slow", 1.14, 125, path, tmp_path / "cells.spice", tmp_path)


def test_end_rewrites_supply_and_temperature(tmp_path):
    end = drift.at_end(corner(tmp_path, "* slow\n.lib models mos_ss\n.temp 125\n.param vdd=1.14\n"), "high_cold")
    assert (end.vdd, end.temp) == (1.26, -40)
    text = end.header.read_text()
    assert ".temp -40" in text and ".param vdd=1.26" in text
    assert ".temp 125" not in text and "vdd=1.14" not in text
    assert ".lib models mos_ss" in text


def test_end_refuses_a_header_without_temperature(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        drift.at_end(corner(tmp_path, "* slow\n.param vdd=1.14\n"), "low_hot")
