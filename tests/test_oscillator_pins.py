import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = "vdd vss en vco_fast vctrl vmid band0 band1 band2 band3 iref tankp tankn".split()
# Decks of the vco, model and loop benches that hold the oscillator, and vco_fast in each
DECKS = {"spice/loop.spice": None, "benches/vco_tb.sp": 0, "benches/oscillator.sp": 0,
         "benches/start_blocks.inc": 1, "benches/whole.sp": 0, "benches/power.sp": 0}

SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)


def lines(path):
    """Deck lines with their continuations joined."""
    joined = []
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuit_ports(path, name):
    for line in lines(path):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


def instances(path, name):
    return [line.split()[1:-1] for line in lines(path) if line.lower().startswith("x") and line.split()[-1] == name]


def test_netlist_port_order():
    netlist = ROOT / "build" / "netlist" / "vco.spice"
    if not netlist.is_file():
        pytest.skip("make netlist has not run")
    assert subcircuit_ports(netlist.relative_to(ROOT), "vco") == PORTS


@pytest.mark.parametrize("path", sorted(DECKS))
def test_decks_place_vco_fast(path):
    found = instances(path, "vco")
    if path in ("benches/whole.sp", "benches/power.sp"):
        assert not found
        return
    assert len(found) == 1
    assert len(found[0]) == len(PORTS) and found[0][PORTS.index("vco_fast")] == "vco_fast"


def test_analog_tops_carry_vco_fast():
    for top in ("ambrate_analog", "ambrate_loop"):
        ports = subcircuit_ports("spice/ambrate_analog.spice", top)
        assert ports[ports.index("vco_en") + 1] == "vco_fast"
        for path in ("benches/whole.sp", "benches/power.sp"):
            for nodes in instances(path, top):
                assert len(nodes) == len(ports) and nodes[ports.index("vco_fast")] == "vco_fast"


@pytest.mark.parametrize("path", [path for path, level in DECKS.items() if level is not None])
def test_vco_fast_level(path):
    source = [line.split() for line in lines(path) if line.split()[:2] == ["vvco_fast", "vco_fast_src"]]
    assert len(source) == 1
    assert source[0][3] == ("{vdd}" if DECKS[path] else "0")


def test_running_decks_preset_the_filtered_nodes():
    for path, prefix in (("benches/oscillator.sp", "xvco"), ("benches/whole.sp", "xana.xvco")):
        text = (ROOT / path).read_text()
        assert f"v({prefix}.vbq)={{preset_vbq}}" in text and f"v({prefix}.irefq)={{preset_irefq}}" in text


def test_filtered_presets_take_the_targets():
    targets = {"vgp": 1.15, "vgn": 1.15, "vb": 1.15, "vcasc": 0.72, "iref": 0.47}
    preset = {"vgp": 1.2, "vgn": 1.1, "vb": 1.14, "vcasc": 0.70, "iref": 0.46}
    values = loop_bench.filtered_presets(preset, targets)
    assert values["vbq"] == 1.15 and values["irefq"] == 0.47
    assert {name: values[name] for name in preset} == preset



def test_oscillator_decks_carry_no_estimated_tank_load():
    for path in DECKS:
        assert not instances(path, "wires_vco"), path


@pytest.mark.parametrize("path", ["benches/vco_tb.sp", "benches/vco_drawn_startup.sp"])
def test_startup_decks_probe_the_pair_by_the_name_given(path):
    text = (ROOT / path).read_text()
    assert ".param pair=" in text and ".param pair_schematic=" in text
    assert "@n.xvco.xm1." not in text and "@n.xvco.xm13." not in text
