import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate.measure import MeasureError  # noqa: E402
from ambrate.tuning import spice_number  # noqa: E402

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)


class NetlistError(ValueError):
    pass


def number(text):
    try:
        return spice_number(text)
    except MeasureError as error:
        raise NetlistError(str(error)) from None


def joined(text):
    """Lines with SPICE continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.split("$")[0].rstrip())
    return lines


def subcircuit(lines, name):
    """(ports, body lines) of one .subckt."""
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return [word for word in words[2:] if "=" not in word], body
                body.append(inner)
            raise NetlistError(f".subckt {name} has no .ends")
    raise NetlistError(f"no .subckt {name}")


def device(line):
    """(nodes, model, parameters) of an X line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return plain[:-1], plain[-1], values


def finger(values):
    return number(values["w"]) / number(values.get("ng", "1")), number(values["l"])


def radio(ports, body):
    """What marks each RF-mode transistor of the schematic: model, finger size and its nets that are ports."""
    marks = []
    for line in body:
        if not line.lower().startswith("x"):
            continue
        nodes, model, values = device(line)
        if MOS.fullmatch(model) and values.get("rfmode") == "1":
            marks.append((model.lower(), finger(values), [node if node in ports else None for node in nodes]))
    return marks


def matches(mark, nodes, model, values):
    kind, (width, length), terminals = mark
    drawn_width, drawn_length = finger(values)
    return (model.lower() == kind and abs(drawn_width / width - 1) < 1e-3 and abs(drawn_length / length - 1) < 1e-3
            and all(want is None or want == node for want, node in zip(terminals, nodes)))


def with_kit_params(extracted, schematic, cell):
    """The extracted netlist with pre_layout=0 on every transistor, since the extraction carries
    the overlap and wiring that the models otherwise estimate, and rfmode=1 where the schematic
    has it."""
    ports, body = subcircuit(joined(schematic), cell)
    marks = radio(ports, body)
    found = [0] * len(marks)
    out = []
    for line in extracted.splitlines():
        if line.lower().startswith("x"):
            nodes, model, values = device(line)
            if MOS.fullmatch(model):
                if "pre_layout" in values or "rfmode" in values:
                    raise NetlistError(f"already set: {line}")
                line += " pre_layout=0"
                hits = [index for index, mark in enumerate(marks) if matches(mark, nodes, model, values)]
                if hits:
                    line += " rfmode=1"
                    for index in hits:
                        found[index] += 1
        out.append(line)
    if missing := [mark for mark, count in zip(marks, found) if not count]:
        raise NetlistError(f"no drawn transistor for the schematic's RF-mode devices {missing}")
    return "\n".join(out) + "\n"


def size(text):
    """A length or area rounded so that equal drawn sizes compare equal."""
    return round(number(text) * 1e12, 3)


def group(nodes, model, values):
    """What makes parallel fingers one merged device: model, gate, bulk, the unordered
    drain and source pair, w and l."""
    drain, gate, source, bulk = nodes
    return model.lower(), gate, bulk, frozenset((drain, source)), size(values["w"]), size(values["l"])


def count(values):
    return int(round(number(values.get("m", "1"))))


def junctions(fingers):
    """For each group, its finger count and the summed area and perimeter on each net."""
    groups = {}
    for line in joined(fingers):
        if not line.lower().startswith("x"):
            continue
        nodes, model, values = device(line)
        if not MOS.fullmatch(model):
            continue
        entry = groups.setdefault(group(nodes, model, values), {"fingers": 0, "area": {}, "perimeter": {}})
        fingers_here = count(values)
        entry["fingers"] += fingers_here
        for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
            for kind, key in (("area", area), ("perimeter", perimeter)):
                entry[kind][node] = entry[kind].get(node, 0.0) + fingers_here * number(values.get(key, "0"))
    return groups


def replaced(line, changes):
    words = line.split()
    for index, word in enumerate(words):
        if "=" in word and word.split("=", 1)[0].lower() in changes:
            words[index] = f"{word.split('=', 1)[0]}={changes[word.split('=', 1)[0].lower()]}"
    return " ".join(words)


