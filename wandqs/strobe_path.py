from concurrent.futures import ThreadPoolExecutor

import numpy as np

from wandqs import measure
from wandqs.decks import (EDGE, MAX_STEP, NO_BYPASS, PRINT_STEP, alter_bus, bisection, clock_source, code_sources,
                          deck, header, run, strobe_instance, strobe_loads, timed_bus, waves, wrdata_lines)
from wandqs.measure import paired_delays
from wandqs.spice import SimulationError, bus_nodes, pwl


# CALIBRATION-MODE ANCHORS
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


# LINE SWEEPS AND SETTLING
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


# STROBE TIMING
STROBE_CAL_PERIODS = 6      # ck800 periods in calibration mode before the read
# The channel still settles from the static preamble over the first periods, so their edges depend
# on its length: at tt the first clk_e and clk_o edges lay +38 and -42 ps off their settled instants
# after 3 tCK and +32 and -30 ps after 2 tCK. The deck runs the lane's 2 tCK. Gate code 5 opens it
# 1.6 to 1.7 ns in at tt, ss and ff, and stays odd as before, because odd codes open 45 to 70 ps later
# than even ones.
STROBE_PREAMBLE_TCK = 2
STROBE_GATE_CODE = 5
STROBE_CODE = 32
STROBE_TDQSCK = 2.5e-9
STROBE_BITS = 48
STROBE_SETTLE_BITS = 8      # the strobe's duty at the pad wanders for the first bits after the preamble
STROBE_PERIODS = 16         # periods from the first whose edges the model takes one by one, two words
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

    # every edge of the first periods against its settled instant, which the stages' medians give
    settled = figures["strobe_to_line"] + figures["line_in_situ"] + figures["c2c_delay"]
    errors = []
    for clock, shift in (("clk_e", 0.0), ("clk_o", ui + figures["duty_error"])):
        expected = schedule.first_bit + 2 * ui * np.arange(STROBE_PERIODS) + settled + shift
        edges = inside(rising(clock), expected[0] - ui / 2, expected[-1] + ui / 2)
        if edges.size != STROBE_PERIODS or np.any(np.abs(edges - expected) >= ui / 2):
            raise SimulationError(f"strobe timing: {edges.size} {clock} edges in the first {STROBE_PERIODS} periods, "
                                  f"not one within half a UI of each settled instant")
        errors.append(edges - expected)
    figures["edge_error"] = np.ravel(np.column_stack(errors)).tolist()

    for name in ("strobe_arrival", "strobe_to_line"):
        figures[name] -= edge_delay
    figures["line_excess"] = figures["line_in_situ"] - line_delay_code
    command = schedule.command + STROBE_GATE_CODE * ui
    opened = inside(rising("gate_open"), schedule.command, schedule.first_bit + schedule.tck)
    if opened.size == 0:
        raise SimulationError("strobe timing: the gate never opened")
    first_edge = inside(differential("rx_p", "rx_n"), schedule.preamble + schedule.tck / 2, schedule.last_edge)
    if not first_edge.size or opened[0] > first_edge[0] or opened[0] < schedule.preamble:
        raise SimulationError("strobe timing: the gate opened outside the static preamble")
    figures["gate_latency"] = float(opened[0] - command)
    figures["gate_pre"] = int(float(np.interp(schedule.last_edge, time, record["pre"])) > vdd / 2)
    return figures
