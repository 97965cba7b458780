import sys
from sch import Sheet

RES_L = sys.argv[1] if len(sys.argv) > 1 else "20e-6"
CAP_W = sys.argv[2] if len(sys.argv) > 2 else "0"
MOSCAP_W = sys.argv[3] if len(sys.argv) > 3 else "0.85u"
QP = sys.argv[4] if len(sys.argv) > 4 else "3u"
import os
UPSCALE = float(os.environ.get("UPSCALE", "2"))
UPO_P = float(os.environ.get("UPO_P", "2"))
DNO_N = float(os.environ.get("DNO_N", "1"))
DN_CN = float(os.environ.get("DN_CN", "1"))
AN = float(os.environ.get("AN", "0.5"))
CN = float(os.environ.get("CN", "0.7"))
TGN = float(os.environ.get("TGN", "1"))
INV1N = sys.argv[5] if len(sys.argv) > 5 else "1u"
INV1P = sys.argv[6] if len(sys.argv) > 6 else "2u"

s = Sheet()
for kind, net in [("io", "vdd"), ("io", "vss"), ("in", "ref"), ("in", "fb"), ("in", "ext_clk"), ("in", "bypass"),
                  ("out", "up"), ("out", "upb"), ("out", "dn"), ("out", "dnb")]:
    s.port(kind, net)

L = "0.13u"
WN = "0.5u"
WP = "1u"


def fingers(w):
    return max(1, round(float(w.rstrip("u")) / 2.5))


def inv(name, x, y, a, out, wn=WN, wp=WP):
    s.pmos(f"M{name}p", x, y - 60, wp, L, out, a, "vdd", "vdd", ng=fingers(wp))
    s.nmos(f"M{name}n", x, y + 60, wn, L, out, a, "vss", "vss", ng=fingers(wn))


def nor2(name, x, y, a, b, out, wn=WN, wp="2u"):
    s.pmos(f"M{name}pa", x, y - 140, wp, L, f"{name}_m", a, "vdd", "vdd")
    s.pmos(f"M{name}pb", x, y - 60, wp, L, out, b, f"{name}_m", "vdd")
    s.nmos(f"M{name}na", x, y + 60, wn, L, out, a, "vss", "vss")
    s.nmos(f"M{name}nb", x + 80, y + 60, wn, L, out, b, "vss", "vss")


def aoi21(name, x, y, a, b, c, out):
    # out = not(a.b + c)
    s.pmos(f"M{name}pa", x, y - 140, "2u", L, f"{name}_m", a, "vdd", "vdd")
    s.pmos(f"M{name}pb", x + 80, y - 140, "2u", L, f"{name}_m", b, "vdd", "vdd")
    s.pmos(f"M{name}pc", x, y - 60, "2u", L, out, c, f"{name}_m", "vdd")
    s.nmos(f"M{name}na", x, y + 60, "1.5u", L, out, a, f"{name}_s", "vss")
    s.nmos(f"M{name}nb", x, y + 140, "1.5u", L, f"{name}_s", b, "vss", "vss")
    s.nmos(f"M{name}nc", x + 80, y + 60, WN, L, out, c, "vss", "vss")


def aoi22(name, x, y, a1, a2, b1, b2, out):
    # out = not(a1.a2 + b1.b2)
    s.pmos(f"M{name}pa1", x, y - 140, "2u", L, f"{name}_m", a1, "vdd", "vdd")
    s.pmos(f"M{name}pa2", x + 80, y - 140, "2u", L, f"{name}_m", a2, "vdd", "vdd")
    s.pmos(f"M{name}pb1", x, y - 60, "2u", L, out, b1, f"{name}_m", "vdd")
    s.pmos(f"M{name}pb2", x + 80, y - 60, "2u", L, out, b2, f"{name}_m", "vdd")
    s.nmos(f"M{name}na1", x, y + 60, "1u", L, out, a1, f"{name}_sa", "vss")
    s.nmos(f"M{name}na2", x, y + 140, "1u", L, f"{name}_sa", a2, "vss", "vss")
    s.nmos(f"M{name}nb1", x + 80, y + 60, "1u", L, out, b1, f"{name}_sb", "vss")
    s.nmos(f"M{name}nb2", x + 80, y + 140, "1u", L, f"{name}_sb", b2, "vss", "vss")


