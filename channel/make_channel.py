#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent

# LINE GEOMETRY
LINES = ["dq0", "dq1", "dq2", "dqst", "dqsc"]
PAIRS = [("dq0", "dq1"), ("dq1", "dq2"), ("dqst", "dqsc")]
VICTIM, AGGRESSOR = "dq1", "dq0"
SEGMENTS = 50
DELAY = 250e-12                  # lossless delay, 5 ps a segment
Z0 = 50.0
R_DC = 1.5                       # whole line, keeps the pad high at 0.394 V
K_L = {"dq": 0.10, "dqs": 0.15}  # inductive coupling of neighbours
K_C = {"dq": 0.06, "dqs": 0.10}  # coupling over total capacitance

# LOSS TARGET
F_TARGET = 800e6
S21_TARGET_DB = -5.0
LOSS_TANGENT = 0.02

# The skin sections hold about 16 times the external inductance below 30 MHz.
# That is the internal inductance that goes with R rising as sqrt(f) at this
# loss per unit delay. At 225 ps and less, the dispersion closes the PRBS7 eye
# between 50 ohm ends by another 65 ps, so the delay stays at 250 ps.
SKIN_CORNERS = [30e6, 300e6, 3e9]
DIELECTRIC_CORNERS = [2e9]
FIT_BAND = (10e6, 20e9)

DIGITS = 6


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def section_shape(f, corners):
    x = np.asarray(f)[:, None] / np.asarray(corners)[None, :]
    return x**2 / (1 + x**2)


def fit_sections(corners, exponent):
    """Section heights whose summed real parts follow f**exponent, normalised at 800 MHz."""
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)
    target = (f / F_TARGET) ** exponent
    weight = 1 / np.maximum(target, 0.05)
    heights, _ = nnls(section_shape(f, corners) * weight[:, None], target * weight)
    return heights / (section_shape([F_TARGET], corners)[0] @ heights)


def element_values(scale):
    """Per-segment element values of one line, with scale the conductor loss in nepers at 800 MHz."""
    seg_delay = DELAY / SEGMENTS
    l0 = Z0 * seg_delay
    c_total = seg_delay / Z0

    # Conductor loss: alpha = R / (2 Z0), so R at 800 MHz is 2 Z0 alpha.
    r_ac = 2 * Z0 * scale / SEGMENTS
    skin = [(r_ac * h, r_ac * h / (2 * np.pi * fc)) for h, fc in zip(fit_sections(SKIN_CORNERS, 0.5), SKIN_CORNERS)]

    # Dielectric loss: G = w C tan(delta).
    g_ac = 2 * np.pi * F_TARGET * c_total * LOSS_TANGENT
    dielectric = []
    for h, fc in zip(fit_sections(DIELECTRIC_CORNERS, 1.0), DIELECTRIC_CORNERS):
        if h > 0:
            g = g_ac * h
            dielectric.append((1 / g, g / (2 * np.pi * fc)))

    return {
        "r": rounded(R_DC / SEGMENTS),
        "l": rounded(l0),
        "c": c_total,
        "skin": [(rounded(r), rounded(l)) for r, l in skin if r > 0],
        "dielectric": [(rounded(r), rounded(c)) for r, c in dielectric],
    }


def group(line):
    return "dqs" if line.startswith("dqs") else "dq"


def shunt_values(values):
    """Ground and coupling capacitance of every line, keeping each line's total equal."""
    neighbours = {line: 0 for line in LINES}
    coupling = {}
    for a, b in PAIRS:
        neighbours[a] += 1
        neighbours[b] += 1
        coupling[(a, b)] = rounded(K_C[group(a)] * values["c"])
    ground = {line: rounded(values["c"] * (1 - K_C[group(line)] * neighbours[line])) for line in LINES}
    return ground, coupling


# NETWORK MODEL

def skin_impedance(values, f):
    w = 2 * np.pi * np.asarray(f)
    return sum(1j * w * l * r / (r + 1j * w * l) for r, l in values["skin"])


