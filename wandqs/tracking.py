"""Temperature tracking of the byte by the logic on the model, with two control runs beside it."""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from wandqs import training

TRAIN_TEMP = 25.0
FAR_ENDS = (105.0, -20.0)       # degC, hot end at tt and ss, cold end at ff
RUNS = {
    "track": {"recal": True, "recentre": True},
    "control": {"recal": False, "recentre": True},
    "recentre_off": {"recal": True, "recentre": False},
}


def tracking_figures(start, end, folder, tdqsck, bits=1_000_000, seed=1, interval=64):
    """Tracking from start (25 degC) to end (the far end of the range) with its two controls.

    The three runs are separate Icarus runs in sub-folders of folder, side by side. The figures
    come back under their report names, and folder/tracking.json keeps each run's history and CPU
    time.
    """
    check_span(start, end)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        jobs = {name: pool.submit(training.ramp_run, start, end, folder / name, seed=seed, bits=bits,
                                  interval=interval, tdqsck=tdqsck, **options)
                for name, options in RUNS.items()}
        results = {name: job.result() for name, job in jobs.items()}
    outcome = figures(results)
    summary = {name: {"cpu_time_s": result.get("cpu_time_s"), "ramp": result.get("ramp"),
                      "final": result.get("final")} for name, result in results.items()}
    summary["figures"] = outcome
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tracking.json").write_text(json.dumps(summary, indent=1))
    return outcome


def check_span(start, end):
    if start.temp != TRAIN_TEMP:
        raise ValueError(f"the tracking ramp starts at {TRAIN_TEMP} degC, the start set is at {start.temp}")
    if end.temp not in FAR_ENDS:
        raise ValueError(f"the tracking ramp ends at {FAR_ENDS[0]} or {FAR_ENDS[1]} degC, the end set is at {end.temp}")


# FIGURES
def figures(results):
    """Report figures from the three runs; a run that did not train or left no count fails."""
    for name in RUNS:
        if name not in results:
            raise ValueError(f"no result from the {name} run")
        if "ramp" not in results[name] or "final" not in results[name]:
            raise RuntimeError(f"the {name} run did not train, so it ran no ramp")
        if len(results[name]["ramp"].get("errors", [])) != training.BITS:
            raise RuntimeError(f"the {name} run checked no traffic")
    track = results["track"]
    ramp, final = track["ramp"], track["final"]
    if final["windows"] != ramp["windows_run"]:
        raise RuntimeError(f"the logic counted {final['windows']} windows, the harness saw {ramp['windows_run']}")
    moves = largest_move(ramp["start_code"], [row[2] for row in ramp["history"]])
    if moves != final["window_move"]:
        raise RuntimeError(f"the line moved {moves} codes between windows, the logic recorded {final['window_move']}")
    if results["control"]["final"]["windows"]:
        raise RuntimeError("the control run with recalibration off ran a window")
    trims_only = results["recentre_off"]["final"]
    if not trims_only["windows"] or trims_only["window_move"]:
        raise RuntimeError(f"the run with the re-centre off ran {trims_only['windows']} windows and moved "
                           f"the line {trims_only['window_move']} codes")
    return {
        "tracking_errors": int(sum(ramp["errors"])),
        "tracking_bits": int(ramp["bits"]),
        "tracking_windows": int(final["windows"]),
        "tracking_largest_move_codes": int(final["window_move"]),
        "tracking_centre_error_ps": centre_error_ps(ramp),
        "control_errors": int(sum(results["control"]["ramp"]["errors"])),
        "control_centre_error_ps": centre_error_ps(results["control"]["ramp"]),
        "recentre_off_centre_error_ps": centre_error_ps(results["recentre_off"]["ramp"]),
    }


def largest_move(start_code, codes):
    """Largest line code change from one window to the next, the first counted from start_code."""
    previous = start_code
    largest = 0
    for code in codes:
        largest = max(largest, abs(code - previous))
        previous = code
    return largest


def centre_error_ps(ramp):
    value = ramp.get("centre_error_s")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"the ramp holds no centre error ({value!r})")
    return abs(value) * 1e12
