import copy
import threading

import numpy as np

from wandqs import measure, spice
from wandqs.spice import SimulationError, bus_nodes, bus_sources, includes, pwl

EDGE = 50e-12
PRINT_STEP = 5e-12
MAX_STEP = 30e-12
T_COMMAND = 2.5e-9          # read command, on a ck800 rising edge
CODE_EDGE = 0.1e-9          # code and trim bits' own edge, ahead of their 200 ohm
PARALLEL = 3                # ngspice runs at a time in one bench: each holds up to 0.95 GB (a lane deck 1.65 GB), and
                            # spice.MACHINE_SLOTS holds the eight benches that CI starts at once to ten runs in all
SLOTS = threading.BoundedSemaphore(PARALLEL)


def allow_runs(count):
    """Lets this bench run count ngspice decks at a time instead of PARALLEL."""
    global SLOTS
    SLOTS = threading.BoundedSemaphore(count)


WIDTHS = {"vref": 6, "trim": 5, "skew": 6, "gate": 5, "code": 6, "trim_base": 8, "trim_fs": 8}
PREFIXES = {"vref": "vrc", "trim": "trm", "skew": "skw", "gate": "gc", "code": "code", "trim_base": "tb",
            "trim_fs": "tf"}


# DECK PIECES
def run(text, name, folder, **options):
    """spice.run, holding one of the PARALLEL slots that every thread of the bench shares."""
    with SLOTS:
        return spice.run(text, name, folder, **options)


def moved(env, folder=None, vdd=None):
    """A copy of the corner's environment with its own run folder or supply."""
    other = copy.copy(env)
    if folder is not None:
        other.folder = env.folder / folder
        other.folder.mkdir(parents=True, exist_ok=True)
    if vdd is not None:
        other.vdd = vdd
    return other


# Device bypass freezes the line's low-current states at ff: the line table read every point below
# about 100 uA as a line that never switched. It also gave the calibration-mode deck at ss, 1.71 V and
# -20 C an operating point with the line's reference 0.9 V from its one valid state, so clk_e never ran.
NO_BYPASS = ".option bypass=0"


def header(env, temp=None, **options):
    text = includes(env, **options)
    if temp is not None:
        # the corner header carries its own .temp, and the last card wins
        text += f"\n.temp {temp:g}"
    return text


def code_sources(env, codes, keys=None):
    keys = WIDTHS if keys is None else keys
    return "\n".join(bus_sources(PREFIXES[key], PREFIXES[key], codes[key], WIDTHS[key], env.vdd) for key in keys)


def clock_source(env, start):
    period = 2 * env.ui
    return (f"vck ck800_s 0 pulse(0 {env.vdd} {start:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{period / 2 - EDGE:.4e} {period:.4e})\nrck ck800_s ck800 50")


def alter_bus(env, key, value):
    """Control lines that set a code bus to a number or to a control variable ($name)."""
    lines = []
    for bit in range(WIDTHS[key]):
        if isinstance(value, str):
            lines.append(f"let level = {env.vdd} * (floor({value} / {2 ** bit}) - 2 * floor({value} / {2 ** (bit + 1)}))")
            lines.append(f"alter v{PREFIXES[key]}{bit} dc = $&level")
        else:
            lines.append(f"alter v{PREFIXES[key]}{bit} dc = {env.vdd if (value >> bit) & 1 else 0.0:.4g}")
    return lines


def sweep_codes(env, prefix, body, codes=range(64)):
    """Control lines that rerun the deck at each 6-bit code of the sources v<prefix>0..5.

    No reset between runs, because ngspice's reset parses the whole deck again, and for the strobe
    path that costs more than a transient. Each transient starts from its own operating point.
    """
    lines = []
    for code in codes:
        for bit in range(6):
            level = env.vdd if (code >> bit) & 1 else 0.0
            lines.append(f"alter v{prefix}{bit} dc = {level:.4g}")
        lines += body(code)
        lines.append("destroy all")
    return lines


