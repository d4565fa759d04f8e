import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wandqs.corner import LIMITS, corners, header
from wandqs.spice import FATAL

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "cells"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = ("low", "typical", "high")
VDD_RANGE = (1.71, 1.89)
TEMP_RANGE = (-20, 105)

# Each crossing moves a locked corner in one or two directions. Driver levels and bit rate are
# taken from the locked corner at the same supply, because the DRAM model follows the supply.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -20, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low"},
    {"name": "ss_rc_low", "process": "ss", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low"},
    {"name": "ff_rc_high", "process": "ff", "vdd": 1.89, "temp": -20, "res": "high", "cap": "high"},
    {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 25},
    {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 25},
]

# The range trim runs as the product runs it: the logic on the model of the line measured at the
# crossing. The figures that it does not read come from the locked corner nearest in process.
RANGE_TRIM = "range_trim"
NEAREST_LOCKED = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}
SETUP = ROOT / "signoff" / "wandqs.toml"
FAR_STEPS = 2               # anchor error, in trim steps at the final trims, that counts as far from the target

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) +=(.*)$")
MEASURE_FAILED = re.compile(r"^\s*(meas\s.*failed!|error: measure\s)", re.IGNORECASE)


# CROSSINGS

def crossing(entry, locked=None):
    locked = corners() if locked is None else locked
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise ValueError(f"crossing {entry.get('name', '?')} has no {key}")
    if entry["process"] not in PROCESSES:
        raise ValueError(f"unknown process {entry['process']!r}")
    for key in ("res", "cap"):
        if entry.get(key, "typical") not in RESCAP:
            raise ValueError(f"unknown {key} corner {entry[key]!r}")
    if not VDD_RANGE[0] <= entry["vdd"] <= VDD_RANGE[1]:
        raise ValueError(f"supply {entry['vdd']} V outside {VDD_RANGE}")
    if not TEMP_RANGE[0] <= entry["temp"] <= TEMP_RANGE[1]:
        raise ValueError(f"temperature {entry['temp']} C outside {TEMP_RANGE}")
    if entry["name"] in locked:
        raise ValueError(f"{entry['name']} is a locked corner")

    same_supply = [corner for corner in locked.values() if corner["vdd"] == entry["vdd"]]
    if not same_supply:
        raise ValueError(f"no locked corner at {entry['vdd']} V to take driver levels from")
    return {**entry, "params": dict(same_supply[0].get("params", {}))}


def crossing_header(entry, pdk_root, locked=None):
    return header(crossing(entry, locked), str(pdk_root))


def missing_includes(text):
    paths = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include ")]
    return [path for path in paths if not Path(path).is_file()]


