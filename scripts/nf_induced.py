#!/usr/bin/env python3
"""Noise figure with and without correlated induced gate noise on M1, from runs of bench nf_induced.

usage: python3 scripts/nf_induced.py build/records/nf_induced doc/nf_induced.txt
"""
import math
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
FREQUENCY = 1.5e9

# van der Ziel's long-channel values, with delta taken as twice the gamma found
CORRELATION = 0.395j
DELTA_OVER_GAMMA = 2.0

BOND_WIRES = ("0.5n", "1n")

FIGURES = ("vgs1_v", "vds1_v", "vbs1_v", "id1_a", "gm1_s", "cgs1_f", "cgso1_f", "gm_copy_s", "gd0_s",
           "inoise_v", "onoise_v", "m1_onoise_v", "m1_rs_onoise_v", "nf_db", "source_kelvin", "source_ohm",
           "gain_re", "gain_im", "zg_re", "zg_im", "zd_re", "zd_im")


class FigureError(Exception):
    pass


def read_figures(log):
    """Every figure the bench prints, as the last `name = number` line for each name."""
    log = Path(log)
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"cannot read {log}: {error}") from None
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not values:
            raise FigureError(f"{log}: no figure {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise FigureError(f"{log}: {name} = {values[-1]} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{log}: {name} = {values[-1]} is not finite")
        figures[name] = value
    return figures


def gate_noise(drain_density, gd0, cgs, kelvin, frequency=FREQUENCY):
    """gamma from the drain noise, and the induced gate noise density 4 k T delta (w Cgs)^2 / (5 g_d0)."""
    if gd0 <= 0 or cgs <= 0 or drain_density <= 0:
        raise FigureError(f"g_d0 {gd0}, Cgs {cgs} and the drain noise {drain_density} must be positive")
    gamma = drain_density / (4 * BOLTZMANN * kelvin * gd0)
    delta = DELTA_OVER_GAMMA * gamma
    omega = 2 * math.pi * frequency
    gate_density = 4 * BOLTZMANN * kelvin * delta * (omega * cgs) ** 2 / (5 * gd0)
    return gamma, delta, gate_density


def added_output_noise(gate_transfer, drain_transfer, gate_density, drain_density, correlation=CORRELATION):
    """Output noise that the gate noise adds, itself and through its correlation with the drain noise.

    Both transfers are from a unit current leaving the terminal (gate, drain) for the source, which is the
    direction in which the correlation of 0.395j is defined.
    """
    cross = gate_transfer * drain_transfer.conjugate() * correlation
    return abs(gate_transfer) ** 2 * gate_density + 2 * cross.real * math.sqrt(gate_density * drain_density)


def noise_factor(input_noise, source_ohm, source_kelvin):
    """F from the input-referred noise with the source resistor at its own temperature, referred to 290 K."""
    added = input_noise ** 2 - 4 * BOLTZMANN * source_kelvin * source_ohm
    return 1 + added / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm)


def db(factor):
    if factor <= 0:
        raise FigureError(f"noise factor {factor} is not positive")
    return 10 * math.log10(factor)


def estimate(figures):
    gain = complex(figures["gain_re"], figures["gain_im"])
    gate_transfer = complex(figures["zg_re"], figures["zg_im"])
    drain_transfer = complex(figures["zd_re"], figures["zd_im"])
    if abs(gain) == 0 or abs(drain_transfer) == 0:
        raise FigureError("zero transfer from the source or from M1's drain")

    # the bench's own checks: the copy stands for m1, the ac gain is the noise run's
    if abs(figures["gm_copy_s"] / figures["gm1_s"] - 1) > 0.005:
        raise FigureError(f"copy gm {figures['gm_copy_s']} differs from M1's {figures['gm1_s']}")
    noise_gain = figures["onoise_v"] / figures["inoise_v"]
    if abs(noise_gain / abs(gain) - 1) > 0.005:
        raise FigureError(f"noise gain {noise_gain} differs from the ac gain {abs(gain)}")

    kelvin = figures["source_kelvin"]
    drain_density = (figures["m1_onoise_v"] / abs(drain_transfer)) ** 2
    gamma, delta, gate_density = gate_noise(drain_density, figures["gd0_s"], figures["cgs1_f"], kelvin)
    added = added_output_noise(gate_transfer, drain_transfer, gate_density, drain_density)
    uncorrelated = abs(gate_transfer) ** 2 * gate_density

    without = noise_factor(figures["inoise_v"], figures["source_ohm"], kelvin)
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * figures["source_ohm"] * abs(gain) ** 2
    with_gate = without + added / reference
    if abs(db(without) - figures["nf_db"]) > 0.005:
        raise FigureError(f"NF {db(without)} dB recomputed against {figures['nf_db']} dB printed")

    # the same with the overlap in cgs, and with no correlation
    _, _, overlap_density = gate_noise(drain_density, figures["gd0_s"], figures["cgs1_f"] + figures["cgso1_f"], kelvin)
    with_overlap = without + added_output_noise(gate_transfer, drain_transfer, overlap_density,
                                                drain_density) / reference
    uncorrelated_only = without + uncorrelated / reference

    return {
        "alpha": figures["gm1_s"] / figures["gd0_s"],
        "gamma": gamma,
        "delta": delta,
        "drain_density": drain_density,
        "gate_density": gate_density,
        "m1_factor": figures["m1_onoise_v"] ** 2 / reference,
        "rs_factor": figures["m1_rs_onoise_v"] ** 2 / reference,
        "gate_factor": uncorrelated / reference,
        "cross_factor": (added - uncorrelated) / reference,
        "nf_without_db": db(without),
        "nf_with_db": db(with_gate),
        "nf_overlap_db": db(with_overlap),
        "nf_uncorrelated_db": db(uncorrelated_only),
    }