# FEEDBACK SELECT
inv("bypassb", -400, 300, "bypass", "bypassb")
aoi22("fbsel", -200, 300, "fb", "bypassb", "ext_clk", "bypass", "fbselb")
inv("fbclk", 0, 300, "fbselb", "clk_dn", wn="0.7u", wp="1.4u")
s.text(-200, 160, "fb when bypass low")

# REFERENCE DUMMY
aoi22("refsel", -200, -300, "ref", "vdd", "vss", "vss", "refselb")
inv("refclk", 0, -300, "refselb", "clk_up", wn="0.7u", wp="1.4u")
s.text(-200, -460, "same gate as the select, so ref and fb see equal delay")

# FLIP-FLOPS
for chan, y in (("up", -300), ("dn", 300)):
    clk = f"clk_{chan}"
    nor2(f"rin{chan}", 200, y, clk, "rst_arm", f"rin_{chan}")
    nor2(f"dis{chan}", 400, y, f"disn_{chan}", f"rin_{chan}", f"dis_{chan}")
    nor2(f"disn{chan}", 600, y, f"dis_{chan}", "rst_arm", f"disn_{chan}")
    aoi21(f"qn{chan}", 800, y, clk, f"disn_{chan}", f"q_{chan}", f"qn_{chan}")
    nor2(f"q{chan}", 1000, y, f"qn_{chan}", "rst", f"q_{chan}", wn="2u", wp=QP)
s.text(400, -480, "armed once the clock is low, reset dominant")

# RESET
nor2("pre", 600, 0, "qn_up", "qn_dn", "pre", wp="3u")
s.res("Rrst", 800, 0, "1e-6", RES_L, "pre", "delay")
if CAP_W != "0":
    s.cap("Crst", 900, 0, CAP_W, CAP_W, "delay", "vss")
if MOSCAP_W != "0":
    s.pmos("Mcap", 900, 150, MOSCAP_W, "1u", "vdd", "delay", "vdd", "vdd")
s.text(820, 50, "rppd into PMOS gate capacitance, which tracks the corners better than MIM")
inv("rstb", 1000, 0, "delay", "rstb", wn=INV1N, wp=INV1P)
inv("rst", 1150, 0, "rstb", "rst", wn="2u", wp="4u")
inv("rstarm", 1300, 0, "rstb", "rst_arm")
s.text(1150, 80, "rst drives the output latches only")

# OUTPUT DRIVERS
drive = {
    "up": dict(o=(float(os.environ.get("UON", "6")), float(os.environ.get("UOP", "1.4"))),
               c=(float(os.environ.get("UCN", "6")), float(os.environ.get("UCP", "1.4")))),
    "dn": dict(o=(float(os.environ.get("DON", "0.4")), float(os.environ.get("DOP", "10"))),
               c=(float(os.environ.get("DCN", "0.4")), float(os.environ.get("DCP", "10")))),
}
for chan, y in (("up", -300), ("dn", 300)):
    q = f"q_{chan}"
    on, op = drive[chan]["o"]
    cn, cp = drive[chan]["c"]
    inv(f"{chan}a", 1200, y - 100, q, f"{chan}_a", wn="0.7u", wp="1.4u")
    inv(f"{chan}o", 1350, y - 100, f"{chan}_a", chan, wn=f"{on}u", wp=f"{op}u")
    inv(f"{chan}c", 1200, y + 100, q, f"{chan}_c", wn=f"{cn}u", wp=f"{cp}u")
    s.nmos(f"M{chan}tn", 1350, y + 160, "1.5u", L, f"{chan}_c", "vdd", f"{chan}b", "vss")
    s.pmos(f"M{chan}tp", 1450, y + 160, "3u", L, f"{chan}_c", "vss", f"{chan}b", "vdd")
s.text(1200, -600, "pass gate matches the second inverter")
s.text(1200, -640, "up pair crosses low, dn pair crosses high, make before break")

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells", "pfd.sch"))
