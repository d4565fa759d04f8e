import copy
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wandqs import measure, spice
from wandqs.offset import BenchError, ramp_offset
from wandqs.spice import SimulationError, bus_nodes, bus_sources, includes, pwl

EDGE = 50e-12
PRINT_STEP = 5e-12
MAX_STEP = 30e-12
MID_CODE = 32               # deskew mid-code
RX_TRIM_MID = 16
T_COMMAND = 2.5e-9          # read command, on a ck800 rising edge
PARALLEL = 3                # ngspice runs at a time in one bench: each holds up to 0.95 GB (a lane deck 1.65 GB), and
                            # spice.MACHINE_SLOTS holds the eight benches that CI starts at once to ten runs in all
SLOTS = threading.BoundedSemaphore(PARALLEL)


def allow_runs(count):
    """Lets this bench run count ngspice decks at a time instead of PARALLEL."""
    global SLOTS
    SLOTS = threading.BoundedSemaphore(count)

# STATED RANDOM TERMS
# ngspice's devices are silent in transient and these decks carry no mismatch, so the model's random
# terms are stated here rather than measured. They are the values the model documents as its own.
JITTER_RMS = 3e-12
NOISE_RMS = 2e-3
CMP_SIGMA = 2e-12
RX_OFFSET_SIGMA = 10e-3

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


def steps(delays):
    difference = np.diff(delays)
    return float(delays[-1] - delays[0]), float(difference.max()), int((difference < 0).sum())


# RANGE TRIM ON TRANSISTORS
ANCHOR_PERIODS = 12         # ck800 periods a calibration-mode transient
ANCHOR_SETTLED = 8          # periods left out before the anchor is read, as the range trim's first vote
ANCHOR_START = 1e-9         # ck800's first edge
ANCHORS = {                 # code, sel_fall, the replica edge phase_cmp compares with
    "rise": (63, 0, "xdqs.xcmp.ck_rise"),
    "fall": (0, 1, "xdqs.xcmp.ck_fall"),
}


def calibration_body(env, trims, temp=None, bypass=False):
    """The strobe path in calibration mode, carrying ck800, at the given trims. An anchor run reads
    its few periods from the operating point, which device bypass can leave wrong; with bypass, a
    long transient keeps it."""
    return [
        header(env, temp),
        *([] if bypass else [NO_BYPASS]),
        f"vdd vdd 0 {env.vdd}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        strobe_instance(),
        *strobe_loads(),
        "vvref vref_s 0 0.2\nrvref vref_s vref 1k",
        code_sources(env, dict(trims, gate=8, code=63), ("gate", "code", "trim_base", "trim_fs")),
        clock_source(env, ANCHOR_START),
        f"vcal_en cal_en_s 0 {env.vdd}\nrcal_en cal_en_s cal_en 200",
        "vsel sel_s 0 0\nrsel sel_s sel_fall 200",
        "vread read_s 0 0\nrread read_s read_en 200",
        "vrst rst_s 0 0\nrrst rst_s rst 200",
        f"vodt odt_s 0 {env.vdd}\nrodt odt_s odt_en 200",
        "cpre pre 0 5f\nclate late 0 5f",
    ]


def calibration_transient(env, code, sel_fall, trims):
    """Control lines for one calibration-mode transient from its own operating point."""
    stop = anchor_stop(env)
    return [
        *alter_bus(env, "code", code),
        f"alter vsel dc = {env.vdd * sel_fall:.4g}",
        *alter_bus(env, "trim_base", trims["trim_base"]),
        *alter_bus(env, "trim_fs", trims["trim_fs"]),
        f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
    ]


ANCHOR_KEYS = {"rise": "trim_base", "fall": "trim_fs"}


def anchor_runs(env, trims, line_delay, temp=None, gmin=True):
    """Both anchors' path offsets, on the strobe path in calibration mode at the logic's trims, one
    transient for each anchor side by side.

    line_delay(code, trims) is the line's table delay. The path offset is clk_e against the replica
    edge that entered the line, less the table delay. phase_cmp decides on edges, so its offsets come
    from its own deck and not from these runs. gmin is anchor_decks'; the result says whether gmin
    stepping failed in both decks, and holds each anchor's decision of late.
    """
    logs = []
    decks = anchor_decks(env, trims, "anchor", temp, record=True, gmin=gmin, logs=logs)
    settled = ANCHOR_START + ANCHOR_SETTLED * 2 * env.ui
    result = {"gmin_failed": bool(logs) and all(GMIN_FAILED in log for log in logs)}
    for name, (code, _, reference) in ANCHORS.items():
        record = waves(env, f"anchor_{name}", ["clk_e", reference], ["clk_e", "reference"])
        shift = env.ui if name == "fall" else 0.0
        result[name] = anchor_offset(env, record, line_delay(code, trims), settled, shift)
        result[f"{name}_late"] = int(decks[name])
    return result


# Where dynamic and true gmin stepping both fail, ngspice finds the operating point by source stepping
# or its transient method, each from its own start, and the failed gmin stepping costs about half of
# a trial's CPU at ff. In a deck of one trial, left out, the same method gives the same operating
# point (all 4088 node voltages alike at ff, and the same waveforms at four trials of both anchors,
# two found by source stepping and two by the transient method).
NO_GMIN = ".option gminsteps=0"
GMIN_FAILED = "True gmin stepping failed"


def anchor_decks(env, trims, prefix, temp=None, record=False, gmin=True, logs=None):
    """Each anchor's decision of late at the trims, one deck for each anchor side by side; record
    also writes clk_e and the replica edge. Without gmin, the decks leave gmin stepping out; logs, a
    list, gets each deck's log."""
    body = calibration_body(env, trims, temp) + ([] if gmin else [NO_GMIN])

    def one(name):
        code, sel_fall, reference = ANCHORS[name]
        control = [*calibration_transient(env, code, sel_fall, trims),
                   f"meas tran late_v find v(late) at={anchor_stop(env) - 0.05e-9:.4e}",
                   "echo \"late = $&late_v\""]
        if record:
            control += wrdata_lines(f"{prefix}_{name}", ["clk_e", reference])
        values, log, _ = run(deck(f"{prefix} at the {name} anchor", body, control), f"{prefix}_{name}", env.folder)
        if logs is not None:
            logs.append(log)
        if "late" not in values:
            raise SimulationError(f"{prefix} at the {name} anchor: no decision")
        return values["late"] > env.vdd / 2

    with ThreadPoolExecutor(max_workers=len(ANCHORS)) as pool:
        return dict(zip(ANCHORS, pool.map(one, ANCHORS)))


def anchor_stop(env):
    return ANCHOR_START + ANCHOR_PERIODS * 2 * env.ui


def trim_check(env, trims, search=None, temp=None):
    """The range trim run on the transistor strobe path in one transient, against the logic's trims
    on the model (trims). An anchor whose transistor trim lies more than one step from the logic's
    is a miss, and so is every anchor of a search that raised range_fail. search is a finished
    transistor search, or None to run one now."""
    from wandqs import range_trim

    if search is None:
        search = range_trim.search(moved(env, "range_trim"), temp)
    misses = sum(int(bool(search["range_fail"]) or abs(search[key] - trims[key]) > 1)
                 for key in ANCHOR_KEYS.values())
    return dict(search, misses=misses)


def paired_delays(starts, ends, expected):
    """Each end crossing less the start crossing nearest to it minus the expected delay."""
    starts = np.sort(np.asarray(starts, dtype=float))
    ends = np.asarray(ends, dtype=float)
    if starts.size == 0 or ends.size == 0:
        raise ValueError("no crossings to pair")
    delays = []
    for end in ends:
        index = int(np.argmin(np.abs(starts - (end - expected))))
        delays.append(end - starts[index])
    return np.array(delays)


def anchor_offset(env, anchor_waves, line_delay, after, shift=0.0):
    """What phase_cmp sees beyond the line's own delay: clk_e against the reference replica, whose
    edges are taken shift earlier."""
    time = anchor_waves["time"]
    clock = measure.crossings(time, anchor_waves["clk_e"], env.vdd / 2, edge="rising")
    reference = measure.crossings(time, anchor_waves["reference"], env.vdd / 2, edge="rising") - shift
    clock = clock[clock > after]
    if clock.size < 2:
        raise SimulationError("anchor: clk_e does not run in calibration mode")
    return float(np.median(paired_delays(reference, clock, line_delay))) - line_delay


