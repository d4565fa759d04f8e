"""The lane bench: finds the codes on the transistor blocks, then runs the transistor lane."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from wandqs import measure
from wandqs.spice import Environment, SimulationError, bus_nodes, bus_sources, includes, pwl, run

# BURST
LEAD_IN = [1, 0] * 8
PRBS_BITS = 128
SPARE_BITS = 16
AGGRESSOR_SEEDS = (0x35, 0x4B)
VICTIM_SEED = 0x7F
T_COMMAND = 2.5e-9          # read command, on a ck800 rising edge
T_DQSCK = 2.5e-9            # DQS behind the command, middle of 1.5 to 3.5 ns
PREAMBLE_TCK = 2
POSTAMBLE_TCK = 1.5
EDGE = 50e-12
ZERO_SKEW = 32              # deskew mid-code
LANE_STEP = 5e-12           # output grid
MAX_STEP = 30e-12
ARRIVAL_GUESS = 0.5e-9      # channel, pad and rx_dqs
GATE_LATENCY_GUESS = 0.7e-9


def burst_bits():
    return np.concatenate([LEAD_IN, measure.prbs7(PRBS_BITS + SPARE_BITS, VICTIM_SEED)]).astype(int)


def compare_window():
    return range(len(LEAD_IN), len(LEAD_IN) + PRBS_BITS)


# CONTROLS
def lane_instance(codes):
    return ("xlane dq dqs_t dqs_c ck800 read_en cal_en sel_fall rst odt_en "
            f"{bus_nodes('vrc', 6)} {bus_nodes('trm', 5)} cal {bus_nodes('skw', 6)} "
            f"{bus_nodes('gc', 5)} {bus_nodes('code', 6)} {bus_nodes('tb', 8)} {bus_nodes('tf', 8)} "
            f"{bus_nodes('q', 8)} clk_div pre late vdd 0 lane")


def code_sources(env, codes, keys=None):
    widths = {"vref": 6, "trim": 5, "skew": 6, "gate": 5, "code": 6, "trim_base": 8, "trim_fs": 8}
    nodes = {"vref": "vrc", "trim": "trm", "skew": "skw", "gate": "gc", "code": "code", "trim_base": "tb",
             "trim_fs": "tf"}
    keys = widths if keys is None else keys
    return "\n".join(bus_sources(nodes[key], nodes[key], codes[key], widths[key], env.vdd) for key in keys)


def clock_source(env, start):
    period = 2 * env.ui
    return (f"vck ck800_s 0 pulse(0 {env.vdd} {start:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{period / 2 - EDGE:.4e} {period:.4e})\nrck ck800_s ck800 50")


def loads():
    return "\n".join(f"cq{bit} q{bit} 0 5f" for bit in range(8)) + "\ncpre pre 0 5f\nclate late 0 5f"


# RANGE TRIM
def strobe_deck(env, codes, sel_fall, cycles, measures):
    """The strobe path in a refresh window: DQS idle and the line carrying ck800."""
    period = 2 * env.ui
    start = 1e-9
    stop = start + cycles * period
    text = [
        "* range trim on the strobe path",
        includes(env),
        f"vdd vdd 0 {env.vdd}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        f"xdqs dqs_t dqs_c vref ck800 read_en {bus_nodes('gc', 5)} cal_en odt_en {bus_nodes('code', 6)} "
        f"{bus_nodes('tb', 8)} {bus_nodes('tf', 8)} sel_fall ib1 ib2 i0 clk_e clk_o pre late vdd 0 dqs_path",
        # the DQ bit's blocks that the strobe path drives or feeds, with static data
        "xmatch 0 vdd i0 match vdd 0 dq_match",
        "xslice_e 0 vdd clk_e d_e d_e_b vdd 0 slicer",
        "xslice_o 0 vdd clk_o d_o d_o_b vdd 0 slicer",
        "xdiv clk_o rst clk_div vdd 0 div4",
        # deser's clk_e buffer input, which is the only part of deser on the strobe
        "cdeser_clk clk_e 0 12f",
        "cdiv clk_div 0 20f",
        f"vvref vref_s 0 0.2\nrvref vref_s vref 1k",
        code_sources(env, codes, ("gate", "code", "trim_base", "trim_fs")),
        clock_source(env, start),
        f"vcal_en cal_en_s 0 {env.vdd}\nrcal_en cal_en_s cal_en 200",
        f"vsel sel_s 0 {env.vdd if sel_fall else 0}\nrsel sel_s sel_fall 200",
        "vread read_s 0 0\nrread read_s read_en 200",
        "vrst rst_s 0 0\nrrst rst_s rst 200",
        f"vodt odt_s 0 {env.vdd}\nrodt odt_s odt_en 200",
        "cpre pre 0 5f\nclate late 0 5f",
        ".control",
        f"tran {LANE_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        *measures(stop),
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def late_decision(env, codes, sel_fall, name):
    def measures(stop):
        return [f"meas tran late_v find v(late) at={stop - 0.05e-9:.4e}"]

    values, _, _ = run(strobe_deck(env, codes, sel_fall, 5, measures), name, env.folder)
    return values["late_v"] > env.vdd / 2


def sar(env, codes, key, sel_fall, label):
    """8-bit search: keep a bit while the line is still late, because more current means less delay."""
    found = 0
    for bit in reversed(range(8)):
        trial = found | (1 << bit)
        if late_decision(env, dict(codes, **{key: trial}), sel_fall, f"trim_{label}_{bit}"):
            found = trial
    return found


def range_trim(env, codes):
    codes = dict(codes, code=63, trim_fs=128)
    trim_base = sar(env, codes, "trim_base", sel_fall=False, label="base")
    codes = dict(codes, code=0, trim_base=trim_base)
    trim_fs = sar(env, codes, "trim_fs", sel_fall=True, label="fs")
    return trim_base, trim_fs


# LINE AND DESKEW SWEEPS
def sweep_codes(env, prefix, body):
    """Control lines that rerun the deck at every 6-bit code of the sources v<prefix>0..5."""
    lines = []
    for code in range(64):
        # reset first, because reset drops earlier alterations
        lines.append("reset")
        for bit in range(6):
            level = env.vdd if (code >> bit) & 1 else 0.0
            lines.append(f"alter v{prefix}{bit} dc = {level:.4g}")
        lines += body(code)
        lines.append("destroy all")
    return lines


def line_delays(env, codes):
    """The line's own delay (input crossing to output crossing) for every code, one ngspice run."""
    period = 2 * env.ui
    edge = 4
    stop = 1e-9 + 6 * period
    lines = [
        "* line delay over the codes",
        includes(env, levels=False),
        f"vdd vdd 0 {env.vdd}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        f"xdac {bus_nodes('code', 6)} {bus_nodes('tb', 8)} {bus_nodes('tf', 8)} ib2 iline i0 vdd 0 idac",
        "xmatch 0 vdd i0 match vdd 0 dq_match",
        "xline in in_b iline line_p line_n vdd 0 vcdl",
        "xc2c line_p line_n clk_e clk_o vdd 0 c2c",
        "cclk_e clk_e 0 60f\ncclk_o clk_o 0 40f",
        f"vin in_s 0 pulse(0 {env.vdd} 1n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        f"vin_b in_b_s 0 pulse({env.vdd} 0 1n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "rin in_s in 100\nrin_b in_b_s in_b 100",
        code_sources(env, codes, ("code", "trim_base", "trim_fs")),
        ".control",
    ]
    lines += sweep_codes(env, "code", lambda code: [
        f"tran {LANE_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        "let line_in = v(in) - v(in_b)",
        "let line_out = v(line_p) - v(line_n)",
        f"meas tran t_in when line_in=0 rise={edge}",
        f"meas tran t_out when line_out=0 rise={edge}",
        "let line = t_out - t_in",
        f"echo \"line_{code} = $&line\"",
    ])
    lines += [".endc", ".end"]
    values, _, _ = run("\n".join(lines) + "\n", "line_sweep", env.folder)
    return np.array([values[f"line_{code}"] for code in range(64)])


def path_offset(env, codes, line_delay):
    """What the anchor sees beyond the line's own delay: clk_e against phase_cmp's reference replica."""
    edge = 3

    def measures(stop):
        return [
            f"meas tran t_clk when v(clk_e)={env.vdd / 2} rise={edge}",
            f"meas tran t_ref when v(xdqs.xcmp.ck_rise)={env.vdd / 2} rise={edge}",
            "let offset = t_clk - t_ref",
            "echo \"anchor = $&offset\"",
        ]

    values, _, _ = run(strobe_deck(env, dict(codes, code=63), False, 5, measures), "path_offset", env.folder)
    return values["anchor"] - line_delay


def deskew_delays(env):
    """Deskew delay from its input to the slicers' differential input, every code, both edges."""
    period = 2 * env.ui
    stop = 4 * period
    lines = [
        "* deskew sweep",
        includes(env, levels=False),
        f"vdd vdd 0 {env.vdd}",
        f"vin in_s 0 pulse(0 {env.vdd} 0.5n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "rin in_s in 500",
        f"xskew in {bus_nodes('skw', 6)} out_p out_n vdd 0 deskew",
        "xload_e out_p out_n 0 d_e d_e_b vdd 0 slicer",
        "xload_o out_p out_n 0 d_o d_o_b vdd 0 slicer",
        "cw_p out_p 0 12f\ncw_n out_n 0 12f",
        bus_sources("skw", "skw", 0, 6, env.vdd),
        ".control",
    ]
    lines += sweep_codes(env, "skw", lambda code: [
        f"tran 5p {stop:.4e}",
        f"meas tran in_r when v(in)={env.vdd / 2} rise=2",
        "let out_d = v(out_p) - v(out_n)",
        "meas tran out_r when out_d=0 rise=2",
        f"meas tran in_f when v(in)={env.vdd / 2} fall=2",
        "meas tran out_f when out_d=0 fall=2",
        "let delay = (out_r - in_r + out_f - in_f) / 2",
        f"echo \"skew_{code} = $&delay\"",
    ])
    lines += [".endc", ".end"]
    values, _, _ = run("\n".join(lines) + "\n", "deskew_sweep", env.folder)
    return np.array([values[f"skew_{code}"] for code in range(64)])


def steps(delays):
    difference = np.diff(delays)
    return float(delays[-1] - delays[0]), float(difference.max()), int((difference < 0).sum())


# VREF AND RECEIVER
def pad_high(env):
    """DC high at our pad, with the driver on and ODT enabled."""
    text = "\n".join([
        "* pad DC level",
        includes(env, levels=False, channel=True, driver=True),
        f"vdd vdd 0 {env.vdd}",
        "vdata data 0 1\nven en 0 1\nvoff off 0 0",
        "xdrv1 data en near1 dram_drv",
        "xdrv0 off en near0 dram_drv\nxdrv2 off en near2 dram_drv",
        "xdrvt off en neart dram_drv\nxdrvc off en nearc dram_drv",
        "xch near0 near1 near2 neart nearc far0 far1 far2 fart farc 0 channel",
        "xpad far1 core vdd 0 pad_esd\nxodt far1 odt 0 odt\nvodt odt 0 {vdd}",
        "r0 far0 0 60\nr2 far2 0 60\nrt fart 0 60\nrc farc 0 60",
        ".control", "op", "echo \"pad_high = $&v(far1)\"", ".endc", ".end",
    ])
    values, _, _ = run(text + "\n", "pad_high", env.folder)
    return values["pad_high"]


def vref_level(env, code):
    text = "\n".join([
        "* vref DAC level",
        includes(env, levels=False),
        f"vdd vdd 0 {env.vdd}",
        f"xvref {bus_nodes('vrc', 6)} vref vdd 0 vref_dac",
        "cload vref 0 200f",
        bus_sources("vrc", "vrc", code, 6, env.vdd),
        ".control", "op", "echo \"vref = $&v(vref)\"", ".endc", ".end",
    ])
    values, _, _ = run(text + "\n", f"vref_{code}", env.folder)
    return values["vref"]


def vref_search(env, target):
    """Binary search of the transistor DAC for the code nearest the target level."""
    low, high = 0, 63
    levels = {}
    while low < high:
        middle = (low + high) // 2
        levels[middle] = vref_level(env, middle)
        if levels[middle] < target:
            low = middle + 1
        else:
            high = middle
    for code in (low - 1, low):
        if 0 <= code not in levels:
            levels[code] = vref_level(env, code)
    candidates = [code for code in (low - 1, low) if code >= 0]
    code = min(candidates, key=lambda code: abs(levels[code] - target))
    return code, levels[code]


def rx_gain(env, vref, trim):
    """Small-signal gain of rx_dq from its input to one output, at the input's switching point."""
    text = "\n".join([
        "* rx_dq gain",
        includes(env, levels=False),
        f"vdd vdd 0 {env.vdd}",
        f"vref vref 0 {vref:.4f}",
        f"vin in 0 {vref:.4f}",
        "xbias ib2 ib1 ib0 vdd 0 bias",
        f"xrx in vref {bus_nodes('trm', 5)} cal out out_b ib0 vdd 0 rx_dq",
        "vcal cal 0 0",
        "cout out 0 20f\ncout_b out_b 0 20f",
        "rib1 ib1 0 10k\nrib2 ib2 0 10k",
        bus_sources("trm", "trm", trim, 5, env.vdd),
        ".control",
        f"dc vin {vref - 0.03:.4f} {vref + 0.03:.4f} 0.0002",
        "let gain = abs(deriv(v(out)))",
        "let peak = vecmax(gain)",
        "echo \"rx_gain = $&peak\"",
        ".endc", ".end",
    ])
    values, _, _ = run(text + "\n", "rx_gain", env.folder)
    return values["rx_gain"]


# LANE
class Burst:
    """Times of one read burst at the DRAM pins."""

    def __init__(self, env, bits):
        self.ui = env.ui
        self.tck = 2 * env.ui
        self.bits = bits
        self.preamble = T_COMMAND + T_DQSCK
        self.first_bit = self.preamble + PREAMBLE_TCK * self.tck
        self.last_edge = self.first_bit + len(bits) * self.ui
        self.release = self.last_edge + POSTAMBLE_TCK * self.tck
        self.stop = self.release + 6e-9

    def bit_time(self, index):
        return self.first_bit + index * self.ui

    def data_source(self, name, node, bits):
        times = [0.0] + [self.bit_time(i) for i in range(len(bits))] + [self.last_edge]
        levels = [0] + list(bits) + [0]
        return f"v{name} {node} 0 {pwl(times, levels, EDGE)}"

    def enable_source(self, name, node):
        times = [0.0, self.preamble, self.release]
        return f"v{name} {node} 0 {pwl(times, [0, 1, 0], EDGE)}"

    def strobe_sources(self):
        edges = [0.0, self.preamble]
        true_levels = [0, 0]
        count = len(self.bits) + int(2 * POSTAMBLE_TCK - 1)
        for index in range(count):
            edges.append(self.bit_time(index))
            true_levels.append(1 - index % 2)
        edges.append(self.release)
        true_levels.append(0)
        complement = [0, 1] + [1 - level for level in true_levels[2:-1]] + [0]
        return (f"vdqs_t_data dqs_t_data 0 {pwl(edges, true_levels, EDGE)}\n"
                f"vdqs_c_data dqs_c_data 0 {pwl(edges, complement, EDGE)}")


def gate_code(burst, arrival, latency):
    """Half cycles of ck800 that open the gate one tCK into the preamble as the gate sees it."""
    target = burst.preamble + arrival + burst.tck - latency
    return int(round((target - T_COMMAND) / (burst.tck / 2)))


def gate_delays(env, burst, waves, code):
    """Strobe arrival at the gate, and the gate's own latency beyond code half cycles."""
    time = waves["time"]
    strobe = measure.crossings(time, waves["rx_p"], env.vdd / 2, edge="rising")
    strobe = strobe[strobe > burst.first_bit]
    launch = T_COMMAND + code * burst.tck / 2
    opened = measure.crossings(time, waves["gate_open"], env.vdd / 2, edge="rising")
    opened = opened[(opened > launch) & (opened < launch + 2 * burst.tck)]
    if not len(strobe) or not len(opened):
        raise SimulationError("no strobe at the gate, or the gate never opened")
    return strobe[0] - burst.first_bit, opened[0] - launch


def lane_deck(env, codes, burst, probes, save_op=False):
    tck = burst.tck
    read_high = (len(burst.bits) / 2 + PREAMBLE_TCK) * tck
    read_times = [0.0, T_COMMAND + 0.1e-9, T_COMMAND + 0.1e-9 + read_high]
    reset_at = burst.preamble + 0.5 * tck
    reset_times = [0.0, reset_at, reset_at + 0.5e-9]
    aggressors = [measure.prbs7(len(burst.bits), seed) for seed in AGGRESSOR_SEEDS]
    window = (burst.first_bit, burst.last_edge + 2e-9)
    text = [
        "* lane: PRBS7 through the channel into the transistor lane",
        includes(env, channel=True, driver=True),
        f"vdd vdd 0 {env.vdd}",
        lane_instance(codes),
        code_sources(env, codes),
        f"vcal cal_s 0 0\nrcal cal_s cal 200",
        f"vodt odt_s 0 {env.vdd}\nrodt odt_s odt_en 200",
        clock_source(env, 0.0),
        f"vcal_en cal_en_s 0 0\nrcal_en cal_en_s cal_en 200",
        f"vsel sel_s 0 0\nrsel sel_s sel_fall 200",
        f"vread read_s 0 {pwl(read_times, [0, env.vdd, 0], EDGE)}\nrread read_s read_en 200",
        f"vrst rst_s 0 {pwl(reset_times, [0, env.vdd, 0], EDGE)}\nrrst rst_s rst 200",
        burst.data_source("dq1_data", "dq1_data", burst.bits),
        burst.data_source("dq0_data", "dq0_data", aggressors[0]),
        burst.data_source("dq2_data", "dq2_data", aggressors[1]),
        burst.enable_source("dq_en", "dq_en"),
        burst.strobe_sources(),
        "xdrv0 dq0_data dq_en near0 dram_drv",
        "xdrv1 dq1_data dq_en near1 dram_drv",
        "xdrv2 dq2_data dq_en near2 dram_drv",
        "xdrvt dqs_t_data dq_en neart dram_drv",
        "xdrvc dqs_c_data dq_en nearc dram_drv",
        "xch near0 near1 near2 neart nearc far0 dq far2 dqs_t dqs_c 0 channel",
        "rfar0 far0 0 60\ncfar0 far0 0 200f\nrfar2 far2 0 60\ncfar2 far2 0 200f",
        loads(),
        ".control",
        *(["set width=1000", "op", "print all > operating_point.txt"] if save_op else []),
        f"tran {LANE_STEP:.1e} {burst.stop:.4e} 0 {MAX_STEP:.1e}",
        f"meas tran charge integ i(vdd) from={window[0]:.4e} to={window[1]:.4e}",
        "linearize " + " ".join(probes),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lane.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n", window


PROBES = {
    "slice_p": "xlane.xdq.slice_p",
    "slice_n": "xlane.xdq.slice_n",
    "clk_e": "xlane.clk_e",
    "clk_o": "xlane.clk_o",
    "clk_div": "clk_div",
    "dq": "dq",
    "pre": "pre",
    "rx_p": "xlane.xdqs.rx_p",
    "gate_open": "xlane.xdqs.xgate.gate_open",
    **{f"q{bit}": f"q{bit}" for bit in range(8)},
}


def run_lane(env, codes, bits, name, nodeset=None, first=0):
    """One lane run; also returns the solver attempt that served, where the next run starts."""
    burst = Burst(env, bits)
    deck, window = lane_deck(env, codes, burst, list(PROBES.values()), save_op=nodeset is None)
    values, _, attempt = run(deck, name, env.folder, nodeset=nodeset, first=first)
    (env.folder / "lane.txt").rename(env.folder / f"{name}.txt")
    waves = measure.read_wrdata(env.folder / f"{name}.txt", list(PROBES.values()))
    waves = {key: waves[probe] for key, probe in PROBES.items()} | {"time": waves["time"]}
    waves["slice"] = waves["slice_p"] - waves["slice_n"]
    energy = -env.vdd * values["charge"] / ((window[1] - window[0]) * env.bitrate)
    return burst, waves, energy, attempt


def write_nodeset(env, name):
    """Node voltages of a lane run's operating point, as the starting guess of the next run."""
    lines = []
    for line in (env.folder / "operating_point.txt").read_text().splitlines():
        node, _, value = line.partition(" = ")
        node = node.strip()
        if value and "#" not in node and not node.startswith(("i(", "@")):
            lines.append(f".nodeset v({node})={float(value):.6g}")
    if not lines:
        raise SimulationError("the lane's operating point was not written")
    path = env.folder / f"{name}.nodeset"
    path.write_text("\n".join(lines) + "\n")
    return path


def eye(env, burst, waves):
    """Eye at the slicer input over the burst, and where the slicer clocks sample it."""
    time = waves["time"]
    crossings = measure.crossings(time, waves["slice"], 0.0)
    if not len(crossings):
        raise SimulationError("no data at the slicer input")
    path = crossings[0] - burst.bit_time(0)
    start = burst.bit_time(4) + path
    stop = burst.last_edge + path
    inside = crossings[(crossings > start) & (crossings < stop)]
    width, centre = measure.eye_width(inside, env.ui)
    edges = {clock: measure.crossings(time, waves[clock], env.vdd / 2, edge="rising") for clock in ("clk_e", "clk_o")}
    samples = [edge for clock in edges.values() for edge in clock[(clock > start) & (clock < stop)]]
    strobe = edges["clk_e"][edges["clk_e"] > burst.first_bit]
    if not samples or not len(strobe):
        raise SimulationError("no strobe at the slicers during the burst")
    return {
        "strobe": strobe[0] - burst.first_bit,
        "width": width,
        "centre": centre,
        "edge_phase": (centre + env.ui / 2) % env.ui,
        "sample_phase": circular_mean(np.array(samples), env.ui),
        "path": path,
        "stop": stop,
    }


def words(env, burst, waves):
    """Deserialiser words against the burst sent."""
    time = waves["time"]
    received_words = measure.sample_words(time, waves["clk_div"], [waves[f"q{bit}"] for bit in range(8)],
                                          env.vdd / 2, 2 * burst.tck)
    received = np.array([bit for word in received_words for bit in word])
    result = measure.compare_bits(burst.bits, received, compare_window())
    offset = result["offset"]
    complete = 0
    for index, word in enumerate(received_words):
        first = 8 * index - offset
        if first >= 0 and first + 8 <= len(burst.bits) and list(word) == list(burst.bits[first:first + 8]):
            complete += 1
    return {
        "bit_errors": result["bit_errors"],
        "bits_compared": result["bits_compared"],
        "word_offset": offset % 8,
        "words_expected": len(burst.bits) // 8,
        "words_received": complete,
    }


def circular_mean(times, period):
    angles = 2 * np.pi * np.mod(times, period) / period
    return float(np.mod(np.angle(np.exp(1j * angles).mean()) / (2 * np.pi) * period, period))


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def centring(first, line, skew, ui):
    """Line and deskew codes that put clk_e's first sample on the centre of bit 0.

    The sample must land half a UI after bit 0 reaches the slicers. Deskew takes what keeps the line
    near mid-range, and the line takes the rest through its delay table, not by code count.
    """
    # phases give d to the picosecond, the first strobe edge and bit 0 give its whole UIs
    fraction = wrap(first["sample_phase"] - first["edge_phase"], ui)
    offset = fraction + ui * round((first["strobe"] - first["path"] - fraction) / ui)
    shift = wrap(first["centre"] - first["sample_phase"], ui)
    needed = shift + ui * round((ui / 2 - offset - shift) / ui)
    earlier = skew[ZERO_SKEW] - skew
    skew_code = int(np.argmin(np.abs(earlier - (needed - (line[-1] - line[0]) / 2))))
    code = int(np.argmin(np.abs(line - (line[0] + needed - earlier[skew_code]))))
    return code, skew_code, offset


def main():
    env = Environment()
    figures = {}

    codes = {"vref": 30, "trim": 16, "skew": ZERO_SKEW, "gate": 8, "code": 0,
             "trim_base": 128, "trim_fs": 128}

    # block measurements beside the range trim and the first lane pass, two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=1) as background:
        skew_job = background.submit(deskew_delays, env)
        high_job = background.submit(pad_high, env)

        trim_base, trim_fs = range_trim(env, codes)
        codes.update(trim_base=trim_base, trim_fs=trim_fs)
        line_job = background.submit(line_delays, env, codes)

        high = high_job.result()
        codes["vref"], vref = vref_search(env, high / 2)
        figures.update(pad_high_v=high, vref_code=codes["vref"], vref_v=vref,
                       rx_gain=rx_gain(env, vref, codes["trim"]))

        # first pass at code 0: strobe arrival, gate latency and the eye
        probe_bits = burst_bits()[:len(LEAD_IN) + 32]
        probe_burst = Burst(env, probe_bits)
        codes["gate"] = gate_code(probe_burst, ARRIVAL_GUESS, GATE_LATENCY_GUESS)
        burst, waves, _, attempt = run_lane(env, codes, probe_bits, "lane_centring")
        nodeset = write_nodeset(env, "lane_centring")
        first = eye(env, burst, waves)
        arrival, latency = gate_delays(env, burst, waves, codes["gate"])
        figures.update(strobe_arrival_ps=arrival * 1e12, gate_latency_ps=latency * 1e12)

        line = line_job.result()
        offset_job = background.submit(path_offset, env, codes, line[-1])
        skew = skew_job.result()
        skew_range, skew_step, skew_negative = steps(skew)

        codes["gate"] = gate_code(burst, arrival, latency)
        codes["code"], codes["skew"], d_offset = centring(first, line, skew, env.ui)

        # final run with the trained codes
        # the first pass's operating point starts the final one, whose own search can fail at ff
        burst, waves, energy, _ = run_lane(env, codes, burst_bits(), "lane", nodeset, first=attempt)
        span, max_step, negative = steps(line)
        figures.update(trim_base=trim_base, trim_fs=trim_fs,
                       vcdl_t0_ps=line[0] * 1e12, vcdl_t63_ps=line[-1] * 1e12,
                       vcdl_span_ps=span * 1e12, vcdl_max_step_ps=max_step * 1e12,
                       vcdl_negative_steps=negative, path_offset_ps=offset_job.result() * 1e12,
                       deskew_range_ps=skew_range * 1e12, deskew_max_step_ps=skew_step * 1e12,
                       deskew_negative_steps=skew_negative)

    opening = eye(env, burst, waves)
    result = words(env, burst, waves)
    pre = float(np.interp(opening["stop"], waves["time"], waves["pre"])) > env.vdd / 2
    np.savez(env.folder / "eye.npz", time=waves["time"], slice=waves["slice"], ui=env.ui,
             path=opening["path"], first_bit=burst.first_bit, bits=len(burst.bits),
             sample_phase=opening["sample_phase"])
    figures.update(
        vcdl_code=codes["code"], deskew_code=codes["skew"], gate_code=codes["gate"],
        bit_errors=result["bit_errors"], bits_compared=result["bits_compared"],
        eye_width_ui=opening["width"] / env.ui,
        sample_error_ps=wrap(opening["sample_phase"] - opening["centre"], env.ui) * 1e12,
        words_expected=result["words_expected"], words_received=result["words_received"],
        word_offset_bits=result["word_offset"], gate_pre=int(pre),
        d_offset_ui=d_offset / env.ui, energy_pj_per_bit=energy * 1e12,
    )
    (env.folder / "codes.json").write_text(json.dumps(codes, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