def segment_matrices(values, f):
    n = len(LINES)
    w = 2 * np.pi * f
    index = {line: k for k, line in enumerate(LINES)}
    ground, coupling = shunt_values(values)

    series = np.zeros((f.size, n, n), complex)
    shunt = np.zeros((f.size, n, n), complex)
    z_self = values["r"] + 1j * w * values["l"] + skin_impedance(values, f)
    for line in LINES:
        k = index[line]
        y = 1j * w * ground[line]
        for r, c in values["dielectric"]:
            y = y + 1j * w * c / (1 + 1j * w * r * c)
        series[:, k, k] = z_self
        shunt[:, k, k] = y
    for (a, b), cm in coupling.items():
        i, j = index[a], index[b]
        m = K_L[group(a)] * values["l"]
        series[:, i, j] = series[:, j, i] = 1j * w * m
        shunt[:, i, i] += 1j * w * cm
        shunt[:, j, j] += 1j * w * cm
        shunt[:, i, j] = shunt[:, j, i] = -1j * w * cm
    return series, shunt


def cascade(values, f):
    """ABCD cascade of pi sections: half shunt, then series and shunt, ending in half shunt."""
    n = len(LINES)
    series, shunt = segment_matrices(values, f)
    eye = np.broadcast_to(np.eye(n), series.shape)
    zero = np.zeros_like(series)

    def abcd(a, b, c, d):
        return np.block([[a, b], [c, d]])

    half = abcd(eye, zero, shunt / 2, eye)
    step = abcd(eye, series, zero, eye) @ abcd(eye, zero, shunt, eye)
    total = half
    for _ in range(SEGMENTS - 1):
        total = total @ step
    total = total @ abcd(eye, series, zero, eye) @ half

    a, b, c, d = total[:, :n, :n], total[:, :n, n:], total[:, n:, :n], total[:, n:, n:]
    c_inv = np.linalg.inv(c)
    z = np.block([[a @ c_inv, a @ c_inv @ d - b], [c_inv, c_inv @ d]])
    frequency = skrf.Frequency.from_f(f, unit="hz")
    return skrf.Network(frequency=frequency, s=skrf.network.z2s(z, Z0), z0=Z0, name="channel")


def port(line, end):
    return LINES.index(line) + (len(LINES) if end == "far" else 0)


def decibels(s):
    return 20 * np.log10(np.maximum(abs(s), 1e-12))


def s21_db(network):
    return decibels(network.s[:, port(VICTIM, "far"), port(VICTIM, "near")])


def fit_scale():
    f = np.array([F_TARGET])
    return brentq(lambda scale: s21_db(cascade(element_values(scale), f))[0] - S21_TARGET_DB, 0.05, 5.0, xtol=1e-9)


# NETLIST

def netlist(values, script):
    ground, coupling = shunt_values(values)
    lines = [
        f"* Generated by {script}, do not edit.",
        f"* RLGC ladder, {SEGMENTS} pi sections, {DELAY * 1e12:.0f} ps lossless delay, Z0 {Z0:.0f} ohm.",
        f"* |S21| of {VICTIM} is {S21_TARGET_DB} dB at {F_TARGET / 1e6:.0f} MHz in {Z0:.0f} ohm.",
        ".subckt channel " + " ".join(f"{line}_near" for line in LINES) + " "
        + " ".join(f"{line}_far" for line in LINES) + " ref",
    ]

    def node(line, k):
        if k == 0:
            return f"{line}_near"
        if k == SEGMENTS:
            return f"{line}_far"
        return f"{line}_{k}"

    # SERIES BRANCHES
    for line in LINES:
        lines.append(f"* {line}")
        for k in range(SEGMENTS):
            start, end = node(line, k), node(line, k + 1)
            tag = f"{line}_{k}"
            lines.append(f"R{tag} {start} {tag}r {values['r']:g}")
            chain = [f"{tag}l"] + [f"{tag}s{m}" for m in range(len(values["skin"]) - 1)] + [end]
            lines.append(f"L{tag} {tag}r {chain[0]} {values['l']:g}")
            for m, (r, l) in enumerate(values["skin"]):
                lines.append(f"R{tag}s{m} {chain[m]} {chain[m + 1]} {r:g}")
                lines.append(f"L{tag}s{m} {chain[m]} {chain[m + 1]} {l:g}")

    # SHUNT BRANCHES
    for line in LINES:
        for k in range(SEGMENTS + 1):
            weight = 0.5 if k in (0, SEGMENTS) else 1.0
            here = node(line, k)
            tag = f"{line}_{k}"
            lines.append(f"C{tag} {here} ref {rounded(ground[line] * weight):g}")
            for m, (r, c) in enumerate(values["dielectric"]):
                lines.append(f"R{tag}d{m} {here} {tag}d{m} {rounded(r / weight):g}")
                lines.append(f"C{tag}d{m} {tag}d{m} ref {rounded(c * weight):g}")

    # COUPLING
    for (a, b), cm in coupling.items():
        lines.append(f"* {a} to {b}")
        for k in range(SEGMENTS + 1):
            weight = 0.5 if k in (0, SEGMENTS) else 1.0
            lines.append(f"C{a}_{b}_{k} {node(a, k)} {node(b, k)} {rounded(cm * weight):g}")
        for k in range(SEGMENTS):
            lines.append(f"K{a}_{b}_{k} L{a}_{k} L{b}_{k} {K_L[group(a)]:g}")

    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# LOSS PLOT

