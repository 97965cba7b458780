#!/usr/bin/env python3
"""Write cells/bias.sch from the device table below (scratch generator)."""
import sys

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("opin", "vmid"),
         ("opin", "iref_cp"), ("opin", "iref_vco"), ("opin", "iref_div"), ("opin", "iref_out")]

# pin offsets (rotation 0)
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "res": "sg13g2_pr/rppd.sym", "cap": "sg13g2_pr/cap_cmim.sym"}

def attrs(kind, name, p):
    if kind in ("nmos", "pmos"):
        model = "sg13_lv_" + kind
        return f"name={name} l={p['l']} w={p['w']} ng={p.get('ng', 1)} m=1 model={model} spiceprefix=X"
    if kind == "res":
        return f"name={name} w={p['w']} l={p['l']} model=rppd body=sub! spiceprefix=X b=0 m=1"
    if kind == "cap":
        return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"

def build(devices, texts, path):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, (sym, lab) in enumerate(PORTS):
        out.append(f"C {{devices/{sym}.sym}} -400 {-400 + 20 * i} 0 0 {{name=p{i + 1} lab={lab}}}")
    for (x, y, txt, size) in texts:
        out.append(f"T {{{txt}}} {x} {y} 0 0 {size} {size} {{}}")
    n = 0
    for (kind, name, col, row, params, nets) in devices:
        x, y = col, row
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs(kind, name, params)}}}")
        for pin, (dx, dy) in PINS[kind].items():
            n += 1
            flip = "0 0" if dx < 0 else "0 1"
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} {flip} {{name=l{n} lab={nets[pin]}}}")
    open(path, "w").write("\n".join(out) + "\n")

if __name__ == "__main__":
    ns = {}
    exec(open(sys.argv[1]).read(), ns)
    build(ns["DEVICES"], ns.get("TEXTS", []), sys.argv[2])
