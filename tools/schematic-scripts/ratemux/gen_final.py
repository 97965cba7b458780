#!/usr/bin/env python3
"""Writes cells/ratemux.sch to standard output."""
import sys

S = dict(
    ck_n=0.6, ck_p=1.2,        # first local clock inverter
    ck2_n=0.6, ck2_p=1.2,      # second local clock inverter
    tg_n=0.3, tg_p=0.3,        # transmission gates
    lg_n=0.3, lg_p=0.4,        # nand2/nor2 in the latches
    nor_p=0.6,                 # nor2 pmos stack, first flop
    nor2_p=2.0,                # nor2 pmos stack, second flop (drives the enable)
    lt_n=0.3, lt_p=0.6,        # enable latch, tap inverter
    lf_n=0.15, lf_p=0.3,       # enable latch, feedback inverter
    ltg_n=0.6, ltg_p=0.6,      # enable latch, pass gate
    fl_n=0.6, fl_p=0.8,        # second flop master nand
    ftg_n=0.6, ftg_p=0.6,      # second flop slave pass gate
    fb_n=0.15, fb_p=0.15,      # clocked feedback inverters
    il_n=0.15, il_p=0.45,        # interlock nor3 (pmos stack)
    na_n=1.2, na_p=1.0, na_en_p=0.3,  # gating nand2
    o_n=2.2, o_p=1.6,          # output nand3
)

lines = []
dev = [0]
lab = [0]


def label(x, y, net, right):
    lab[0] += 1
    rot = "0 1" if right else "0 0"
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {{name=l{lab[0]} lab={net}}}")


def fmt(w):
    return f"{w:g}u"


def mos(kind, x, y, d, g, s, w):
    dev[0] += 1
    if kind == "n":
        lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name=M{dev[0]} l=0.13u w={fmt(w)} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}")
        label(x + 20, y - 30, d, True)
        label(x + 20, y + 30, s, True)
        label(x + 20, y, "vss", True)
    else:
        lines.append(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name=M{dev[0]} l=0.13u w={fmt(w)} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}}")
        label(x + 20, y - 30, s, True)
        label(x + 20, y + 30, d, True)
        label(x + 20, y, "vdd", True)
    label(x - 20, y, g, False)


def text(x, y, t):
    lines.append(f"T {{{t}}} {x} {y} 0 0 0.2 0.2 {{}}")


# gates: pmos above y, nmos below, 120 between columns of one gate
def inv(x, y, a, o, wn, wp):
    mos("p", x, y - 60, o, a, "vdd", wp)
    mos("n", x, y + 60, o, a, "vss", wn)


def nand2(x, y, a, b, o, wn, wp, wpb=None):
    # a drives the device next to the output
    mos("p", x, y - 60, o, a, "vdd", wp)
    mos("p", x + 120, y - 60, o, b, "vdd", wpb or wp)
    mos("n", x, y + 60, o, a, o + "_nmid", wn)
    mos("n", x, y + 140, o + "_nmid", b, "vss", wn)


def nor2(x, y, a, b, o, wn, wp):
    mos("p", x, y - 140, o + "_pmid", b, "vdd", wp)
    mos("p", x, y - 60, o, a, o + "_pmid", wp)
    mos("n", x, y + 60, o, a, "vss", wn)
    mos("n", x + 120, y + 60, o, b, "vss", wn)


def nor3(x, y, a, b, c, o, wn, wp):
    mos("p", x, y - 220, o + "_pmid2", c, "vdd", wp)
    mos("p", x, y - 140, o + "_pmid1", b, o + "_pmid2", wp)
    mos("p", x, y - 60, o, a, o + "_pmid1", wp)
    mos("n", x, y + 60, o, a, "vss", wn)
    mos("n", x + 120, y + 60, o, b, "vss", wn)
    mos("n", x + 240, y + 60, o, c, "vss", wn)


def nand3(x, y, a, b, c, o, wn, wp):
    mos("p", x, y - 60, o, a, "vdd", wp)
    mos("p", x + 120, y - 60, o, b, "vdd", wp)
    mos("p", x + 240, y - 60, o, c, "vdd", wp)
    mos("n", x, y + 60, o, a, o + "_nmid1", wn)
    mos("n", x, y + 140, o + "_nmid1", b, o + "_nmid2", wn)
    mos("n", x, y + 220, o + "_nmid2", c, "vss", wn)


def tgate(x, y, a, o, gn, gp, wn, wp):
    mos("p", x, y - 60, o, gp, a, wp)
    mos("n", x, y + 60, o, gn, a, wn)


