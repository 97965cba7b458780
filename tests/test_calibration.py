import math

import pytest

from ambrate import tuning
from ambrate.measure import MeasureError


def bands(top=5.2e9, step=40e6, below=90e6, above=70e6, count=4):
    """Code 0 is the top band: {code: (f at 0.3 V, f at vmid, f at vdd - 0.3 V)}."""
    return {code: (top - code * step - below, top - code * step, top - code * step + above) for code in range(count)}


def test_known_answer():
    found = tuning.calibration(bands())
    assert found.cover_high == pytest.approx(5.258e9, abs=1e3)
    assert found.cover_low == pytest.approx(5.2e9 - 120e6 - 58e6, abs=1e3)
    assert found.overlap_min == pytest.approx(76e6, abs=1e3)
    assert found.window_low == pytest.approx(5.2e9 - 120e6 - 90e6, abs=1e3)
    assert found.window_high == pytest.approx(5.27e9, abs=1e3)
    assert found.reach_min == pytest.approx(70e6, abs=1e3)
    assert found.window_margin == pytest.approx(12e6, abs=1e3)


def test_window_margin_takes_the_nearer_end_in_either_order():
    uneven = bands()
    uneven[0] = (uneven[0][0], uneven[0][1], uneven[0][1] + 61e6)
    uneven[3] = (uneven[3][1] - 100e6, uneven[3][1], uneven[3][2])
    for order in (sorted(uneven), sorted(uneven, reverse=True)):
        found = tuning.calibration({code: uneven[code] for code in order})
        assert found.window_margin == pytest.approx(3e6, abs=1e3)


def test_window_inside_the_calibrated_range_reads_negative():
    short = bands()
    short[3] = (short[3][1] - 50e6, short[3][1], short[3][2])
    assert tuning.calibration(short).window_margin == pytest.approx(-8e6, abs=1e3)


def test_reach_scales_the_range():
    wide = tuning.calibration(bands(), reach=116e6)
    assert wide.cover_high == pytest.approx(5.316e9, abs=1e3)
    assert wide.overlap_min == pytest.approx(192e6, abs=1e3)


def test_gap_between_bands_reads_negative():
    assert tuning.calibration(bands(step=150e6, below=200e6, above=200e6)).overlap_min == pytest.approx(-34e6, abs=1e3)


def test_worst_of_unequal_values_in_either_order():
    uneven = bands()
    uneven[1] = (uneven[1][0], uneven[1][1], uneven[1][1] + 62e6)
    middle = uneven[2][1] + 15e6
    uneven[2] = (middle - 64e6, middle, middle + 75e6)
    for order in (sorted(uneven), sorted(uneven, reverse=True)):
        found = tuning.calibration({code: uneven[code] for code in order})
        assert found.reach_min == pytest.approx(62e6, abs=1e3)
        assert found.overlap_min == pytest.approx(116e6 - 55e6, abs=1e3)
        assert found.cover_low == pytest.approx(5.2e9 - 120e6 - 58e6, abs=1e3)


def test_ends_are_the_window_not_the_reach():
    found = tuning.calibration(bands(below=30e6, above=20e6))
    assert found.window_low > found.cover_low
    assert found.window_high < found.cover_high
    assert found.reach_min == pytest.approx(20e6, abs=1e3)


def test_swapped_window_ends_are_refused():
    swapped = bands()
    swapped[2] = swapped[2][::-1]
    with pytest.raises(MeasureError, match="does not rise"):
        tuning.calibration(swapped)


def test_bands_out_of_code_order_are_refused():
    swapped = bands()
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(MeasureError, match="out of code order"):
        tuning.calibration(swapped)


@pytest.mark.parametrize("garble", ["missing band", "two points", "nan", "negative", "text", "one band", "no reach"])
def test_missing_or_garbled_input_is_refused(garble):
    table, reach = bands(), tuning.CHECK_REACH
    if garble == "missing band":
        del table[2]
    elif garble == "two points":
        table[1] = table[1][:2]
    elif garble == "nan":
        table[1] = (table[1][0], math.nan, table[1][2])
    elif garble == "negative":
        table[3] = tuple(-value for value in table[3])
    elif garble == "text":
        table[0] = ("5.1e9", "5.2e9", "garbled")
    elif garble == "one band":
        table = {0: table[0]}
    else:
        reach = 0
    with pytest.raises((MeasureError, ValueError)):
        tuning.calibration(table, reach)


class Corner:
    vdd = 1.2


def test_search_reads_known_bands_without_a_run(monkeypatch):
    monkeypatch.setattr(tuning, "run_bands", lambda *args, **kwargs: pytest.fail("a band was run"))
    known = {code: 5.2e9 - code * 40e6 for code in range(16)}
    assert tuning.search_band(Corner(), "search", 4976.64e6, known=known) == 6
