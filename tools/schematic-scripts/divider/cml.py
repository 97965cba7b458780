import os
import sys, json
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen import write

S = dict(rl=1100, wd=8, wl=6, wc=8, ut=25, uc=12, wcp=4, wcn=3, rbias=20000, cc=5.2,
         rb=16000, rbb=12000, wbd=0.5, i1p=2.0, i1n=1.0, i2p=4.0, i2n=2.0, i3p=8.0, i3n=4.0)
if len(sys.argv) > 2:
    S.update(json.loads(sys.argv[2]))


def u(v):
    return f"{v:g}u"


def rlen(ohms, width):
    # length from the kit's rppd value formula (heads 70 ohm um, body 260 ohm/sq)
    w = width * 1e-6
    return f"{(ohms - 70e-6 / w) * (w + 6e-9) / 260 * 1e6:.2f}e-6"


ports = [("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "iref"), ("in", "clkp"), ("in", "clkn"), ("out", "out")]
P = lambda d, g, s: {"d": d, "g": g, "s": s, "b": "vdd"}
N = lambda d, g, s: {"d": d, "g": g, "s": s, "b": "vss"}
dev, texts = [], []


def latch(tag, x0, dp, dn, op, on, ck_track, ck_hold):
    a, b, t, s = f"{tag}data", f"{tag}hold", f"{tag}tail", f"{tag}sw"
    k = len(dev)
    dev.extend([
        ("res", f"R{tag.upper()}1", {"p": "vdd", "m": on}, {"w": "2e-6", "l": rlen(S['rl'], 2)}, x0 + 120, -420),
        ("res", f"R{tag.upper()}2", {"p": "vdd", "m": op}, {"w": "2e-6", "l": rlen(S['rl'], 2)}, x0 + 520, -420),
        ("nmos", f"M{tag.upper()}1", N(on, dp, a), {"w": u(S['wd'])}, x0, -200),
        ("nmos", f"M{tag.upper()}2", N(op, dn, a), {"w": u(S['wd'])}, x0 + 200, -200),
        ("nmos", f"M{tag.upper()}3", N(on, op, b), {"w": u(S['wl'])}, x0 + 400, -200),
        ("nmos", f"M{tag.upper()}4", N(op, on, b), {"w": u(S['wl'])}, x0 + 600, -200),
        ("nmos", f"M{tag.upper()}5", N(a, ck_track, t), {"w": u(S['wc'])}, x0 + 100, 0),
        ("nmos", f"M{tag.upper()}6", N(b, ck_hold, t), {"w": u(S['wc'])}, x0 + 500, 0),
        ("nmos", f"M{tag.upper()}7", N(t, "iref", s), {"w": u(2 * S['ut']), "l": "0.5u", "ng": S['ut']}, x0 + 300, 200),
        ("nmos", f"M{tag.upper()}8", N(s, "en", "vss"), {"w": u(S['ut']), "ng": max(1, S['ut'] // 5)}, x0 + 300, 400),
    ])


# MASTER AND SLAVE LATCHES
latch("m", 0, "sn", "sp", "mp", "mn", "ckp", "ckn")
latch("s", 900, "mp", "mn", "sp", "sn", "ckn", "ckp")
texts += [("master, tracks on ckp", 0, -560), ("slave, tracks on ckn", 900, -560),
          (f"tails {S['ut']}:1 from iref", 360, 160), (f"load {S['rl'] / 1000:g} kOhm", 160, -500)]

# BIAS
dev.extend([
    ("nmos", "MR1", N("iref", "iref", "rs"), {"w": "2u", "l": "0.5u"}, 2200, 200),
    ("nmos", "MR2", N("rs", "vdd", "vss"), {"w": "1u"}, 2200, 400),
    ("res", "RV1", {"p": "vdd", "m": "vbc"}, {"w": "0.5e-6", "l": rlen(S['rb'], 0.5)}, 2500, -200),
    ("nmos", "MR3", N("vbc", "vbc", "vbr"), {"w": u(S['wbd']), "l": "0.13u"}, 2500, 0),
    ("res", "RV4", {"p": "vbr", "m": "bs"}, {"w": "0.5e-6", "l": rlen(S['rbb'], 0.5)}, 2520, 200),
    ("nmos", "MR4", N("bs", "en", "vss"), {"w": "1u"}, 2500, 400),
])
texts += [("iref diode, switch kept on", 2120, 500), ("clock gate bias, about 0.9 V", 2460, -300)]

# CLOCK COUPLING
cw = S['cc']
dev.extend([
    ("cap", "C1", {"m": "clkp", "p": "ckp"}, {"w": u(cw), "l": u(cw)}, 2800, -300),
    ("cap", "C2", {"m": "clkn", "p": "ckn"}, {"w": u(cw), "l": u(cw)}, 3000, -300),
    ("res", "RV2", {"p": "vbc", "m": "ckp"}, {"w": "0.5e-6", "l": rlen(S['rbias'], 0.5)}, 2800, 0),
    ("res", "RV3", {"p": "vbc", "m": "ckn"}, {"w": "0.5e-6", "l": rlen(S['rbias'], 0.5)}, 3000, 0),
])
texts += [("bottom plate on the tank", 2760, -420), ("ac coupling", 2760, -460)]

# CML TO CMOS
dev.extend([
    ("pmos", "MC1", P("xd", "xd", "vdd"), {"w": u(S['wcp'])}, 3300, -300),
    ("pmos", "MC2", P("x", "xd", "vdd"), {"w": u(S['wcp'])}, 3500, -300),
    ("nmos", "MC3", N("xd", "sn", "ct"), {"w": u(S['wcn'] * 2)}, 3300, -100),
    ("nmos", "MC4", N("x", "sp", "ct"), {"w": u(S['wcn'] * 2)}, 3500, -100),
    ("nmos", "MC5", N("ct", "iref", "cs"), {"w": u(2 * S['uc']), "l": "0.5u", "ng": S['uc']}, 3400, 100),
    ("nmos", "MC6", N("cs", "en", "vss"), {"w": u(S['uc']), "ng": max(1, S['uc'] // 5)}, 3400, 300),
    ("pmos", "MC7", P("x", "en", "vdd"), {"w": "0.3u"}, 3700, -300),
    ("pmos", "MO1", P("x1", "x", "vdd"), {"w": u(S['i1p'])}, 3900, -200),
    ("nmos", "MO2", N("x1", "x", "vss"), {"w": u(S['i1n'])}, 3900, 0),
    ("pmos", "MO3", P("x2", "x1", "vdd"), {"w": u(S['i2p'])}, 4100, -200),
    ("nmos", "MO4", N("x2", "x1", "vss"), {"w": u(S['i2n'])}, 4100, 0),
    ("pmos", "MO5", P("out", "x2", "vdd"), {"w": u(S['i3p'])}, 4300, -200),
    ("nmos", "MO6", N("out", "x2", "vss"), {"w": u(S['i3n'])}, 4300, 0),
])
texts += [("holds x high when en low", 3660, -400), ("output stage", 3880, -340), (f"converter tail {S['uc']}:1", 3460, 160)]
write(sys.argv[1], ports, dev, texts)
