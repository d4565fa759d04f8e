import re
from pathlib import Path

from wandqs import decks, strobe_path
from wandqs.spice import COST_LOG, SimulationError

TRIM_BITS = 8
START = 0x80                # every search begins with its top bit set
ANCHOR_ORDER = ("trim_base", "trim_fs")
SETTLE_PERIODS = 8          # ck800 periods a trial waits before its first vote (10 ns at 1.6 Gb/s)
VOTES = 4                   # decisions of late a trial, one a ck800 period
VOTE_LEAD = 0.05e-9         # late is read this long before a ck800 rising edge, where the anchor decks read it

TRIAL = re.compile(r"^range trial (\d+) anchor (\d) trim_base (\d+) trim_fs (\d+) votes (\d+) late (\d)\s*$",
                   re.MULTILINE)


# SEARCH MIRROR
def replay(decisions):
    """The sequencer's range trim on a list of trial decisions (True: late by a majority of votes).

    Returns the trials, each as a dict of both trims and the anchor searched, the final trims and
    range_fail. A search that ends on 0 or 255 raises range_fail and ends the range trim, so the
    falling anchor is not searched after a rising one that failed.
    """
    decisions = list(decisions)
    trims = {"trim_base": START, "trim_fs": START}
    trials = []
    for anchor, key in enumerate(ANCHOR_ORDER):
        trims[key] = START
        for bit in reversed(range(TRIM_BITS)):
            if len(trials) == len(decisions):
                raise ValueError(f"the search needs more than {len(decisions)} decisions")
            trials.append(dict(trims, anchor=anchor))
            value = trims[key]
            if not decisions[len(trials) - 1]:
                value &= ~(1 << bit)
            if bit:
                value |= 1 << (bit - 1)
            trims[key] = value
        if trims[key] in (0, 2 ** TRIM_BITS - 1):
            return trials, trims, True
    if len(trials) != len(decisions):
        raise ValueError(f"{len(decisions)} decisions for a search of {len(trials)} trials")
    return trials, trims, False


# DECK
def trial_length(env, settle, votes):
    return (settle + votes) * 2 * env.ui


def control(env, settle=SETTLE_PERIODS, votes=VOTES):
    """Control lines that run the range trim's two searches in one transient.

    Every trial waits settle ck800 periods, then reads late once a period just before the rising
    edge of ck800, and the majority of the votes sets the next trial's trims as the sequencer does.
    The trims, the anchor's code and sel_fall change where the previous trial's last vote was read.
    """
    period = 2 * env.ui
    length = trial_length(env, settle, votes)
    first_end = strobe_path.ANCHOR_START - VOTE_LEAD + length
    stop = first_end + 2 * TRIM_BITS * length
    return [
        f"let trial = 0\nlet anchor = 0\nlet bit = {START}\nlet trimb = {START}\nlet trimf = {START}",
        "let failed = 0\nlet running = 1",
        f"let tend = {first_end:.6e}",
        "stop when time > $&tend",
        f"tran {decks.PRINT_STEP:.1e} {stop:.6e} 0 {decks.MAX_STEP:.1e}",
        "while running > 0.5",

        # votes
        "let ones = 0\nlet vote = 0",
        f"while vote < {votes - 0.5}",
        f"let tvote = tend - vote * {period:.6e}",
        "let late_v = -1",
        "meas tran late_v find v(late) at=$&tvote",
        "if late_v < -0.5",
        "echo \"range trim error: vote $&vote of trial $&trial not read\"",
        "let running = 0\nbreak",
        "end",
        f"if late_v > {env.vdd / 2:.4g}",
        "let ones = ones + 1",
        "end",
        "let vote = vote + 1",
        "end",
        "if running < 0.5\nbreak\nend",
        "let decision = 1",
        f"if ones < {votes // 2 + 0.5}\nlet decision = 0\nend",
        "echo \"range trial $&trial anchor $&anchor trim_base $&trimb trim_fs $&trimf votes $&ones late $&decision\"",

        # next trial's trims
        "if anchor < 0.5\nlet trim = trimb\nelse\nlet trim = trimf\nend",
        "if decision < 0.5\nlet trim = trim - bit\nend",
        "if bit > 1.5",
        "let bit = bit / 2\nlet trim = trim + bit",
        "if anchor < 0.5\nlet trimb = trim\nelse\nlet trimf = trim\nend",
        "else",
        "if anchor < 0.5\nlet trimb = trim\nelse\nlet trimf = trim\nend",
        f"if trim < 0.5\nlet failed = 1\nend\nif trim > {2 ** TRIM_BITS - 1.5}\nlet failed = 1\nend",
        "if failed > 0.5\nlet running = 0\nend",
        "if anchor > 0.5\nlet running = 0\nend",
        "if running > 0.5",
        f"let anchor = 1\nlet bit = {START}\nlet trimf = {START}",
        *decks.alter_bus(env, "code", 0),
        f"alter vsel dc = {env.vdd:.4g}",
        "end",
        "end",
        "if running > 0.5",
        *decks.alter_bus(env, "trim_base", "trimb"),
        *decks.alter_bus(env, "trim_fs", "trimf"),
        "let trial = trial + 1",
        f"let tend = tend + {length:.6e}",
        "delete all",
        "stop when time > $&tend",
        "resume",
        "end",
        "end",
        "echo \"range_trim_base = $&trimb\"",
        "echo \"range_trim_fs = $&trimf\"",
        "echo \"range_fail = $&failed\"",
    ]