def write_headers(folder, pdk_root, entries=CROSSINGS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for entry in entries:
        text = crossing_header(entry, pdk_root)
        missing = missing_includes(text)
        if missing:
            raise FileNotFoundError(f"{entry['name']}: " + ", ".join(missing))
        (folder / f"{entry['name']}.spice").write_text(text)


# FIGURES

def read_figures(text):
    """Figures printed as `name = value` (a list for a name printed more than once or with several
    numbers on its line), and the lines that look like figures but carry a word among their
    numbers or no number."""
    found, garbled = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()

        # A figure may print several numbers on one line (a list of steps). Measure results carry
        # their window after the value (from= ... to= ...), which ends the numbers.
        numbers = []
        for token in value.split():
            if "=" in token:
                break
            try:
                number = float(token)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                numbers = []
                break
            numbers.append(number)
        if not numbers:
            garbled.append(line.strip())
            continue
        found.setdefault(name, []).extend(numbers)
    found = {name: values[0] if len(values) == 1 else values for name, values in found.items()}
    return found, garbled


def figures(text):
    found, garbled = read_figures(text)
    if garbled:
        raise ValueError(f"garbled figure: {garbled[0]}")
    return found


def problems(text):
    # A failed measurement is printed as an error too. Some benches probe past their last edge on
    # purpose, so these are listed apart, and any figure computed from one fails as garbled or
    # through the expression error that follows it.
    failed = [line.strip() for line in text.splitlines() if MEASURE_FAILED.match(line)]
    fatal = [line.strip() for line in text.splitlines()
             if FATAL.search(line) and not MEASURE_FAILED.match(line)]
    return fatal, failed


# RUNS

def benches():
    return sorted(path.stem for path in BENCHES.glob("*.sp")) + [RANGE_TRIM]


def command(bench, name, folder):
    if bench == RANGE_TRIM:
        return [sys.executable, "-m", "wandqs.crossings", "trim", name, str(folder / RANGE_TRIM)]
    deck = folder / f"{bench}.sp"
    deck.write_text((BENCHES / f"{bench}.sp").read_text().replace("@CORNER@", name))
    return ["ngspice", "-b", str(deck)]


def run_one(bench, name, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{bench}.log"

    # One thread a run: the OpenMP model loop would take a second core on decks that leave
    # num_threads unset.
    environ = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(log, "w") as handle:
        process = subprocess.Popen(command(bench, name, folder), cwd=ROOT, env=environ,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    text = log.read_text(errors="replace")
    return summary(bench, name, text, process.returncode, usage.ru_utime + usage.ru_stime)


def summary(bench, name, text, status, cpu):
    found, garbled = read_figures(text)
    fatal, failed = problems(text)
    return {"bench": bench, "crossing": name, "status": status, "cpu_s": round(cpu, 2),
            "figures": found, "garbled": garbled, "fatal": fatal, "measure_failed": failed}


def verdict(results, limits=None):
    """Reasons to fail the sweep, including a figure printed at one crossing and not at another,
    and every miss of the range trim."""
    reasons = []
    for result in results:
        where = f"{result['bench']} at {result['crossing']}"
        if result["status"] != 0:
            reasons.append(f"{where}: exit status {result['status']}")
        if result.get("garbled"):
            reasons.append(f"{where}: garbled {result['garbled'][0]}")
        if not result["figures"]:
            reasons.append(f"{where}: no figures")
        if result["fatal"]:
            reasons.append(f"{where}: {result['fatal'][0]}")
        if result["bench"] == RANGE_TRIM:
            reasons += [f"{where}: {miss}" for miss in trim_misses(result["figures"], limits)]
    for bench in sorted({result["bench"] for result in results}):
        runs = [result for result in results if result["bench"] == bench]
        names = set().union(*(result["figures"] for result in runs))
        for result in runs:
            missing = sorted(names - set(result["figures"]))
            if missing:
                reasons.append(f"{bench} at {result['crossing']}: missing {' '.join(missing)}")
    return reasons


def sweep(out, names, bench_names, jobs):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        if not (ROOT / "build" / "corner" / f"{name}.spice").is_file():
            raise FileNotFoundError(f"no header build/corner/{name}.spice")

    # the range trim first, as the longest run, so the short decks fill the other slots behind it
    order = sorted(bench_names, key=lambda bench: bench != RANGE_TRIM)
    tasks = [(bench, name) for bench in order for name in names]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: run_one(*task, out), tasks))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = round(usage.ru_utime + usage.ru_stime, 1)
    by_crossing = {name: round(sum(result["cpu_s"] for result in results if result["crossing"] == name), 1)
                   for name in names}
    reasons = verdict(results)
    (out / "figures.json").write_text(json.dumps(
        {"cpu_time_s": cpu, "cpu_by_crossing_s": by_crossing, "failures": reasons, "runs": results},
        indent=1) + "\n")

    for result in results:
        for figure, value in result["figures"].items():
            prefix = f"{result['crossing']}.{result['bench']}.{figure}"
            if isinstance(value, list):
                for index, item in enumerate(value):
                    print(f"{prefix}_{index} = {item}")
            else:
                print(f"{prefix} = {value}")
    for result in results:
        print(f"{result['crossing']}.{result['bench']}.cpu_s = {result['cpu_s']}")
    for name, seconds in by_crossing.items():
        print(f"{name}.cpu_time_s = {seconds}")
    print(f"cpu_time_s = {cpu}")
    for reason in reasons:
        print(f"FAIL {reason}")
    return 1 if reasons else 0


# RANGE TRIM CHECKS

TRIM_FIGURES = ("range_fail", "trim_base", "trim_fs", "t0_ps", "t63_ps", "span_ps", "step_max_ps",
                "path_offset_rise_ps", "path_offset_fall_ps", "path_offset_moved_rise_ps",
                "path_offset_moved_fall_ps", "cmp_offset_rise_ps", "cmp_offset_fall_ps",
                "rise_error_ps", "fall_error_ps", "rise_trim_step_ps", "fall_trim_step_ps",
                "t63_trim_base_0_ps", "t63_trim_base_255_ps", "t0_trim_fs_0_ps", "t0_trim_fs_255_ps")


def line_limits(path=LIMITS):
    """The span and largest step of the line from the locked limits' vcdl rows."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {"span": (rows["vcdl_span"]["min"], rows["vcdl_span"]["max"]), "step": rows["vcdl_step"]["max"]}


def trim_misses(found, limits=None):
    """Reasons why the range trim at a crossing fails: a missing or repeated figure, range_fail,
    a span or largest step outside the vcdl rows, or an anchor left more than FAR_STEPS trim steps
    from its target."""
    limits = line_limits() if limits is None else limits
    missing = [name for name in TRIM_FIGURES if name not in found]
    if missing:
        return [f"missing {' '.join(missing)}"]
    repeated = [name for name in TRIM_FIGURES if isinstance(found[name], list)]
    if repeated:
        return [f"printed more than once: {' '.join(repeated)}"]

    misses = []
    if found["range_fail"] != 0:
        misses.append(f"range_fail at trim_base {found['trim_base']:g}, trim_fs {found['trim_fs']:g}")
    low, high = limits["span"]
    if not low <= found["span_ps"] <= high:
        misses.append(f"span {found['span_ps']:.1f} ps outside {low:g} to {high:g} ps")
    if found["step_max_ps"] > limits["step"]:
        misses.append(f"largest step {found['step_max_ps']:.1f} ps above {limits['step']:g} ps")
    for anchor in ("rise", "fall"):
        error, step = found[f"{anchor}_error_ps"], found[f"{anchor}_trim_step_ps"]
        if abs(error) > FAR_STEPS * step:
            misses.append(f"{anchor} anchor ends {error:+.1f} ps from its target, more than {FAR_STEPS} "
                          f"trim steps of {step:.1f} ps")
    return misses


# RANGE TRIM ON THE MEASURED LINE

def named(name):
    for entry in CROSSINGS:
        if entry["name"] == name:
            return entry
    raise ValueError(f"unknown crossing {name!r}")


def library_cells(path=SETUP):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def crossing_environment(name, folder, build=ROOT / "build"):
    """The crossing as signoff would hand it to a command bench, with the library's schematic
    netlists from build in one file."""
    from wandqs.spice import Environment

    entry = crossing(named(name))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    header_path = Path(build) / "corner" / f"{name}.spice"
    cells = [Path(build) / "xschem" / f"{cell}.spice" for cell in library_cells()]
    missing = [str(path) for path in (header_path, *cells) if not path.is_file()]
    if missing:
        raise FileNotFoundError("missing " + ", ".join(missing))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f"* {path.stem}\n{path.read_text()}\n" for path in cells))

    return Environment({
        "SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_TEMP": str(entry["temp"]),
        "SIGNOFF_BITRATE": str(entry["params"]["bitrate"]), "SIGNOFF_VDRV": str(entry["params"]["vdrv"]),
    })


def trim_step(delay, trim):
    """The larger of the two line steps beside a trim."""
    return max(abs(delay(min(trim + 1, 255)) - delay(trim)), abs(delay(trim) - delay(max(trim - 1, 0))))


def trim_figures(params, result, logic=None):
    """The range trim's figures from the logic's result on the model of the measured line. params
    holds the path offsets measured at the logic's final trims, logic those that the logic ran on
    where they differ."""
    from wandqs import measure, model

    logic = params if logic is None else logic
    line = model.ByteModel(params, seed=1)
    base, full = int(result["trim_base"]), int(result["trim_fs"])

    def delay(code, trim_base=base, trim_fs=full):
        return float(line.line_delay(code, trim_base=trim_base, trim_fs=trim_fs))

    codes = line.line_delay(range(model.CODES), base, full)
    span, step_max, negative = measure.steps(codes)
    rise_error = delay(63) + params.path_offset + params.cmp_offset - 2 * params.ui
    fall_error = delay(0) + params.path_offset_fall + params.cmp_offset_fall - params.ui
    picoseconds = {
        "t0_ps": delay(0), "t63_ps": delay(63), "span_ps": span, "step_max_ps": step_max,
        "path_offset_rise_ps": params.path_offset, "path_offset_fall_ps": params.path_offset_fall,
        "path_offset_moved_rise_ps": params.path_offset - logic.path_offset,
        "path_offset_moved_fall_ps": params.path_offset_fall - logic.path_offset_fall,
        "cmp_offset_rise_ps": params.cmp_offset, "cmp_offset_fall_ps": params.cmp_offset_fall,
        "rise_error_ps": rise_error, "fall_error_ps": fall_error,
        "rise_trim_step_ps": trim_step(lambda trim: delay(63, trim_base=trim), base),
        "fall_trim_step_ps": trim_step(lambda trim: delay(0, trim_fs=trim), full),
        "t63_trim_base_0_ps": delay(63, trim_base=0), "t63_trim_base_255_ps": delay(63, trim_base=255),
        "t0_trim_fs_0_ps": delay(0, trim_fs=0), "t0_trim_fs_255_ps": delay(0, trim_fs=255),
    }
    return {"range_fail": int(bool(result.get("range_fail"))), "trim_base": base, "trim_fs": full,
            **{name: value * 1e12 for name, value in picoseconds.items()}, "negative_steps": negative}


def range_trim(name, folder):
    """The line bench's measurement at a crossing, then the logic's range trim on that model with
    the path offsets measured in place at its trims. Runs one ngspice deck at a time.

    trained_model stops after its last anchor pass even where the trims moved again, so the
    path offsets are measured once more at the final trims, and the anchor errors are taken with
    those. An error beyond FAR_STEPS trim steps then shows a search that ended away from where the
    strobe path in place puts the anchor, whether the logic or the offsets it ran on put it there.
    """
    from wandqs import anchoring, decks, model, strobe_path
    from wandqs.spice import report

    decks.allow_runs(1)
    env = crossing_environment(name, folder)
    locked = NEAREST_LOCKED[named(name)["process"]]
    print(f"note: the figures that the range trim does not read are those of the locked corner {locked}",
          flush=True)
    params = anchoring.measured_line(env, locked)
    try:
        logic, result, passes = anchoring.trained_model(env, params, env.folder / "model", anchoring.TDQSCK[locked])
        logic.to_json(env.folder / "params.json")
        line = model.ByteModel(logic, seed=1)
        trims = {key: int(result[key]) for key in ("trim_base", "trim_fs")}
        final = strobe_path.anchor_runs(decks.moved(env, "final"), trims,
                                        lambda code, at: float(line.line_delay(code, **at)))
    except RuntimeError:
        last_trims(env.folder / "model")
        raise
    measured = logic.copy(path_offset=final["rise"], path_offset_fall=final["fall"])
    report({**trim_figures(measured, result, logic), "anchor_passes": len(passes),
            "last_trim_shift": passes[-1]["shift"]})


def last_trims(folder):
    """Says where the last range trim on the model ended, for a run that stopped after it."""
    results = sorted(Path(folder).glob("train_*/result.json"), key=lambda path: path.stat().st_mtime)
    if not results:
        return
    result = json.loads(results[-1].read_text())
    print(f"note: the range trim in {results[-1].parent.name} ended at trim_base {result.get('trim_base')}, "
          f"trim_fs {result.get('trim_fs')}, range_fail {int(bool(result.get('range_fail')))}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wandqs.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    headers = commands.add_parser("headers")
    headers.add_argument("folder")
    headers.add_argument("pdk_root")
    run = commands.add_parser("run")
    run.add_argument("out")
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--crossing", action="append")
    run.add_argument("--bench", action="append")
    trim = commands.add_parser("trim")
    trim.add_argument("name")
    trim.add_argument("folder")
    args = parser.parse_args(argv)

    if args.command == "headers":
        write_headers(args.folder, args.pdk_root)
        return 0
    if args.command == "trim":
        # a failed deck or model run ends the crossing's range trim, and the runner fails it
        try:
            range_trim(args.name, args.folder)
        except (RuntimeError, ValueError, FileNotFoundError, KeyError) as failure:
            print(f"range trim stopped: {failure}", flush=True)
            return 1
        return 0
    names = args.crossing or [entry["name"] for entry in CROSSINGS]
    return sweep(args.out, names, args.bench or benches(), args.jobs)


if __name__ == "__main__":
    sys.exit(main())
