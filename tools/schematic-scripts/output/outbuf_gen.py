import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sheet

P = dict(
    wn1=1.0, wp1=2.0, wn2=5.0, wp2=10.0,
    wdn=7.8, wdp=17.0, ngd=4,
    wsn=7.2, wan=4.8, wapu=3.6, wseg_pu=1.0,
    wsp=10.0, wap=8.5, wanpd=1.5, wseg_pd=0.5,
    wref=1.0, lref=0.5, wdiode_p=0.6, wmirror_p=0.3, wdiode_n=0.3,
)


def build(path, **over):
    p = dict(P, **over)
    s = Sheet()
    s.pins([("io", "vdd"), ("io", "vss"), ("in", "in"), ("in", "iref"), ("in", "obias0"), ("in", "obias1"),
            ("in", "seg0"), ("in", "seg1"), ("in", "seg2"), ("in", "seg3"), ("out", "pad")])

    # BIAS
    s.text("BIAS", -60, -700)
    s.mos("n", "M1", 0, -520, p["wref"], p["lref"], "iref", "iref", "vss", "vss", note="20 uA in")
    s.mos("n", "M2", 160, -520, p["wref"] / 2, p["lref"], "bias_p", "iref", "vss", "vss", note="low 10 uA")
    s.mos("n", "M3", 320, -520, p["wref"] / 2, p["lref"], "tap0", "iref", "vss", "vss", note="medium +10 uA")
    s.mos("n", "M4", 320, -620, 1.0, 0.13, "bias_p", "obias0", "tap0", "vss")
    s.mos("n", "M5", 480, -520, p["wref"], p["lref"], "tap1", "iref", "vss", "vss", note="high +20 uA")
    s.mos("n", "M6", 480, -620, 1.0, 0.13, "bias_p", "obias1", "tap1", "vss")
    s.mos("p", "M7", 160, -780, p["wdiode_p"], 0.13, "bias_p", "bias_p", "vdd", "vdd", note="vbp for the nor pull-ups")
    s.mos("p", "M8", 640, -780, p["wmirror_p"], 0.13, "bias_n", "bias_p", "vdd", "vdd")
    s.mos("n", "M9", 640, -620, p["wdiode_n"], 0.13, "bias_n", "bias_n", "vss", "vss", note="vbn for the nand pull-downs")

    # INPUT BUFFER AND SEGMENT ENABLES
    s.text("INPUT BUFFER", 840, -880)
    s.mos("p", "M10", 900, -780, p["wp1"], 0.13, "in_b", "in", "vdd", "vdd")
    s.mos("n", "M11", 900, -680, p["wn1"], 0.13, "in_b", "in", "vss", "vss")
    s.mos("p", "M12", 1060, -780, p["wp2"], 0.13, "data", "in_b", "vdd", "vdd")
    s.mos("n", "M13", 1060, -680, p["wn2"], 0.13, "data", "in_b", "vss", "vss")
    for k in range(4):
        x = 1220 + 160 * k
        s.mos("p", "M%d" % (14 + 2 * k), x, -780, 0.6, 0.13, "seg%d_b" % k, "seg%d" % k, "vdd", "vdd")
        s.mos("n", "M%d" % (15 + 2 * k), x, -680, 0.3, 0.13, "seg%d_b" % k, "seg%d" % k, "vss", "vss")

    # SEGMENTS
    number = 22
    for k in range(4):
        x0 = 1100 * k
        seg, segb, gp, gn = "seg%d" % k, "seg%d_b" % k, "gate_p%d" % k, "gate_n%d" % k
        s.text("SEGMENT %d" % k, x0 - 60, -380)
        names = ["M%d" % (number + j) for j in range(12)]
        number += 12
        # nand, starved pull-down
        s.mos("p", names[0], x0, -300, p["wapu"], 0.13, gp, "data", "vdd", "vdd", note="fast turn-off" if k == 0 else None)
        s.mos("p", names[1], x0 + 160, -300, p["wseg_pu"], 0.13, gp, seg, "vdd", "vdd")
        s.mos("n", names[2], x0, -180, p["wan"], 0.13, gp, "data", "nand%d_a" % k, "vss")
        s.mos("n", names[3], x0, -80, p["wan"], 0.13, "nand%d_a" % k, seg, "nand%d_b" % k, "vss")
        s.mos("n", names[4], x0, 20, p["wsn"], 0.13, "nand%d_b" % k, "bias_n", "vss", "vss", note="starved turn-on" if k == 0 else None)
        # nor, starved pull-up
        s.mos("p", names[5], x0 + 380, -300, p["wsp"], 0.13, "nor%d_b" % k, "bias_p", "vdd", "vdd")
        s.mos("p", names[6], x0 + 380, -200, p["wap"], 0.13, "nor%d_a" % k, segb, "nor%d_b" % k, "vdd")
        s.mos("p", names[7], x0 + 380, -100, p["wap"], 0.13, gn, "data", "nor%d_a" % k, "vdd")
        s.mos("n", names[8], x0 + 380, 20, p["wanpd"], 0.13, gn, "data", "vss", "vss")
        s.mos("n", names[9], x0 + 540, 20, p["wseg_pd"], 0.13, gn, segb, "vss", "vss")
        # driver
        s.mos("p", names[10], x0 + 760, -200, p["wdp"], 0.13, "pad", gp, "vdd", "vdd", ng=p["ngd"],
              note="7.8u / 17u per segment" if k == 0 else None)
        s.mos("n", names[11], x0 + 760, -60, p["wdn"], 0.13, "pad", gn, "vss", "vss", ng=p["ngd"])
    s.write(path)


if __name__ == "__main__":
    over = {}
    for arg in sys.argv[2:]:
        key, value = arg.split("=")
        over[key] = int(value) if key.startswith("ng") else float(value)
    build(sys.argv[1], **over)
