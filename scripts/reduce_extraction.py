"""Merge the fingers of an rc-extracted block back into its schematic devices.

usage: python3 scripts/reduce_extraction.py SCHEMATIC EXTRACTED OUT

Magic's rc extraction gives every finger its own device and every strap its own resistor mesh. For each net, the
mesh is replaced by one resistor from the net's main node to each group of terminals on it, equal to the mean
voltage of that group's terminals when the group draws a current shared equally among them, with the main node
held. Fingers of one schematic device are merged into it, with their widths, junction areas and perimeters
summed. Every capacitor is kept, moved to the main node of its net.
"""
import sys
from collections import defaultdict
from pathlib import Path

import numpy

MOS_PREFIX = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")


class ReduceError(Exception):
    pass


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scale[suffix]
    return float(lowered)


def parent(node):
    return node.split("__", 1)[0]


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
    return words[1], words[2:], lines[start + 1 : ends[0]]


def split_device(line):
    words = line.split()
    nodes, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise ReduceError(f"no model in: {line}")
    return words[0], nodes[:-1], nodes[-1], params


def schematic_devices(lines):
    devices = []
    for line in lines:
        if line[0] in "xX":
            name, nodes, model, params = split_device(line)
            devices.append((name, nodes, model, params))
        elif line[0] in "cCrRlL":
            raise ReduceError(f"ideal element in the schematic: {line}")
    return devices


def mos_key(model, nodes, params):
    drain, gate, source, body = nodes
    return (model, round(number(params["l"]), 9), parent(gate), parent(body),
            frozenset((parent(drain), parent(source))))


