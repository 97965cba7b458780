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


if __name__ == "__main__":
    extracted, schematic, output = map(Path, sys.argv[1:4])
    try:
        text = with_kit_params(extracted.read_text(), schematic.read_text(), "vco")
    except NetlistError as error:
        sys.exit(f"{extracted}: {error}")
    output.write_text(text)
