import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import kit_params  # noqa: E402

SCHEMATIC = """** sch_path: cells/vco.sch
.subckt vco vdd vss vctrl tankp tankn
XM1 tankp tankn tail vss sg13_lv_nmos w=336u l=0.13u ng=56 m=1
XMV1 vctrl vgp vctrl vss sg13_lv_nmos w=10u l=0.13u ng=2 m=27 rfmode=1
XCC1 tankp vgp cap_cmim w=48e-6 l=48e-6 m=1
.ends
"""

EXTRACTED = """* NGSPICE file created from vco.ext - technology: ihp-sg13g2

.subckt vco vdd vss vctrl tankp tankn
X0 a_1# tankp tankn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=6u l=0.13u M=56
X1 vctrl a_2# vctrl vss sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.13u M=54
X2 tankp a_2# cap_cmim l=48u w=48u
C0 tankp vss 12.5f
.ends
"""


def lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line[0] in "XC"}


def test_every_transistor_is_post_layout_and_the_varactor_rf():
    found = lines(kit_params.with_kit_params(EXTRACTED, SCHEMATIC, "vco"))
    assert found["X0"].endswith(" pre_layout=0")
    assert found["X1"].endswith(" pre_layout=0 rfmode=1")
    assert found["X2"] == "X2 tankp a_2# cap_cmim l=48u w=48u"
    assert found["C0"] == "C0 tankp vss 12.5f"


def test_rf_mode_needs_the_same_finger_and_ports():
    other = EXTRACTED.replace("X1 vctrl a_2# vctrl", "X1 vctrl a_2# tankp")
    with pytest.raises(kit_params.NetlistError, match="RF-mode"):
        kit_params.with_kit_params(other, SCHEMATIC, "vco")
    wider = EXTRACTED.replace("w=5u l=0.13u M=54", "w=10u l=0.13u M=27")
    with pytest.raises(kit_params.NetlistError, match="RF-mode"):
        kit_params.with_kit_params(wider, SCHEMATIC, "vco")


def test_parameters_already_set_are_refused():
    with pytest.raises(kit_params.NetlistError, match="already"):
        kit_params.with_kit_params(EXTRACTED.replace("M=56", "M=56 pre_layout=1"), SCHEMATIC, "vco")


def test_missing_cell_and_garbled_size_fail():
    with pytest.raises(kit_params.NetlistError, match="no .subckt"):
        kit_params.with_kit_params(EXTRACTED, SCHEMATIC.replace("vco", "other"), "vco")
    with pytest.raises(kit_params.NetlistError):
        kit_params.with_kit_params(EXTRACTED.replace("w=5u", "w=five"), SCHEMATIC, "vco")


# JUNCTION AREAS
MERGED = """.subckt vco vdd vss vctrl tankp tankn
X0 tankp tankn a_1# vss sg13_lv_nmos ad=9p pd=30u as=1p ps=4u w=6u l=0.13u M=3
X1 vctrl a_2# vctrl vss sg13_lv_nmos ad=200p pd=1000u as=0 ps=0 w=5u l=0.13u M=2
.ends
"""

FINGERS = """.subckt vco vdd vss vctrl tankp tankn
X0 tankp tankn a_1# vss sg13_lv_nmos ad=3p pd=10u as=1p ps=4u w=6u l=0.13u
X1 a_1# tankn tankp vss sg13_lv_nmos ad=2p pd=6u as=4p ps=8u w=6u l=0.13u
X2 tankp tankn a_1# vss sg13_lv_nmos ad=1p pd=4u as=3p ps=6u w=6u l=0.13u
X3 vctrl a_2# vctrl vss sg13_lv_nmos ad=6p pd=20u as=0 ps=0 w=5u l=0.13u
X4 vctrl a_2# vctrl vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u
.ends
"""


def parameters(line):
    return dict(word.lower().split("=") for word in line.split() if "=" in word)


