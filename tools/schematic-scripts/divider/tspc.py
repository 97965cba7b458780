import os
import sys, json
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen import write

S = dict(p1=2.0, p2=2.0, n1=0.6, p3=1.5, n2=2.0, n3=2.0, p4=2.0, n4=1.5, n5=1.5,
         bp1=1.0, bn1=1.0, bp2=3.0, bn2=1.5)
if len(sys.argv) > 2:
    S.update(json.loads(sys.argv[2]))


def w(v):
    return f"{v:g}u"


ports = [("io", "vdd"), ("io", "vss"), ("in", "clk"), ("out", "q")]
P = lambda d, g, s: {"d": d, "g": g, "s": s, "b": "vdd"}
N = lambda d, g, s: {"d": d, "g": g, "s": s, "b": "vss"}
dev = [
    ("pmos", "M1", P("n1", "qb", "vdd"), {"w": w(S["p1"])}, 0, -200),
    ("pmos", "M2", P("x", "clk", "n1"), {"w": w(S["p2"])}, 0, 0),
    ("nmos", "M3", N("x", "qb", "vss"), {"w": w(S["n1"])}, 0, 200),
    ("pmos", "M4", P("y", "clk", "vdd"), {"w": w(S["p3"])}, 250, -200),
    ("nmos", "M5", N("y", "x", "n2"), {"w": w(S["n2"])}, 250, 0),
    ("nmos", "M6", N("n2", "clk", "vss"), {"w": w(S["n3"])}, 250, 200),
    ("pmos", "M7", P("qb", "y", "vdd"), {"w": w(S["p4"])}, 500, -200),
    ("nmos", "M8", N("qb", "clk", "n3"), {"w": w(S["n4"])}, 500, 0),
    ("nmos", "M9", N("n3", "y", "vss"), {"w": w(S["n5"])}, 500, 200),
    ("pmos", "M10", P("qi", "qb", "vdd"), {"w": w(S["bp1"])}, 750, -100),
    ("nmos", "M11", N("qi", "qb", "vss"), {"w": w(S["bn1"])}, 750, 100),
    ("pmos", "M12", P("q", "qi", "vdd"), {"w": w(S["bp2"])}, 1000, -100),
    ("nmos", "M13", N("q", "qi", "vss"), {"w": w(S["bn2"])}, 1000, 100),
]
texts = [("precharge x", -60, -300), ("evaluate y", 190, -300), ("hold qb, fed back", 440, -300),
         ("buffer skewed for late rise", 740, -300)]
write(sys.argv[1], ports, dev, texts)
