from pathlib import Path

import pytest

from ambrate import varactors
from ambrate.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

OSCILLATOR = """* vco
.subckt vco vdd vss vctrl tankp tankn
X1 tankp tankn tail vss sg13_lv_nmos w=6u l=0.13u M=56 pre_layout=0
X7 vctrl vgp vctrl vss sg13_lv_nmos ad=2.5p pd=19u as=2.5p ps=19u w=5u l=0.14u
+ M=6 pre_layout=0 rfmode=1
X9 vctrl vgn vctrl vss sg13_lv_nmos ad=0.66p pd=4u as=0.66p ps=4u w=5u l=0.14u M=6 pre_layout=0 rfmode=1
X53 vgp vbq vss rppd l=96u w=0.5u
X69 vgn vbq vss rppd l=96u w=0.5u
X73 tankp vgp cap_cmim l=48u w=48u
X87 tankn vgn cap_cmim l=48u w=48u
C118 vgn vctrl 21.4f
.ends
"""

BRANCH = """* branch
.subckt varactors vctrl vbq tankp tankn vss swing=0
xbiasp vgp vbq vss rppd l=96u w=0.5u
xbiasn vbq vgn vss rppd l=96u w=0.5u
xcouplep tankp vgp cap_cmim l=48u w=48u
xcouplen tankn vgn cap_cmim l=48u w=48u
vswingp1 vgp1 vgp {0.8*swing}
xvaractorp1 vctrl vgp1 vctrl vss sg13_lv_nmos ad=2.5p pd=19u as=2.5p ps=19u w=5u l=0.14u m=4 pre_layout=0 rfmode=1
vswingp2 vgp2 vgp {0.2*swing}
xvaractorp2 vctrl vgp2 vctrl vss sg13_lv_nmos ad=2.5p pd=19u as=2.5p ps=19u w=5u l=0.14u m=2 pre_layout=0 rfmode=1
vswingn1 vgn1 vgn {-0.5*swing}
xvaractorn1 vctrl vgn1 vctrl vss sg13_lv_nmos ad=0.66p pd=4u as=0.66p ps=4u w=5u l=0.14u m=6 pre_layout=0 rfmode=1
.ends varactors
"""


def test_a_matching_branch_passes():
    assert varactors.branch_differences(OSCILLATOR, BRANCH) == []
    varactors.check_branch(OSCILLATOR, BRANCH)


def test_the_project_branch_matches_its_own_description():
    text = (ROOT / "spice" / "varactors.spice").read_text()
    oscillator = text.replace(".subckt varactors vctrl vbq tankp tankn vss swing=0", ".subckt vco vctrl vbq tankp tankn vss")
    oscillator = "\n".join(line for line in oscillator.splitlines()
                           if not line.startswith(("vswing", "xvaractorp2", "xvaractorp3", "xvaractorn2", "xvaractorn3")))
    oscillator = oscillator.replace("vgp1", "vgp").replace("vgn1", "vgn").replace("m=18", "m=54")
    assert varactors.branch_differences(oscillator, text) == []


