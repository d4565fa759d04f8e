import argparse
import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wandqs.corner import corners, header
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

# trim.sp is one trial of the range trim, so the search stands for it
SEARCH = "trim_search"
SKIPPED = {"trim"}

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
    names = sorted(path.stem for path in BENCHES.glob("*.sp"))
    return [name for name in names if name not in SKIPPED] + [SEARCH]


def command(bench, name, folder):
    if bench == SEARCH:
        return [sys.executable, "-m", "wandqs.crossings", "search", name, str(folder)]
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
    if bench == SEARCH:
        found = {figure.removeprefix(f"{name}_"): value for figure, value in found.items()}
    fatal, failed = problems(text)
    return {"bench": bench, "crossing": name, "status": status, "cpu_s": round(cpu, 2),
            "figures": found, "garbled": garbled, "fatal": fatal, "measure_failed": failed}


def verdict(results):
    """Reasons to fail the sweep, including a figure printed at one crossing and not at another."""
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

    # the slow search first, so the short decks fill the other slots behind it
    order = sorted(bench_names, key=lambda bench: bench != SEARCH)
    tasks = [(bench, name) for bench in order for name in names]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: run_one(*task, out), tasks))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = round(usage.ru_utime + usage.ru_stime, 1)
    reasons = verdict(results)
    (out / "figures.json").write_text(json.dumps(
        {"cpu_time_s": cpu, "failures": reasons, "runs": results}, indent=1) + "\n")

    for result in results:
        for figure, value in result["figures"].items():
            prefix = f"{result['crossing']}.{result['bench']}.{figure}"
            if isinstance(value, list):
                for index, item in enumerate(value):
                    print(f"{prefix}_{index} = {item}")
            else:
                print(f"{prefix} = {value}")
    print(f"cpu_time_s = {cpu}")
    for reason in reasons:
        print(f"FAIL {reason}")
    return 1 if reasons else 0


# RANGE TRIM SEARCH

def search(name, folder):
    spec = importlib.util.spec_from_file_location(SEARCH, BENCHES / f"{SEARCH}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    # The search reads its deck by a relative path and checks the trim windows only when asked on
    # its command line, so it runs from the repository with its trial folder moved here.
    module.BUILD = Path(folder).resolve()
    module.BUILD.mkdir(parents=True, exist_ok=True)
    os.chdir(ROOT)
    sys.argv = [SEARCH, name, "--windows"]
    module.main([name])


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
    trim = commands.add_parser("search")
    trim.add_argument("name")
    trim.add_argument("folder")
    args = parser.parse_args(argv)

    if args.command == "headers":
        write_headers(args.folder, args.pdk_root)
        return 0
    if args.command == "search":
        search(args.name, args.folder)
        return 0
    names = args.crossing or [entry["name"] for entry in CROSSINGS]
    return sweep(args.out, names, args.bench or benches(), args.jobs)


if __name__ == "__main__":
    sys.exit(main())
