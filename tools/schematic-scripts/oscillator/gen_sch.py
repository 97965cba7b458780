#!/usr/bin/env python3
import sys
NVAR = 18
WPAIR, NGPAIR = 320, 160
CLSB = 5.93
WSW = 24
UNIT_W, UNIT_L, NGTAIL = 2, 0.5, 200

out = []
n = {'l': 0}
def add(s): out.append(s)
def lab(x, y, net, right):
    n['l'] += 1
    add(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{n['l']} lab={net}}}")
def nmos(name, x, y, d, g, s, b, w, l, ng, rf=False):
    attr = f"name={name} l={l}u w={w}u ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X"
    if rf:
        attr += ' rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"'
    add(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{{attr}}}")
    lab(x - 20, y, g, False); lab(x + 20, y - 30, d, True); lab(x + 20, y + 30, s, True); lab(x + 20, y, b, True)
def pmos(name, x, y, d, g, s, b, w, l, ng):
    add(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X}}")
    lab(x - 20, y, g, False); lab(x + 20, y - 30, s, True); lab(x + 20, y + 30, d, True); lab(x + 20, y, b, True)
def cap(name, x, y, top, bot, w, l):
    add(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w:.2f}e-6 l={l:.2f}e-6 m=1 spiceprefix=X}}")
    lab(x, y - 30, top, True); lab(x, y + 30, bot, True)
def res(name, x, y, p, m, w, l):
    add(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w}e-6 l={l}e-6 model=rppd body=vss spiceprefix=X b=0 m=1}}")
    lab(x, y - 30, p, True); lab(x, y + 30, m, True)
def text(s, x, y):
    add(f"T {{{s}}} {x} {y} 0 0 0.3 0.3 {{}}")

add("v {xschem version=3.4.5 file_version=1.2}")
for k in "GKVSE":
    add(f"{k} {{}}")

# ports
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "vctrl"),
         ("ipin", "band0"), ("ipin", "band1"), ("ipin", "band2"), ("ipin", "band3"),
         ("ipin", "iref"), ("iopin", "tankp"), ("iopin", "tankn")]
for i, (sym, net) in enumerate(ports):
    add(f"C {{devices/{sym}.sym}} -1200 {-800 + 20 * i} 0 0 {{name=p{i + 1} lab={net}}}")

# core pair
text(f"cross-coupled pair, {WPAIR}u/0.13u each", -200, -860)
nmos("M1", -200, -700, "tankp", "tankn", "tail", "vss", WPAIR, 0.13, NGPAIR)
nmos("M2", 0, -700, "tankn", "tankp", "tail", "vss", WPAIR, 0.13, NGPAIR)

# tail and bias
text(f"tail 4 mA, {NGTAIL}:1 cascoded mirror", -1000, -500)
ul = f"{UNIT_L}"
nmos("M3", -1000, -380, "iref", "vcasc", "xref", "vss", UNIT_W, UNIT_L, 1)
nmos("M4", -1000, -260, "xref", "iref", "vss", "vss", UNIT_W, UNIT_L, 1)
nmos("M5", -800, -380, "pbias", "vcasc", "xcopy", "vss", UNIT_W, UNIT_L, 1)
nmos("M6", -800, -260, "xcopy", "iref", "vss", "vss", UNIT_W, UNIT_L, 1)
pmos("M7", -600, -380, "pbias", "pbias", "vdd", "vdd", 4, 0.5, 1)
pmos("M8", -400, -380, "vcasc", "pbias", "vdd", "vdd", 4, 0.5, 1)
nmos("M9", -400, -260, "vcasc", "vcasc", "vss", "vss", 1, 2, 1)
text("cascode bias, weak diode", -400, -200)
text("enable", -200, -540)
nmos("M10", -200, -260, "vcasc", "enb", "vss", "vss", 2, 0.13, 1)
pmos("M11", -200, -460, "enb", "en", "vdd", "vdd", 2, 0.13, 1)
nmos("M12", -200, -380, "enb", "en", "vss", "vss", 1, 0.13, 1)
nmos("M13", 0, -380, "tail", "vcasc", "ytail", "vss", UNIT_W * NGTAIL, UNIT_L, NGTAIL)
nmos("M14", 0, -260, "ytail", "iref", "vss", "vss", UNIT_W * NGTAIL, UNIT_L, NGTAIL)

# varactors
text(f"varactors, {NVAR} x 10u/0.13u a side", 300, -860)
text("split for low bulk resistance", 300, -830)
for i in range(NVAR):
    x = 300 + 160 * (i % 10); y = -700 + 160 * (i // 10)
    nmos(f"MV{2 * i}", x, y, "vctrl", "tankp", "vctrl", "vss", 10, 0.13, 2, rf=True)
    nmos(f"MV{2 * i + 1}", x, y + 340, "vctrl", "tankn", "vctrl", "vss", 10, 0.13, 2, rf=True)

# switched bank
text(f"binary bank, LSB cap {CLSB}u square, switch {WSW}u", -1000, 0)
text("switch terminals at vdd when off", -1000, 30)
for b in range(4):
    k = 2 ** b
    x0 = -1000 + 450 * b
    wc = CLSB * 2 ** (b // 2); lc = CLSB * 2 ** ((b + 1) // 2)
    pmos(f"MB{4 * b}", x0, 150, f"band{b}_n", f"band{b}", "vdd", "vdd", 2, 0.13, 1)
    nmos(f"MB{4 * b + 1}", x0, 270, f"band{b}_n", f"band{b}", "vss", "vss", 1, 0.13, 1)
    cap(f"C{2 * b}", x0 + 150, 150, "tankp", f"bank{b}p", wc, lc)
    cap(f"C{2 * b + 1}", x0 + 300, 150, "tankn", f"bank{b}n", wc, lc)
    nmos(f"MB{4 * b + 2}", x0 + 150, 300, f"bank{b}p", f"band{b}", f"bank{b}n", "vss", WSW * k, 0.13, max(1, 2 * k))
    res(f"R{2 * b}", x0 + 150, 450, f"bank{b}p", f"band{b}_n", 0.5, 38)
    res(f"R{2 * b + 1}", x0 + 300, 450, f"bank{b}n", f"band{b}_n", 0.5, 38)

open(sys.argv[1], 'w').write("\n".join(out) + "\n")
