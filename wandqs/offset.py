import os
import subprocess
import sys

import numpy as np

from wandqs.offset_cal import MID_SCALE, WIDTH, search
from wandqs.spice import (FATAL, MEASURE, ROOT, Environment, SimulationError, bus_nodes, bus_sources, cpu_time,
                          includes, pwl, run)

RTL = ROOT / "rtl" / "wandqs_offset_cal.sv"

# SEARCH
SETTLE = 2                  # logic cycles a trial trim settles before its votes
VOTES = 5
START_EDGE = 2              # logic edge that takes start

# PAD AND CLOCKS
R_DRIVER = 40.0
R_ODT = 60.0
C_PAD = 0.7e-12             # 0.5 pF at the DRAM pin and 0.2 pF of our own pad
EDGE = 50e-12
R_CLOCK = 50.0
R_CODE = 200
FIRST_RISE = 1e-9           # first slicer clock edge
STEP = "5p"
MAX_STEP = "100p"

# TEST
SWING = 25e-3
LEAD_IN = [0, 1, 0, 1]
GROUPS = 4                  # each: full low, VREF + 25 mV, full high, VREF - 25 mV
RAMP = 80e-3                # slow ramp of the pad about VREF, each way, for the residual offset
RAMP_TIME = 4e-9
GMIN_STEPS = 50             # operating points of the tests after the search
VREF_SETTLED = 5e-3         # VREF at the first tested bit against the search; the data kick VREF by about 1 mV


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def vref_code(level_low, level_high, target):
    """DAC code nearest the target on the line through the levels of codes 0 and 63."""
    if not level_high > level_low:
        raise BenchError(f"VREF DAC does not rise: {level_low:.4g} V at code 0, {level_high:.4g} V at 63")
    code = round((target - level_low) / (level_high - level_low) * 63)
    return int(min(63, max(0, code)))


