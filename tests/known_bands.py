import pytest

# Synthetic bands of the two oscillator bench tests: band 0 at TOP at vmid, each code STEP lower
TOP = 5150e6
STEP = 19e6


def check_cover(printed, tuning_frequency):
    """Cover, overlap and window figures of the synthetic bands, as the vco and drawn benches print them."""
    # lowest vmid less 58 MHz, and the lowest frequency at 0.3 V
    cover_low, window_low = TOP - 15 * STEP - 58e6, tuning_frequency(15, 0.3)
    cover_high, window_high = TOP + 58e6, tuning_frequency(0, 0.9)
    assert printed["cover_low_ghz"] == pytest.approx(cover_low / 1e9, abs=1e-5)
    assert printed["cover_high_ghz"] == pytest.approx(cover_high / 1e9, abs=1e-5)
    assert printed["overlap_min_mhz"] == pytest.approx(116 - 19, abs=0.01)
    assert printed["window_margin_mhz"] == pytest.approx(min(cover_low - window_low, window_high - cover_high) / 1e6,
                                                         abs=0.01)


def check_gains(printed):
    """Band nearest the target and the gains of 215, 260 and 305 MHz/V at the three lock points."""
    assert printed["nearest_band"] == 9
    assert printed["kvco_low_mhz_per_v"] == pytest.approx(215, rel=1e-3)
    assert printed["kvco_mid_mhz_per_v"] == pytest.approx(260, rel=1e-3)
    assert printed["kvco_high_mhz_per_v"] == pytest.approx(305, rel=1e-3)
    assert printed["kvco_min_mhz_per_v"] == pytest.approx(215, rel=1e-3)
