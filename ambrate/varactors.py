import math
from collections import Counter

from . import tuning
from .measure import MeasureError

BRANCH_CELL = "varactors"
PASSIVES = ("cap_cmim", "rppd")


def _sources(text, cell):
    """{positive node: negative node} of the voltage sources in .subckt cell."""
    sources, inside = {}, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("v") and len(words) >= 3:
            sources[words[1]] = words[2]
    return sources


def _value(text):
    try:
        return tuning.spice_number(text)
    except MeasureError:
        return text


def _same(first, second):
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-6)
    return first == second


def _varactors(instances):
    return {name: entry for name, entry in instances.items()
            if "rfmode" in entry[2] and len(entry[0]) == 4 and entry[0][0] == entry[0][2] == "vctrl"}


def _describe(instances, gate_of):
    """Varactors on vctrl grouped by their gate node, after gate_of, and every coupling
    capacitor and gate resistor on those gates."""
    sides = {}
    for name, (nodes, model, parameters) in sorted(_varactors(instances).items()):
        drain, gate, source, bulk = nodes
        sides.setdefault(gate_of(gate), []).append((name, [drain, source, bulk], model, parameters))
    varactors = {name for entries in sides.values() for name, *_ in entries}
    passives, others = {}, []
    for name, (nodes, model, parameters) in sorted(instances.items()):
        if name in varactors or not set(map(gate_of, nodes)) & set(sides):
            continue
        if model in PASSIVES:
            passives[name] = (tuple(sorted(nodes[:2]) + nodes[2:]), model, {"m": "1", **parameters})
        else:
            others.append(f"{name} ({model})")
    return sides, passives, others


def _parameter_differences(label, expected, found, skip=()):
    differences = []
    for key in sorted(set(expected) | set(found)):
        if key in skip:
            continue
        if key not in found:
            differences.append(f"{label} has no {key} (the oscillator's is {expected[key]})")
        elif key not in expected:
            differences.append(f"{label} has {key}={found[key]}, which the oscillator's has not")
        elif not _same(_value(expected[key]), _value(found[key])):
            differences.append(f"{label} has {key}={found[key]} against the oscillator's {expected[key]}")
    return differences


def branch_differences(netlist_text, branch_text, cell="vco"):
    """Where the varactor branch (.subckt varactors) differs from the varactors on vctrl of
    .subckt cell in the netlist, with their coupling capacitors and gate resistors.

    A branch device may sit on a gate of its own, held from the oscillator's gate node by a
    voltage source, and the devices on one gate must sum to the oscillator's multiplier.
    """
    oscillator, oscillator_passives, oscillator_others = _describe(tuning.subckt_instances(netlist_text, cell),
                                                                   lambda node: node)
    sources = _sources(branch_text, BRANCH_CELL)
    branch, branch_passives, branch_others = _describe(tuning.subckt_instances(branch_text, BRANCH_CELL),
                                                       lambda node: sources.get(node, node))

    differences = []
    for owner, others in (("the oscillator", oscillator_others), ("the branch", branch_others)):
        if others:
            differences.append(f"{', '.join(others)} in {owner} sit on a varactor gate and are neither "
                               "coupling capacitors nor gate resistors")
    if sorted(oscillator) != sorted(branch):
        differences.append(f"the oscillator's varactors on vctrl have gates {', '.join(sorted(oscillator)) or 'none'} "
                           f"and the branch's {', '.join(sorted(branch)) or 'none'}")
    for gate in sorted(set(oscillator) & set(branch)):
        if len(oscillator[gate]) != 1:
            differences.append(f"{len(oscillator[gate])} varactors of the oscillator share gate {gate}")
            continue
        name, terminals, model, parameters = oscillator[gate][0]
        total = 0
        for _, part_terminals, part_model, part_parameters in branch[gate]:
            label = f"the branch's varactor on {gate}"
            if part_terminals != terminals or part_model != model:
                differences.append(f"{label} is {part_model} on {' '.join(part_terminals)} against the oscillator's "
                                   f"{model} on {' '.join(terminals)}")
            differences += _parameter_differences(label, parameters, part_parameters, skip=("m",))
            total += _value(part_parameters.get("m", "1"))
        multiplier = _value(parameters.get("m", "1"))
        if not _same(float(total), float(multiplier)):
            differences.append(f"the branch's devices on {gate} sum to m={total:g} against {name}'s m={multiplier:g}")

    expected = Counter((nodes, model) for nodes, model, _ in oscillator_passives.values())
    found = Counter((nodes, model) for nodes, model, _ in branch_passives.values())
    for (nodes, model), count in sorted((expected - found).items()):
        differences.append(f"the branch lacks {count} {model} on {' '.join(nodes)}")
    for (nodes, model), count in sorted((found - expected).items()):
        differences.append(f"the branch has {count} {model} on {' '.join(nodes)} more than the oscillator")
    for part, (nodes, model, parameters) in sorted(branch_passives.items()):
        matches = [entry for entry in oscillator_passives.values() if entry[:2] == (nodes, model)]
        if matches and all(_parameter_differences("", entry[2], parameters) for entry in matches):
            differences += _parameter_differences(f"branch device {part} ({model})", matches[0][2], parameters)
    return list(dict.fromkeys(differences))


def check_branch(netlist_text, branch_text, cell="vco"):
    """Raise a MeasureError that names every difference between the varactor branch and the
    oscillator of the netlist."""
    differences = branch_differences(netlist_text, branch_text, cell)
    if differences:
        raise MeasureError("the varactor branch does not match the oscillator: " + "; ".join(differences))
