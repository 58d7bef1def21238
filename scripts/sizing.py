#!/usr/bin/env python3
import argparse
import ast
import cmath
import math
import operator
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EPSILON_0 = 8.8541878128e-12

F0 = 1.5e9
RS = 50.0
LENGTH = 0.15e-6
Q_RANGE = (3.5, 4.0, 4.5, 5.0, 5.5)
BOND_WIRES = (0.5e-9, 1.0e-9)
S11_LIMIT_DB = -10.0

# board and neighbours as the macro sees them
PAD_RFIN = 100e-15
PAD_LSRC = 100e-15
# the off injector as extracted (9.0 to 9.8 fF), and the route from the pad (ip/suntap.spice)
INJECTOR = 10e-15
WIRE_RFIN = 2.9e-15
DC_BLOCK = 22e-12
Q_LG = 30.0
Q_BOND = 20.0

# res_generic_po sheet resistance, for the gate resistance of fingers contacted at both ends
POLY_SHEET = 48.2


class KitError(Exception):
    pass


def w_opt(length, cox, frequency, rs, q_l):
    return 3.0 / (2.0 * 2.0 * math.pi * frequency * length * cox * rs * q_l)


def q_of_width(width, length, cox, frequency, rs):
    return 3.0 / (2.0 * 2.0 * math.pi * frequency * length * cox * rs * width)


def s11_window(limit_db):
    gamma = 10 ** (limit_db / 20)
    return RS * (1 - gamma) / (1 + gamma), RS * (1 + gamma) / (1 - gamma)


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read kit file {path}: {error}") from None


