import numpy as np
import pytest

from ambrate import spicerun
from ambrate.measure import MeasureError, read_wrdata

RC_DECK = """RC step for the runner's tests
.include "corner.spice"
.param rvalue=1k
.include "settings.spice"
vin in 0 pwl(0 0 1p 1)
r1 in out {rvalue}
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 10n 3u
wrdata wave.txt v(out)
quit
.endc
.end
"""


def corner_at(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    return spicerun.Corner("typical", 1.2, 27.0, header, netlist, folder)


# PLAIN DECKS

def test_run_deck_known_answer(tmp_path):
    corner = corner_at(tmp_path / "bench")
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    folder = spicerun.run_deck(corner, str(deck), "rc")
    wave = read_wrdata(folder / "wave.txt", ["v(out)"])
    assert np.interp(1e-6, wave["time"], wave["v(out)"]) == pytest.approx(1 - np.exp(-1), abs=0.01)
    # the run's CPU time is kept beside its outputs
    assert 0 <= float((folder / "cpu_s.txt").read_text()) < 60

    # the settings file overrides the deck's own default
    folder = spicerun.run_deck(corner, str(deck), "rc", params={"rvalue": 2000})
    wave = read_wrdata(folder / "wave.txt", ["v(out)"])
    assert np.interp(2e-6, wave["time"], wave["v(out)"]) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_run_deck_starts_in_an_empty_folder(tmp_path):
    corner = corner_at(tmp_path / "bench")
    stale = tmp_path / "bench" / "rc" / "wave.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("time v(out)\n0 0\n1e-9 1\n2e-9 1\n")
    deck = tmp_path / "none.sp"
    deck.write_text(RC_DECK.replace("tran 10n 3u\n", "tran 10n 3u\nquit\n"))
    folder = spicerun.run_deck(corner, str(deck), "rc")
    with pytest.raises(MeasureError):
        read_wrdata(folder / "wave.txt")


def test_run_deck_fails_on_an_error(tmp_path):
    corner = corner_at(tmp_path / "bench")
    deck = tmp_path / "bad.sp"
    deck.write_text(RC_DECK.replace("c1 out 0 1n", "xmissing out 0 no_such_cell"))
    with pytest.raises(spicerun.SimulationError):
        spicerun.run_deck(corner, str(deck), "bad")
