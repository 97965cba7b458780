import importlib.util
import os
from pathlib import Path

import pytest

from ambrate import model
from ambrate.model import Fit, FitError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)
BenchError = logic_bench.BenchError

NETLIST = """** sch_path: {root}/cells/{cell}.sch
.subckt {cell} vdd vss in out
*.PININFO vdd:B vss:B in:I out:O
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
"""


def write(path, text, age=0):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    if age:
        stamp = path.stat().st_mtime - age
        os.utime(path, (stamp, stamp))


@pytest.fixture
def tree(tmp_path):
    """A project with two leaf cells, an analog top, the layout sources and an extraction."""
    for cell in ("inv", "vco"):
        write(tmp_path / "cells" / f"{cell}.sch", "v {xschem version=3.4.6}\n", age=100)
        write(tmp_path / "build" / "netlist" / f"{cell}.spice", NETLIST.format(root=tmp_path, cell=cell), age=50)
    write(tmp_path / "spice" / "top.spice", "* top\n.include wires/inv.spice\n", age=100)
    write(tmp_path / "spice" / "wires" / "inv.spice", ".subckt wires_inv vss a\nC1 a vss 2f\n.ends\n", age=100)
    for name in logic_bench.LAYOUT_SOURCES:
        write(tmp_path / name, "# drawn oscillator\nbox 0 0 1 1\n", age=100)
    extraction = NETLIST.format(root=tmp_path, cell="vco").replace("w=1u", "w=1u ad=0.2p").upper()
    write(tmp_path / logic_bench.EXTRACTED["vco"], extraction, age=20)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    return tmp_path


def model_run(tree, corner="typical"):
    """A model bench folder as signoff leaves it: the cells without comments, in lower case, .ends named."""
    folder = tree / "run" / "spec" / "model" / corner
    parts = []
    for cell in ("vco", "inv"):
        source = tree / logic_bench.EXTRACTED.get(cell, f"build/netlist/{cell}.spice")
        lines = [line.lower() for line in source.read_text().splitlines() if not line.startswith("*")]
        parts += [f"* {cell}"] + [f".ends {cell}" if line == ".ends" else line for line in lines]
    write(folder / "cells.spice", "* The cells of bench model\n" + "\n".join(parts) + "\n")
    fit = model.nominal_fit()
    fit.corner = corner
    fit.cells_digest = "none: not taken into tests/cases"
    fit.save(folder / "fit.json")
    return tree / "run"


def taken(tree, corner):
    fit = model.nominal_fit()
    fit.corner = corner
    fit.cells_digest = logic_bench.cells_digest(tree)
    fit.save(logic_bench.case_file(corner, tree))


# DIGEST

def test_digest_covers_netlists_analog_top_and_layout_sources(tree):
    digest = logic_bench.cells_digest(tree)
    assert set(digest) == {"build/netlist/inv.spice", "build/netlist/vco.spice", "spice/top.spice",
                           "spice/wires/inv.spice", *logic_bench.LAYOUT_SOURCES}


def test_device_line_changes_the_digest(tree):
    before = logic_bench.cells_digest(tree)
    netlist = tree / "build" / "netlist" / "inv.spice"
    netlist.write_text(netlist.read_text().replace("w=2u", "w=2.5u"))
    after = logic_bench.cells_digest(tree)
    assert after["build/netlist/inv.spice"] != before["build/netlist/inv.spice"]
    assert {name: value for name, value in after.items() if name != "build/netlist/inv.spice"} == \
        {name: value for name, value in before.items() if name != "build/netlist/inv.spice"}


def test_comment_lines_and_spacing_leave_the_digest(tree):
    before = logic_bench.cells_digest(tree)
    netlist = tree / "build" / "netlist" / "inv.spice"
    text = netlist.read_text().replace("/cells/", "/elsewhere/cells/").replace("XM1 out", "XM1  out")
    netlist.write_text("** written again\n" + text + "\n")
    source = tree / logic_bench.LAYOUT_SOURCES[0]
    source.write_text("# comment line\n" + source.read_text())
    assert logic_bench.cells_digest(tree) == before


def test_layout_source_changes_the_digest(tree):
    before = logic_bench.cells_digest(tree)
    source = tree / "layout" / "kit_params.py"
    source.write_text(source.read_text().replace("box 0 0 1 1", "box 0 0 1 2"))
    assert logic_bench.cells_digest(tree) != before


def test_missing_netlist_fails(tree):
    (tree / "build" / "netlist" / "inv.spice").unlink()
    with pytest.raises(BenchError, match="make netlist"):
        logic_bench.cells_digest(tree)


