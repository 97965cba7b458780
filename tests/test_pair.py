import pytest

from ambrate import tuning
from ambrate.measure import MeasureError

EXTRACTED = """* vco
.subckt vco vdd vss en tankp tankn
X0 vss bias tailgate vss sg13_lv_nmos w=2u l=0.5u m=300 pre_layout=0
X1 tankp tankn a_n6286_n540# vss sg13_lv_nmos ad=1.14p pd=6.38u w=6u l=0.13u m=56 pre_layout=0
X2 tankn a_n752_2300# cap_cmim l=3.92u w=3.92u
X3 tankn tankp a_n6286_n540# vss sg13_lv_nmos ad=1.14p pd=6.38u
+ w=6u l=0.13u m=56 pre_layout=0
X4 a_n6286_n540# en vdd vdd sg13_lv_pmos w=6u l=0.13u m=16 pre_layout=0
.ends
"""

SCHEMATIC = """.subckt divider ckp ckn
XM1 tankp tankn tail 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt vco vdd vss en tankp tankn
XM2 tankn tankp tail vss sg13_lv_nmos w=336u l=0.13u ng=56 m=1
XM1 tankp tankn tail vss sg13_lv_nmos w=336u l=0.13u ng=56 m=1
XM17 tail en vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16 m=1
.ends
"""


@pytest.mark.parametrize("text, value", [("0.13u", 0.13e-6), ("336u", 336e-6), ("1.14p", 1.14e-12), ("2meg", 2e6),
                                         ("95.99999u", 95.99999e-6), ("1e-6", 1e-6), ("56", 56.0), ("3M", 3e-3)])
def test_spice_numbers(text, value):
    assert tuning.spice_number(text) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("text", ["", "u", "six", "1..2u"])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(MeasureError):
        tuning.spice_number(text)


def test_extracted_pair_is_found_across_a_continuation_line():
    assert tuning.cross_pair(EXTRACTED) == "x1"
    instances = tuning.subckt_instances(EXTRACTED, "vco")
    assert instances["x3"][2]["m"] == "56"


def test_schematic_pair_is_found_in_its_own_subcircuit_only():
    assert tuning.cross_pair(SCHEMATIC) == "xm1"


def test_probe_names():
    assert tuning.pair_probe("x1") == {"pair": 1, "pair_schematic": 0}
    assert tuning.pair_probe("XM12") == {"pair": 12, "pair_schematic": 1}
    with pytest.raises(MeasureError):
        tuning.pair_probe("xmb2")


@pytest.mark.parametrize("change", ["no cell", "no pair", "split fingers", "no partner", "other source", "other width",
                                    "no width"])
def test_a_missing_or_doubtful_pair_is_refused(change):
    text = EXTRACTED
    if change == "no cell":
        text = text.replace(".subckt vco", ".subckt oscillator")
    elif change == "no pair":
        text = text.replace("X1 tankp tankn", "X1 tankp vdd")
    elif change == "split fingers":
        text = text.replace("X4 ", "X5 tankp tankn a_n6286_n540# vss sg13_lv_nmos w=6u l=0.13u m=1\nX4 ")
    elif change == "no partner":
        text = text.replace("X3 tankn tankp", "X3 tankn vdd")
    elif change == "other source":
        text = text.replace("X3 tankn tankp a_n6286_n540#", "X3 tankn tankp a_n1_n1#")
    elif change == "other width":
        text = text.replace("+ w=6u l=0.13u m=56", "+ w=6u l=0.13u m=28")
    else:
        text = text.replace("ad=1.14p pd=6.38u w=6u", "ad=1.14p pd=6.38u")
    with pytest.raises(MeasureError):
        tuning.cross_pair(text)
