"""Plots for the documents: lane eye, model bathtub and training trace."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wandqs.model import NOMINAL, ByteModel, Parameters  # noqa: E402

WORD_PERIOD = 10e-9             # clk_word, 100 MHz
TDQSCK = 2.5e-9

# columns of the training harness's trace rows
READ_COLUMNS = ("cycle", "step", "code", "vref", "gate", "skew", "pre", "errors")
DECISION_COLUMNS = ("cycle", "step", "trim_base", "trim_fs", "code", "sel_fall", "late")


def eye(folder, output):
    data = np.load(Path(folder) / "eye.npz")
    ui = float(data["ui"])
    time = data["time"]
    decks = np.atleast_2d(data["slice"])
    origins = np.atleast_1d(data["origin"])
    if len(origins) != len(decks):
        raise ValueError(f"{folder}: {len(decks)} lane decks with {len(origins)} burst origins")
    bits = int(data["bits"])
    first_word = int(data["first_word"])
    centre = float(data["centre"])
    width = float(data["width"])

    # two UI wide traces centred on the whole burst's eye centre, the first word drawn over the rest
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    parts = (("bits 16 on", first_word - 0.5, bits + 0.5, "tab:blue"),
             ("first word", -0.5, first_word + 0.5, "tab:orange"))
    for label, begin, end, colour in parts:
        for number, (wave, origin) in enumerate(zip(decks, origins)):
            inside = (time > origin + begin * ui) & (time < origin + end * ui)
            phase = np.mod(time[inside] - centre + ui, 2 * ui) - ui
            values = wave[inside]
            breaks = np.where(np.diff(phase) < 0)[0] + 1
            for piece, (piece_time, piece_value) in enumerate(zip(np.split(phase, breaks), np.split(values, breaks))):
                axes.plot(piece_time * 1e12, piece_value, color=colour, linewidth=0.5, alpha=0.6,
                          label=label if number == 0 and piece == 0 else None)

    # the eye and each slicer's instants
    axes.axvspan(-width / 2 * 1e12, width / 2 * 1e12, color="tab:green", alpha=0.12,
                 label=f"eye, whole burst ({width / ui:.3f} UI)")
    low = float(np.min(decks))
    for name, colour in (("even", "tab:red"), ("odd", "tab:purple")):
        instants = np.atleast_1d(data[name]) * 1e12
        axes.plot(instants, np.full(instants.size, low), "|", color=colour, markersize=10,
                  label=f"{name} slicer instants")
    axes.set_xlabel("time from the whole burst's eye centre (ps)")
    axes.set_ylabel("out_p - out_n (V)")
    axes.set_title(f"{Path(folder).name}: deskew output (slicer input), schematic lane run, "
                   f"{len(decks)} x {bits} bits from the idle bus", fontsize=9)
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def model_codes(byte, path):
    """Codes read from a training result (the logic's register names) onto the model."""
    names = {"code": "vcdl_code", "skew": "skew_code", "vref": "vref_code", "gate": "gate_code",
             "trim": "rx_trim", "trim_base": "trim_base", "trim_fs": "trim_fs"}
    data = json.loads(Path(path).read_text())
    codes = {names[key]: value for key, value in data.items() if key in names}
    if "vcdl_code" not in codes:
        raise ValueError(f"{path}: no line code ('code') in the training result")
    byte.set_codes(**codes)


def bathtub(source, output, bit=0, codes=None, bits=4096, seed=1, zero_offsets=False):
    params = Parameters.nominal(source) if source in NOMINAL else Parameters.from_json(source)
    byte = ByteModel(params, seed)
    if zero_offsets:
        byte.set_offsets(np.zeros(8))
    byte.set_codes(gate_code=byte.gate_in_preamble(TDQSCK))
    if codes is None:
        byte.centre()
        label = "model's own centring"
    else:
        model_codes(byte, codes)
        label = "trained codes"
    offsets = np.arange(-0.6, 0.6001, 0.025) * params.ui
    scan = byte.bathtub(bit, offsets, bits=bits, tdqsck=TDQSCK)
    floor = 0.5 / bits

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    rate = np.maximum(scan["errors"] / bits, floor)
    axes.semilogy(offsets * 1e12, rate, color="tab:blue", marker=".", label="bit error ratio (model estimate)")
    axes.axhline(floor, color="tab:blue", linewidth=0.5, linestyle=":")
    axes.set_ylim(floor / 2, 1)
    axes.set_xlabel("shift of both sampling points (ps)")
    axes.set_ylabel(f"errors / bits (floor 0.5 / {bits})")
    margin = axes.twinx()
    margin.plot(offsets * 1e12, scan["margins"] * 1e12, color="tab:red", linewidth=1, label="margin (ps)")
    margin.axhline(0, color="tab:red", linewidth=0.5, linestyle=":")
    margin.set_ylabel("sampling margin, worse slicer (ps)")
    name = source if source in NOMINAL else Path(source).stem
    axes.set_title(f"{name}, bit {bit}, {label}: {bits} bits a point, "
                   f"{params.jitter_rms * 1e12:.1f} ps rms jitter, {params.noise_rms * 1e3:.1f} mV rms noise",
                   fontsize=8)
    lines = axes.get_legend_handles_labels()
    extra = margin.get_legend_handles_labels()
    axes.legend(lines[0] + extra[0], lines[1] + extra[1], loc="lower center", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    return scan


def trace_records(path):
    """Trace records of a training result, in cycle order.

    A training result holds "trace" with "reads" and "decisions", rows whose columns are
    READ_COLUMNS and DECISION_COLUMNS. A plain list of records, or an object whose "trace" is one,
    is taken as it is. Every record has "cycle" (clk_word cycles) and may have "step".
    """
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    records = data.get("trace") if isinstance(data, dict) else data
    if isinstance(records, dict):
        rows = []
        for key, columns in (("reads", READ_COLUMNS), ("decisions", DECISION_COLUMNS)):
            for row in records.get(key, []):
                if not isinstance(row, list) or len(row) != len(columns):
                    raise ValueError(f"{path}: a row of {key} does not have the columns {columns}")
                rows.append(dict(zip(columns, row)))
        records = sorted(rows, key=lambda record: record["cycle"])
    if not isinstance(records, list) or not records:
        raise ValueError(f"{path}: no trace records")
    for index, record in enumerate(records):
        if not isinstance(record, dict) or not isinstance(record.get("cycle"), (int, float)):
            raise ValueError(f"{path}: record {index} has no cycle")
    return records


def trace(path, output):
    """Training trace: every numeric field of the records against time on the word clock."""
    records = trace_records(path)
    series = {}
    cycles = []
    steps = []
    for index, record in enumerate(records):
        cycles.append(float(record["cycle"]))
        steps.append(str(record.get("step", "")))
        for key, value in record.items():
            if key in ("cycle", "step"):
                continue
            values = value if isinstance(value, list) else [value]
            if not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in values):
                raise ValueError(f"{path}: record {index} holds a value that is not a number under {key!r}")
            series.setdefault(key, {})[index] = values
    if not series:
        raise ValueError(f"{path}: the records carry no values")
    time = np.array(cycles) * WORD_PERIOD * 1e6

    figure, panels = plt.subplots(len(series), 1, sharex=True, dpi=80,
                                  figsize=(6, 1.2 + 1.1 * len(series)), squeeze=False)
    order = list(dict.fromkeys(step for step in steps if step))
    for axes, (key, points) in zip(panels[:, 0], series.items()):
        width = max(len(values) for values in points.values())
        for column in range(width):
            kept = [index for index in sorted(points) if column < len(points[index])]
            # each value holds until the end of the trace
            times = np.append(time[kept], time[-1])
            values = [points[index][column] for index in kept]
            axes.step(times, values + values[-1:], where="post", linewidth=0.8, marker=".", markersize=2,
                       markevery=list(range(len(kept))))
        axes.set_ylabel(key, fontsize=8)
        axes.grid(alpha=0.3)

        # shade each step of the sequence
        start = 0
        for index in range(1, len(steps) + 1):
            if index == len(steps) or steps[index] != steps[start]:
                if steps[start]:
                    end = time[index] if index < len(steps) else time[-1]
                    axes.axvspan(time[start], end, color=f"C{order.index(steps[start]) % 10}", alpha=0.08)
                start = index
    panels[-1, 0].set_xlabel("time on the word clock (us)")
    title = f"{Path(path).stem}: training on the model"
    if order:
        title += f", steps {', '.join(order)}"
    panels[0, 0].set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m wandqs.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("eye", help="slicer input eye of a lane run")
    command.add_argument("folder")
    command.add_argument("output")
    command = commands.add_parser("bathtub", help="errors and margin of the model against a sampling shift")
    command.add_argument("params", help="tt, ss, ff or a parameters JSON")
    command.add_argument("output")
    command.add_argument("--bit", type=int, default=0)
    command.add_argument("--codes", help="training result JSON with the logic's codes")
    command.add_argument("--bits", type=int, default=4096)
    command.add_argument("--seed", type=int, default=1, help="the training run's seed, which draws the offsets")
    command.add_argument("--zero-offsets", action="store_true", help="receivers without offset, as the benches train")
    command = commands.add_parser("trace", help="training trace from the training harness")
    command.add_argument("trace")
    command.add_argument("output")
    options = parser.parse_args(arguments)
    if options.command == "eye":
        eye(options.folder, options.output)
    elif options.command == "bathtub":
        bathtub(options.params, options.output, options.bit, options.codes, options.bits, options.seed,
                options.zero_offsets)
    else:
        trace(options.trace, options.output)


if __name__ == "__main__":
    main(sys.argv[1:])