def deck(title, body, control):
    return "\n".join([f"* {title}", *body, ".control", *control, ".endc", ".end"]) + "\n"


def waves(env, name, probes, names=None):
    """Vectors that a deck wrote with wrdata to <name>.txt, under the names given."""
    names = probes if names is None else names
    try:
        table = measure.read_wrdata(env.folder / f"{name}.txt", probes)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    return {"time": table["time"]} | {key: table[probe] for key, probe in zip(names, probes)}


def wrdata_lines(name, probes):
    return ["linearize " + " ".join(probes), "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(probes)]


def strobe_loads():
    """The bit's blocks that the strobe path drives or feeds, with static data."""
    return [
        "xmatch 0 vdd i0 match vdd 0 dq_match",
        "xslice_e 0 vdd clk_e d_e d_e_b vdd 0 slicer",
        "xslice_o 0 vdd clk_o d_o d_o_b vdd 0 slicer",
        "xdiv clk_o rst clk_div vdd 0 div4",
        # deser's clk_e buffer input, which is the only part of deser on the strobe
        "cdeser_clk clk_e 0 12f",
        "cdiv clk_div 0 20f",
    ]


def strobe_instance():
    return (f"xdqs dqs_t dqs_c vref ck800 read_en {bus_nodes('gc', 5)} cal_en odt_en {bus_nodes('code', 6)} "
            f"{bus_nodes('tb', 8)} {bus_nodes('tf', 8)} sel_fall ib1 ib2 i0 clk_e clk_o pre late vdd 0 dqs_path")


def timed_bus(env, key, times, values):
    """A code bus whose value steps to values[k] at times[k], each bit behind 200 ohm."""
    prefix = PREFIXES[key]
    lines = []
    for bit in range(WIDTHS[key]):
        levels = [env.vdd * ((value >> bit) & 1) for value in values]
        lines.append(f"v{prefix}{bit} {prefix}_s{bit} 0 {pwl(times, levels, CODE_EDGE)}")
        lines.append(f"r{prefix}{bit} {prefix}_s{bit} {prefix}{bit} 200")
    return lines


# BISECTION REPLAY
def bisection(values, prefix, low, high, trials, threshold):
    """Replays a deck's bisection on low to high from the point and level that each trial echoed
    (<prefix>_point_<k> and <prefix>_level_<k>, k from 1), where a level above threshold moves the
    upper end down. Returns the numbers of the trials at the lower and upper ends of the last
    bracket. Fails on a missing, extra or misplaced trial and on a search that never brackets.
    """
    if low is None or high is None or not np.isfinite([low, high]).all() or not low < high:
        raise SimulationError(f"{prefix} search: no window to replay ({low} to {high})")
    if f"{prefix}_point_{trials + 1}" in values:
        raise SimulationError(f"{prefix} search: more than {trials} trials")

    lower, upper = low, high
    ends = [0, 0]
    readings = []
    for trial in range(1, trials + 1):
        point = values.get(f"{prefix}_point_{trial}")
        level = values.get(f"{prefix}_level_{trial}")
        if point is None or level is None or not np.isfinite([point, level]).all():
            raise SimulationError(f"{prefix} search: trial {trial} left no point or level")
        middle = (lower + upper) / 2
        if not np.isclose(point, middle, rtol=1e-5, atol=(high - low) / 2 ** trials / 100):
            raise SimulationError(f"{prefix} search: trial {trial} at {point:.6g} is not the middle of "
                                  f"{lower:.6g} to {upper:.6g}")
        readings.append(level > threshold)
        if readings[-1]:
            upper, ends[1] = point, trial
        else:
            lower, ends[0] = point, trial

    # every trial read the same, so the last bracket still holds an end of the window
    if all(readings) or not any(readings):
        side, edge = ("lower", low) if all(readings) else ("upper", high)
        raise SimulationError(f"{prefix} search never brackets: all {trials} trials read "
                              f"{'high' if readings[0] else 'low'} and it ends at the {side} end of its "
                              f"window ({edge:.6g})")
    return tuple(ends)