def search_deck(env, temp=None, settle=SETTLE_PERIODS, votes=VOTES):
    # device bypass costs a third less CPU here; a wrong operating point would show as a search
    # far from the logic's trims, which the trim check counts as a miss
    body = strobe_path.calibration_body(env, {"trim_base": START, "trim_fs": START}, temp, bypass=True)
    return decks.deck("range trim on the strobe path in one transient", body, control(env, settle, votes))


# RUN
def read_trials(log, votes):
    trials = []
    for match in TRIAL.finditer(log):
        number, anchor, trim_base, trim_fs, ones, late = (int(value) for value in match.groups())
        if number != len(trials) or ones > votes or late != int(ones > votes // 2):
            raise SimulationError(f"range trim: trial {number} printed out of order, with {ones} votes or "
                                  f"with a decision ({late}) that is not their majority")
        trials.append({"anchor": anchor, "trim_base": trim_base, "trim_fs": trim_fs, "votes": ones,
                       "late": bool(late)})
    return trials


def deck_cpu(folder, name):
    """CPU seconds of the last run of deck name in folder's cost log."""
    lines = [line.split() for line in (Path(folder) / COST_LOG).read_text().splitlines()]
    costs = [float(fields[1]) for fields in lines if len(fields) == 3 and fields[0] == name]
    if not costs:
        raise SimulationError(f"range trim: no CPU time logged for {name}")
    return costs[-1]


def check_trials(trials, values):
    """The printed trials and final trims against the mirror's replay of the printed decisions."""
    try:
        expected, trims, failed = replay(trial["late"] for trial in trials)
    except ValueError as error:
        raise SimulationError(f"range trim: {error}") from None
    for index, (printed, wanted) in enumerate(zip(trials, expected)):
        if any(printed[key] != wanted[key] for key in ("anchor", *ANCHOR_ORDER)):
            raise SimulationError(f"range trim: trial {index} ran at {printed}, the sequencer's would be {wanted}")
    final = {key: values.get(f"range_{key}") for key in ANCHOR_ORDER}
    if final != trims or values.get("range_fail") != int(failed):
        raise SimulationError(f"range trim: the deck ended on {final}, range_fail "
                              f"{values.get('range_fail')}; the sequencer's search on its decisions "
                              f"ends on {trims}, range_fail {int(failed)}")
    return trims, failed


def search(env, temp=None, settle=SETTLE_PERIODS, votes=VOTES, name="range_trim"):
    """The range trim as the sequencer runs it, on the transistor strobe path in one transient from
    one operating point; returns both final trims, range_fail, the trials and the deck's CPU time."""
    values, log, _ = decks.run(search_deck(env, temp, settle, votes), name, env.folder)
    trials = read_trials(log, votes)
    trims, failed = check_trials(trials, values)
    return {**trims, "range_fail": int(failed), "trials": trials, "cpu_s": deck_cpu(env.folder, name)}
