import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sheet

P = dict(
    wns=3.0, wps=7.5, wnw=1.0, wpw=2.0,       # starved stage
    wno=0.6, wpo=1.4, wnm=0.4, wpm=0.9, wnb=0.42, wpb=1.4, wtg=1.0,
    rf_l=48.0, cf=11.5,                        # filter R length (w 0.5u), cap side
    wpair=4.0, lpair=1.0, rdeg_l=80.0, rdeg_n=2,
    wload=6.0, lload=2.0,
    wtail=2.0, ltail=1.0, wbias=2.0, rb_l=80.0, rb_n=3,
    cint=18.3, cpre=18.3, rz_l=19.0,
)


def build(path, **over):
    p = dict(P, **over)
    s = Sheet()
    s.pins([("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "in"), ("out", "out"), ("out", "aon")])

    # ALWAYS-ON INVERTER
    s.text("ALWAYS-ON INVERTER", -60, -520)
    s.mos("p", "M1", 0, -440, 0.6, 0.13, "aon", "in", "vdd", "vdd", note="minimum, chain load")
    s.mos("n", "M2", 0, -340, 0.3, 0.13, "aon", "in", "vss", "vss")
    s.mos("p", "M3", 200, -440, 0.6, 0.13, "enb", "en", "vdd", "vdd")
    s.mos("n", "M4", 200, -340, 0.3, 0.13, "enb", "en", "vss", "vss")

    # GATE
    s.text("GATE", 340, -620)
    s.mos("p", "M5", 400, -540, 0.8, 0.13, "gate_mid", "enb", "vdd", "vdd", note="enb on top, no toggle when off")
    s.mos("p", "M6", 400, -440, 0.8, 0.13, "gated", "aon", "gate_mid", "vdd")
    s.mos("n", "M7", 400, -340, 0.3, 0.13, "gated", "aon", "vss", "vss")
    s.mos("n", "M8", 560, -340, 0.3, 0.13, "gated", "enb", "vss", "vss")

    # STARVED STAGE
    s.text("STARVED STAGE", 700, -720)
    s.mos("p", "M9", 760, -640, p["wps"], 0.13, "starve_p", "vc", "vdd", "vdd", note="one vc on both starving devices")
    s.mos("p", "M10", 760, -540, p["wpw"], 0.13, "slow", "gated", "starve_p", "vdd")
    s.mos("n", "M11", 760, -440, p["wnw"], 0.13, "slow", "gated", "starve_n", "vss")
    s.mos("n", "M12", 760, -340, p["wns"], 0.13, "starve_n", "vc", "vss", "vss")
    s.mos("p", "M36", 760, -220, 0.6, 0.13, "restored", "slow", "vdd", "vdd", note="second stage doubles the range")
    s.mos("n", "M37", 760, -120, 0.3, 0.13, "restored", "slow", "vss", "vss")
    s.mos("p", "M38", 760, 0, p["wps"], 0.13, "starve_p2", "vc", "vdd", "vdd")
    s.mos("p", "M39", 760, 100, p["wpw"], 0.13, "slow2", "restored", "starve_p2", "vdd")
    s.mos("n", "M40", 760, 200, p["wnw"], 0.13, "slow2", "restored", "starve_n2", "vss")
    s.mos("n", "M41", 760, 300, p["wns"], 0.13, "starve_n2", "vc", "vss", "vss")

    # OUTPUT
    s.text("OUTPUT", 940, -720)
    s.mos("p", "M13", 1000, -640, 0.6, 0.13, "sharp", "slow2", "vdd", "vdd", note="restores the starved edges")
    s.mos("n", "M14", 1000, -540, 0.3, 0.13, "sharp", "slow2", "vss", "vss")
    s.mos("p", "M32", 1000, -440, p["wpm"], 0.13, "drive", "sharp", "vdd", "vdd")
    s.mos("n", "M33", 1000, -340, p["wnm"], 0.13, "drive", "sharp", "vss", "vss")
    s.mos("p", "M34", 1000, -240, p["wpo"], 0.13, "out", "drive", "vdd", "vdd")
    s.mos("n", "M35", 1000, -140, p["wno"], 0.13, "out", "drive", "vss", "vss")
    s.mos("p", "M15", 1200, -640, p["wpb"], 0.13, "outb_mid", "enb", "vdd", "vdd", note="outb low when off")
    s.mos("p", "M16", 1200, -540, p["wpb"], 0.13, "outb", "out", "outb_mid", "vdd")
    s.mos("n", "M17", 1200, -440, p["wnb"], 0.13, "outb", "out", "vss", "vss")
    s.mos("n", "M18", 1360, -440, 0.3, 0.13, "outb", "enb", "vss", "vss")

    # AVERAGING FILTERS
    s.text("AVERAGING FILTERS", 1500, -720)
    s.res("R1", 1560, -600, 0.5, p["rf_l"], "out", "avg_out", note="25 k, 0.2 pF, 5 ns")
    s.cap("C1", 1560, -460, p["cf"], p["cf"], "avg_out", "vss")
    s.res("R2", 1720, -600, 0.5, p["rf_l"], "outb", "avg_outb")
    s.cap("C2", 1720, -460, p["cf"], p["cf"], "avg_outb", "vss")

    # BIAS
    s.text("BIAS", -60, 480)
    s.mos("p", "M19", 0, 580, 1.0, 0.13, "bias_top", "enb", "vdd", "vdd")
    nets = ["bias_top"] + ["bias_r%d" % k for k in range(1, p["rb_n"])] + ["bias_n"]
    for k in range(p["rb_n"]):
        s.res("R%d" % (3 + k), 20 + 120 * k, 700, 0.5, p["rb_l"], nets[k], nets[k + 1])
    base = 3 + p["rb_n"]
    s.mos("n", "M20", 0, 840, p["wbias"], p["ltail"], "bias_n", "bias_n", "vss", "vss", note="about 6 uA")
    s.mos("n", "M21", 160, 840, 0.3, 0.13, "bias_n", "enb", "vss", "vss", note="bias off with en low")

    # INTEGRATOR
    s.text("INTEGRATOR", 500, 480)
    s.mos("p", "M22", 560, 580, p["wload"], p["lload"], "mirror", "mirror", "vdd", "vdd", note="balance near mid-range vc")
    s.mos("p", "M23", 760, 580, p["wload"], p["lload"], "vc", "mirror", "vdd", "vdd")
    s.mos("n", "M24", 560, 700, p["wpair"], p["lpair"], "mirror", "avg_outb", "source_a", "vss")
    s.mos("n", "M25", 760, 700, p["wpair"], p["lpair"], "vc", "avg_out", "source_b", "vss")
    dnets = ["source_a"] + ["deg%d" % k for k in range(1, p["rdeg_n"])] + ["source_b"]
    for k in range(p["rdeg_n"]):
        s.res("R%d" % (base + k), 660 + 100 * k, 800, 0.5, p["rdeg_l"], dnets[k], dnets[k + 1],
              note="83 k degeneration" if k == 0 else None)
    s.mos("n", "M26", 560, 920, p["wtail"], p["ltail"], "source_a", "bias_n", "vss", "vss", note="tails 1:1")
    s.mos("n", "M27", 760, 920, p["wtail"], p["ltail"], "source_b", "bias_n", "vss", "vss")

    # PRESET
    s.text("PRESET", 1000, 480)
    s.res("R%d" % (base + p["rdeg_n"]), 1060, 560, 0.5, p["rz_l"], "vc", "vc_hold", note="zero for damping")
    s.cap("C3", 1060, 700, p["cint"], p["cint"], "vc_hold", "vss", note="integrator 0.5 pF")
    s.cap("C4", 1240, 700, p["cpre"], p["cpre"], "preset", "vss", note="charged to vdd while off")
    s.mos("n", "M28", 1060, 880, 0.3, 0.13, "vc", "enb", "vss", "vss")
    s.mos("p", "M29", 1240, 880, 0.3, 0.13, "preset", "en", "vdd", "vdd")
    s.mos("n", "M30", 1420, 700, p["wtg"], 0.13, "vc_hold", "en", "preset", "vss", note="charge share sets vc")
    s.mos("p", "M31", 1420, 880, 2 * p["wtg"], 0.13, "vc_hold", "enb", "preset", "vdd")
    s.write(path)


if __name__ == "__main__":
    over = {}
    for arg in sys.argv[2:]:
        key, value = arg.split("=")
        over[key] = int(value) if key.endswith("_n") else float(value)
    build(sys.argv[1], **over)