def ramp_offset(time, pad, difference, up, down):
    """Receiver offset from a slow ramp of the pad up and back down, both against a pad level of zero.

    The pad levels at the output crossings of the two ramps are averaged, so the receiver's delay
    cancels. Their difference (up minus down) holds that delay and any hysteresis."""
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.ndim != 1 or time.size < 2 or pad.shape != time.shape or difference.shape != time.shape:
        raise BenchError("a ramp needs time, pad and difference vectors of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pad)) and np.all(np.isfinite(difference))):
        raise BenchError("the ramp holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the ramp's time does not increase")
    levels = []
    for (begin, end), rising in ((up, True), (down, False)):
        inside = np.flatnonzero((time >= begin) & (time <= end))
        if inside.size < 2:
            raise BenchError(f"no ramp data between {begin:.4g} and {end:.4g} s")
        value = difference[inside]
        above = value >= 0
        step = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
        index = np.flatnonzero(step)
        if index.size != 1:
            edge = "rising" if rising else "falling"
            raise BenchError(f"{index.size} {edge} output crossings on the ramp, expected one")
        k = inside[index[0]]
        fraction = -difference[k] / (difference[k + 1] - difference[k])
        levels.append(pad[k] + fraction * (pad[k + 1] - pad[k]))
    return (levels[0] + levels[1]) / 2, levels[0] - levels[1]


def decision(high, low, vdd):
    """1 or 0 for a resolved slicer (outputs at least half the supply apart), None when unresolved."""
    if not np.all(np.isfinite([high, low, vdd])) or vdd <= 0:
        raise BenchError(f"slicer levels must be finite, got {high!r} and {low!r} at {vdd!r}")
    if abs(high - low) < vdd / 2:
        return None
    return int(high > low)


def wrong_decisions(decisions, expected):
    if not expected or len(decisions) != len(expected):
        raise BenchError(f"{len(decisions)} decisions against {len(expected)} expected")
    return sum(1 for got, want in zip(decisions, expected) if got != want)


def pattern_levels(vref, high):
    """Pad level of every bit, and the index and expected decision of each tested bit."""
    levels = [high * bit for bit in LEAD_IN]
    tested, expected = [], []
    for _ in range(GROUPS):
        for level, want in ((0.0, None), (vref + SWING, 1), (high, None), (vref - SWING, 0)):
            if want is not None:
                tested.append(len(levels))
                expected.append(want)
            levels.append(level)
    return levels, tested, expected


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        rows = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError:
        raise BenchError(f"no waveform data at {path}") from None
    if len(rows) < 3:
        raise BenchError(f"{path} holds no waveform")
    header = [name.lower() for name in rows[0]]
    if any(len(row) != len(header) for row in rows[1:]):
        raise BenchError(f"{path} has ragged columns")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a line that is not numeric") from None
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise BenchError(f"{path} has no vector {' '.join(missing)}")
    return {name: table[:, header.index(name.lower())] for name in names}


# NGSPICE SESSION

class Session:
    """One ngspice process for the whole sample, driven through a pipe. The mismatch is drawn once from
    the header's seed, and the search runs in one transient, as the logic would see it."""

    def __init__(self, folder, deck, name):
        (folder / f"{name}.sp").write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.name = name
        self.steps = 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(["set num_threads=1", f"source {name}.sp"])

    def command(self, lines, expect=()):
        self.steps += 1
        marker = f"step_{self.steps}_done"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise SimulationError(f"{self.name}: ngspice ended during step {self.steps} (see {self.log.name})")
        fatal = [line.strip() for line in output
                 if FATAL.search(line) and "warning" not in line.lower() and "->" not in line]
        if fatal:
            raise SimulationError(f"{self.name}: {fatal[0]} (see {self.log.name})")
        values = {}
        for line in output:
            match = MEASURE.match(line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
        missing = [name for name in expect if name not in values]
        if missing:
            raise SimulationError(f"{self.name}: no value for {' '.join(missing)} (see {self.log.name})")
        return values

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.communicate()
        finally:
            self.log.close()
        if self.process.returncode != 0:
            raise SimulationError(f"{self.name}: ngspice exit {self.process.returncode} (see {self.log.name})")


# DECK

def pad_high(env):
    return env.vdrv * R_ODT / (R_DRIVER + R_ODT)


def clock_period(env):
    return 2 * env.ui


def logic_edge(env, n):
    """The logic clocks on the slicer clock's falling edge, half a period after the slicer decides."""
    return FIRST_RISE + (n + 0.5) * clock_period(env)


def trial_edges(env, trial):
    """Logic edges of a trial's votes; the last one also loads the next trial's trim."""
    first = START_EDGE + trial * (SETTLE + VOTES) + SETTLE + 1
    return [logic_edge(env, first + k) for k in range(VOTES)]


def driver_values(env, levels, start):
    """PWL points of the open-circuit driver for the pad levels, one a UI from start."""
    scale = (R_DRIVER + R_ODT) / R_ODT
    times = [0.0] + [start + k * env.ui for k in range(len(levels))]
    text = pwl(times, [level * scale for level in [levels[0], *levels]], EDGE)
    return text.removeprefix("pwl(").removesuffix(")")


def clock_source(env, name, node, first_rise):
    period = clock_period(env)
    delay = first_rise - EDGE / 2
    return (f"v{name} {node}_s 0 pulse(0 {env.vdd} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} "
            f"{period:.6e})\nr{name} {node}_s {node} {R_CLOCK}")


def circuit(env, title, trim_drivers=None, driver=None):
    """The sample's circuit in cal mode at mid-scale trim, its driver idle at the pad's mid level unless PWL
    points are given. Every deck keeps the same kit instances in the same order, so that it draws the
    same mismatch."""
    idle = pad_high(env) / 2
    scale = (R_DRIVER + R_ODT) / R_ODT
    if driver is None:
        source = f"vdrv drive 0 dc {idle * scale:.6g} pwl(0 {idle * scale:.6g} 1e-9 {idle * scale:.6g})"
    else:
        source = f"vdrv drive 0 dc {driver.split()[1]} pwl({driver})"
    trims = trim_drivers or bus_sources("trm", "trm", MID_SCALE, WIDTH, env.vdd, R_CODE)
    return "\n".join([
        title,
        includes(env, levels=False),
        f"vdd vdd 0 {env.vdd}",
        "",
        "* BIAS AND VREF",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        "* the strobe path's bias inputs, as copies of the receiver's input mirror",
        "xmib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2",
        "xmib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2",
        f"xvref {bus_nodes('vrc', 6)} vref vdd 0 vref_dac",
        "* route, and the gates of the byte's seven other receivers",
        "cw_vref vref 0 60f",
        "c_byte_vref vref 0 140f",
        bus_sources("vrc", "vrc", 0, 6, env.vdd, R_CODE),
        "",
        "* PAD",
        source,
        f"rdrv drive pad {R_DRIVER}",
        f"cpad pad 0 {C_PAD:.3e}",
        f"rodt pad 0 {R_ODT}",
        "",
        "* RECEIVER AND SLICER",
        f"xrx pad vref {bus_nodes('trm', WIDTH)} cal rx_p rx_n ib0 vdd 0 rx_dq",
        trims,
        f"vcal cal_s 0 {env.vdd}",
        f"rcal cal_s cal {R_CODE}",
        "* dq_match's input pair (W 4 um) and the route to it",
        "cw_rx_p rx_p 0 24f",
        "cw_rx_n rx_n 0 24f",
        "xslice rx_p rx_n clk d d_b vdd 0 slicer",
        "* deser's input inverter and the route",
        "cw_d d 0 10f",
        "cw_d_b d_b 0 10f",
        clock_source(env, "clk", "clk", FIRST_RISE),
    ])


def code_alters(prefix, value, width, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd if (value >> bit) & 1 else 0}" for bit in range(width)]


# SAMPLE

class Sample:
    def __init__(self, env):
        self.env = env
        self.session = Session(env.folder, circuit(env, "* offset sample") + "\n.end\n", "sample")
        self.trials = 0
        self.vref = None

    def fresh(self, name, trim, points):
        """A new ngspice process on the same circuit and seed, so the same mismatch, with the driver's PWL
        points in the deck, at the chosen VREF code and this trim in normal mode.

        Its operating point takes 50 gmin steps. With ngspice's default (ngbehavior=hsa), dynamic gmin
        stepping failed and true gmin stepping ended at a point that held VREF near 20 mV at ff
        samples 25 and 27, so those tests ran on a VREF still settling."""
        self.session.close()
        deck = circuit(self.env, f"* offset sample: {name}", driver=points)
        self.session = Session(self.env.folder, deck + "\n.end\n", name)
        vdd = self.env.vdd
        self.session.command([f"option gminsteps={GMIN_STEPS}", *code_alters("vrc", self.vcode, 6, vdd),
                              "alter vcal dc = 0",
                              *code_alters("trm", trim, WIDTH, vdd)])

    def check_vref(self, time):
        """VREF at this time must be the level the search settled to: a test on a VREF still settling
        would judge the start-up, not the receiver."""
        level = self.session.command([f"meas tran vref_at find v(vref) at={time:.6e}"], ["vref_at"])["vref_at"]
        if abs(level - self.vref) > VREF_SETTLED:
            raise BenchError(f"VREF is {level * 1e3:.1f} mV at {time * 1e9:.2f} ns against {self.vref * 1e3:.1f} mV "
                             "at the end of the search")

    def choose_vref(self):
        """VREF DAC code nearest the pad's mid level, from its two end levels in this circuit."""
        vdd = self.env.vdd
        low = self.session.command(["op", "echo \"vref_low = $&v(vref)\""], ["vref_low"])["vref_low"]
        high = self.session.command([*code_alters("vrc", 63, 6, vdd), "op",
                                     "echo \"vref_high = $&v(vref)\""], ["vref_high"])["vref_high"]
        self.vcode = vref_code(low, high, pad_high(self.env) / 2)
        self.session.command(code_alters("vrc", self.vcode, 6, vdd))
        return self.vcode

    def votes(self, trim):
        """The slicer's decisions at a trial trim, read at the logic edges of that trial."""
        edges = trial_edges(self.env, self.trials)
        stop = f"stop when time > {edges[-1] + 20e-12:.6e}"
        if self.trials == 0:
            if trim != MID_SCALE:
                raise BenchError(f"the search began at trim {trim}, not at mid-scale")
            last = trial_edges(self.env, WIDTH - 1)[-1] + clock_period(self.env)
            lines = [stop, f"tran {STEP} {last:.6e} 0 {MAX_STEP}"]
        else:
            lines = [*code_alters("trm", trim, WIDTH, self.env.vdd), "delete all", stop, "resume"]
        lines += [f"meas tran vote_{k} find v(d) at={edge:.6e}" for k, edge in enumerate(edges)]
        lines += ["let vref_now = v(vref)[length(time) - 1]", "echo \"vref_now = $&vref_now\""]
        values = self.session.command(lines, [f"vote_{k}" for k in range(VOTES)] + ["vref_now"])
        self.trials += 1
        self.vref = values["vref_now"]
        return [int(values[f"vote_{k}"] > self.env.vdd / 2) for k in range(VOTES)]

    def receiver_delay(self, trim):
        """Delay from the pad crossing VREF to the receiver's output crossing, full-swing bits, mean of
        both edges. The slicer samples this long after the centre of each tested bit, where the
        lane's centring puts it for full-swing data."""
        env = self.env
        start = FIRST_RISE
        points = driver_values(env, [high * pad_high(env) for high in (0, 0, 1, 0, 0)], start)
        stop = start + 5 * env.ui
        # edges in the first bit, where the circuit leaves its operating point, are not measured
        after = start + env.ui
        self.fresh("delay", trim, points)
        values = self.session.command([
            f"tran {STEP} {stop:.6e} 0 {MAX_STEP}",
            f"meas tran pad_rise when v(pad)={self.vref:.6g} rise=1 td={after:.6e}",
            f"meas tran pad_fall when v(pad)={self.vref:.6g} fall=1 td={after:.6e}",
            f"meas tran out_rise when v(rx_p)=v(rx_n) rise=1 td={after:.6e}",
            f"meas tran out_fall when v(rx_p)=v(rx_n) fall=1 td={after:.6e}",
        ], ["pad_rise", "pad_fall", "out_rise", "out_fall"])
        self.check_vref(start)
        delay = (values["out_rise"] - values["pad_rise"] + values["out_fall"] - values["pad_fall"]) / 2
        if not 0 < delay < env.ui:
            raise BenchError(f"receiver delay of {delay * 1e12:.0f} ps is outside one UI")
        return delay

    def test(self, trim):
        """Decisions at VREF +-25 mV at speed, each after a full-swing bit of the other sign, then a slow
        ramp of the pad up and down through VREF for the residual offset."""
        env = self.env
        scale = (R_DRIVER + R_ODT) / R_ODT
        delay = self.receiver_delay(trim)
        levels, tested, expected = pattern_levels(self.vref, pad_high(env))
        period = clock_period(env)
        lead = (tested[0] + 0.5) * env.ui + delay
        start = FIRST_RISE + np.ceil((lead + 0.5e-9 - FIRST_RISE) / period) * period - lead
        samples = [start + (bit + 0.5) * env.ui + delay for bit in tested]

        # ramp behind the last tested bit
        low, high = (self.vref - RAMP) * scale, (self.vref + RAMP) * scale
        ramp_start = start + (len(levels) + 1) * env.ui + 1e-9
        top = ramp_start + RAMP_TIME
        fall = top + 1e-9
        stop = fall + RAMP_TIME + 0.5e-9
        points = driver_values(env, [*levels, self.vref - RAMP], start)
        ramp = [(ramp_start, low), (top, high), (fall, high), (fall + RAMP_TIME, low)]
        points += "".join(f" {time:.6e} {level:.6g}" for time, level in ramp)

        self.fresh("test", trim, points)
        lines = [f"tran {STEP} {stop:.6e} 0 {MAX_STEP}",
                 "set wr_singlescale", "set wr_vecnames", "wrdata ramp.txt v(pad) v(rx_p) v(rx_n)"]
        for k, sample in enumerate(samples):
            read = sample + period / 2 - 50e-12
            lines += [f"meas tran d_{k} find v(d) at={read:.6e}", f"meas tran d_b_{k} find v(d_b) at={read:.6e}"]
        values = self.session.command(lines, [f"{name}_{k}" for k in range(len(samples)) for name in ("d", "d_b")])
        self.check_vref(samples[0])
        got = [decision(values[f"d_{k}"], values[f"d_b_{k}"], env.vdd) for k in range(len(expected))]

        waves = read_columns(env.folder / "ramp.txt", ["time", "v(pad)", "v(rx_p)", "v(rx_n)"])
        offset, split = ramp_offset(waves["time"], waves["v(pad)"] - self.vref, waves["v(rx_p)"] - waves["v(rx_n)"],
                                    (ramp_start, top + 0.5e-9), (fall, stop))
        return wrong_decisions(got, expected), len(expected), offset, split, delay


# RTL IN THE LOOP

def cosim_deck(env, vcode, program):
    """The same circuit with wandqs_offset_cal driving the trim through d_cosim."""
    period = clock_period(env)
    stop = trial_edges(env, WIDTH - 1)[-1] + period
    # a reset pulse right after time zero makes the logic drive its reset trim before the first decision
    reset = (f"vrst_n rst_n 0 pwl(0 {env.vdd} 10e-12 {env.vdd} 20e-12 0 {logic_edge(env, 0) + period / 2:.6e} 0 "
             f"{logic_edge(env, 0) + period / 2 + EDGE:.6e} {env.vdd})")
    window = (logic_edge(env, START_EDGE) - period / 2, logic_edge(env, START_EDGE) + period / 2)
    drivers = "\n".join(f"rtrm{bit} trm_s{bit} trm{bit} {R_CODE}" for bit in range(WIDTH))
    outputs = " ".join(f"trim_d{bit}" for bit in reversed(range(WIDTH)))
    analog = " ".join(f"trm_s{bit}" for bit in reversed(range(WIDTH)))
    lines = [
        circuit(env, "* offset sample: wandqs_offset_cal through d_cosim", trim_drivers=drivers),
        "",
        "* LOGIC",
        clock_source(env, "clk_logic", "clk_logic", logic_edge(env, 0)),
        reset,
        f"vstart start 0 {pwl([0.0, *window], [0.0, env.vdd, 0.0], EDGE)}",
        f".model to_logic adc_bridge(in_low={env.vdd / 2} in_high={env.vdd / 2} rise_delay=1p fall_delay=1p)",
        f".model to_analog dac_bridge(out_low=0 out_high={env.vdd} out_undef={env.vdd / 2} "
        f"t_rise={EDGE:.3e} t_fall={EDGE:.3e})",
        # by name from the run folder: ngspice lowercases the string, so a path with capitals is not found
        f".model offset_cal d_cosim simulation=\"ivlng\" sim_args=[\"{program.name}\"] delay=10p",
        "aenter [clk_logic rst_n start d] [clk_d rst_n_d start_d decision_d] to_logic",
        f"alogic [clk_d rst_n_d start_d decision_d] [{outputs} busy_d done_d fail_d] offset_cal",
        f"aleave [{outputs} busy_d done_d fail_d] [{analog} busy done fail] to_analog",
        "rbusy busy 0 100k\nrdone done 0 100k\nrfail fail 0 100k",
        ".control",
        "set num_threads=1",
        *code_alters("vrc", vcode, 6, env.vdd),
        f"tran {STEP} {stop:.6e} 0 {MAX_STEP}",
        *[f"meas tran cosim_trim_{bit} find v(trm_s{bit}) at={stop - 1e-12:.6e}" for bit in range(WIDTH)],
        f"meas tran cosim_done find v(done) at={stop - 1e-12:.6e}",
        f"meas tran cosim_fail find v(fail) at={stop - 1e-12:.6e}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cosim_trim(env, vcode):
    program = env.folder / "offset_cal.vvp"
    with open(env.folder / "iverilog.log", "w") as log:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(program), f"-Pwandqs_offset_cal.SETTLE={SETTLE}",
                                 f"-Pwandqs_offset_cal.VOTES={VOTES}", str(RTL)],
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {RTL.name} (see iverilog.log)")
    values, _, _ = run(cosim_deck(env, vcode, program), "cosim", env.folder)
    level = env.vdd / 2
    if values["cosim_done"] < level:
        raise BenchError("the RTL search had not finished by the end of the cosimulation")
    trim = sum(1 << bit for bit in range(WIDTH) if values[f"cosim_trim_{bit}"] > level)
    return trim, int(values["cosim_fail"] > level)


# BENCH

def first_sample(seed):
    # signoff gives sample n of a draw the seed 10000 k + n
    return seed % 10000 == 1


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    env = Environment()
    seed_text = os.environ.get("SIGNOFF_SEED")
    if not seed_text:
        raise SystemExit("missing environment: SIGNOFF_SEED")
    seed = int(seed_text)
    figures = {}

    sample = Sample(env)
    try:
        vcode = sample.choose_vref()
        trim, fail, _, _ = search(sample.votes, SETTLE, VOTES)
        figures.update(trim=trim, cal_fail=int(fail))
        wrong, count, offset, split, delay = sample.test(trim)
    finally:
        sample.session.close()
    figures.update(wrong_decisions=wrong, decisions=count, residual_offset_mv=offset * 1e3,
                   ramp_split_mv=split * 1e3, rx_delay_ps=delay * 1e12, vref_code=vcode,
                   vref_v=sample.vref)
    figures["search_cpu_s"] = cpu_time()

    # the RTL on the same circuit and mismatch
    if first_sample(seed):
        rtl_trim, rtl_fail = cosim_trim(env, vcode)
        figures.update(cosim_trim=rtl_trim, cosim_cpu_s=cpu_time() - figures["search_cpu_s"])
        if (rtl_trim, rtl_fail) != (trim, int(fail)):
            report(figures)
            raise BenchError(f"the RTL found trim {rtl_trim} (fail {rtl_fail}), the mirror {trim} (fail {int(fail)})")

    figures["cpu_time_s"] = cpu_time()
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, subprocess.SubprocessError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
