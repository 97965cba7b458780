"""Write an xschem leaf schematic from a device list (labels on pin ends)."""
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINSYM = {"io": "devices/iopin.sym", "in": "devices/ipin.sym", "out": "devices/opin.sym"}
OFFS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "res": "sg13g2_pr/rppd.sym", "cap": "sg13g2_pr/cap_cmim.sym"}


def attrs(kind, name, p):
    if kind in ("nmos", "pmos"):
        model = "sg13_lv_" + kind
        return (f"name={name} l={p.get('l', '0.13u')} w={p['w']} ng={p.get('ng', 1)} m=1 "
                f"model={model} spiceprefix=X")
    if kind == "res":
        return f"name={name} w={p['w']} l={p['l']} model=rppd body=vss spiceprefix=X b={p.get('b', 0)} m=1"
    return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"


def write(path, ports, devices, texts=()):
    out = [HEADER.rstrip("\n")]
    for i, (kind, net) in enumerate(ports):
        out.append(f"C {{{PINSYM[kind]}}} -400 {-400 + 20 * i} 0 0 {{name=p{i + 1} lab={net}}}")
    label = 0
    for kind, name, nets, params, x, y in devices:
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs(kind, name, params)}}}")
        for pin, net in nets.items():
            dx, dy = OFFS[kind][pin]
            label += 1
            flip = "0 0" if dx < 0 else "0 1"
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} {flip} {{name=l{label} lab={net}}}")
    for text, x, y in texts:
        out.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")
    open(path, "w").write("\n".join(out) + "\n")