def cinv(x, y, a, o, en, enb, wn, wp):
    # clocked inverter, clock devices next to the output
    mos("p", x, y - 140, o + "_pmid", a, "vdd", wp)
    mos("p", x, y - 60, o, enb, o + "_pmid", wp)
    mos("n", x, y + 60, o, en, o + "_nmid", wn)
    mos("n", x, y + 140, o + "_nmid", a, "vss", wn)


def flop(x, y, i, k, d, nor_p, fast=False):
    """Rising-edge master-slave flip-flop with asynchronous clear."""
    ckn, ckp = f"ckn_{i}", f"ckp_{i}"
    a, b, c, q = f"a{k}_{i}", f"b{k}_{i}", f"c{k}_{i}", f"q{k}_{i}"
    tgate(x, y, d, a, ckn, ckp, S["tg_n"], S["tg_p"])
    wn, wp = (S["fl_n"], S["fl_p"]) if fast else (S["lg_n"], S["lg_p"])
    nand2(x + 160, y, a, "rst_n", b, wn, wp)
    cinv(x + 440, y, b, a, ckp, ckn, S["fb_n"], S["fb_p"])
    wn, wp = (S["ftg_n"], S["ftg_p"]) if fast else (S["tg_n"], S["tg_p"])
    tgate(x + 600, y, b, c, ckp, ckn, wn, wp)
    nor2(x + 760, y, c, "rst", q, S["lg_n"], nor_p)
    cinv(x + 1040, y, q, c, ckn, ckp, S["fb_n"], S["fb_p"])


hdr = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}"""

ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "rst_n"),
         ("ipin", "sel0"), ("ipin", "sel1"), ("ipin", "sel2"),
         ("ipin", "in0"), ("ipin", "in1"), ("ipin", "in2"),
         ("ipin", "ck0"), ("ipin", "ck1"), ("ipin", "ck2"), ("opin", "out")]
for n, (kind, name) in enumerate(ports):
    lines.append(f"C {{devices/{kind}.sym}} -600 {-800 + 20 * n} 0 0 {{name=p{n + 1} lab={name}}}")

# shared clear
text(-260, -800, "CLEAR")
inv(-200, -650, "rst_n", "rst", S["lg_n"], S["lg_p"])

for i in range(3):
    y0 = 700 * i
    others = [j for j in range(3) if j != i]
    text(-400, y0 - 300, f"CHANNEL {i}")
    inv(-400, y0 - 100, f"ck{i}", f"ckn_{i}", S["ck_n"], S["ck_p"])
    inv(-280, y0 - 100, f"ckn_{i}", f"ckp_{i}", S["ck2_n"], S["ck2_p"])
    inv(-160, y0 - 100, f"sel{i}", f"selb_{i}", S["lg_n"], S["lg_p"])
    nor3(-40, y0 - 100, f"selb_{i}", f"q2_{others[0]}", f"q2_{others[1]}", f"d1_{i}",
         S["il_n"], S["il_p"])
    text(360, y0 - 300, "FLOP 1")
    text(1600, y0 - 300, "FLOP 2")
    text(2840, y0 - 300, "ENABLE LATCH")
    if i == 0:
        text(-60, y0 - 400, "loads only while the others are off")
        text(-420, y0 + 20, "one gate on ck")
        text(2360, y0 + 20, "2u pmos, drives the enable")
        text(2840, y0 + 100, "holds the enable while the tap is high")
        text(2840, y0 + 130, "because ck leads the tap buffer output")
    flop(360, y0 - 100, i, 1, f"d1_{i}", S["nor_p"])
    flop(1600, y0 - 100, i, 2, f"q1_{i}", S["nor2_p"], fast=True)
    inv(2840, y0 - 100, f"in{i}", f"inb_{i}", S["lt_n"], S["lt_p"])
    tgate(2960, y0 - 100, f"q2_{i}", f"en_{i}", f"inb_{i}", f"in{i}", S["ltg_n"], S["ltg_p"])
    inv(3080, y0 - 100, f"en_{i}", f"enb_{i}", S["lf_n"], S["lf_p"])
    cinv(3200, y0 - 100, f"enb_{i}", f"en_{i}", f"in{i}", f"inb_{i}", S["fb_n"], S["fb_p"])
    nand2(3360, y0 - 100, f"in{i}", f"en_{i}", f"gated_{i}", S["na_n"], S["na_p"], S["na_en_p"])

text(3620, -460, "OUTPUT OR")
text(3620, 520, "2.2u stack for equal edges")
nand3(3680, 200, "gated_0", "gated_1", "gated_2", "out", S["o_n"], S["o_p"])

sys.stdout.write(hdr + "\n" + "\n".join(lines) + "\n")
sys.stderr.write(f"{dev[0]} transistors\n")