def test_netlist_older_than_its_schematic_fails(tree):
    (tree / "cells" / "inv.sch").touch()
    with pytest.raises(BenchError, match="older than cells/inv.sch"):
        logic_bench.cells_digest(tree)


def test_missing_layout_source_fails(tree):
    (tree / "layout" / "extract.tcl").unlink()
    with pytest.raises(BenchError, match="extract.tcl"):
        logic_bench.cells_digest(tree)


# BENCH CHECK

def test_fits_with_the_trees_digest_are_taken(tree):
    for corner in logic_bench.CORNERS:
        taken(tree, corner)
    assert sorted(logic_bench.fits(tree)) == sorted(logic_bench.CORNERS)


def test_fit_with_another_digest_is_refused(tree):
    for corner in logic_bench.CORNERS:
        taken(tree, corner)
    netlist = tree / "build" / "netlist" / "inv.spice"
    netlist.write_text(netlist.read_text().replace("l=0.13u ng=1 m=1\nXM2", "l=0.15u ng=1 m=1\nXM2"))
    with pytest.raises(BenchError, match=r"other cells \(build/netlist/inv.spice differ\)"):
        logic_bench.fits(tree)


def test_fit_of_other_cells_is_refused(tree):
    fit = model.nominal_fit()
    tree_digest = logic_bench.cells_digest(tree)
    fit.cells_digest = {**tree_digest, "spice/top.spice": "0" * 64}
    with pytest.raises(BenchError, match="spice/top.spice"):
        logic_bench.check_digest(fit, "logic_fit_typical.json", tree_digest)
    fit.cells_digest = {name: value for name, value in tree_digest.items() if name != "layout/vco.tcl"}
    with pytest.raises(BenchError, match="layout/vco.tcl"):
        logic_bench.check_digest(fit, "logic_fit_typical.json", tree_digest)


def test_nominal_fit_never_stands_in(tree):
    for corner in logic_bench.CORNERS:
        taken(tree, corner)
    nominal = model.nominal_fit()
    nominal.save(logic_bench.case_file("fast", tree))
    with pytest.raises(BenchError, match="holds the nominal fit"):
        logic_bench.fits(tree)
    nominal.corner = "fast"
    nominal.save(logic_bench.case_file("fast", tree))
    with pytest.raises(BenchError, match="no digest of its cells .none: nominal, not from a simulation"):
        logic_bench.fits(tree)


def test_missing_fit_file_fails(tree):
    taken(tree, "typical")
    taken(tree, "slow")
    with pytest.raises(BenchError, match="no case fit tests/cases/logic_fit_fast.json"):
        logic_bench.fits(tree)


def test_fit_without_a_digest_field_fails(tree):
    path = logic_bench.case_file("typical", tree)
    taken(tree, "typical")
    path.write_text(path.read_text().replace('"cells_digest"', '"digest"'))
    with pytest.raises(FitError, match="cells_digest"):
        Fit.load(path)


@pytest.mark.parametrize("digest", ["sha256 of the cells", {"build/netlist/inv.spice": "abc"}, {}])
def test_malformed_digest_fails(tmp_path, digest):
    fit = model.nominal_fit()
    fit.cells_digest = digest
    with pytest.raises(FitError, match="cells_digest"):
        fit.save(tmp_path / "fit.json")


# TAKE

def test_take_writes_the_trees_digest(tree):
    logic_bench.take_fit("typical", model_run(tree), tree)
    fit = Fit.load(logic_bench.case_file("typical", tree))
    assert fit.cells_digest == logic_bench.cells_digest(tree)
    assert "--take typical" in fit.source


def test_take_refuses_a_run_on_other_netlists(tree):
    runs = model_run(tree)
    netlist = tree / "build" / "netlist" / "inv.spice"
    netlist.write_text(netlist.read_text().replace("w=2u", "w=3u"))
    with pytest.raises(BenchError, match="inv in .* is not build/netlist/inv.spice"):
        logic_bench.take_fit("typical", runs, tree)


def test_take_refuses_a_stale_extraction(tree):
    runs = model_run(tree)
    (tree / "layout" / "vco.tcl").touch()
    with pytest.raises(BenchError, match="older than layout/vco.tcl"):
        logic_bench.take_fit("typical", runs, tree)


def test_take_refuses_an_analog_top_changed_after_the_run(tree):
    runs = model_run(tree)
    stamp = (runs / "spec" / "model" / "typical" / "fit.json").stat().st_mtime + 10
    os.utime(tree / "spice" / "top.spice", (stamp, stamp))
    with pytest.raises(BenchError, match="spice/top.spice changed after"):
        logic_bench.take_fit("typical", runs, tree)
