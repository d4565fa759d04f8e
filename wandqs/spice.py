"""Deck writing and ngspice runs for the lane's benches."""

import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice" / name for name in ("dq_slice.spice", "dqs_path.spice", "lane.spice")]
CHANNEL = ROOT / "channel" / "channel.spice"
DRIVER = ROOT / "benches" / "models" / "dram_driver.spice"

# ngspice log lines that void a run
FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|no convergence|"
                   r"could not find|unknown subckt|not found", re.IGNORECASE)
OPERATING_POINT = re.compile(r"operating point could not be simulated|op failed", re.IGNORECASE)
ANALYSIS_START = re.compile(r"^Doing analysis at TEMP", re.MULTILINE)
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Environment:
    """The corner as signoff hands it to a command bench."""

    NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
              "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_BITRATE", "SIGNOFF_VDRV")

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in self.NEEDED if not environ.get(name)]
        if missing:
            raise SystemExit("missing environment: " + " ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.bitrate = float(environ["SIGNOFF_BITRATE"])
        self.vdrv = float(environ["SIGNOFF_VDRV"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"missing file: {path}")
        self.folder.mkdir(parents=True, exist_ok=True)

    @property
    def ui(self):
        return 1.0 / self.bitrate


FAST_SOLVER = ".option klu"
BYPASS = ".option bypass=1"
PLAIN = "* default solver, no device bypass"


def includes(env, levels=True, channel=False, driver=False):
    # KLU pays off on the channel's 2500 unknowns. Device bypass speeds the small decks but loses the
    # lane's operating point at ff, so the lane decks run without it.
    solver = FAST_SOLVER if channel else BYPASS
    lines = [f".include {env.header}", f".include {env.netlist}", solver]
    if levels:
        lines += [f".include {path}" for path in LEVELS]
    if channel:
        lines.append(f".include {CHANNEL}")
    if driver:
        lines.append(f".include {DRIVER}")
    return "\n".join(lines)


def bus_sources(prefix, node, value, width, vdd, resistance=200):
    """Static code bits behind a source resistance, MSB first in the node names."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0.0
        lines.append(f"v{prefix}{bit} {node}_s{bit} 0 {level:.4g}")
        lines.append(f"r{prefix}{bit} {node}_s{bit} {node}{bit} {resistance}")
    return "\n".join(lines)


def bus_nodes(node, width):
    return " ".join(f"{node}{bit}" for bit in reversed(range(width)))


def pwl(times, levels, edge):
    """A PWL source text from step times and the level after each step."""
    points = [(0.0, levels[0])]
    for time, level in zip(times[1:], levels[1:]):
        previous = points[-1][1]
        if level == previous:
            continue
        points.append((time, previous))
        points.append((time + edge, level))
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def attempts(deck_text, nodeset=None):
    """The ways to run a deck, fastest first: then the default solver without device bypass, and
    last from a node set where one is given (KLU cannot take a node set)."""
    plain = deck_text.replace(FAST_SOLVER, PLAIN).replace(BYPASS, PLAIN)
    texts = [deck_text]
    if plain != deck_text:
        texts.append(plain)
    if nodeset:
        texts.append(plain.replace("\n.control\n", f"\n.include {nodeset}\n.control\n", 1))
    return texts


def run(deck_text, name, folder, nodeset=None, first=0):
    """Writes and runs one deck; returns the measured 'name = value' lines, the log and the attempt
    that served. Only a failed operating point moves on to the next attempt.

    A transient that stops on a time step too small is run once more with Gear integration: the
    pad diodes stopped the strobe timing deck at ff and 25 C, and the lane at tt at 0.67 ns.
    """
    texts = attempts(deck_text, nodeset)
    for number in range(min(first, len(texts) - 1), len(texts)):
        try:
            values, log = run_integrated(texts[number], name, folder)
            return values, log, number
        except SimulationError as error:
            if number == len(texts) - 1 or "operating point" not in str(error):
                raise
            failed = Path(folder) / f"{name}.log"
            failed.rename(failed.with_name(f"{name}.try{number}.log"))
            print(f"note: deck {name} runs again on the default solver without device bypass, after its "
                  f"operating point failed", flush=True)


def run_integrated(deck_text, name, folder):
    try:
        return run_once(deck_text, name, folder)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    print(f"note: deck {name} runs again with Gear integration, after its time step stalled", flush=True)
    gear = deck_text.replace("\n.control\n", "\n.option method=gear\n.control\n", 1)
    return run_once(gear, f"{name}_gear", folder)


COST_LOG = "decks.log"       # one line a ngspice run: deck, CPU seconds, exit code
COST_LOCK = threading.Lock()


def log_cost(folder, name, seconds, code):
    with COST_LOCK, open(Path(folder) / COST_LOG, "a") as handle:
        handle.write(f"{name} {seconds:.1f} {code}\n")


# The long benches of a sign-off run (blocks, lane, recal, line) draw their ngspice runs from one pool
# of slots, lock files under the project's build folder, so that the eight benches that CI starts at
# once run about one deck a core between them rather than twenty, and a bench that runs alone at the
# end can use the free cores. The pool orders runs and shares no result; each bench still caps its
# own decks for memory. The short benches (offset, rx_trim) stay out of it, because a run of a few
# seconds that waits behind the long benches' decks outlasts its bench's minutes.
MACHINE_SLOTS = (os.cpu_count() or 1) + 2
# The pool's runs also yield the processor to the short benches, whose samples signoff starts one
# at a time as the long benches end; a sample that waits on the processor holds back the benches
# queued behind it.
POOL_NICE = 10
SLOT_FOLDER = ROOT / "build" / "ngspice_slots"
SLOT_POLL = 0.5             # s between looks at the pool while every slot is taken
POOLED = False


def use_machine_pool():
    """Makes every later ngspice run of this bench take a slot of the pool."""
    global POOLED
    POOLED = True


@contextlib.contextmanager
def machine_slot():
    """Holds one of MACHINE_SLOTS lock files while a ngspice run lasts; the lock goes with the
    process if it dies."""
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(MACHINE_SLOTS):
            handle = open(SLOT_FOLDER / f"slot_{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


FALSE_LEVEL = (-1.0, 2.6)   # V: no node of a 1.71 to 1.89 V circuit lies outside


def false_operating_point(text):
    """The first subcircuit node of the printed initial transient solution that lies far outside
    the supply, as (node, volts), or None. Both KLU and the default solver once gave the lane at ss
    an operating point with a receiver node at 10.7 V and raised no error, and the data path never
    switched. Top-level nodes are left out, because some decks carry codes as node levels."""
    start = text.find("Initial Transient Solution")
    if start < 0:
        return None
    for line in text[start:].splitlines()[5:]:
        fields = line.split()
        if len(fields) != 2:
            break
        name, value = fields
        try:
            volts = float(value)
        except ValueError:
            break
        if "." in name and "#" not in name and not FALSE_LEVEL[0] <= volts <= FALSE_LEVEL[1]:
            return name, volts
    return None


def fatal_lines(text):
    return [line for line in text.splitlines() if FATAL.search(line) and "warning" not in line.lower()]


def op_search_error(text, line):
    """Whether an error line came while ngspice searched for the operating point, before its first
    analysis. A first Newton pass at ff overflowed a resistor body's expression there and gmin
    stepping went on from it, so such a deck takes the next attempt rather than its waveforms."""
    start = ANALYSIS_START.search(text)
    return start is not None and text.find(line) < start.start()


LOG_POLL = 0.5              # s between looks at a running deck's log
LOG_HEAD = 4 << 20          # bytes of the log searched for the first analysis


def wait_for_run(process, log):
    """Waits for an ngspice run; returns its wait status and its own resource usage, which
    RUSAGE_CHILDREN cannot give while decks run side by side.

    A run that printed an error line while it searched for its operating point is stopped as soon
    as its first analysis starts, because its waveforms will be discarded and the next attempt run.
    """
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return status, usage
        with open(log, errors="replace") as handle:
            head = handle.read(LOG_HEAD)
        if ANALYSIS_START.search(head):
            fatal = fatal_lines(head)
            if fatal and op_search_error(head, fatal[0]):
                process.kill()
            _, status, usage = os.wait4(process.pid, 0)
            return status, usage
        time.sleep(LOG_POLL)


def run_once(deck_text, name, folder):
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(deck_text)
    with machine_slot() if POOLED else contextlib.nullcontext(), open(log, "w") as handle:
        command = ["ngspice", "-b", str(deck)]
        if POOLED:
            command = ["nice", "-n", str(POOL_NICE), *command]
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
        status, usage = wait_for_run(process, log)
        process.returncode = os.waitstatus_to_exitcode(status)
    log_cost(folder, name, usage.ru_utime + usage.ru_stime, process.returncode)
    text = log.read_text(errors="replace")
    fatal = fatal_lines(text)
    if process.returncode != 0 or fatal:
        detail = fatal[0] if fatal else f"exit {process.returncode}"
        if OPERATING_POINT.search(text) or (fatal and op_search_error(text, fatal[0])):
            detail = "operating point failed: " + detail
        raise SimulationError(f"{name}: {detail} (see {log})")
    false = false_operating_point(text)
    if false:
        raise SimulationError(f"{name}: operating point failed: node {false[0]} at {false[1]:.3g} V (see {log})")
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, text


# BENCH OUTPUT
def cpu_time():
    """CPU seconds of this process and of its children that have ended."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(figures):
    """Figures as name = value lines, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def run_bench(main, name):
    """Runs a bench's main; a failure prints its reason and the CPU time so far, and exits 1."""
    try:
        main()
    except (SimulationError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        print(f"cpu_time_s = {cpu_time():.6g}", file=sys.stderr)
        sys.exit(1)