# LINE AND DESKEW SWEEPS
def line_inputs(env):
    period = 2 * env.ui
    return [
        f"vin in_s 0 pulse(0 {env.vdd} 1n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        f"vin_b in_b_s 0 pulse({env.vdd} 0 1n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "rin in_s in 100\nrin_b in_b_s in_b 100",
        "xc2c line_p line_n clk_e clk_o vdd 0 c2c",
        # this bit's slicers and route, then the byte's other seven bits
        "cclk_e clk_e 0 60f\ncclk_o clk_o 0 40f",
        "xbyte clk_e clk_o vdd 0 byte_strobe_load",
    ]


LINE_EDGE = 4               # rising input edge whose delay is taken
LINE_SWEEP_PARTS = 2        # decks run side by side, because the sweep waits on the range trim
SWEEP_HOLD = 5              # ck800 periods at each code
SWEEP_READ = 4              # rising input edge after a code step whose delay is read: it enters 3.75 periods
                            # (4.7 ns) after the step, where even code 63 to 0 is settled
SWEEP_STEP = 10e-12         # maximum time step of the sweep and settling decks
CODE_EDGE = 0.1e-9          # code and trim bits' own edge, ahead of their 200 ohm


def line_body(env, sources, temp=None):
    """bias, idac, dq_match on i0 and the line with its c2c and loads, carrying a clock."""
    return [
        header(env, temp),
        NO_BYPASS,
        f"vdd vdd 0 {env.vdd}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        f"xdac {bus_nodes('code', 6)} {bus_nodes('tb', 8)} {bus_nodes('tf', 8)} ib2 iline i0 vdd 0 idac",
        "cw_iline iline 0 20f",
        "xmatch 0 vdd i0 match vdd 0 dq_match",
        "xline in in_b iline line_p line_n vdd 0 vcdl",
        *line_inputs(env),
        *sources,
    ]


def timed_bus(env, key, times, values):
    """A code bus whose value steps to values[k] at times[k], each bit behind 200 ohm."""
    prefix = PREFIXES[key]
    lines = []
    for bit in range(WIDTHS[key]):
        levels = [env.vdd * ((value >> bit) & 1) for value in values]
        lines.append(f"v{prefix}{bit} {prefix}_s{bit} 0 {pwl(times, levels, CODE_EDGE)}")
        lines.append(f"r{prefix}{bit} {prefix}_s{bit} {prefix}{bit} 200")
    return lines


LINE_PROBES = ["in", "in_b", "line_p", "line_n"]


def edge_delays(record, edge):
    """Input crossing times and the line's delay for each, pairing the k-th output crossing with
    the k-th input crossing. The line neither drops nor adds an edge, so a count that disagrees
    means it stopped switching."""
    time = record["time"]
    starts = measure.crossings(time, record["in"] - record["in_b"], 0.0, edge=edge)
    ends = measure.crossings(time, record["line_p"] - record["line_n"], 0.0, edge=edge)
    if ends.size > starts.size or starts.size - ends.size > 2 or ends.size < 4:
        raise SimulationError(f"line: {ends.size} {edge} output edges against {starts.size} at its input")
    delays = ends - starts[:ends.size]
    if np.any(delays <= 0):
        raise SimulationError(f"line: {edge} output edge ahead of its input edge")
    return starts[:ends.size], delays


def settling_time(starts, delays, step, end, tolerance=1e-12, tail=3):
    """Time from step until the delay of every edge that enters the line before end stays within
    tolerance of its settled value, the median of the last tail edges before end.

    An edge counts from the instant it enters the line, because that is when the line's current
    must be right for it. The last edge outside the band sets the time; the result is 0 where none
    is outside.
    """
    starts = np.asarray(starts, dtype=float)
    delays = np.asarray(delays, dtype=float)
    window = (starts + delays > step) & (starts + delays < end)
    if window.sum() <= tail:
        raise ValueError("too few edges between the steps to read a settled delay")
    times = starts[window]
    values = delays[window]
    settled = float(np.median(values[-tail:]))
    outside = np.flatnonzero(np.abs(values - settled) > tolerance)
    if np.ptp(values[-tail:]) > tolerance or (outside.size and outside[-1] >= values.size - tail):
        raise ValueError("the delay has not settled by the next step")
    if outside.size == 0:
        return 0.0, settled
    return max(0.0, float(times[outside[-1] + 1] - step)), settled


SETTLE_HOLD = 8             # ck800 periods between the settling deck's steps: 10 ns, twice the 5 ns allowed
CARRY = (127, 128)          # a trim's largest carry


def settle_schedule(env, trims):
    """The settling deck's steps: (time, code, trim_base, trim_fs, what moved)."""
    period = 2 * env.ui
    hold = SETTLE_HOLD * period
    base, full = trims["trim_base"], trims["trim_fs"]
    # a step named None only sets up the next one and is not timed
    states = [
        (63, base, full, None),
        (0, base, full, "code 63 to 0"),
        (63, base, full, "code 0 to 63"),
        (63, CARRY[0], full, None),
        (63, CARRY[1], full, "trim_base 127 to 128"),
        (63, CARRY[0], full, "trim_base 128 to 127"),
        (0, base, CARRY[0], None),
        (0, base, CARRY[1], "trim_fs 127 to 128"),
        (0, base, CARRY[0], "trim_fs 128 to 127"),
    ]
    # each step lands a quarter period after an input rising edge
    first = 1e-9 + 2 * hold + period / 4
    return [(0.0 if index == 0 else first + (index - 1) * hold, *state) for index, state in enumerate(states)]


def dac_settle(env, trims, temp=None):
    """How long the line's delay takes to settle within 1 ps after a step of idac's code or trims.

    One transient of bias, idac and the line with its loads steps the code from 63 to 0 and back
    at the given trims, and each trim by its largest carry (127 to 128 and back, trim_base at code
    63 and trim_fs at code 0). Rising and falling edges are read apart, because their settled
    delays differ by a few ps. Returns the worst time in s and each step's, both edges' worst. A
    step whose delay still moves at the next step reads as the whole hold, SETTLE_HOLD periods,
    which is then only a lower bound.
    """
    schedule = settle_schedule(env, trims)
    times = [step[0] for step in schedule]
    stop = times[-1] + SETTLE_HOLD * 2 * env.ui
    sources = []
    for index, key in enumerate(("code", "trim_base", "trim_fs")):
        sources += timed_bus(env, key, times, [step[1 + index] for step in schedule])
    control = [f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {SWEEP_STEP:.1e}", *wrdata_lines("dac_settle", LINE_PROBES)]
    run(deck("line delay after idac steps", line_body(env, sources, temp), control), "dac_settle", env.folder)
    record = waves(env, "dac_settle", LINE_PROBES)
    edges = [edge_delays(record, edge) for edge in ("rising", "falling")]
    steps = {}
    for index in range(1, len(schedule)):
        if schedule[index][4] is None:
            continue
        end = schedule[index + 1][0] if index + 1 < len(schedule) else stop
        try:
            steps[schedule[index][4]] = max(settling_time(*pair, schedule[index][0], end)[0] for pair in edges)
        except ValueError:
            steps[schedule[index][4]] = end - schedule[index][0]
    return max(steps.values()), steps


def sweep_schedule(env, codes):
    """Step times of a sweep over codes and its stop time. The first code holds from the operating
    point for two holds and every other code SWEEP_HOLD periods; a step lands a quarter period
    after an input rising edge."""
    period = 2 * env.ui
    hold = SWEEP_HOLD * period
    first = 1e-9 + 2 * hold + period / 4
    times = [0.0] + [first + index * hold for index in range(len(codes) - 1)]
    return times, first + (len(codes) - 1) * hold


def sweep_reads(starts, delays, times, stop, hold):
    """Each code's delay from the SWEEP_READ-th rising edge after its step (the first code's from
    the last edge before the second step), and the change from the edge before it."""
    starts = np.asarray(starts)
    delays = np.asarray(delays)
    period = hold / SWEEP_HOLD
    reads, changes = [], []
    for index, time in enumerate(times):
        end = times[index + 1] if index + 1 < len(times) else stop
        inside = np.flatnonzero((starts > time) & (starts + delays < end))
        if index > 0:
            inside = inside[starts[inside] < time + (SWEEP_READ + 0.5) * period]
        if inside.size < 2:
            raise SimulationError(f"line sweep: code step {index} has no settled edge inside its hold")
        reads.append(delays[inside[-1]])
        changes.append(abs(delays[inside[-1]] - delays[inside[-2]]))
    return np.array(reads), np.array(changes)


def line_sweep(env, codes, temp=None):
    """The line's own delay (input crossing to output crossing) for every code, and its
    differential swing at code 63.

    The codes step from 0 to 63 in two transients side by side, each code held SWEEP_HOLD periods,
    and each delay is read from a rising edge that enters the line SWEEP_READ periods after its
    step. The read edge and the one before it must agree within 1 ps. The swing is half the
    peak-to-peak of line_p - line_n over code 63's last period, so that it reads as the
    single-ended swing of a symmetric output.
    """
    period = 2 * env.ui
    parts = np.array_split(np.arange(64), LINE_SWEEP_PARTS)

    def part(index):
        sweep = [int(code) for code in parts[index]]
        times, stop = sweep_schedule(env, sweep)
        sources = [*timed_bus(env, "code", times, sweep),
                   code_sources(env, codes, ("trim_base", "trim_fs"))]
        control = [f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {SWEEP_STEP:.1e}",
                   *wrdata_lines(f"line_sweep_{index}", LINE_PROBES)]
        run(deck("line delay over the codes", line_body(env, sources, temp), control), f"line_sweep_{index}",
            env.folder)
        record = waves(env, f"line_sweep_{index}", LINE_PROBES)
        reads, changes = sweep_reads(*edge_delays(record, "rising"), times, stop, SWEEP_HOLD * period)
        last = record["time"] > stop - period
        swing = float(np.ptp((record["line_p"] - record["line_n"])[last])) / 2
        return reads, changes, swing

    with ThreadPoolExecutor(max_workers=LINE_SWEEP_PARTS) as pool:
        results = list(pool.map(part, range(LINE_SWEEP_PARTS)))
    delays = np.concatenate([reads for reads, _, _ in results])
    change = max(float(changes.max()) for _, changes, _ in results)
    if change > 1e-12:
        raise SimulationError(f"line sweep: a code's delay still moves {change * 1e12:.2f} ps at its read")
    return delays, results[-1][2]


def deskew_sweep(env, temp=None):
    """Deskew delay from its input to the slicers' differential input, every code, both edges."""
    period = 2 * env.ui
    stop = 4 * period
    body = [
        header(env, temp, levels=False),
        f"vdd vdd 0 {env.vdd}",
        f"vin in_s 0 pulse(0 {env.vdd} 0.5n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "rin in_s in 500",
        f"xskew in {bus_nodes('skw', 6)} out_p out_n vdd 0 deskew",
        "xload_e out_p out_n 0 d_e d_e_b vdd 0 slicer",
        "xload_o out_p out_n 0 d_o d_o_b vdd 0 slicer",
        "cw_p out_p 0 12f\ncw_n out_n 0 12f",
        bus_sources("skw", "skw", 0, 6, env.vdd),
    ]
    control = sweep_codes(env, "skw", lambda code: [
        f"tran 5p {stop:.4e}",
        f"meas tran in_r when v(in)={env.vdd / 2} rise=2",
        "let out_d = v(out_p) - v(out_n)",
        "meas tran out_r when out_d=0 rise=2",
        f"meas tran in_f when v(in)={env.vdd / 2} fall=2",
        "meas tran out_f when out_d=0 fall=2",
        "let delay = (out_r - in_r + out_f - in_f) / 2",
        f"echo \"skew_{code} = $&delay\"",
    ])
    values, _, _ = run(deck("deskew sweep", body, control), "deskew_sweep", env.folder)
    return np.array([values[f"skew_{code}"] for code in range(64)])


# CHANNEL
def far_ends(victim_load):
    """Far ends of the channel: the victim as given, neighbours as in the lane, DQS on our pads."""
    return [
        "xch near0 near1 near2 neart nearc far0 dq far2 dqs_t dqs_c 0 channel",
        *victim_load,
        "rfar0 far0 0 60\ncfar0 far0 0 200f\nrfar2 far2 0 60\ncfar2 far2 0 200f",
        "xpad_t dqs_t core_t vdd 0 pad_esd\nxpad_c dqs_c core_c vdd 0 pad_esd",
        "xodt_t dqs_t odt_en 0 odt\nxodt_c dqs_c odt_en 0 odt",
    ]


def dq_front_end():
    """Our DQ pad with ODT and the receiver as the pad's load."""
    return [
        "xpad dq core vdd 0 pad_esd\nxodt dq odt_en 0 odt\ncw_core core 0 10f",
        f"xrx core vref {bus_nodes('trm', 5)} cal rx_p rx_n ib0 vdd 0 rx_dq",
        "cw_rx_p rx_p 0 16f\ncw_rx_n rx_n 0 16f",
        "vcal cal 0 0",
    ]


def pad_levels(env, temp=None):
    """DC levels at our pad with the driver low and high, ODT enabled."""
    body = [
        header(env, temp, levels=False, channel=True, driver=True),
        f"vdd vdd 0 {env.vdd}",
        f"vodt odt_en 0 {env.vdd}",
        "vdata data 0 0\nven en 0 1\nvoff off 0 0",
        "xdrv1 data en near1 dram_drv",
        "xdrv0 off en near0 dram_drv\nxdrv2 off en near2 dram_drv",
        "xdrvt off en neart dram_drv\nxdrvc off en nearc dram_drv",
        *far_ends(["xpad dq core vdd 0 pad_esd\nxodt dq odt_en 0 odt"]),
    ]
    control = ["op", "echo \"pad_low = $&v(dq)\"", "alter vdata dc = 1", "op", "echo \"pad_high = $&v(dq)\""]
    values, _, _ = run(deck("pad DC levels", body, control), "pad_levels", env.folder)
    return values["pad_low"], values["pad_high"]


PULSE_LENGTH = 40e-9        # the skin-effect tail still holds 3 mV 8 ns after the pulse
PULSE_START = 1e-9


def pulse_response(env, neighbour, temp=None):
    """Victim pad response to a one-UI pulse of the victim, or of one neighbour, from the instant the
    pulse leaves the DRAM pins, less the level before it."""
    name = "pulse_neighbour" if neighbour else "pulse_victim"
    pulse = pwl([0.0, PULSE_START, PULSE_START + env.ui], [0, 1, 0], EDGE)
    body = [
        header(env, temp, levels=False, channel=True, driver=True),
        f"vdd vdd 0 {env.vdd}",
        f"vodt odt_en 0 {env.vdd}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        "vvref vref_s 0 0.2\nrvref vref_s vref 1k",
        bus_sources("trm", "trm", RX_TRIM_MID, 5, env.vdd),
        f"vpulse pulse 0 {pulse}",
        "ven en 0 1\nvoff off 0 0",
        f"xdrv1 {'off' if neighbour else 'pulse'} en near1 dram_drv",
        f"xdrv0 {'pulse' if neighbour else 'off'} en near0 dram_drv\nxdrv2 off en near2 dram_drv",
        "xdrvt off en neart dram_drv\nxdrvc off en nearc dram_drv",
        *far_ends(dq_front_end()),
    ]
    stop = PULSE_START + PULSE_LENGTH
    control = [f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}", *wrdata_lines(name, ["dq"])]
    run(deck("pulse response at the victim pad", body, control), name, env.folder)
    return pulse_record(waves(env, name, ["dq"]), PULSE_START, PULSE_LENGTH, PRINT_STEP)


def pulse_record(record, start, length, step):
    """The pad record from start on a grid of step, less the level at start."""
    time = record["time"]
    grid = np.arange(0.0, length, step)
    if time[0] > start or time[-1] < start + grid[-1]:
        raise SimulationError("pulse record does not cover its window")
    return np.interp(start + grid, time, record["dq"]) - np.interp(start, time, record["dq"])


# VREF AND RECEIVER
def vref_levels(env, temp=None):
    """The VREF DAC's 64 levels into the byte's receiver load."""
    body = [
        header(env, temp, levels=False),
        f"vdd vdd 0 {env.vdd}",
        f"xvref {bus_nodes('vrc', 6)} vref vdd 0 vref_dac",
        "cw_vref vref 0 60f\nc_byte_vref vref 0 140f",
        bus_sources("vrc", "vrc", 0, 6, env.vdd),
    ]
    control = []
    for code in range(64):
        control += alter_bus(env, "vref", code) + ["op", f"echo \"vref_{code} = $&v(vref)\""]
    values, _, _ = run(deck("vref DAC levels", body, control), "vref_levels", env.folder)
    return np.array([values[f"vref_{code}"] for code in range(64)])


RX_TRIMS = (0, 8, 16, 24, 31)


RAMP_SETTLE = 20e-9
RAMP_TIME = 150e-9          # each way, slow against the receiver's delay


def receiver_trim(env, vref, temp=None, trims=RX_TRIMS, name="receiver_trim"):
    """rx_dq's switching point at several trim codes, and its peak gain at mid-trim.

    Each trim takes one transient in which the input ramps from VREF - 150 mV to VREF + 150 mV and
    back. The input levels where out crosses out_b on the two ramps are averaged, so the receiver's
    delay cancels. DC sweeps of this receiver jumped between solutions at ss, 105 C and a 1 % droop,
    and with its single-chain output stage they found up to three crossings 84 mV apart at tt.
    """
    span = 0.15
    fall = RAMP_SETTLE + RAMP_TIME
    stop = fall + RAMP_TIME
    body = [
        header(env, temp, levels=False),
        f"vdd vdd 0 {env.vdd}",
        f"vref vref 0 {vref:.4f}",
        f"vin pad_in 0 pwl(0 {vref - span:.4f} {RAMP_SETTLE:.4e} {vref - span:.4f} {fall:.4e} {vref + span:.4f}"
        f" {stop:.4e} {vref - span:.4f})",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        f"xrx pad_in vref {bus_nodes('trm', 5)} cal out out_b ib0 vdd 0 rx_dq",
        "vcal cal 0 0",
        "cout out 0 20f\ncout_b out_b 0 20f",
        bus_sources("trm", "trm", RX_TRIM_MID, 5, env.vdd),
    ]
    control = []
    for trim in trims:
        control += alter_bus(env, "trim", trim) + [f"tran 0.1n {stop:.4e} 0 0.5n",
                                                   *wrdata_lines(f"{name}_{trim}", ["pad_in", "out", "out_b"])]
    run(deck("rx_dq threshold against trim", body, control), name, env.folder)
    thresholds = []
    for trim in trims:
        record = waves(env, f"{name}_{trim}", ["pad_in", "out", "out_b"])
        threshold, gain = ramp_switching_point(record, vref, (RAMP_SETTLE, fall), (fall, stop))
        thresholds.append(threshold)
        if trim == RX_TRIM_MID:
            peak = gain
    return {"thresholds": np.array(thresholds), "gain": peak, "vref": vref}


def ramp_switching_point(record, vref, up, down):
    """Input level where out crosses out_b, the mean of a rising and a falling ramp, and the peak
    gain of out on the rising ramp."""
    time = record["time"]
    try:
        offset, _ = ramp_offset(time, record["pad_in"] - vref, record["out"] - record["out_b"], up, down)
    except BenchError as error:
        raise SimulationError(f"receiver trim: {error}") from None
    rising = (time >= up[0]) & (time <= up[1])
    slope = np.gradient(record["out"][rising], time[rising]) / np.gradient(record["pad_in"][rising], time[rising])
    return vref + offset, float(np.max(np.abs(slope)))


def trim_fit(trims, thresholds, vref):
    """Step (V a code, positive when a larger code lowers the threshold) and offset at mid-trim."""
    slope, intercept = np.polyfit(np.asarray(trims, dtype=float), np.asarray(thresholds, dtype=float), 1)
    return float(-slope), float(intercept + slope * RX_TRIM_MID - vref)


RECEIVER_SEEDS = (0x7F, 0x35, 0x4B)   # victim, then its two neighbours
PRBS7_PERIOD = 127
RECEIVER_TAIL = 4e-9        # the slicer input trails the pad by up to 2.1 ns at ss


def receiver_delays(env, vref, trims, temp=None):
    """Pad crossing VREF to slicer input crossing, through rx_dq, dq_match on idac's code-0 current
    and the deskew at mid-code, driven through the channel with one PRBS7 period on the victim and
    on both neighbours.

    The path is faster after a short run than after a long one (16 ps between one bit and seven,
    rising at tt), while the model gives every edge the same delay. The median over PRBS7 edges
    keeps the model's eye centre on the lane's, where runs of eight bits gave only the slowest
    edges. The slicers are not clocked here, which leaves the path about 5 ps fast at tt.
    """
    start = 1e-9
    times = [0.0] + [start + index * env.ui for index in range(PRBS7_PERIOD + 1)]
    patterns = [[0, *measure.prbs7(PRBS7_PERIOD, seed), 0] for seed in RECEIVER_SEEDS]
    stop = times[-1] + RECEIVER_TAIL
    body = [
        header(env, temp, channel=True, driver=True),
        f"vdd vdd 0 {env.vdd}",
        f"vodt odt_en 0 {env.vdd}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        f"vvref vref_s 0 {vref:.4f}\nrvref vref_s vref 1k\ncvref vref 0 200f",
        code_sources(env, dict(trims, code=0, trim=RX_TRIM_MID, skew=MID_CODE), ("trim", "skew", "code", "trim_base", "trim_fs")),
        *(f"vdata{index} data{index} 0 {pwl(times, levels, EDGE)}" for index, levels in zip((1, 0, 2), patterns)),
        "ven en 0 1\nvoff off 0 0",
        "xdrv1 data1 en near1 dram_drv",
        "xdrv0 data0 en near0 dram_drv\nxdrv2 data2 en near2 dram_drv",
        "xdrvt off en neart dram_drv\nxdrvc off en nearc dram_drv",
        *far_ends(dq_front_end()),
        # dq_match on the code-0 current, with the line as the DAC's own load
        f"xdac {bus_nodes('code', 6)} {bus_nodes('tb', 8)} {bus_nodes('tf', 8)} ib2 iline i0 vdd 0 idac",
        "xline 0 vdd iline line_p line_n vdd 0 vcdl\ncw_i0 i0 0 20f",
        "xmatch rx_p rx_n i0 match vdd 0 dq_match\ncw_match match 0 6f",
        f"xskew match {bus_nodes('skw', 6)} slice_p slice_n vdd 0 deskew",
        "cw_slice_p slice_p 0 12f\ncw_slice_n slice_n 0 12f",
        "xslice_e slice_p slice_n 0 d_e d_e_b vdd 0 slicer",
        "xslice_o slice_p slice_n 0 d_o d_o_b vdd 0 slicer",
    ]
    control = [f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
               "let slice = v(slice_p) - v(slice_n)",
               *wrdata_lines("receiver_delays", ["dq", "slice"])]
    run(deck("receiver path delay", body, control), "receiver_delays", env.folder)
    record = waves(env, "receiver_delays", ["dq", "slice"])
    return burst_delays(record, vref, after=start + 8 * env.ui, ui=env.ui)


def burst_delays(record, vref, after, ui):
    """Median rising and falling delay from the pad crossing VREF to the slicer input crossing zero.

    Pad and slicer input both start low, so the k-th pad crossing of each sense pairs with the k-th
    slicer crossing of that sense. Edges whose pad crossing comes before after are paired but left
    out of the medians and of the check that the delays agree: at ss and 25 C the first rising
    edge out of the idle line is 110 ps slower than the rest.
    """
    time = record["time"]
    result = []
    for edge in ("rising", "falling"):
        pad = measure.crossings(time, record["dq"], vref, edge=edge)
        slicer = measure.crossings(time, record["slice"], 0.0, edge=edge)
        if pad.size != slicer.size or not np.any(pad > after):
            raise SimulationError(f"receiver path: {pad.size} {edge} pad edges against {slicer.size} at the slicer")
        delays = slicer - pad
        settled = delays[pad > after]
        if np.any(delays <= 0) or np.ptp(settled) > ui / 4:
            raise SimulationError(f"receiver path: {edge} delays do not agree ({delays})")
        result.append(float(np.median(settled)))
    return tuple(result)


# DAC AND LINE
DAC_SWEEP_STEP = 5
DAC_CODES = np.arange(0, 256, DAC_SWEEP_STEP)
POWER_UP = 50e-9            # supply ramp
DAC_SETTLE = 150e-9         # bias start-up, and the pause between the two tables
DAC_STEP_TIME = 8e-9        # each trim code
DAC_TABLE_TIME = DAC_CODES.size * DAC_STEP_TIME


def dac_step_ends(table):
    """Instants near the end of each trim code's step in table 0 (trim_base) or 1 (trim_fs)."""
    start = DAC_SETTLE + table * (DAC_TABLE_TIME + DAC_SETTLE)
    return start + (np.arange(DAC_CODES.size) + 1) * DAC_STEP_TIME - DAC_STEP_TIME / 8


def steps_source(name, node, start, rest):
    """A control level that rests, then steps through DAC_CODES from start, then rests again."""
    points = [(0.0, rest)]
    for index, code in enumerate(DAC_CODES):
        time = start + index * DAC_STEP_TIME
        points += [(time, points[-1][1]), (time + 0.1e-9, int(code))]
    end = start + DAC_TABLE_TIME
    points += [(end, points[-1][1]), (end + 0.1e-9, rest)]
    return f"v{name} {node} 0 pwl(" + " ".join(f"{time:.5e} {level}" for time, level in points) + ")"


def dac_currents(env, temp=None):
    """Line current from idac into the line's bias input, at every fifth trim_base with code 63 and
    every fifth trim_fs with code 0, as [offset, slope a code] of a straight fit. The LSB is the
    code-0 current less the code-63 current, over 63.

    Both tables come from one transient: the supply ramps up, then trim_base and later trim_fs
    step through their codes. A DC sweep of this circuit lands at some codes (42 of 52 at ff) on a
    second solution in which the bias cell's start-up stays on and about 2 mA flows into the line's
    bias input. The transient starts from the supply ramp as the chip does, and never reaches it.
    """
    second = DAC_SETTLE + DAC_TABLE_TIME + DAC_SETTLE
    stop = second + DAC_TABLE_TIME
    body = [
        header(env, temp, levels=False),
        f"vdd vdd 0 pwl(0 0 {POWER_UP:.3e} {env.vdd})",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        f"xdac {bus_nodes('code', 6)} {bus_nodes('tb', 8)} {bus_nodes('tf', 8)} ib2 iline i0 vdd 0 idac",
        "vmeter iline vbn 0",
        "xline 0 vdd vbn line_p line_n vdd 0 vcdl",
        "xmatch 0 vdd i0 match vdd 0 dq_match",
        steps_source("base", "base", DAC_SETTLE, 128),
        steps_source("full", "full", second, 128),
        # code 63 for the trim_base table, code 0 for the trim_fs table
        f"vcode code_level 0 pwl(0 1 {second - DAC_SETTLE / 2:.5e} 1 {second - DAC_SETTLE / 2 + 0.1e-9:.5e} 0)",
    ]
    for bit in range(6):
        body.append(f"bcode{bit} code_s{bit} 0 v = v(vdd) * v(code_level)")
        body.append(f"rcode{bit} code_s{bit} code{bit} 200")
    for prefix, control in (("tb", "base"), ("tf", "full")):
        for bit in range(8):
            body.append(f"b{prefix}{bit} {prefix}_s{bit} 0 v = v(vdd) * (floor(v({control}) / {2 ** bit} + 1e-6)"
                        f" - 2 * floor(v({control}) / {2 ** (bit + 1)} + 1e-6))")
            body.append(f"r{prefix}{bit} {prefix}_s{bit} {prefix}{bit} 200")
    control = [f"tran 0.1n {stop:.4e} 0 0.2n", "let current = i(vmeter)",
               "set wr_singlescale", "set wr_vecnames", "wrdata dac_currents.txt current"]
    run(deck("idac currents against the trims", body, control), "dac_currents", env.folder)
    base = dac_fit(*dc_table(env, "dac_currents", 0))
    full = dac_fit(*dc_table(env, "dac_currents", 1))
    return base, (full - np.array([base[0] + 128 * base[1], 0.0])) / 63


def dc_table(env, name, table=0):
    """Trim codes and the line current near the end of each code's step."""
    record = waves(env, name, ["current"])
    ends = dac_step_ends(table)
    if record["time"][-1] < ends[-1]:
        raise SimulationError(f"{name}: the transient stops before the last trim code")
    return DAC_CODES, np.interp(ends, record["time"], record["current"])


def dac_fit(codes, currents, spread=0.1):
    """[offset, slope] of a straight fit over the points below 1 mA, each within spread of the
    full scale from the fit; fails on a bent or sparse table. A point above 1 mA is the solver's
    second solution."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    valid = (currents > 0) & (currents < 1e-3)
    if valid.sum() < max(20, currents.size // 2):
        raise SimulationError(f"idac: only {int(valid.sum())} of {currents.size} points are usable")
    slope, offset = np.polyfit(codes[valid], currents[valid], 1)
    error = np.max(np.abs(currents[valid] - (offset + slope * codes[valid])))
    if slope <= 0 or offset <= 0 or error > spread * (offset + slope * 255):
        raise SimulationError(f"idac: not a rising straight line (offset {offset:.3e}, slope {slope:.3e}, "
                              f"error {error:.3e})")
    return np.array([offset, slope])


def line_table(env, currents, temp=None):
    """The line's own delay against its bias current, fed from a bench current source.

    Each run gives three candidate delays, the output edges around the input edge, because a delay
    beyond 1.5 periods (the slow end at 1.866 Gb/s) makes the output's edge count slip. The table
    is read from the fastest point down, each point taking the candidate nearest 1/I scaling of
    the one before. Eight periods leave room for the output edge after the input's fourth when the
    delay is near two periods (ss at 25 C).
    """
    stop = 1e-9 + 8 * 2 * env.ui
    body = [
        header(env, temp),
        NO_BYPASS,
        f"vdd vdd 0 {env.vdd}",
        f"iline vdd iline dc {currents[0]:.4e}",
        "cw_iline iline 0 20f",
        "xline in in_b iline line_p line_n vdd 0 vcdl",
        *line_inputs(env),
    ]
    control = []
    for index, current in enumerate(currents):
        control += [f"alter iline dc = {current:.4e}", f"tran {PRINT_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
                    "let line_in = v(in) - v(in_b)", "let line_out = v(line_p) - v(line_n)",
                    f"meas tran t_in when line_in=0 rise={LINE_EDGE}"]
        for shift in (-1, 0, 1):
            control += [f"meas tran t_out when line_out=0 rise={LINE_EDGE + shift}", "let line = t_out - t_in",
                        f"echo \"line_{index}_{shift + 1} = $&line\""]
        control.append("destroy all")
    values, _, _ = run(deck("line delay against bias current", body, control), "line_table", env.folder)
    try:
        candidates = np.array([[values[f"line_{index}_{slot}"] for slot in range(3)] for index in range(len(currents))])
    except KeyError as error:
        raise SimulationError(f"line table: no delay {error}") from None
    delays = pick_delays(currents, candidates, 2 * env.ui)
    check_line_table(currents, delays)
    return delays


def pick_delays(currents, candidates, period):
    """One delay a current from candidates a period apart: the smallest above a tenth of a period at
    the largest current, then the one nearest 1/I scaling of its neighbour."""
    order = np.argsort(currents)[::-1]
    delays = np.empty(len(currents))
    previous = None
    for index in order:
        options = np.asarray(candidates[index], dtype=float)
        if previous is None:
            positive = options[options > period / 10]
            if not positive.size:
                raise SimulationError("line table: no positive delay at the largest current")
            chosen = positive.min()
        else:
            expected = previous[1] * previous[0] / currents[index]
            chosen = options[np.argmin(np.abs(options - expected))]
        delays[index] = chosen
        previous = (currents[index], chosen)
    return delays


def check_line_table(currents, delays):
    """Delay must fall with current at a slope near 1/I; a slipped edge count shows as a jump."""
    if np.any(delays <= 0):
        raise SimulationError(f"line table: delay not positive ({delays})")
    slopes = np.diff(np.log(delays)) / np.diff(np.log(currents))
    if np.any(slopes > -0.2) or np.any(slopes < -2.0):
        raise SimulationError(f"line table: log-log slopes {np.round(slopes, 2)} are not those of a line")


def dac_codes(coefficients):
    return coefficients[0] + coefficients[1] * np.arange(256)


def table_currents(base, lsb, points=16):
    """Currents spanning what the DAC can give, evenly in log."""
    low = float(np.min(dac_codes(base)))
    high = float(np.max(dac_codes(base)) + 63 * np.max(dac_codes(lsb)))
    return np.geomspace(low, high, points)


def anchor_trims(base, lsb, currents, delays, ui):
    """Trims that put code 63 at 2 UI and code 0 at 1 UI on the line table, as the range trim will."""
    log_current = np.log(currents)
    log_delay = np.log(delays)
    base = dac_codes(base)
    lsb = dac_codes(lsb)

    def delay(current):
        return np.exp(np.interp(np.log(current), log_current, log_delay))

    trim_base = int(np.argmin(np.abs(delay(base) - 2 * ui)))
    trim_fs = int(np.argmin(np.abs(delay(base[trim_base] + 63 * lsb) - ui)))
    return trim_base, trim_fs


# PHASE COMPARATOR
def comparator_offset(env, temp=None, window=37.5e-12, trials=8):
    """phase_cmp's flip point against its replica edge, for the rising and the falling anchor,
    searched within window of the replica edge.

    clk_e leaves c2c's output stage into the byte's load, as in place, so its edge has the same
    shape as the replica's. Both are given as the model's cmp_offset sign: positive when the
    comparator reads late early.
    """
    period = 2 * env.ui
    first = 0.4e-9
    stop = first + 4 * period

    def input_pulse(delay):
        # inverted, because the driver inverts
        return f"[ {env.vdd} 0 {delay} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e} ]"

    body = [
        header(env, temp),
        f"vdd vdd 0 {env.vdd}",
        f"vref refx 0 pulse(0 {env.vdd} {first:.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "rref refx ref 50",
        f"vin inx 0 pulse({env.vdd} 0 {first:.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        # c2c's last three stages, then clk_e's load in place: this bit, its route and the byte
        "rin inx ins 50",
        "xmsp ina ins vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725",
        "xmsn ina ins 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145",
        "xmtp inb ina vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207 nrs=0.0207",
        "xmtn inb ina 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414",
        "xmbp in inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 nrd=0.00518 nrs=0.00518",
        "xmbn in inb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=34 nf=6 ad=4.93 as=6.57 pd=35.74 ps=47.65 nrd=0.00853 nrs=0.00853",
        "xslice_e 0 vdd in d_e d_e_b vdd 0 slicer",
        "xdeser in vdd 0 deser_clock_input",
        "cw_clk_e in 0 40f\ncw_d_e d_e 0 8f",
        "xbyte in 0 vdd 0 byte_strobe_load",
        "vsel sels 0 0\nrsel sels sel 200",
        "xpc ref in sel late vdd 0 phase_cmp",
    ]
    # a 20 ps step moves the flip by up to 2 ps, and 5 ps agrees with 2 ps at tt
    transient = f"tran 2p {stop:.4e} 0 5p"
    # A trial stops soon after its read, because the level there is all it gives. Its maximum step
    # is set, so the shorter run takes the same steps up to the read.
    short_transient = "tran 2p $trial_stop 0 5p"
    threshold = env.vdd / 2
    control = []
    for edge, name, reference in ((0, "rise", "ck_rise"), (1, "fall", "ck_fall")):
        start = first + edge * period / 2
        control += [
            f"alter vsel dc = {env.vdd * edge:.4g}", f"alter @vin[pulse] = {input_pulse(f'{start:.6e}')}", transient,
            # the third replica edge, and clk_e's edge that meets it
            f"meas tran trep when v(xpc.{reference})={threshold:.4g} rise=3",
            f"let from = trep - {period / 2:.4e}",
            f"meas tran tin when v(in)={threshold:.4g} rise=1 from=from",
            "let aligned = trep - tin", f"let read = trep + {period / 2:.4e}", "let trial_stop = read + 0.2e-9",
            f"let low = aligned - {window:.6g}", f"let high = aligned + {window:.6g}",
            "set aligned = \"$&aligned\"", "set read = \"$&read\"", "set low = \"$&low\"", "set high = \"$&high\"",
            "set trial_stop = \"$&trial_stop\"",
            f"echo \"cmp_{name}_low = $low\"", f"echo \"cmp_{name}_high = $high\"",
            "destroy all",
        ]
        # bisection carried in variables, because each run opens a new plot
        for trial in range(1, trials + 1):
            control += [
                "let middle = ($low + $high) / 2", "set middle = \"$&middle\"",
                f"let edge = {start:.6e} + $middle", "set edge = \"$&edge\"",
                f"alter @vin[pulse] = {input_pulse('$edge')}",
                short_transient,
                "meas tran level find v(late) at=$read",
                f"echo \"cmp_{name}_point_{trial} = $middle\"", f"echo \"cmp_{name}_level_{trial} = $&level\"",
                f"if level > {threshold:.4g}", "set high = \"$middle\"", "else", "set low = \"$middle\"", "end",
                "destroy all",
            ]
        control += ["let flip = ($low + $high) / 2 - $aligned", f"echo \"cmp_{name} = $&flip\""]
    values, _, _ = run(deck("phase_cmp flip point", body, control), "comparator", env.folder)
    for name in ("rise", "fall"):
        bisection(values, f"cmp_{name}", values.get(f"cmp_{name}_low"), values.get(f"cmp_{name}_high"), trials,
                  threshold)
    return -values["cmp_rise"], -values["cmp_fall"]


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


# SLICER
def slicer_aperture(env, temp=None, setup_window=(-150e-12, 150e-12), hold_window=(-150e-12, 150e-12), trials=12):
    """Setup and hold of a slicer by bisection on the data edge, as the slicer testbench does.

    The windows hold the data edge's placement before and after the test edge (the decks' setup
    and hold parameters). The figures are the measured lead and lag of the data crossing at the
    last trial that the slicer still took. The setup window reaches below zero, because the slicer
    still takes a data edge that crosses 26 to 43 ps after its clock, and a window starting at zero
    never brackets.
    """
    # the test edge sits on the clock's third rising edge, 0.3 ns + 4 UI
    tck = 0.3e-9 + 4 * env.ui
    body = [
        header(env, temp, levels=False),
        f".param tck={tck:.4e} setup=200p hold=300p tr=60p",
        f"vdd vdd 0 {env.vdd}",
        f"vclk clk_s 0 pulse(0 {env.vdd} 0.3n {EDGE:.3e} {EDGE:.3e} {env.ui - EDGE:.4e} {2 * env.ui:.4e})",
        "rclk clk_s clk 200",
        f"vp in_p_s 0 pwl(0 0 {{tck-setup}} 0 {{tck-setup+tr}} {env.vdd} {{tck+hold}} {env.vdd} {{tck+hold+tr}} 0)",
        f"vn in_n_s 0 pwl(0 {env.vdd} {{tck-setup}} {env.vdd} {{tck-setup+tr}} 0 {{tck+hold}} 0 {{tck+hold+tr}} {env.vdd})",
        "rp in_p_s in_p 300\nrn in_n_s in_n 300\ncp in_p 0 15f\ncn in_n 0 15f",
        "x1 in_p in_n clk q q_b vdd 0 slicer",
        "cq q 0 3f\ncqb q_b 0 3f",
    ]
    decide = [
        "reset", f"tran 2p {tck + 0.65e-9:.4e}",
        f"meas tran qv find v(q) at={tck + 0.6e-9:.4e}",
        f"meas tran tclk when v(clk)={env.vdd / 2} rise=3",
        "let diff = v(in_p) - v(in_n)",
    ]
    threshold = env.vdd / 2

    def search(name, window, fixed, cross, edge):
        lines = [f"set lo = {window[0]:.6g}", f"set hi = {window[1]:.6g}", fixed]
        for trial in range(1, trials + 1):
            lines += [
                "let mid = ($lo + $hi) / 2", "set mid = \"$&mid\"", f"alterparam {name} = $mid",
                *decide, f"meas tran tx when diff=0 cross={cross}", f"let edge = {edge}",
                f"echo \"{name}_point_{trial} = $mid\"", f"echo \"{name}_level_{trial} = $&qv\"",
                f"echo \"{name}_edge_{trial} = $&edge\"",
                f"if qv > {threshold:.4g}", "set hi = \"$mid\"", "else", "set lo = \"$mid\"", "end",
                "destroy all",
            ]
        return lines

    control = [
        "* setup: the data edge that is still taken, read 575 ps after the test edge",
        *search("setup", setup_window, "alterparam hold = 300p", 1, "tclk - tx"),
        "* hold",
        *search("hold", hold_window, "alterparam setup = 200p", 2, "tx - tclk"),
    ]
    values, _, _ = run(deck("slicer aperture", body, control), "slicer_aperture", env.folder)
    figures = []
    for name, window in (("setup", setup_window), ("hold", hold_window)):
        _, taken = bisection(values, name, *window, trials, threshold)
        if f"{name}_edge_{taken}" not in values:
            raise SimulationError(f"{name} search: trial {taken} left no data edge")
        figures.append(values[f"{name}_edge_{taken}"])
    setup, hold = figures
    if setup + hold <= 0:
        raise SimulationError(f"slicer aperture is not positive (setup {setup}, hold {hold})")
    return setup, hold


# STROBE TIMING
STROBE_CAL_PERIODS = 6      # ck800 periods in calibration mode before the read
STROBE_PREAMBLE_TCK = 3     # long static preamble, so one gate code opens inside it at every corner
STROBE_GATE_CODE = 7
STROBE_CODE = 32
STROBE_TDQSCK = 2.5e-9
STROBE_BITS = 48
STROBE_SETTLE_BITS = 8      # the strobe's duty at the pad wanders for the first bits after the preamble
STROBE_PROBES = {
    "dqs_t": "dqs_t", "dqs_c": "dqs_c", "rx_p": "xdqs.rx_p", "rx_n": "xdqs.rx_n",
    "gate_p": "xdqs.gate_p", "gate_n": "xdqs.gate_n", "line_p": "xdqs.line_p", "line_n": "xdqs.line_n",
    "clk_e": "clk_e", "clk_o": "clk_o", "reference": "xdqs.xcmp.ck_rise", "gate_open": "xdqs.xgate.gate_open",
    "pre": "pre",
}


class StrobeSchedule:
    """Calibration mode with code 63 first, so the anchor is seen, then one read with DQS through the
    channel at STROBE_CODE."""

    def __init__(self, env):
        self.ui = env.ui
        self.tck = 2 * env.ui
        self.cal_end = STROBE_CAL_PERIODS * self.tck
        self.command = self.cal_end + 2 * self.tck
        self.preamble = self.command + STROBE_TDQSCK
        self.first_bit = self.preamble + STROBE_PREAMBLE_TCK * self.tck
        self.last_edge = self.first_bit + STROBE_BITS * self.ui
        self.release = self.last_edge + 1.5 * self.tck
        self.stop = self.last_edge + 1e-9

    def strobe(self):
        edges = [0.0, self.preamble] + [self.first_bit + index * self.ui for index in range(STROBE_BITS + 2)]
        true = [0, 0] + [1 - index % 2 for index in range(STROBE_BITS + 2)]
        complement = [0, 1] + [index % 2 for index in range(STROBE_BITS + 2)]
        return (f"vdqs_t_data dqs_t_data 0 {pwl(edges, true, EDGE)}\n"
                f"vdqs_c_data dqs_c_data 0 {pwl(edges, complement, EDGE)}")


def strobe_timing(env, vref, trims, temp=None):
    """Strobe path delays from the DQS pad, the gate's latency and the anchor, one transient."""
    schedule = StrobeSchedule(env)
    vdd = env.vdd
    switch = lambda time, before, after: pwl([0.0, time], [before, after], EDGE)
    read_high = (STROBE_BITS / 2 + STROBE_PREAMBLE_TCK) * schedule.tck
    read_start = schedule.command + 0.1e-9
    code_bits = []
    for bit in range(6):
        before = vdd if (63 >> bit) & 1 else 0.0
        after = vdd if (STROBE_CODE >> bit) & 1 else 0.0
        code_bits.append(f"vcode{bit} code_s{bit} 0 {switch(schedule.cal_end, before, after)}\n"
                         f"rcode{bit} code_s{bit} code{bit} 200")
    body = [
        header(env, temp, channel=True, driver=True),
        f"vdd vdd 0 {vdd}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        strobe_instance(),
        *strobe_loads(),
        f"vvref vref_s 0 {vref:.4f}\nrvref vref_s vref 1k\ncvref vref 0 200f",
        code_sources(env, dict(trims, gate=STROBE_GATE_CODE), ("gate", "trim_base", "trim_fs")),
        *code_bits,
        clock_source(env, 0.0),
        f"vcal_en cal_en_s 0 {switch(schedule.cal_end, vdd, 0.0)}\nrcal_en cal_en_s cal_en 200",
        "vsel sel_s 0 0\nrsel sel_s sel_fall 200",
        f"vread read_s 0 {pwl([0.0, read_start, read_start + read_high], [0, vdd, 0], EDGE)}",
        "rread read_s read_en 200",
        f"vrst rst_s 0 {pwl([0.0, schedule.preamble + schedule.tck, schedule.preamble + schedule.tck + 0.5e-9], [0, vdd, 0], EDGE)}",
        "rrst rst_s rst 200",
        f"vodt odt_s 0 {vdd}\nrodt odt_s odt_en 200",
        "cpre pre 0 5f\nclate late 0 5f",
        schedule.strobe(),
        f"ven en 0 {pwl([0.0, schedule.preamble, schedule.release], [0, 1, 0], EDGE)}",
        "voff off 0 0",
        "xdrv0 off en near0 dram_drv\nxdrv1 off en near1 dram_drv\nxdrv2 off en near2 dram_drv",
        "xdrvt dqs_t_data en neart dram_drv\nxdrvc dqs_c_data en nearc dram_drv",
        "xch near0 near1 near2 neart nearc far0 far1 far2 dqs_t dqs_c 0 channel",
        "rfar0 far0 0 60\ncfar0 far0 0 200f\nrfar1 far1 0 60\ncfar1 far1 0 200f\nrfar2 far2 0 60\ncfar2 far2 0 200f",
    ]
    control = [f"tran {PRINT_STEP:.1e} {schedule.stop:.4e} 0 {MAX_STEP:.1e}",
               *wrdata_lines("strobe_timing", list(STROBE_PROBES.values()))]
    run(deck("strobe path timing", body, control), "strobe_timing", env.folder)
    record = waves(env, "strobe_timing", list(STROBE_PROBES.values()), list(STROBE_PROBES))
    return record, schedule


def strobe_figures(env, record, schedule, line_delay_63, line_delay_code, edge_delay):
    """Delays from the strobe record. Line delays from the table pair the edges across the line.

    The model places the DQS pad edge at the DQ victim's own edge delay (edge_delay, from the
    launch at the DRAM). Our DQS pair crosses about 70 ps earlier than that at tt, so the strobe
    delays are taken from the launch at the DRAM less edge_delay, and the pair's own flight is kept
    as a figure.
    """
    time = record["time"]
    vdd = env.vdd
    ui = env.ui

    def differential(positive, negative, edge="rising"):
        return measure.crossings(time, record[positive] - record[negative], 0.0, edge=edge)

    def rising(name):
        return measure.crossings(time, record[name], vdd / 2, edge="rising")

    def inside(times, start, stop):
        return times[(times > start) & (times < stop)]

    # anchor in calibration mode, on the last four periods before the switch
    clock = inside(rising("clk_e"), schedule.cal_end - 4 * schedule.tck, schedule.cal_end)
    reference = inside(rising("reference"), 0.0, schedule.cal_end)
    if clock.size < 2 or reference.size < 2:
        raise SimulationError("strobe timing: no clock in calibration mode")
    anchor = float(np.median(paired_delays(reference, clock, line_delay_63)))
    figures = {"anchor": anchor, "path_offset": anchor - line_delay_63}

    # read: edges of the burst after the first bits, each stage's window moved by the delay found so far
    start, stop = schedule.first_bit + STROBE_SETTLE_BITS * ui, schedule.last_edge - 2 * ui
    launch = schedule.first_bit + 2 * ui * np.arange(STROBE_BITS // 2 + 1)
    stages = [
        ("dqs_flight", launch, differential("dqs_t", "dqs_c"), edge_delay, False),
        ("strobe_arrival", launch, differential("rx_p", "rx_n"), edge_delay + 0.2e-9, False),
        ("strobe_to_line", launch, differential("gate_p", "gate_n"), edge_delay + 0.3e-9, True),
        ("line_in_situ", differential("gate_p", "gate_n"), differential("line_p", "line_n"), line_delay_code, True),
        ("c2c_delay", differential("line_p", "line_n"), rising("clk_e"), 0.3e-9, True),
    ]
    shift = 0.0
    try:
        for name, starts, ends, expected, chained in stages:
            ends = inside(ends, start + shift, stop + shift + expected)
            if ends.size < 2:
                raise ValueError(f"fewer than two edges for {name}")
            figures[name] = float(np.median(paired_delays(starts, ends, expected)))
            if chained:
                shift += figures[name]
        odd = inside(rising("clk_o"), start + shift + ui, stop + shift + ui)
        figures["duty_error"] = float(np.median(paired_delays(rising("clk_e"), odd, ui))) - ui
    except ValueError as error:
        raise SimulationError(f"strobe timing: {error}") from None

    for name in ("strobe_arrival", "strobe_to_line"):
        figures[name] -= edge_delay
    figures["line_excess"] = figures["line_in_situ"] - line_delay_code
    command = schedule.command + STROBE_GATE_CODE * ui
    opened = inside(rising("gate_open"), schedule.command, schedule.first_bit + schedule.tck)
    if opened.size == 0:
        raise SimulationError("strobe timing: the gate never opened")
    figures["gate_latency"] = float(opened[0] - command)
    figures["gate_pre"] = int(float(np.interp(schedule.last_edge, time, record["pre"])) > vdd / 2)
    return figures


# MODEL PARAMETERS
def second_temperature(temp):
    """A nearby temperature inside -20 to 105 C, for the model's temperature coefficients."""
    return temp + 10 if temp + 10 <= 105 else temp - 10


def measure_blocks(env, temp=None, deskew=None, reference=None, comparator=None, data_path=True):
    """Every block figure the model needs at one temperature, three decks at a time.

    deskew may be a table, or a future of one, that the caller measures itself. reference is an
    earlier result of this function in the same run, or a future of one; with it, the channel, pad
    levels and receiver trim figures are taken from it, and everything else is measured again. The
    decks that do not need them start before a future reference is done.

    A caller whose set goes through trained_model with these figures leaves out the data path,
    which trained_model measures at the logic's final trims. comparator may be a pair of phase_cmp
    offsets (rising, falling) measured elsewhere, which the set takes instead of running its deck.
    """
    temp = env.temp if temp is None else temp
    figures = {"temp": temp}
    if comparator is not None:
        figures["comparator"] = tuple(comparator)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        dac_job = pool.submit(dac_currents, env, temp)
        vref_job = pool.submit(vref_levels, env, temp)
        comparator_job = pool.submit(comparator_offset, env, temp) if comparator is None else None
        slicer_job = pool.submit(slicer_aperture, env, temp)
        if reference is None:
            pad_job = pool.submit(pad_levels, env, temp)
            victim_job = pool.submit(pulse_response, env, False, temp)
            neighbour_job = pool.submit(pulse_response, env, True, temp)
        if deskew is None:
            deskew_job = pool.submit(deskew_sweep, env, temp)

        base, lsb = dac_job.result()
        currents = table_currents(base, lsb)
        delays = line_table(env, currents, temp)
        trims = dict(zip(("trim_base", "trim_fs"), anchor_trims(base, lsb, currents, delays, env.ui)))
        figures.update(dac_base=base, dac_lsb=lsb, line_current=currents, line_delay=delays, trims=trims)

        figures["vref_levels"] = vref_job.result()
        if reference is None:
            figures["pad_low"], figures["pad_high"] = pad_job.result()
        else:
            if hasattr(reference, "result"):
                reference = reference.result()
            for name in ("pad_low", "pad_high", "pulse", "receiver"):
                figures[name] = reference[name]
        vref_code = int(np.argmin(np.abs(figures["vref_levels"] - (figures["pad_low"] + figures["pad_high"]) / 2)))
        vref = float(figures["vref_levels"][vref_code])
        figures["vref_code"] = vref_code
        figures["vref"] = vref

        strobe_job = pool.submit(strobe_timing, env, vref, trims, temp)
        if reference is None:
            receiver_job = pool.submit(receiver_trim, env, vref, temp)
            figures["pulse"] = (PRINT_STEP, victim_job.result(), neighbour_job.result())
            figures["receiver"] = receiver_job.result()
        if comparator_job is not None:
            figures["comparator"] = comparator_job.result()
        figures["slicer"] = slicer_job.result()
        if deskew is None:
            deskew = deskew_job.result()
        elif hasattr(deskew, "result"):
            deskew = deskew.result()
        figures["deskew"] = np.asarray(deskew)
        record, schedule = strobe_job.result()

    current_63 = dac_codes(base)[trims["trim_base"]]
    current_code = current_63 + (63 - STROBE_CODE) * dac_codes(lsb)[trims["trim_fs"]]
    figures["edge_delay"] = dq_edge_delay(env, figures)
    figures["strobe"] = strobe_figures(env, record, schedule, table_delay(currents, delays, current_63),
                                       table_delay(currents, delays, current_code), figures["edge_delay"])

    if not data_path:
        return figures
    # The data path is measured at the trims that the range trim will settle on, because dq_match runs
    # on their code-0 current. They hold the line short of its anchor by the path and comparator offsets.
    offset = figures["strobe"]["path_offset"] + float(np.mean(figures["comparator"]))
    match_trims = dict(zip(("trim_base", "trim_fs"), anchor_trims(base, lsb, currents, delays + offset, env.ui)))
    figures["rx_delay_rise"], figures["rx_delay_fall"] = receiver_delays(env, vref, match_trims, temp)
    return figures


def dq_edge_delay(env, figures):
    """The model's DQS pad edge: the DQ victim's step response crossing mid-swing."""
    from wandqs import model

    step, victim, _ = figures["pulse"]
    shape = type("Pulse", (), {"ui": env.ui, "pulse_dt": step, "pulse_victim": victim,
                               "pad_high": figures["pad_high"], "pad_low": figures["pad_low"]})
    return model.edge_delay(shape)


def table_delay(currents, delays, current):
    return float(np.exp(np.interp(np.log(current), np.log(currents), np.log(delays))))


def parameters(env, figures):
    """The model's Parameters from one temperature's block figures.

    Both anchors take the strobe deck's path offset at code 63, as the estimate that the logic's
    first range trim runs on, and trained_model replaces it with the offsets measured at the logic's
    trims. phase_cmp's offsets are its own deck's; a set without them fails. Figures without the
    data path leave its delays unknown (nan), which only the range trim and offset calibration can
    run on, until trained_model measures them at the final trims.
    """
    from wandqs import model

    step, victim, aggressor = figures["pulse"]
    trim_step, systematic = trim_fit(RX_TRIMS, figures["receiver"]["thresholds"], figures["receiver"]["vref"])
    setup, hold = figures["slicer"]
    strobe = figures["strobe"]

    # the model reads the line from its table, so the line's excess in place goes with the path ahead of it
    strobe_to_line = strobe["strobe_to_line"] + strobe["line_excess"]
    return model.Parameters(
        ui=env.ui, vdd=env.vdd, temp=figures["temp"],
        pulse_dt=step, pulse_victim=victim, pulse_aggressor=aggressor,
        pad_low=figures["pad_low"], pad_high=figures["pad_high"],
        vref_levels=figures["vref_levels"],
        rx_delay_rise=figures.get("rx_delay_rise", math.nan), rx_delay_fall=figures.get("rx_delay_fall", math.nan),
        deskew_delay=figures["deskew"],
        rx_trim_step=abs(trim_step), rx_offset_sigma=RX_OFFSET_SIGMA,
        strobe_to_line=strobe_to_line, c2c_delay=strobe["c2c_delay"], duty_error=strobe["duty_error"],
        line_current=figures["line_current"], line_delay=figures["line_delay"],
        dac_base=figures["dac_base"], dac_lsb=figures["dac_lsb"],
        path_offset=strobe["path_offset"], cmp_offset=figures["comparator"][0],
        path_offset_fall=strobe["path_offset"], cmp_offset_fall=figures["comparator"][1],
        cmp_sigma=CMP_SIGMA,
        gate_latency=strobe["gate_latency"], strobe_arrival=strobe["strobe_arrival"],
        aperture_centre=(hold - setup) / 2, aperture_width=setup + hold,
        slicer_offset=systematic,
        jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS,
    )


# DRAM TIMING
TDQSCK = {"tt": 2.5e-9, "ss": 3.5e-9, "ff": 1.5e-9}   # the middle of 1.5 to 3.5 ns, then its two ends


def dram_tdqsck(env):
    """tDQSCK of the DRAM model at this corner, which the model's training and the lane both use."""
    if env.corner not in TDQSCK:
        raise SimulationError(f"no tDQSCK is set for corner {env.corner}")
    return TDQSCK[env.corner]


# THE LOGIC ON THE MODEL
ANCHOR_PASSES = 3           # the crossings sf and fs still moved trim_fs two and three steps in a second pass

# Both anchors' path offsets at each locked corner's trims (rising, falling), as measured by the
# blocks bench of 6d06386 at tt, ss and ff (signoff sim, the gate's phase splitter and the line's
# L 0.25 tails). They only place the first anchor pass, so a cell change that moves the offsets
# costs a second pass until they are measured again.
FIRST_PASS_OFFSETS = {"tt": (20.0e-12, 12.6e-12), "ss": (9.0e-12, -9.8e-12), "ff": (18.0e-12, 13.6e-12)}


def first_pass_offsets(env, params, temp=None):
    """params with the path offsets that the first range trim runs on: those last measured at this
    corner where it is a locked one at its own temperature, otherwise those that params holds."""
    if env.corner not in FIRST_PASS_OFFSETS or (temp is not None and temp != env.temp):
        return params
    rise, fall = FIRST_PASS_OFFSETS[env.corner]
    return params.copy(path_offset=rise, path_offset_fall=fall)


def trained_model(env, params, folder, tdqsck, temp=None, figures=None, first_offsets=False):
    """The logic's training on the model, with both anchors' path offsets measured on transistors at
    the trims that the logic found; returns the parameters, the training result and a record of each
    anchor pass.

    The range trim runs first on the offsets that params holds, phase_cmp's from its own deck. One
    transient an anchor at those trims then gives both path offsets, because the falling anchor's
    differs from the strobe deck's rising one by up to 20 ps at ss and ff. Where the measured offsets
    move either trim by more than one step, the anchor runs and the range trim are repeated at the new
    trims, up to ANCHOR_PASSES passes, and a later pass leaves gmin stepping out where it failed in
    both decks of the one before. The falling offset follows trim_fs, so a first pass far from the
    final trims can leave the second still two or three steps short. Flags are left to the caller,
    because the line bench reports range_fail as its row.

    With the block figures that params came from, the data path's delays are then measured at the
    final trims and the logic runs its whole training. dq_match runs on idac's code-0 current, so
    its delay follows the trims: at the trims that measure_blocks estimates, the lane's sampling
    points sat about 20 ps early at tt and 30 ps at ss. The range trim reads none of these delays,
    so the whole training keeps the trims, and the range trims before it run alone.

    With first_offsets, the first range trim runs on the anchors' path offsets last measured at the
    corner instead, so its trims usually lie within one step of the measured offsets' and one anchor
    pass serves. Only the measured offsets reach the returned parameters.
    """
    from wandqs import model, training

    folder = Path(folder).resolve()
    zeros = [0.0] * 8

    def range_trims(params, name):
        trained = training.range_trim(params, folder / name, tdqsck=tdqsck, offsets=zeros)
        if "trim_base" not in trained or "trim_fs" not in trained:
            raise RuntimeError("the range trim on the model left no trims in the registers")
        return trained, {key: int(trained[key]) for key in ANCHOR_KEYS.values()}

    line = model.ByteModel(params, seed=1)
    line_delay = lambda code, at: float(line.line_delay(code, **at))
    trained, trims = range_trims(first_pass_offsets(env, params, temp) if first_offsets else params, "train_0")
    passes = []
    gmin = True
    for attempt in range(1, ANCHOR_PASSES + 1):
        anchors = anchor_runs(moved(env, folder / f"anchors_{attempt}"), trims, line_delay, temp, gmin=gmin)
        gmin = not anchors["gmin_failed"]
        params = params.copy(path_offset=anchors["rise"], path_offset_fall=anchors["fall"])
        trained, new = range_trims(params, f"train_{attempt}")
        shift = max(abs(new[key] - trims[key]) for key in trims)
        passes.append({"trims": trims, "anchors": anchors, "shift": shift})
        trims = new
        if shift <= 1:
            break
    if figures is not None:
        rise, fall = receiver_delays(moved(env, folder / "data_path"), figures["vref"], trims, figures["temp"])
        params = params.copy(rx_delay_rise=rise, rx_delay_fall=fall)
        trained = training.train(params, folder / "train_data", tdqsck=tdqsck, offsets=zeros)
    return params, trained, passes


def check_training(trained):
    from wandqs import training

    flags = [name for name in training.FLAGS if trained.get(name)]
    if not trained.get("finished") or not trained.get("trained") or flags:
        raise RuntimeError(f"training on the model failed: finished {trained.get('finished')}, flags {flags}, "
                           f"stopped in {trained.get('stopped_in')}")


def model_parameters(env, temp=None):
    """The model's Parameters from block decks run now at the corner, or at temp on its process and
    supply."""
    return parameters(env, measure_blocks(env, temp))