@pytest.mark.parametrize("change, named", [
    (("X9 vctrl vgn vctrl vss sg13_lv_nmos ad=0.66p pd=4u as=0.66p ps=4u w=5u",
      "X9 vctrl vgn vctrl vss sg13_lv_nmos ad=0.66p pd=4u as=0.66p ps=4u w=6u"), "w=5u against the oscillator's 6u"),
    (("w=5u l=0.14u\n+ M=6", "w=5u l=0.15u\n+ M=6"), "l=0.14u against the oscillator's 0.15u"),
    (("w=5u l=0.14u\n+ M=6", "w=5u l=0.14u\n+ M=9"), "sum to m=6 against x7's m=9"),
    (("ad=0.66p pd=4u as=0.66p", "ad=0.7p pd=4u as=0.66p"), "ad=0.66p against the oscillator's 0.7p"),
    (("ps=19u", "ps=20u"), "ps=19u against the oscillator's 20u"),
    (("X87 tankn vgn cap_cmim l=48u w=48u", "X87 tankn vgn cap_cmim l=40u w=48u"), "l=48u against the oscillator's 40u"),
    (("X53 vgp vbq vss rppd l=96u w=0.5u", "X53 vgp vbq vss rppd l=96u w=1u"), "w=0.5u against the oscillator's 1u"),
    (("X73 tankp vgp cap_cmim l=48u w=48u", "X73 tankp vgp cap_cmim l=48u w=48u m=2"), "m=1 against the oscillator's 2"),
    (("X87 tankn vgn cap_cmim l=48u w=48u\n", ""), "has 1 cap_cmim on tankn vgn more than the oscillator"),
    (("X69 vgn vbq vss rppd l=96u w=0.5u\n", ""), "has 1 rppd on vbq vgn vss more than the oscillator"),
    (("X9 vctrl vgn vctrl vss", "X9 vctrl vgx vctrl vss"), "have gates vgp, vgx and the branch's vgn, vgp"),
    (("X9 vctrl", "X9 vss"), "have gates vgp and the branch's vgn, vgp"),
    (("C118", "X10 vctrl vgq vctrl vss sg13_lv_nmos w=5u l=0.14u m=6 rfmode=1\nC118"),
     "have gates vgn, vgp, vgq and the branch's vgn, vgp"),
    (("C118", "X10 vctrl vgp vctrl vss sg13_lv_nmos w=5u l=0.14u m=6 rfmode=1\nC118"), "2 varactors of the oscillator share gate vgp"),
    (("C118", "X11 vgp en vss vss sg13_lv_nmos w=1u l=0.13u\nC118"), "x11 (sg13_lv_nmos) in the oscillator sit on a varactor gate"),
    (("C118", "X12 vgp vbq vss rppd l=96u w=0.5u\nC118"), "the branch lacks 1 rppd on vbq vgp vss"),
    (("X73 tankp vgp cap_cmim", "X73 tankn vgp cap_cmim"), "the branch lacks 1 cap_cmim on tankn vgp"),
])
def test_a_changed_oscillator_is_named(change, named):
    old, new = change
    assert old in OSCILLATOR
    oscillator = OSCILLATOR.replace(old, new)
    with pytest.raises(MeasureError, match="the varactor branch does not match the oscillator") as error:
        varactors.check_branch(oscillator, BRANCH)
    assert named in str(error.value)


@pytest.mark.parametrize("change, named", [
    (("vswingn1 vgn1 vgn", "vswingn1 vgn1 vgx"), "the branch's vgp, vgx"),
    (("vswingp2 vgp2 vgp {0.2*swing}\n", ""), "the branch's vgn, vgp, vgp2"),
    (("xvaractorp2 vctrl vgp2 vctrl vss sg13_lv_nmos", "xvaractorp2 vctrl vgp2 vctrl vss sg13_lv_pmos"),
     "is sg13_lv_pmos on vctrl vctrl vss against the oscillator's sg13_lv_nmos"),
    (("rfmode=1\nvswingn1", "rfmode=1 ng=2\nvswingn1"), "has ng=2, which the oscillator's has not"),
    (("pre_layout=0 rfmode=1\n.ends", "rfmode=1\n.ends"), "has no pre_layout (the oscillator's is 0)"),
])
def test_a_changed_branch_is_named(change, named):
    old, new = change
    assert old in BRANCH
    with pytest.raises(MeasureError) as error:
        varactors.check_branch(OSCILLATOR, BRANCH.replace(old, new))
    assert named in str(error.value)


def test_a_netlist_without_the_cell_is_refused():
    with pytest.raises(MeasureError, match="no .subckt vco"):
        varactors.check_branch(OSCILLATOR.replace("subckt vco", "subckt osc"), BRANCH)
