import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import klayout.db as db  # noqa: E402
import wide_spacing  # noqa: E402

# Mn.e as the kit gives it: 0.24 beside a line wider than 0.39 over a run of more than 1.0
MN_E = (0.24, 0.39, 1.0)


def pairs(*boxes):
    metal = db.Region()
    for x1, y1, x2, y2 in boxes:
        metal.insert(db.DBox(x1, y1, x2, y2).to_itype(0.001))
    return wide_spacing.wide_pairs(metal, *MN_E, 0.001)


def test_two_wide_bars_at_minimum_space():
    # the oscillator rows' facing bars before the gap was widened
    assert len(pairs((0, 0, 5, 0.54), (0, 0.75, 5, 1.4))) == 1


def test_wide_beside_narrow():
    assert len(pairs((0, 0, 5, 0.54), (0, 0.75, 5, 0.95))) == 1


def test_wide_space_met():
    assert pairs((0, 0, 5, 0.54), (0, 0.78, 5, 1.4)) == []


def test_two_narrow_lines():
    assert pairs((0, 0, 5, 0.39), (0, 0.6, 5, 0.99)) == []


def test_short_run():
    assert pairs((0, 0, 1.0, 0.54), (0, 0.75, 1.0, 1.4)) == []


def test_wide_part_shorter_than_run():
    # a narrow line with a wide end of 0.8 beside a long neighbour
    assert pairs((0, 0, 5, 0.3), (4.2, 0.3, 5, 0.54), (0, 0.75, 5, 1.4)) == []


def test_kit_figures():
    figures = wide_spacing.kit_figures(os.environ["PDK_ROOT"])
    assert figures["Mn_e"] == MN_E
    assert figures["M1_e"] == (0.22, 0.3, 1.0)


def test_missing_layout_raises():
    with pytest.raises(RuntimeError):
        wide_spacing.main("tests/cases/no_such_layout.gds")
