"""Tiny helper that writes label-only xschem schematics."""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
}
SYM = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "res": "sg13g2_pr/rppd.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
}


class Sheet:
    def __init__(self):
        self.lines = []
        self.ports = []
        self.label_count = 0
        self.names = set()

    def port(self, kind, net):
        sym = {"io": "devices/iopin.sym", "in": "devices/ipin.sym", "out": "devices/opin.sym"}[kind]
        y = -1000 + 40 * len(self.ports)
        self.ports.append(f"C {{{sym}}} -800 {y} 0 0 {{name=p{len(self.ports) + 1} lab={net}}}")

    def label(self, x, y, net, right):
        self.label_count += 1
        flip = "0 1" if right else "0 0"
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {flip} {{name=l{self.label_count} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, x, y, w, l, d, g, s, b, ng=1):
        assert name not in self.names, name
        self.names.add(name)
        self.lines.append(
            f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
        nets = {"d": d, "g": g, "s": s, "b": b}
        for pin, (dx, dy) in PINS[kind].items():
            self.label(x + dx, y + dy, nets[pin], dx > 0)

    def nmos(self, *a, **k):
        self.mos("nmos", *a, **k)

    def pmos(self, *a, **k):
        self.mos("pmos", *a, **k)

    def res(self, name, x, y, w, l, p, m, b=0):
        self.names.add(name)
        self.lines.append(
            f"C {{{SYM['res']}}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b={b} m=1}}")
        self.label(x, y - 30, p, False)
        self.label(x, y + 30, m, False)

    def cap(self, name, x, y, w, l, p, m):
        self.names.add(name)
        self.lines.append(
            f"C {{{SYM['cap']}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        self.label(x, y - 30, p, False)
        self.label(x, y + 30, m, False)

    def write(self, path):
        with open(path, "w") as f:
            f.write(HEADER)
            f.write("\n".join(self.ports + self.lines) + "\n")