def record(runs):
    lines = [
        "Generated by make nf-induced (scripts/nf_induced.py) from signoff sim runs of bench nf_induced",
        "(records/records.toml) at tt, with the drawn blocks from their extracted layouts. Do not edit.",
        "",
        "M1 is the device of the reduced extraction of lna_core, whose 120 fingers are merged into one, so its",
        "own gate, drain and source nodes behind the extracted resistance are used. NF is a .noise estimate at",
        "1.5 GHz with the source at 290 K. The gate noise is van der Ziel's, with delta = 2 gamma, correlation",
        "c = 0.395j and S_ig = 4 k T delta (w Cgs)^2 / (5 g_d0). The drain noise density S_id is M1's id",
        "generator in .noise divided by the squared transfer from a unit current between M1's drain and source",
        "to the output, and gamma = S_id / (4 k T g_d0). g_d0 is the drain conductance of a copy of M1 at M1's",
        "gate and body bias with zero drain voltage (its gm at M1's own bias matches M1's within 0.5 %). Cgs is",
        "the model's intrinsic gate-source capacitance at M1's bias, without the overlap cgso. The holistic",
        "noise model (tnoimod 1) also puts a share of the channel noise on M1's source resistance (the rs",
        "generator), which stays in both figures and is left out of gamma. The last two rows repeat the",
        "estimate with the overlap capacitance counted in Cgs, and with the correlation set to zero.",
        "",
    ]
    rows = (
        ("M1 Vgs (V)", lambda f, e: f"{f['vgs1_v']:.4f}"),
        ("M1 Vds (V)", lambda f, e: f"{f['vds1_v']:.4f}"),
        ("M1 drain current (mA)", lambda f, e: f"{1e3 * f['id1_a']:.3f}"),
        ("M1 gm (mS)", lambda f, e: f"{1e3 * f['gm1_s']:.2f}"),
        ("g_d0 (mS)", lambda f, e: f"{1e3 * f['gd0_s']:.2f}"),
        ("alpha = gm / g_d0", lambda f, e: f"{e['alpha']:.3f}"),
        ("Cgs intrinsic (fF)", lambda f, e: f"{1e15 * f['cgs1_f']:.1f}"),
        ("Cgs overlap, not used (fF)", lambda f, e: f"{1e15 * f['cgso1_f']:.1f}"),
        ("S_id (A^2/Hz)", lambda f, e: f"{e['drain_density']:.4e}"),
        ("gamma", lambda f, e: f"{e['gamma']:.3f}"),
        ("delta", lambda f, e: f"{e['delta']:.3f}"),
        ("S_ig (A^2/Hz)", lambda f, e: f"{e['gate_density']:.4e}"),
        ("gain to the output (V/V)", lambda f, e: f"{abs(complex(f['gain_re'], f['gain_im'])):.4f}"),
        ("gate transfer (ohm)", lambda f, e: f"{complex(f['zg_re'], f['zg_im']):.2f}"),
        ("drain transfer (ohm)", lambda f, e: f"{complex(f['zd_re'], f['zd_im']):.3f}"),
        ("F share, M1 drain noise", lambda f, e: f"{e['m1_factor']:.4f}"),
        ("F share, M1 rs generator", lambda f, e: f"{e['rs_factor']:.4f}"),
        ("F share, gate noise alone", lambda f, e: f"{e['gate_factor']:.4f}"),
        ("F share, correlation term", lambda f, e: f"{e['cross_factor']:+.4f}"),
        ("NF without gate noise (dB)", lambda f, e: f"{e['nf_without_db']:.3f}"),
        ("NF with gate noise (dB)", lambda f, e: f"{e['nf_with_db']:.3f}"),
        ("NF, Cgs with overlap (dB)", lambda f, e: f"{e['nf_overlap_db']:.3f}"),
        ("NF, correlation 0 (dB)", lambda f, e: f"{e['nf_uncorrelated_db']:.3f}"),
    )
    width = max(len(label) for label, _ in rows)
    lines.append(f"{'lbond':<{width}}  " + "  ".join(f"{lbond:>18}" for lbond in runs))
    for label, cell in rows:
        lines.append(f"{label:<{width}}  " + "  ".join(f"{cell(*runs[lbond]):>18}" for lbond in runs))
    return "\n".join(lines) + "\n"


def main(root, output):
    runs = {}
    for lbond in BOND_WIRES:
        log = Path(root, lbond, "spec", "nf_induced", f"tt_lbond_{lbond}", "run.log")
        figures = read_figures(log)
        runs[lbond] = (figures, estimate(figures))
    output = Path(output)
    temporary = output.with_suffix(".tmp")
    temporary.write_text(record(runs))
    temporary.replace(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except FigureError as error:
        raise SystemExit(f"nf_induced.py: {error}")