def with_finger_areas(merged, fingers):
    """The merged netlist with each device's as, ad, ps and pd set to the mean over its
    fingers on each net, so that M times them gives the fingers' sum. Magic gives a net's
    leftover diffusion to one finger, and the merge would multiply it by M."""
    groups = junctions(fingers)
    used = {}
    out = []
    for line in merged.splitlines():
        if line.lower().startswith("x"):
            nodes, model, values = device(line)
            if MOS.fullmatch(model):
                key = group(nodes, model, values)
                if key not in groups:
                    raise NetlistError(f"no fingers for the merged device: {line}")
                entry = groups[key]
                used[key] = used.get(key, 0) + count(values)
                drain, source = nodes[0], nodes[2]
                share = 2 if drain == source else 1
                fingers_here = entry["fingers"] * share
                line = replaced(line, {
                    "ad": f"{entry['area'][drain] / fingers_here * 1e12:.6g}p",
                    "as": f"{entry['area'][source] / fingers_here * 1e12:.6g}p",
                    "pd": f"{entry['perimeter'][drain] / fingers_here * 1e6:.6g}u",
                    "ps": f"{entry['perimeter'][source] / fingers_here * 1e6:.6g}u",
                })
        out.append(line)
    for key, entry in groups.items():
        if used.get(key, 0) != entry["fingers"]:
            raise NetlistError(f"{entry['fingers']} fingers against {used.get(key, 0)} merged for {sorted(key[3])}, "
                               f"gate {key[1]}, {key[0]}")
    return "\n".join(out) + "\n"


def resistor_bodies(ext):
    """Body node, the two end nets and the bulk of every resistor in Magic's .ext file,
    with each name given as the set of names that Magic joins with it."""
    aliases = {}

    def find(name):
        while aliases.get(name, name) != name:
            name = aliases[name]
        return name

    devices = []
    for line in ext.splitlines():
        names = re.findall(r'"([^"]*)"', line)
        if line.startswith("equiv ") and len(names) == 2:
            aliases[find(names[0])] = find(names[1])
        elif line.startswith("device rsubckt ") and len(names) >= 4:
            devices.append(names[1:4] + names[:1])
    classes = {}
    for name in set(aliases) | set(aliases.values()) | {name for names in devices for name in names}:
        classes.setdefault(find(name), set()).add(name)
    return [[classes.get(find(name), {name}) for name in names] for names in devices]


def nodes_of(text):
    """Every net of the netlist, with the kinds of element that touch it."""
    touched = {}
    for line in joined(text):
        if line.lower().startswith("c"):
            for node in line.split()[1:3]:
                touched.setdefault(node, set()).add("capacitor")
        elif line.lower().startswith(("x", "r")):
            nodes = [word for word in line.split()[1:] if "=" not in word]
            for node in nodes[:-1]:
                touched.setdefault(node, set()).add("device")
    return touched


def with_bodies_split(text, bodies):
    """Every resistor body's capacitors moved half to each end of the resistor, except
    those to its bulk, which the kit's rppd model already carries at both ends. ext2spice
    keeps the body (pres) as a net of its own, which no device touches."""
    present = nodes_of(text)

    def one(names):
        found = [name for name in names if name in present]
        return found[0] if found else None

    weights = {}
    bulks = {}
    for body, first, second, bulk in bodies:
        body, first, second = one(body), one(first), one(second)
        if body is None:
            continue
        if first is None or second is None:
            raise NetlistError(f"resistor body {body} has an end that is not in the netlist")
        weights[body] = [(first, 0.5), (second, 0.5)]
        bulks[body] = bulk
    out = []
    for line in text.splitlines():
        words = line.split()
        if line.lower().startswith("c") and len(words) >= 4 and (words[1] in weights or words[2] in weights):
            if words[1] in bulks.get(words[2], ()) or words[2] in bulks.get(words[1], ()):
                continue
            value = number(words[3])
            parts = 0
            for a, weight_a in weights.get(words[1], [(words[1], 1.0)]):
                for b, weight_b in weights.get(words[2], [(words[2], 1.0)]):
                    if a != b:
                        parts += 1
                        out.append(f"{words[0]}_{parts} {a} {b} {value * weight_a * weight_b * 1e15:.6g}f")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def floating(text):
    """Nets that only capacitors touch, which leave an operating point singular."""
    return sorted(node for node, kinds in nodes_of(text).items() if kinds == {"capacitor"})


def finished(merged, fingers, ext, schematic, cell):
    text = with_finger_areas(merged, fingers)
    text = with_bodies_split(text, resistor_bodies(ext))
    text = with_kit_params(text, schematic, cell)
    if loose := floating(text):
        raise NetlistError(f"nets that only capacitors touch: {' '.join(loose)}")
    return text


if __name__ == "__main__":
    merged, fingers, ext, schematic, output = map(Path, sys.argv[1:6])
    try:
        text = finished(merged.read_text(), fingers.read_text(), ext.read_text(), schematic.read_text(), "vco")
    except NetlistError as error:
        sys.exit(f"{merged}: {error}")
    output.write_text(text)