def effective_resistances(net, resistors, groups):
    """Resistance from the net's main node to each group of terminal nodes, each group drawing its current alone."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | {n for g in groups.values() for n in g})
    if net not in nodes:
        raise ReduceError(f"net {net}: its main node is not in its resistor network")
    free = [node for node in nodes if node != net]
    index = {node: position for position, node in enumerate(free)}
    size = len(free)
    conductance = numpy.zeros((size, size))
    for a, b, ohms in resistors:
        if ohms <= 0:
            raise ReduceError(f"net {net}: resistor of {ohms} ohm")
        g = 1.0 / ohms
        for first, second in ((a, b), (b, a)):
            if first != net:
                conductance[index[first], index[first]] += g
                if second != net:
                    conductance[index[first], index[second]] -= g
    result = {}
    for key, terminals in groups.items():
        terminals = sorted(set(terminals))
        if all(node == net for node in terminals):
            result[key] = 0.0
            continue
        current = numpy.zeros(size)
        for node in terminals:
            if node != net:
                current[index[node]] += 1.0 / len(terminals)
        try:
            voltage = numpy.linalg.solve(conductance, current)
        except numpy.linalg.LinAlgError:
            raise ReduceError(f"net {net}: a node of its network is not connected to the main node") from None
        result[key] = float(numpy.mean([voltage[index[node]] if node != net else 0.0 for node in terminals]))
    return result


def reduce(schematic_path, extracted_path):
    name, ports, schematic_lines = read_subckt(schematic_path)
    extracted_name, extracted_ports, lines = read_subckt(extracted_path)
    if extracted_name != name or extracted_ports != ports:
        raise ReduceError(f"{extracted_path}: subcircuit {extracted_name} {extracted_ports} is not {name} {ports}")

    # schematic devices by their connection key
    targets = {}
    passives = []
    for device_name, nodes, model, params in schematic_devices(schematic_lines):
        if model.startswith(MOS_PREFIX):
            key = mos_key(model, nodes, params)
            if key in targets:
                raise ReduceError(f"{device_name} and {targets[key]['name']} share a connection key")
            targets[key] = {"name": device_name, "nodes": nodes, "model": model, "params": params, "fingers": []}
        else:
            passives.append(device_name)

    resistors = defaultdict(list)
    capacitors = []
    extracted_passives = []
    for line in lines:
        kind = line[0].lower()
        words = line.split()
        if kind == "r":
            if len(words) < 4:
                raise ReduceError(f"short resistor line: {line}")
            a, b = words[1], words[2]
            if parent(a) != parent(b):
                raise ReduceError(f"resistor between nets: {line}")
            try:
                resistors[parent(a)].append((a, b, number(words[3])))
            except ValueError:
                raise ReduceError(f"resistor value is not a number: {line}") from None
        elif kind == "c":
            if len(words) < 4:
                raise ReduceError(f"short capacitor line: {line}")
            try:
                capacitors.append((words[0], words[1], words[2], number(words[3])))
            except ValueError:
                raise ReduceError(f"capacitor value is not a number: {line}") from None
        elif kind == "x":
            device_name, nodes, model, params = split_device(line)
            if model.startswith(MOS_PREFIX):
                key = mos_key(model, nodes, params)
                if key not in targets:
                    raise ReduceError(f"finger {device_name} matches no schematic device: {line}")
                targets[key]["fingers"].append((nodes, params))
            else:
                extracted_passives.append((device_name, nodes, model, params))
        else:
            raise ReduceError(f"element the reduction does not know: {line}")

    # terminal groups on each net
    groups = defaultdict(dict)
    for key, target in targets.items():
        if not target["fingers"]:
            raise ReduceError(f"{target['name']} has no fingers in the extraction")
        drain_net, gate_net, source_net, body_net = (parent(node) for node in target["nodes"])
        for role, net in (("d", drain_net), ("g", gate_net), ("s", source_net), ("b", body_net)):
            pieces = []
            for nodes, _ in target["fingers"]:
                drain, gate, source, body = nodes
                if parent(drain) != drain_net:
                    drain, source = source, drain
                pieces.append({"d": drain, "g": gate, "s": source, "b": body}[role])
            groups[net].setdefault((target["name"], role), []).extend(pieces)
    for device_name, nodes, _, _ in extracted_passives:
        for position, node in enumerate(nodes):
            groups[parent(node)][(device_name, position)] = [node]

    # one resistor a group, or the main node where the net has no mesh
    terminal = {}
    reduced_resistors = []
    for net, net_groups in sorted(groups.items()):
        if net not in resistors:
            for key in net_groups:
                terminal[key] = net
            continue
        values = effective_resistances(net, resistors[net], net_groups)
        for key, ohms in sorted(values.items(), key=lambda item: str(item[0])):
            if ohms <= 0:
                terminal[key] = net
                continue
            node = f"{net}__{key[0]}_{key[1]}"
            terminal[key] = node
            reduced_resistors.append((node, net, ohms))

    out = [f"* {name}, fingers merged and straps reduced from {Path(extracted_path).name} by "
           "scripts/reduce_extraction.py", f".subckt {name} {' '.join(ports)}"]
    for key, target in sorted(targets.items(), key=lambda item: item[1]["name"]):
        fingers = target["fingers"]
        drain_net = parent(target["nodes"][0])
        width = sum(number(params["w"]) for _, params in fingers)
        wanted = number(target["params"]["w"])
        if abs(width - wanted) > 0.01 * wanted:
            raise ReduceError(f"{target['name']}: fingers add up to W {width:g}, the schematic has {wanted:g}")
        sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for nodes, params in fingers:
            swapped = parent(nodes[0]) != drain_net
            drain_area, source_area = ("as", "ad") if swapped else ("ad", "as")
            drain_perimeter, source_perimeter = ("ps", "pd") if swapped else ("pd", "ps")
            sums["ad"] += number(params.get(drain_area, "0"))
            sums["as"] += number(params.get(source_area, "0"))
            sums["pd"] += number(params.get(drain_perimeter, "0"))
            sums["ps"] += number(params.get(source_perimeter, "0"))
        pins = [terminal[(target["name"], role)] for role in "dgsb"]
        out.append(f"{target['name']} {' '.join(pins)} {target['model']} L={target['params']['l']} W={width:.6g} "
                   f"nf={len(fingers)} ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} "
                   f"ps={sums['ps']:.6g}")
    for device_name, nodes, model, params in extracted_passives:
        pins = [terminal[(device_name, position)] for position in range(len(nodes))]
        values = " ".join(f"{key}={value}" for key, value in params.items())
        out.append(f"{device_name} {' '.join(pins)} {model} {values}".rstrip())
    for position, (node, net, ohms) in enumerate(reduced_resistors):
        out.append(f"Rr{position} {node} {net} {ohms:.6g}")
    for cap_name, a, b, farads in capacitors:
        first = parent(a) if a != "0" else a
        second = parent(b) if b != "0" else b
        if first != second:
            out.append(f"{cap_name} {first} {second} {farads:.6g}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    try:
        text = reduce(argv[1], argv[2])
    except (ReduceError, OSError, KeyError) as problem:
        raise SystemExit(f"reduce_extraction: {problem}")
    Path(argv[3]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
