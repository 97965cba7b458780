import re
from pathlib import Path

import pytest

from test_oscillator_pins import lines, subcircuit_ports

ROOT = Path(__file__).resolve().parent.parent
TOPS = "spice/ambrate_analog.spice"
# Logic pins that leave the chip: register bus, lock and alarm
CHIP_PINS = {"cfg_addr", "cfg_wdata", "cfg_we", "cfg_rdata", "lock", "alarm"}
# Analog top's name for a bus's bits
BIT_NAMES = {"seg_en": "seg"}


def logic_ports():
    """Ports of ambrate_logic as {name: width}, from its ANSI header."""
    text = (ROOT / "rtl" / "ambrate_logic.sv").read_text()
    header = re.search(r"module\s+ambrate_logic\s*\((.*?)\);", text, re.S).group(1)
    header = re.sub(r"//[^\n]*", "", header)
    ports, width = {}, 1
    for item in header.split(","):
        words = item.split()
        declared = re.match(r"(input|output)\s+logic\s*(\[(\d+):0\])?\s*(\w+)$", " ".join(words))
        if declared:
            width = int(declared.group(3)) + 1 if declared.group(2) else 1
            name = declared.group(4)
        else:
            assert len(words) == 1, f"unparsed port item {item!r}"
            name = words[0]
        ports[name] = width
    return ports


def passing_bits():
    """The analog top's node name for each bit that passes between the two tops."""
    bits = []
    for name, width in logic_ports().items():
        if name in CHIP_PINS:
            continue
        base = BIT_NAMES.get(name, name)
        bits += [base] if width == 1 else [f"{base}{bit}" for bit in range(width)]
    return bits


def body_lines(name):
    """A top's lines between .subckt and .ends, its includes read in."""
    body, inside = [], False
    for line in lines(TOPS):
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside:
            body += lines(f"spice/{words[1]}") if words[:1] == [".include"] else [line]
    raise AssertionError(f"no .ends for {name}")


def body_nodes(name):
    """Every node of a top's instances."""
    return {node for line in body_lines(name) if line.lower().startswith("x") for node in line.split()[1:-1]}


def test_logic_header_is_read_whole():
    ports = logic_ports()
    assert ports["band"] == 4 and ports["seg_en"] == 4 and ports["cp_en"] == 1 and ports["obias"] == 2
    assert len(ports) == 23 and len(passing_bits()) == 30
    assert CHIP_PINS <= set(ports) and set(BIT_NAMES) <= set(ports)


def test_analog_top_brings_out_every_signal_of_the_logic():
    ports = subcircuit_ports(TOPS, "ambrate_analog")
    missing = [bit for bit in passing_bits() if bit not in ports]
    assert not missing, f"ambrate_analog has no port for {missing}"


@pytest.mark.parametrize("top", ["ambrate_analog", "ambrate_loop"])
def test_every_logic_signal_of_a_top_is_its_port(top):
    ports, nodes = subcircuit_ports(TOPS, top), body_nodes(top)
    inner = [bit for bit in passing_bits() if bit in nodes and bit not in ports]
    assert not inner, f"{top} keeps {inner} inside"