def plot(network, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = network.f / 1e9
    s = decibels(network.s)
    victim_near, victim_far = port(VICTIM, "near"), port(VICTIM, "far")
    curves = [
        (s[:, victim_far, victim_near], f"{VICTIM} |S21|"),
        (s[:, victim_near, port(AGGRESSOR, "near")], f"NEXT {AGGRESSOR} to {VICTIM}"),
        (s[:, victim_far, port(AGGRESSOR, "near")], f"FEXT {AGGRESSOR} to {VICTIM}"),
    ]
    marker = np.argmin(abs(network.f - F_TARGET))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for values, label in curves:
        axes.plot(f, values, label=label, linewidth=1.2)
        axes.plot(f[marker], values[marker], "ko", markersize=4)
    axes.annotate(f"{s[marker, victim_far, victim_near]:.2f} dB at 800 MHz",
                  (f[marker], s[marker, victim_far, victim_near]), textcoords="offset points", xytext=(8, 6))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_xlim(0, 5)
    axes.set_ylim(-60, 0)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def summary(values, network, scale):
    f0 = np.argmin(abs(network.f - F_TARGET))
    s = network.s[f0]
    near, far, aggressor = port(VICTIM, "near"), port(VICTIM, "far"), port(AGGRESSOR, "near")
    phase = np.unwrap(np.angle(network.s[:, far, near]))
    delay = -np.gradient(phase, 2 * np.pi * network.f)[f0]
    skin_l = sum(l for _, l in values["skin"])
    rows = [
        ("segments", SEGMENTS),
        ("loss_scale_np", scale),
        ("r_dc_ohm", values["r"] * SEGMENTS),
        ("r_800mhz_ohm", SEGMENTS * (values["r"] + skin_impedance(values, F_TARGET).real)),
        ("l_nh", values["l"] * SEGMENTS * 1e9),
        ("l_skin_dc_nh", skin_l * SEGMENTS * 1e9),
        ("c_pf", values["c"] * SEGMENTS * 1e12),
        ("group_delay_800mhz_ps", delay * 1e12),
        ("pad_high_v", 0.667 * 60 / (100 + values["r"] * SEGMENTS)),
        ("s21_800mhz_db", decibels(s[far, near])),
        ("next_800mhz_db", decibels(s[near, aggressor])),
        ("fext_800mhz_db", decibels(s[far, aggressor])),
    ]
    return "\n".join(f"{name} = {value:.4g}" for name, value in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the channel ladder and write its netlist and loss plot.")
    parser.add_argument("--spice", type=Path, default=ROOT / "channel" / "channel.spice")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "channel_loss.png")
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args(argv)

    scale = fit_scale()
    values = element_values(scale)
    args.spice.write_text(netlist(values, "channel/make_channel.py"))

    f = np.linspace(10e6, 5e9, 500)
    network = cascade(values, f)
    if not args.no_plot:
        plot(network, args.plot)
    print(summary(values, network, scale))


if __name__ == "__main__":
    sys.exit(main())
