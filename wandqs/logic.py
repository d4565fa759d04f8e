"""The logic bench: cocotb cases around the model, the Icarus reset test and Yosys synthesis."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from wandqs import training
from wandqs.spice import cpu_time

CASES = training.ROOT / "tests" / "logic"
PENDING = training.ROOT / "signoff" / "pending"
MISS_KEY = "logic_miss_"        # a pending row that lists a failing case


# SYNTHESIS
def synthesise(folder):
    """Yosys synthesis of wandqs_byte: output port names, latch cells and all cells."""
    files = " ".join(str(path) for path in training.sources())
    script = (f"read_slang {files}; hierarchy -top {training.TOP}; "
              f"tee -q -o ports.txt select -list {training.TOP}/o:*; "
              f"synth -top {training.TOP}; tee -q -o stat.txt stat")
    run = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-p", script], cwd=folder,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if run.returncode != 0:
        raise RuntimeError(f"yosys exited with {run.returncode}; see {folder / 'yosys.log'}")
    return parse_ports(folder / "ports.txt"), parse_stat(folder / "stat.txt")


def parse_ports(path):
    names = [line.strip().split("/", 1)[1] for line in Path(path).read_text().splitlines()
             if line.strip().startswith(training.TOP + "/")]
    if not names:
        raise ValueError(f"no output ports listed in {path}")
    return names


def parse_stat(path):
    return parse_stat_text(Path(path).read_text())


def parse_stat_text(text):
    totals = re.findall(r"^\s*(\d+)\s+cells\s*$", text, re.MULTILINE)
    if not totals:
        raise ValueError("no cell count in the Yosys statistics")
    latches = re.findall(r"^\s*(\d+)\s+\S*(?:LATCH|latch)\S*\s*$", text, re.MULTILINE)
    return {"cells": int(totals[-1]), "latch_cells": sum(int(count) for count in latches)}


# CASES
CASE = re.compile(r"^@case(?:\(sync_stages=(\d+)\))?\s*\nasync def (\w+)", re.MULTILINE)
DEFAULT_STAGES = 2              # SYNC_STAGES of wandqs_byte as written


def case_names(path=CASES / "cases.py"):
    return [name for _, name in CASE.findall(Path(path).read_text())]


def case_builds(path=CASES / "cases.py"):
    """Case names by the synchroniser stage count of the Icarus build that runs them."""
    builds = {}
    for stages, name in CASE.findall(Path(path).read_text()):
        builds.setdefault(int(stages) if stages else DEFAULT_STAGES, []).append(name)
    return builds


def name_filter(names):
    return r"\.(" + "|".join(re.escape(name) for name in names) + r")$"


def listed_misses(path=PENDING):
    """Cases that signoff/pending lists as failing, each under a key logic_miss_<case>."""
    names = []
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith(MISS_KEY):
            names.append(key[len(MISS_KEY):])
    return names


def tally(records, expected, listed=()):
    """Failed checks and cases run; a case that left no record counts as one failed check.

    The failed checks of a listed case are reported but not counted, and a listed case that fails
    no check counts as one failed check, so the list is mended as soon as the case passes.
    """
    seen = {record["case"]: record for record in records}
    unknown = sorted(set(listed) - set(expected))
    failures = len(unknown)
    missed = [(name, "listed in signoff/pending, but no such case") for name in unknown]
    for name in expected:
        record = seen.get(name)
        if record is None:
            failures += 1
            missed.append((name, "no record"))
            continue
        failed = [item["what"] for item in record["checks"] if not item["pass"]]
        if not record["checks"]:
            failed = ["no check ran"]
        if name in listed:
            if failed:
                missed.append((name, f"{len(failed)} of {len(record['checks'])} checks, a listed miss"))
            else:
                failures += 1
                missed.append((name, "a listed miss that now passes; take it off signoff/pending"))
            continue
        failures += len(failed)
        if failed:
            missed.append((name, f"{len(failed)} of {len(record['checks'])} checks"))
    return failures, len([name for name in expected if name in seen]), missed


def run_suite(folder):
    """Every case in the build of its synchroniser stage count, then the reset test in the RTL as
    written; the records of all builds together."""
    builds = case_builds()
    if DEFAULT_STAGES not in builds:
        raise RuntimeError(f"no case runs in the build with {DEFAULT_STAGES} synchroniser stages")
    paths = [str(CASES)]
    records = []
    for stages in sorted(builds, key=lambda count: count != DEFAULT_STAGES):
        where = folder if stages == DEFAULT_STAGES else folder / f"sync{stages}"
        runner = training.build(where, None if stages == DEFAULT_STAGES else stages)
        results = where / "cases.json"
        if results.exists():
            results.unlink()
        training.simulate(runner, where, "cases", {"LOGIC_RESULTS": str(results)}, paths=paths, log="cases.log",
                          test_filter=name_filter(builds[stages]))
        if not results.exists():
            raise RuntimeError(f"the cases wrote no result; see {where / 'cases.log'}")
        records += json.loads(results.read_text())
        if stages == DEFAULT_STAGES:
            default_runner = runner

    reset = folder / "reset.json"
    if reset.exists():
        reset.unlink()
    training.simulate(default_runner, folder, "reset", {"LOGIC_PORTS": str(folder / "ports.json"),
                                                         "LOGIC_RESET": str(reset)}, paths=paths, log="reset.log")
    if not reset.exists():
        raise RuntimeError(f"the reset test wrote no result; see {folder / 'reset.log'}")
    return records, json.loads(reset.read_text())


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        print("give a run folder or set SIGNOFF_DIR")
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    ports, stat = synthesise(folder)
    (folder / "ports.json").write_text(json.dumps(ports))
    records, reset = run_suite(folder)
    listed = listed_misses()
    failures, cases, missed = tally(records, case_names(), listed)
    unknown = sum(reset["unknown_after_reset"].values()) + sum(reset["unknown_in_reset"].values())

    for name, what in missed:
        print(f"missed case {name}: {what}")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(listed)}")
    print(f"cases = {cases}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"reset_output_bits = {reset['bits']}")
    print(f"latch_cells = {stat['latch_cells']}")
    print(f"cells = {stat['cells']}")
    print(f"cpu_time_s = {cpu_time():.1f}")

    # a latch is a synthesis failure, whatever the cases say
    if stat["latch_cells"]:
        print(f"synthesis left {stat['latch_cells']} latch cells")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
