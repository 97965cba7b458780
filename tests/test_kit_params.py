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
