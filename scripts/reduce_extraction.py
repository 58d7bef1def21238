"""Merge the fingers of an rc-extracted block into its schematic devices and reduce its strap meshes."""
import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy

MOS_PREFIX = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")
ROLES = "dgsb"

# a reduced branch is left out when its conductance is under this fraction of the total conductance at either
# of its two nodes
NEGLIGIBLE = 1e-6


class ReduceError(Exception):
    pass


def number(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in ("meg", "a", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scale[suffix]
    return float(lowered)


def parent(node):
    return node.split("__", 1)[0]


def default_extraction(tech_path):
    """Lines of a Magic tech file's extract section that hold in the default style variant, as word lists."""
    try:
        lines = Path(tech_path).read_text().splitlines()
    except OSError as problem:
        raise ReduceError(f"tech file: {problem}") from None
    kept = []
    section = None
    variants = "*"
    for raw in lines:
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if section is None and len(words) == 1:
            section = words[0]
            variants = "*"
        elif words == ["end"]:
            section = None
        elif section != "extract":
            continue
        elif words[0] in ("style", "variants"):
            variants = "*" if words[0] == "style" else "".join(words[1:])
        elif variants == "*" or "()" in variants.split(","):
            kept.append(words)
    if not kept:
        raise ReduceError(f"{tech_path}: no extract section")
    return kept


def poly_sheet_resistance(tech_path):
    """Magic's poly sheet resistance in ohm a square, from the default extraction style of the tech file."""
    values = set()
    for words in default_extraction(tech_path):
        if words[:2] == ["resist", "(allpolynonres)/active"]:
            try:
                values.add(float(words[2]) / 1000.0)
            except (IndexError, ValueError):
                raise ReduceError(f"{tech_path}: poly resistance is not a number: {' '.join(words)}") from None
    if len(values) != 1:
        raise ReduceError(f"{tech_path}: {len(values)} poly sheet resistances in the default extraction style")
    return values.pop()


def read_subckt(path):
    """The one subcircuit of a netlist: name, ports and element lines, with continuations joined."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ReduceError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ReduceError(f"{path}: {len(heads)} subcircuits, expected one")
    start = heads[0]
    ends = [index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise ReduceError(f"{path}: no .ends")
    words = lines[start].split()
    if len(words) < 2:
        raise ReduceError(f"{path}: subcircuit without a name")
    return words[1], words[2:], lines[start + 1 : ends[0]]


def split_device(line):
    words = line.split()
    nodes, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise ReduceError(f"no model in: {line}")
    return words[0], nodes[:-1], nodes[-1], params


def value(params, key, line):
    if key not in params:
        raise ReduceError(f"no {key} in: {line}")
    try:
        return number(params[key])
    except ValueError:
        raise ReduceError(f"{key} is not a number in: {line}") from None


def is_mos(model):
    return model.startswith(MOS_PREFIX)


def shorted(nodes):
    drain, gate, source = (parent(node) for node in nodes[:3])
    return drain == gate == source


def mos_key(model, nodes, length):
    drain, gate, source, body = (parent(node) for node in nodes)
    return model, round(length, 9), gate, body, frozenset((drain, source))


class Bank:
    """Schematic devices that the extraction cannot tell apart (same model, length and nets), and their fingers."""

    def __init__(self, key):
        self.key = key
        self.devices = []
        self.fingers = []

    @property
    def label(self):
        return "_".join(device["name"] for device in self.devices)

    @property
    def nets(self):
        return [parent(node) for node in self.devices[0]["nodes"]]


def schematic_banks(lines):
    banks = {}
    for line in lines:
        if line[0] in "cCrRlL":
            raise ReduceError(f"ideal element in the schematic: {line}")
        if line[0] not in "xX":
            continue
        name, nodes, model, params = split_device(line)
        if not is_mos(model):
            continue
        if len(nodes) != 4:
            raise ReduceError(f"{name}: {len(nodes)} terminals, expected four")
        if shorted(nodes):
            continue
        key = mos_key(model, nodes, value(params, "l", line))
        device = {"name": name, "nodes": nodes, "model": model, "params": params,
                  "width": value(params, "w", line)}
        banks.setdefault(key, Bank(key)).devices.append(device)
    return banks


def parse_extraction(lines, banks):
    resistors = defaultdict(list)
    capacitors = []
    passives = []
    fingers = []
    seen = set()
    for line in lines:
        kind = line[0].lower()
        words = line.split()
        if kind == "r":
            if len(words) < 4:
                raise ReduceError(f"short resistor line: {line}")
            first, second = words[1], words[2]
            if parent(first) != parent(second):
                raise ReduceError(f"resistor between nets: {line}")
            try:
                ohms = number(words[3])
            except ValueError:
                raise ReduceError(f"resistor value is not a number: {line}") from None
            if ohms <= 0:
                raise ReduceError(f"resistor of {ohms:g} ohm: {line}")
            resistors[parent(first)].append((first, second, ohms))
        elif kind == "c":
            if len(words) < 4:
                raise ReduceError(f"short capacitor line: {line}")
            try:
                capacitors.append((words[0], words[1], words[2], number(words[3])))
            except ValueError:
                raise ReduceError(f"capacitor value is not a number: {line}") from None
        elif kind == "x":
            name, nodes, model, params = split_device(line)
            if not is_mos(model):
                passives.append((name, nodes, model, params))
                continue
            if len(nodes) != 4:
                raise ReduceError(f"finger {name}: {len(nodes)} terminals, expected four")
            finger = {"name": name, "nodes": nodes, "model": model, "params": params, "line": line,
                      "width": value(params, "w", line), "length": value(params, "l", line)}
            if name in seen:
                raise ReduceError(f"finger {name} appears twice")
            seen.add(name)
            fingers.append(finger)
            if shorted(nodes):
                continue
            key = mos_key(model, nodes, finger["length"])
            if key not in banks:
                raise ReduceError(f"finger {name} matches no schematic device: {line}")
            banks[key].fingers.append(finger)
        else:
            raise ReduceError(f"element the reduction does not know: {line}")
    return resistors, capacitors, passives, fingers


def oriented(finger, drain_net):
    """A finger's terminals and junction figures, drain and source swapped where it is drawn the other way."""
    drain, gate, source, body = finger["nodes"]
    params = finger["params"]
    figures = {key: value(params, key, finger["line"]) for key in ("ad", "as", "pd", "ps")}
    if parent(drain) != drain_net:
        drain, source = source, drain
        figures = {"ad": figures["as"], "as": figures["ad"], "pd": figures["ps"], "ps": figures["pd"]}
    return {"d": drain, "g": gate, "s": source, "b": body}, figures


def check_bank(bank):
    names = ", ".join(device["name"] for device in bank.devices)
    if not bank.fingers:
        raise ReduceError(f"{names}: no fingers in the extraction")
    widths = {round(finger["width"], 9) for finger in bank.fingers}
    if len(widths) != 1:
        raise ReduceError(f"{names}: fingers of unequal width {sorted(widths)}")
    width = bank.fingers[0]["width"]
    total = sum(device["width"] for device in bank.devices)
    drawn = width * len(bank.fingers)
    if abs(drawn - total) > 0.01 * total:
        raise ReduceError(f"{names}: fingers add up to W {drawn:g}, the schematic has {total:g}")

    # devices in parallel share the fingers by their widths
    counts = []
    for device in bank.devices:
        count = device["width"] / width
        if abs(count - round(count)) > 0.01 * count or round(count) < 1:
            raise ReduceError(f"{device['name']}: W {device['width']:g} is no whole number of {width:g} um fingers")
        counts.append(round(count))
    if sum(counts) != len(bank.fingers):
        raise ReduceError(f"{names}: {len(bank.fingers)} fingers drawn for {sum(counts)} in the schematic")
    return width, counts


def join_groups(entries):
    """Terminal groups of one net as (labels, terminal nodes), joined where their node sets meet."""
    joined = []
    for label, nodes in entries:
        labels, terminals = [label], list(nodes)
        for group in [group for group in joined if set(group[1]) & set(terminals)]:
            joined.remove(group)
            labels = group[0] + labels
            terminals = group[1] + terminals
        joined.append((labels, terminals))
    return joined


def reachable(branches, start):
    """The nodes that a set of two-node branches joins to start."""
    neighbours = defaultdict(set)
    for first, second in branches:
        neighbours[first].add(second)
        neighbours[second].add(first)
    reached = {start}
    frontier = [start]
    while frontier:
        for other in neighbours[frontier.pop()] - reached:
            reached.add(other)
            frontier.append(other)
    return reached


def reduce_mesh(net, resistors, groups):
    """Reduce a net's strap mesh onto its main node and one port a terminal group.

    Returns the node of each group's labels and the resistors between the main node and the ports.
    """
    ports = []
    names = {}
    for labels, terminals in sorted(groups, key=lambda group: sorted(group[0])):
        if set(terminals) == {net}:
            names.update((label, net) for label in labels)
            continue
        port = f"{net}__" + "_".join("_".join(label) for label in sorted(labels))
        names.update((label, port) for label in labels)
        ports.append((port, terminals))
    if not ports:
        return names, []

    nodes = sorted(({node for first, second, _ in resistors for node in (first, second)}
                    | {node for _, terminals in ports for node in terminals}) - {net})
    index = {node: position for position, node in enumerate(nodes)}

    # every node must reach the main node, or the mesh has no solution
    reached = reachable([(first, second) for first, second, _ in resistors], net)
    lost = [node for node in nodes if node not in reached]
    if lost:
        raise ReduceError(f"net {net}: {lost[0]} is not connected to the main node")

    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        for one, other in ((first, second), (second, first)):
            if one != net:
                conductance[index[one], index[one]] += 1.0 / ohms
                if other != net:
                    conductance[index[one], index[other]] -= 1.0 / ohms

    # the fingers of a merged device carry equal shares of its current, so a port's current is shared equally by
    # its terminals and its voltage is their mean; shorting the terminals instead read S11 0.09 dB off the full mesh
    sharing = numpy.zeros((len(nodes), len(ports)))
    for column, (_, terminals) in enumerate(ports):
        for node in terminals:
            if node != net:
                sharing[index[node], column] += 1.0 / len(terminals)
    impedance = sharing.T @ numpy.linalg.solve(conductance, sharing)
    admittance = numpy.linalg.inv(impedance)

    branches = []
    for a, (port, _) in enumerate(ports):
        to_main = admittance[a].sum()
        if abs(to_main) > NEGLIGIBLE * admittance[a, a]:
            branches.append((port, net, 1.0 / to_main))
        for b in range(a + 1, len(ports)):
            siemens = -admittance[a, b]
            if abs(siemens) > NEGLIGIBLE * min(admittance[a, a], admittance[b, b]):
                branches.append((port, ports[b][0], 1.0 / siemens))
    return names, branches


def channel_correction(sheet, finger):
    """Series gate resistance that turns Magic's lumped finger gate into the distributed one.

    Magic puts a finger's gate terminal at the middle of its channel, with half the channel's poly (R/2) to each
    contacted end, so one end gives R/2 where the distributed gate gives R/3, and both ends R/4 against R/12.
    The excess is R/6 in either case, and whatever lies beyond the two ends, so a negative R/6 goes in series.
    """
    return -sheet * finger["width"] / (6.0 * finger["length"])


def reduce(schematic_path, extracted_path, sheet):
    """The reduced netlist and the full reference, as text."""
    name, ports, schematic_lines = read_subckt(schematic_path)
    extracted_name, extracted_ports, lines = read_subckt(extracted_path)
    if extracted_name != name or extracted_ports != ports:
        raise ReduceError(f"{extracted_path}: subcircuit {extracted_name} {extracted_ports} is not {name} {ports}")

    banks = schematic_banks(schematic_lines)
    resistors, capacitors, passives, fingers = parse_extraction(lines, banks)

    # terminal groups of every net
    entries = defaultdict(list)
    layout = {}
    for bank in banks.values():
        width, counts = check_bank(bank)
        drain_net = bank.nets[0]
        pieces = {role: [] for role in ROLES}
        sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in bank.fingers:
            terminals, figures = oriented(finger, drain_net)
            for role in ROLES:
                pieces[role].append(terminals[role])
            for key in sums:
                sums[key] += figures[key]
        for role, net in zip(ROLES, bank.nets):
            if any(parent(node) != net for node in pieces[role]):
                raise ReduceError(f"{bank.label}: a finger's {role} is not on {net}")
            entries[net].append(((bank.label, role), pieces[role]))
        layout[bank.key] = (width, counts, {key: total / len(bank.fingers) for key, total in sums.items()})
    for device_name, nodes, _, _ in passives:
        for position, node in enumerate(nodes):
            entries[parent(node)].append(((device_name, str(position)), [node]))

    terminal = {}
    reduced_resistors = []
    for net in sorted(set(entries) | set(resistors)):
        names, branches = reduce_mesh(net, resistors.get(net, []), join_groups(entries[net]))
        terminal.update(names)
        reduced_resistors.extend(branches)

    # reduced netlist
    out = [f"* {name}, fingers merged and strap meshes reduced from {Path(extracted_path).name} by "
           "scripts/reduce_extraction.py", f".subckt {name} {' '.join(ports)}"]
    corrections = []
    for bank in sorted(banks.values(), key=lambda item: item.label):
        width, counts, figures = layout[bank.key]
        finger = bank.fingers[0]
        for device, count in zip(bank.devices, counts):
            pins = [terminal[(bank.label, role)] for role in ROLES]
            gate = f"{bank.nets[1]}__{device['name']}_channel"
            corrections.append((f"Rc{device['name']}", pins[1], gate, channel_correction(sheet, finger) / count))
            pins[1] = gate
            out.append(f"{device['name']} {' '.join(pins)} {device['model']} L={device['params']['l']} "
                       f"W={width:.6g} nf=1 m={count} mult={count} ad={figures['ad']:.6g} as={figures['as']:.6g} "
                       f"pd={figures['pd']:.6g} ps={figures['ps']:.6g}")
    for device_name, nodes, model, params in passives:
        pins = [terminal[(device_name, str(position))] for position in range(len(nodes))]
        values = " ".join(f"{key}={text}" for key, text in params.items())
        out.append(f"{device_name} {' '.join(pins)} {model} {values}".rstrip())
    for element, first, second, ohms in corrections:
        out.append(f"{element} {first} {second} {ohms:.6g}")
    for position, (first, second, ohms) in enumerate(reduced_resistors):
        out.append(f"Rr{position} {first} {second} {ohms:.6g}")
    out.extend(moved_capacitors(capacitors))
    out.append(f".ends {name}")

    # reference: every finger and strap resistor as extracted
    reference = [f"* {name}, full rc extraction {Path(extracted_path).name} with each finger's gate corrected and "
                 "each net's capacitance on its pin, by scripts/reduce_extraction.py",
                 f".subckt {name} {' '.join(ports)}"]
    matched = {finger["name"] for bank in banks.values() for finger in bank.fingers}
    for finger in fingers:
        if finger["name"] not in matched:
            reference.append(finger["line"])
            continue
        words = finger["line"].split()
        gate = finger["nodes"][1]
        inner = f"{parent(gate)}__{finger['name']}_channel"
        words[2] = inner
        reference.append(" ".join(words))
        reference.append(f"Rc{finger['name']} {gate} {inner} {channel_correction(sheet, finger):.6g}")
    reference.extend(line for line in lines if line[0].lower() == "x" and not is_mos(split_device(line)[2]))
    reference.extend(line for line in lines if line[0].lower() == "r")
    reference.extend(moved_capacitors(capacitors))
    reference.append(f".ends {name}")
    return "\n".join(out) + "\n", "\n".join(reference) + "\n"


def moved_capacitors(capacitors):
    lines = []
    for cap_name, first, second, farads in capacitors:
        first = parent(first) if first != "0" else first
        second = parent(second) if second != "0" else second
        if first != second:
            lines.append(f"{cap_name} {first} {second} {farads:.6g}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--reference", help="also write the full extraction here, every finger and strap resistor "
                        "kept, with the same gate correction and each net's capacitance on its pin")
    parser.add_argument("--tech", help="Magic tech file, by default sky130A's under $PDK_ROOT")
    options = parser.parse_args(argv[1:])

    outputs = [Path(options.out)] + ([Path(options.reference)] if options.reference else [])
    inputs = {Path(options.schematic).resolve(), Path(options.extracted).resolve()}
    if any(path.resolve() in inputs for path in outputs):
        raise SystemExit("reduce_extraction: an output would overwrite an input")
    # a failed run must leave no output behind, not even an old one
    for path in outputs:
        path.unlink(missing_ok=True)

    tech = options.tech
    if tech is None:
        if "PDK_ROOT" not in os.environ:
            raise SystemExit("reduce_extraction: PDK_ROOT is not set and no --tech is given")
        tech = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    try:
        sheet = poly_sheet_resistance(tech)
        text, reference = reduce(options.schematic, options.extracted, sheet)
    except (ReduceError, OSError) as problem:
        raise SystemExit(f"reduce_extraction: {problem}")
    outputs[0].write_text(text)
    if options.reference:
        outputs[1].write_text(reference)


if __name__ == "__main__":
    main(sys.argv)