def test_merged_areas_are_the_fingers_mean_on_each_net():
    found = lines(kit_params.with_finger_areas(MERGED, FINGERS))
    pair = parameters(found["X0"])
    # tankp: 3 + 4 + 1 = 8p and 10 + 8 + 4 = 22u over three fingers, a_1#: 1 + 2 + 3 and 4 + 6 + 6
    assert kit_params.number(pair["ad"]) == pytest.approx(8e-12 / 3)
    assert kit_params.number(pair["pd"]) == pytest.approx(22e-6 / 3)
    assert kit_params.number(pair["as"]) == pytest.approx(6e-12 / 3)
    assert kit_params.number(pair["ps"]) == pytest.approx(16e-6 / 3)
    assert pair["m"] == "3"
    varactor = parameters(found["X1"])
    # drain and source both on vctrl: 8p and 28u in all, split between them
    assert kit_params.number(varactor["ad"]) * 2 * 2 == pytest.approx(8e-12)
    assert kit_params.number(varactor["as"]) == kit_params.number(varactor["ad"])
    assert kit_params.number(varactor["ps"]) * 2 * 2 == pytest.approx(28e-6)


def test_swapped_merged_device_keeps_its_orientation():
    swapped = MERGED.replace("X0 tankp tankn a_1#", "X0 a_1# tankn tankp")
    pair = parameters(lines(kit_params.with_finger_areas(swapped, FINGERS))["X0"])
    assert kit_params.number(pair["ad"]) == pytest.approx(6e-12 / 3)
    assert kit_params.number(pair["as"]) == pytest.approx(8e-12 / 3)


def test_missing_or_partial_group_fails():
    with pytest.raises(kit_params.NetlistError, match="no fingers"):
        kit_params.with_finger_areas(MERGED.replace("l=0.13u M=3", "l=0.5u M=3"), FINGERS)
    with pytest.raises(kit_params.NetlistError, match="fingers against"):
        kit_params.with_finger_areas(MERGED, FINGERS.replace("X4 vctrl a_2#", "X4 vctrl a_3#"))
    with pytest.raises(kit_params.NetlistError, match="fingers against"):
        kit_params.with_finger_areas(MERGED.replace("M=3", "M=2"), FINGERS)


# RESISTOR BODIES
EXT = """node "a_9#" 10 1.0 0 0 pres 0 0
node "a_5#" 2 0.5 0 0 p 0 0
equiv "a_5#" "vbq"
device rsubckt rppd 0 0 1 1 w=100 l=19200 "vss" "a_9#" 0 0 "a_5#" 100 8600,372 "vb" 100 8600,372
"""

BODIES = """.subckt vco vb vbq vss
X0 vbq vb vss rppd l=96u w=0.5u
X1 vbq vss cap_cmim l=41u w=41u
X2 tankp vss cap_cmim l=48u w=48u
C0 a_9# vss 6f
C1 vb a_9# 2f
C2 a_9# a_8# 1f
C3 tankp a_9# 4f
.ends
"""


def test_body_capacitors_go_half_to_each_end_but_not_to_its_bulk():
    bodies = kit_params.resistor_bodies(EXT)
    assert len(bodies) == 1 and "vbq" in bodies[0][1]
    text = kit_params.with_bodies_split(BODIES.replace("C2 a_9# a_8# 1f\n", ""), bodies)
    caps = [line.split() for line in text.splitlines() if line.startswith("C")]
    femto = {frozenset((a, b)): round(kit_params.number(value) * 1e15, 6) for _, a, b, value in caps}
    assert femto == {frozenset(("vb", "vbq")): 1, frozenset(("vbq", "tankp")): 2, frozenset(("vb", "tankp")): 2}
    assert kit_params.floating(text) == []


def test_net_with_only_capacitors_is_found():
    text = kit_params.with_bodies_split(BODIES, kit_params.resistor_bodies(EXT))
    assert kit_params.floating(text) == ["a_8#"]


def test_finished_netlist_refuses_a_floating_net():
    assert "pre_layout=0" in kit_params.finished(EXTRACTED, EXTRACTED, "", SCHEMATIC, "vco")
    loose = EXTRACTED.replace(".ends", "C1 a_7# vss 1f\n.ends")
    with pytest.raises(kit_params.NetlistError, match="a_7#"):
        kit_params.finished(loose, EXTRACTED, "", SCHEMATIC, "vco")
