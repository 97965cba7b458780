import json
import os
import sys

import klayout.db as db

# Wide-line spacing rules as the kit's text gives them. The kit's deck
# separates each metal from its own wide part with shielding, so it never
# reports a pair of two wide lines.

# kit layer map
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

# rule name, metal, key in the kit's rule figures
RULES = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")] + [
    (f"M{n}.{r}", f"Metal{n}", f"Mn_{r}") for n in (2, 3, 4, 5) for r in ("e", "f")
]

RULE_FIGURES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_figures(pdk_root):
    with open(os.path.join(pdk_root, RULE_FIGURES)) as f:
        rules = json.load(f)["drc_rules"]
    return {key: (float(rules[key]), float(rules[key + "_w"]), float(rules[key + "_cr"])) for _, _, key in RULES}


def overlap(a, b):
    # length of a's projection onto b
    d = b.d()
    length = b.length()
    if length == 0:
        return 0.0
    ux, uy = d.x / length, d.y / length
    t = [(p.x - b.p1.x) * ux + (p.y - b.p1.y) * uy for p in (a.p1, a.p2)]
    return max(0.0, min(max(t), length) - max(min(t), 0.0))


def wide_pairs(metal, space, width, run, dbu):
    # edge pairs under space with a wide line's edge over more than run
    metal = metal.merged()
    half = round(width / 2 / dbu)
    wide_edges = metal.sized(-half).sized(half).edges()
    run_dbu = round(run / dbu)
    near = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, run_dbu + 1, None)
    found = []
    for pair in near.each():
        for a, b in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(overlap(part, b) > run_dbu for part in (db.Edges(a) & wide_edges).each()):
                found.append(pair)
                break
    return found


def check(layout, figures):
    top = layout.top_cell()
    shapes = {}
    for metal, (number, datatype) in METALS.items():
        layer = layout.find_layer(number, datatype)
        shapes[metal] = db.Region() if layer is None else db.Region(top.begin_shapes_rec(layer)).merged()
    return {name: wide_pairs(shapes[metal], *figures[key], layout.dbu) for name, metal, key in RULES}


def main(gds):
    layout = db.Layout()
    layout.read(gds)
    figures = kit_figures(os.environ["PDK_ROOT"])
    total = 0
    for name, pairs in check(layout, figures).items():
        total += len(pairs)
        print(f"{name}: {len(pairs)}")
        for pair in pairs:
            box = pair.bbox().to_dtype(layout.dbu)
            print(f"  {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} space {pair.distance() * layout.dbu:.3f} um")
    print(f"wide-line spacing misses = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