def kit_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(pdk, "sky130A", "libs.tech", "combined")


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names):
    """A kit expression such as {2.449068E-10/sw_func_tox_lv_ratio} with the names given."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KitError(f"kit expression {text!r} uses {node.id}, which was not read")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise KitError(f"kit expression {text!r} is not plain arithmetic")
    try:
        return walk(ast.parse(text.strip().strip("{}").strip("'"), mode="eval"))
    except SyntaxError:
        raise KitError(f"kit expression {text!r} does not parse") from None


def assignments(text):
    """name = value pairs of SPICE cards, values with braces kept whole."""
    text = re.sub(r"\n\+", " ", text)
    return re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", text)


def nfet_bin(models_fet, length, finger_width):
    text = read_text(models_fet)
    start = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s", text, re.M)
    if not start:
        raise KitError(f"{models_fet} has no subcircuit sky130_fd_pr__nfet_01v8")
    end = text.find(".ends", start.end())
    body = text[start.end():end]
    for match in re.finditer(r"^\.model\s+(\S+)\s+nmos\s*\n((?:\+.*\n?)*)", body, re.M):
        values = {name.lower(): value for name, value in assignments("\n" + match[2])}
        try:
            inside = (float(values["lmin"]) <= length < float(values["lmax"])
                      and float(values["wmin"]) <= finger_width < float(values["wmax"]))
        except KeyError:
            raise KitError(f"model {match[1]} in {models_fet} lacks its bin limits") from None
        if inside:
            for key in ("toxe", "epsrox", "cgso", "cgdo"):
                if key not in values:
                    raise KitError(f"model {match[1]} in {models_fet} has no {key}")
            return match[1], values
    raise KitError(f"no nfet_01v8 bin in {models_fet} holds L {length} and finger width {finger_width}")


def corner_parameters(folder, process):
    names = {"corner_factor": 1.0, "sw_tox_lv_mc": 0.0}
    for name, value in assignments(read_text(folder / "continuous" / f"parameters_fet_{process}.spice")):
        if name == "sw_tox_lv_corner":
            names[name] = evaluate(value, names)
    for name, value in assignments(read_text(folder / "continuous" / "models_global.spice")):
        if name in ("sw_tox_lv_nom", "sw_tox_lv", "sw_func_tox_lv_ratio"):
            names[name] = evaluate(value, names)
    if "sw_func_tox_lv_ratio" not in names:
        raise KitError(f"the kit files of corner {process} give no sw_func_tox_lv_ratio")
    return names


def device_constants(folder, process, finger_width):
    model, values = nfet_bin(folder / "continuous" / "models_fet.spice", LENGTH, finger_width)
    names = corner_parameters(folder, process)
    toxe = evaluate(values["toxe"], names)
    return {"bin": model, "toxe": toxe, "cox": float(values["epsrox"]) * EPSILON_0 / toxe,
            "cgso": evaluate(values["cgso"], names), "cgdo": evaluate(values["cgdo"], names)}


def library_section(folder, section, res, cap):
    """The kit's corner section written out, with its passive corner swapped as the sign-off header does."""
    text = read_text(folder / "sky130.lib.spice")
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise KitError(f"{folder / 'sky130.lib.spice'} has no section {section}")
    lines = []
    for line in found[1].split("\n"):
        if line.startswith(".include "):
            path = folder / line.split()[1].strip("\"'")
            if not path.is_file():
                raise KitError(f"cannot read kit file {path}")
            lines.append(f".include {path}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text


def corners():
    table = tomllib.loads((ROOT / "signoff" / "suntap.limits.toml").read_text())
    return [(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typ"), entry.get("cap", "typ"))
            for entry in table["corner"]]


def device_line(netlist, name):
    found = re.search(rf"^{name}\s.*$", netlist, re.M)
    if not found:
        raise KitError(f"ip/lna_core.spice has no device {name}")
    values = dict(re.findall(r"\b(W|nf)=([\d.]+)", found[0]))
    return float(values["W"]) * 1e-6, int(values["nf"])


def board_lg():
    found = re.search(r"^\.param\s+lg\s*=\s*([\d.]+)n", (ROOT / "benches" / "board.spice").read_text(), re.M)
    if not found:
        raise KitError("benches/board.spice has no .param lg in nH")
    return float(found[1]) * 1e-9


def operating_point(folder, corner):
    name, process, vdd, temp, res, cap = corner
    probe = "@m.xcore.{}.msky130_fd_pr__nfet_01v8[{}]"
    figures = {"id1": probe.format("xm1", "id"), "gm1": probe.format("xm1", "gm"), "gm2": probe.format("xm2", "gm"),
               "cgs1": probe.format("xm1", "cgs"), "cgd1": probe.format("xm1", "cgd"), "cgb1": probe.format("xm1", "cgb")}
    lets = "\n".join(f"let {key} = {vector}" for key, vector in figures.items())
    deck = f"""* sizing operating point at {name}
{library_section(folder, process, res, cap)}
.temp {temp}
.param vdd={vdd}
.include {ROOT / 'ip' / 'lna_core.spice'}
.include {ROOT / 'ip' / 'lna_bias.spice'}
.include {ROOT / 'ip' / 'ind_ld.spice'}
xcore rfin lsrc rfout vbg vcas vdd 0 lna_core
xbias vbg vcas vbd vdd 0 lna_bias
xld vdd rfout 0 ind_ld
rbond lsrc 0 {2 * math.pi * F0 * 0.75e-9 / Q_BOND}
vsupply vdd 0 {vdd}
.control
op
{lets}
let supply = -i(vsupply)
print {' '.join(figures)} supply
.endc
.end
"""
    with tempfile.TemporaryDirectory() as scratch:
        Path(scratch, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        Path(scratch, "op.spice").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "op.spice"], cwd=scratch, capture_output=True, text=True, timeout=600,
                                  env={**os.environ, "SPICE_USERINIT_DIR": scratch})
        except FileNotFoundError:
            raise KitError("ngspice is not installed") from None
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M))
    wanted = list(figures) + ["supply"]
    if done.returncode or any(key not in values for key in wanted):
        raise KitError(f"ngspice gave no operating point at {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {key: abs(float(values[key])) for key in wanted}


def input_impedance(point, device, width, gate_resistance, ls, lg):
    omega = 2 * math.pi * F0
    ct = point["cgs1"] + device["cgso"] * width
    cgd = point["cgd1"] + device["cgdo"] * width
    cp = PAD_RFIN + INJECTOR + WIRE_RFIN + point["cgb1"] + cgd * (1 + point["gm1"] / point["gm2"])
    source = 1 / (1 / (1j * omega * ls + omega * ls / Q_BOND) + 1j * omega * PAD_LSRC)
    branch = gate_resistance + 1 / (1j * omega * ct) + source * (1 + point["gm1"] / (1j * omega * ct))
    shunted = 1 / (1 / branch + 1j * omega * cp)
    return 1 / (1j * omega * DC_BLOCK) + 1j * omega * lg + omega * lg / Q_LG + shunted, ct, cp


def report(out):
    folder = kit_folder()
    netlist = (ROOT / "ip" / "lna_core.spice").read_text()
    width, fingers = device_line(netlist, "xm1")
    finger_width = width / fingers
    gate_resistance = POLY_SHEET * (finger_width / LENGTH) / 12 / fingers
    lg = board_lg()
    omega = 2 * math.pi * F0
    low, high = s11_window(S11_LIMIT_DB)
    rows = []
    for corner in corners():
        device = device_constants(folder, corner[1], finger_width)
        point = operating_point(folder, corner)
        rows.append((corner, device, point))

    tt_device = rows[0][1]
    print("Generated by scripts/sizing.py (python3 scripts/sizing.py > doc/sizing.txt). Do not edit.", file=out)
    print(file=out)
    print("Input device sizing of lna_core at 1.5 GHz from a 50 ohm source. The kit's nfet_01v8 bin for "
          f"L {LENGTH * 1e6:g} um and {finger_width * 1e6:g} um fingers is {tt_device['bin']}, with toxe "
          f"{tt_device['toxe'] * 1e9:.3f} nm and Cox {tt_device['cox'] * 1e3:.3f} fF/um^2 at every corner.", file=out)
    print(file=out)
    print("W_opt = 3/(2 w0 L Cox Rs Q_L)", file=out)
    print(file=out)
    print("| Q_L | W_opt (um) |", file=out)
    print("|---|---|", file=out)
    for q in Q_RANGE:
        print(f"| {q:g} | {w_opt(LENGTH, tt_device['cox'], F0, RS, q) * 1e6:.0f} |", file=out)
    print(file=out)
    print(f"M1 is {width * 1e6:g} um in {fingers} fingers (Q_L {q_of_width(width, LENGTH, tt_device['cox'], F0, RS):.2f}), "
          f"where benches/nf_width.spice finds the least noise figure. Its gate resistance, {gate_resistance:.2f} ohm, "
          "is in the schematic as a poly resistor.", file=out)
    print(file=out)

    print("Device at each corner, from an ngspice operating point of lna_core and lna_bias. Ct is Cgs with its overlap "
          "(cgso W). Cp is the pad (100 fF), the injector (70 fF), Cgb, and Cgd with its overlap times 1 + gm1/gm2. "
          "Ls is Rs/wT, and Lg is 1/(w0^2 (Ct + Cp)) - Ls at 0.75 nH.", file=out)
    print(file=out)
    print("| Corner | Id1 (mA) | Supply (mA) | gm1 (mS) | gm2 (mS) | Ct (fF) | Cp (fF) | fT (GHz) | Ls (nH) | Lg (nH) | Cext |",
          file=out)
    print("|---|---|---|---|---|---|---|---|---|---|---|", file=out)
    for corner, device, point in rows:
        _, ct, cp = input_impedance(point, device, width, gate_resistance, 0.75e-9, lg)
        omega_t = point["gm1"] / ct
        lg_formula = 1 / (omega ** 2 * (ct + cp)) - 0.75e-9
        if ct >= cp:
            cext = "none, Ct > Cp"
        else:
            gain = (cp / (2 * cp) ** 2) / (ct / (ct + cp) ** 2) - 1
            cext = f"{(cp - ct) * 1e15:.0f} fF, Re +{gain * 100:.1f} %, fT -{(1 - ct / cp) * 100:.0f} %"
        print(f"| {corner[0]} | {point['id1'] * 1e3:.2f} | {point['supply'] * 1e3:.2f} | {point['gm1'] * 1e3:.1f} | "
              f"{point['gm2'] * 1e3:.1f} | {ct * 1e15:.0f} | {cp * 1e15:.0f} | {omega_t / (2 * math.pi) * 1e-9:.1f} | "
              f"{RS / omega_t * 1e9:.2f} | {lg_formula * 1e9:.2f} | {cext} |", file=out)
    print(file=out)
    print("Cext is the MIM across gate and source that would bring Ct up to Cp, where the real part peaks. It is left "
          "out, because it gains about 1 % of real part for a fifth of fT.", file=out)
    print(file=out)

    print(f"Input impedance with the board's Lg of {lg * 1e9:g} nH (Q 30) and 22 pF DC block, from the small-signal "
          f"model above. S11 below {S11_LIMIT_DB:g} dB needs the real part within {low:.0f} to {high:.0f} ohm.", file=out)
    print(file=out)
    print("| Corner | Ls (nH) | Re Zin (ohm) | Im Zin (ohm) | S11 (dB) | In window |", file=out)
    print("|---|---|---|---|---|---|", file=out)
    for corner, device, point in rows:
        for ls in BOND_WIRES:
            zin, _, _ = input_impedance(point, device, width, gate_resistance, ls, lg)
            s11 = 20 * math.log10(abs((zin - RS) / (zin + RS)))
            inside = "yes" if low <= zin.real <= high else "no"
            print(f"| {corner[0]} | {ls * 1e9:g} | {zin.real:.1f} | {zin.imag:.1f} | {s11:.1f} | {inside} |", file=out)
    print(file=out)
    print("This quasi-static model reads the real part low. At tt and 0.5 nH an sp run of the same input network "
          "gives 37.2 ohm and the sp bench 35.6 ohm, against 30.1 ohm here, so the sp bench gives the S11 figure. "
          "The board's Lg is set on that bench between the two bond-wire ends. The formula above gives less, because "
          "it leaves out the DC block (about 0.5 nH) and the shunt at RFIN, which magnifies the reactance of Ls.", file=out)


def nf_width(out):
    deck = ROOT / "benches" / "nf_width.spice"
    if not deck.is_file():
        raise KitError(f"no deck {deck}")
    kit_folder()
    with tempfile.TemporaryDirectory() as scratch:
        Path(scratch, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=1800,
                                  env={**os.environ, "SPICE_USERINIT_DIR": scratch})
        except FileNotFoundError:
            raise KitError("ngspice is not installed") from None
    rows = [line for line in done.stdout.split("\n") if line.startswith("|")]
    errors = [line for line in done.stdout.split("\n") if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode or errors or len(rows) < 3:
        raise KitError(f"benches/nf_width.spice failed:\n{done.stdout[-3000:]}{done.stderr[-2000:]}")
    width, fingers = device_line((ROOT / "ip" / "lna_core.spice").read_text(), "xm1")
    print("Generated by scripts/sizing.py --nf-width from benches/nf_width.spice. Do not edit.", file=out)
    print(file=out)
    print("Noise figure of the core against M1's width at 9.3 mA and tt, from .noise at 1.5 GHz (an estimate), with the "
          "cascode twice M1, lg retuned at each width for zero input reactance, and lbond 0.75 nH. The gain is over the "
          "incident wave into a 50 ohm load.", file=out)
    print(file=out)
    for row in rows:
        print(row, file=out)
    print(file=out)
    print(f"The schematic uses {fingers} fingers ({width * 1e6:g} um).", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes SUNTAP's input device from the kit's nfet_01v8 parameters.")
    parser.add_argument("output", nargs="?", help="file to write (default: standard output)")
    parser.add_argument("--nf-width", action="store_true", help="run benches/nf_width.spice and write its table")
    arguments = parser.parse_args(argv)
    write = nf_width if arguments.nf_width else report
    try:
        if arguments.output:
            with open(arguments.output + ".tmp", "w") as out:
                write(out)
            os.replace(arguments.output + ".tmp", arguments.output)
        else:
            write(sys.stdout)
    except KitError as error:
        print(f"sizing.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
