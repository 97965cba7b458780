"""Write an xschem leaf schematic from a device list (labels on pin ends, no wires)."""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINSYM = {"io": "devices/iopin.sym", "in": "devices/ipin.sym", "out": "devices/opin.sym"}


def fmt(value):
    if not isinstance(value, float):
        return str(value)
    text = "%.4g" % value
    return text.rstrip("0").rstrip(".") if "." in text else text


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def pins(self, ports):
        for k, (kind, name) in enumerate(ports):
            self.lines.append("C {%s} -400 %d 0 0 {name=p%d lab=%s}" % (PINSYM[kind], -400 + 20 * k, k + 1, name))

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, 1 if right else 0, self.labels, net))

    def text(self, words, x, y):
        self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (words, x, y))

    def mos(self, kind, name, x, y, w, l, d, g, s, b, ng=1, note=None):
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        sym = "sg13g2_pr/%s.sym" % model
        self.lines.append("C {%s} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X}"
                          % (sym, x, y, name, fmt(l), fmt(w), ng, model))
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, b, True)
        if note:
            self.text(note, x + 60, y - 45)

    def res(self, name, x, y, w, l, p, m, note=None):
        self.lines.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%se-6 l=%se-6 model=rppd body=vss spiceprefix=X b=0 m=1}"
                          % (x, y, name, fmt(w), fmt(l)))
        self.label(x, y - 30, p, True)
        self.label(x, y + 30, m, True)
        if note:
            self.text(note, x + 60, y - 45)

    def cap(self, name, x, y, w, l, top, bottom, note=None):
        self.lines.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%se-6 l=%se-6 m=1 spiceprefix=X}"
                          % (x, y, name, fmt(w), fmt(l)))
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        if note:
            self.text(note, x + 60, y - 45)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.lines) + "\n")
