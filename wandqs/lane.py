import json
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from wandqs import anchoring, blocks, decks, measure, spice
from wandqs.spice import Environment, SimulationError, bus_nodes, cpu_time, includes, pwl, report, run_bench

# BURST
LEAD_IN = [1, 0] * 8
PRBS_BITS = 128
DECK_BITS = 64              # PRBS7 bits a lane deck
SPARE_BITS = 16
AGGRESSOR_SEEDS = (0x35, 0x4B)
VICTIM_SEED = 0x7F
T_COMMAND = decks.T_COMMAND  # read command, on a ck800 rising edge
PREAMBLE_TCK = 2
POSTAMBLE_TCK = 1.5
EDGE = decks.EDGE
LANE_STEP = 5e-12           # output grid
MAX_STEP = 30e-12
LANE_BIT = 0                # the byte's bit whose codes the transistor lane takes
WORD_BITS = 8
R_SHUNT = 1e9               # ohm, every node to ground in the lane decks


def prbs_segment(seed, first, count):
    return measure.prbs7(first + count, seed)[first:]


def burst_bits(first=0, count=PRBS_BITS):
    """The victim's bits in one deck: the lead-in, PRBS7 bits first to first + count, and a spare
    word on which the sequence runs on."""
    return np.concatenate([LEAD_IN, prbs_segment(VICTIM_SEED, first, count + SPARE_BITS)]).astype(int)


def aggressor_bits(count, first=0):
    """The aggressors over a deck of count bits whose PRBS7 part starts at bit first. They start
    first bits into their sequences, so each compared bit sees the neighbours it has in one long burst."""
    return [prbs_segment(seed, first, count) for seed in AGGRESSOR_SEEDS]


def compare_window(count):
    """Positions of the PRBS7 bits in a deck of count bits."""
    return range(len(LEAD_IN), count - SPARE_BITS)


# CONTROLS
def lane_instance():
    return ("xlane dq dqs_t dqs_c ck800 read_en cal_en sel_fall rst odt_en "
            f"{bus_nodes('vrc', 6)} {bus_nodes('trm', 5)} cal {bus_nodes('skw', 6)} "
            f"{bus_nodes('gc', 5)} {bus_nodes('code', 6)} {bus_nodes('tb', 8)} {bus_nodes('tf', 8)} "
            f"{bus_nodes('q', 8)} clk_div pre late vdd 0 lane")


def loads():
    return "\n".join(f"cq{bit} q{bit} 0 5f" for bit in range(8)) + "\ncpre pre 0 5f\nclate late 0 5f"


def trained_codes(result, bit=LANE_BIT):
    """The lane's codes as the logic's registers hold them after training."""
    return {"vref": int(result["vref"]), "trim": int(result["trim"][bit]), "skew": int(result["skew"][bit]),
            "gate": int(result["gate"]), "code": int(result["code"]), "trim_base": int(result["trim_base"]),
            "trim_fs": int(result["trim_fs"])}


# LANE
class Burst:
    """Times of one read burst at the DRAM pins; first is the PRBS7 bit that the deck starts on."""

    def __init__(self, env, bits, tdqsck, first=0):
        self.ui = env.ui
        self.tck = 2 * env.ui
        self.bits = bits
        self.first = first
        self.preamble = T_COMMAND + tdqsck
        self.first_bit = self.preamble + PREAMBLE_TCK * self.tck
        self.last_edge = self.first_bit + len(bits) * self.ui
        self.release = self.last_edge + POSTAMBLE_TCK * self.tck
        self.stop = self.release + 6e-9
        self.window = (self.first_bit, self.last_edge + 2e-9)  # supply charge integrated here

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


def lane_deck(env, codes, burst, probes, name):
    tck = burst.tck
    read_high = (len(burst.bits) / 2 + PREAMBLE_TCK) * tck
    read_times = [0.0, T_COMMAND + 0.1e-9, T_COMMAND + 0.1e-9 + read_high]
    reset_at = burst.preamble + 0.5 * tck
    reset_times = [0.0, reset_at, reset_at + 0.5e-9]
    aggressors = aggressor_bits(len(burst.bits), burst.first)
    window = burst.window
    text = [
        "* lane: PRBS7 through the channel into the transistor lane",
        includes(env, channel=True, driver=True),
        # 1 Tohm from every node to ground: with the deskew at code 30 at ff, KLU met a singular matrix
        # in the operating point and the run fell back to the default solver
        f".option rshunt={R_SHUNT:.0e}",
        f"vdd vdd 0 {env.vdd}",
        lane_instance(),
        decks.code_sources(env, codes),
        "vcal cal_s 0 0\nrcal cal_s cal 200",
        f"vodt odt_s 0 {env.vdd}\nrodt odt_s odt_en 200",
        decks.clock_source(env, 0.0),
        "vcal_en cal_en_s 0 0\nrcal_en cal_en_s cal_en 200",
        "vsel sel_s 0 0\nrsel sel_s sel_fall 200",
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
        # From scratch the operating point put rx_dq's high node at 10.7 V at ss, so both receivers
        # start near mid-supply.
        f".nodeset v(xlane.xdq.xrx.high)={env.vdd / 2:.4g} v(xlane.xdqs.xrx.high)={env.vdd / 2:.4g}",
        # only the probes and the supply current are kept, for the two decks that run side by side
        ".save " + " ".join(probes) + " i(vdd)",
        ".control",
        f"tran {LANE_STEP:.1e} {burst.stop:.4e} 0 {MAX_STEP:.1e}",
        f"meas tran charge integ i(vdd) from={window[0]:.4e} to={window[1]:.4e}",
        "linearize " + " ".join(probes),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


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


def run_lane(env, codes, burst, name):
    """One lane deck through decks.run, so it holds one of the bench's ngspice slots; returns the
    probes' waves and the energy per bit over the burst's window."""
    deck = lane_deck(env, codes, burst, list(PROBES.values()), name)
    values, _, _ = decks.run(deck, name, env.folder)
    if "charge" not in values:
        raise SimulationError(f"{name}: no supply charge measured")
    try:
        waves = measure.read_wrdata(env.folder / f"{name}.txt", list(PROBES.values()))
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    waves = {key: waves[probe] for key, probe in PROBES.items()} | {"time": waves["time"]}
    waves["slice"] = waves["slice_p"] - waves["slice_n"]
    window = burst.window
    energy = -env.vdd * values["charge"] / ((window[1] - window[0]) * env.bitrate)
    return waves, energy


def lane_bursts(env, tdqsck):
    """The PRBS7 bits in decks of DECK_BITS, each its own read burst behind the lead-in."""
    return [Burst(env, burst_bits(first, DECK_BITS), tdqsck, first) for first in range(0, PRBS_BITS, DECK_BITS)]


def run_decks(env, codes, bursts, name):
    """The decks side by side; returns a list of (burst, waves) and the energy per bit over all."""
    with ThreadPoolExecutor(max_workers=len(bursts)) as pool:
        jobs = [pool.submit(run_lane, env, codes, burst, f"{name}_{number}")
                for number, burst in enumerate(bursts, 1)]
        results = [job.result() for job in jobs]
    lengths = [burst.window[1] - burst.window[0] for burst in bursts]
    energy = float(np.average([energy for _, energy in results], weights=lengths))
    return [(burst, waves) for burst, (waves, _) in zip(bursts, results)], energy


# EYE AND SAMPLING
def circular_mean(times, period):
    angles = 2 * np.pi * np.mod(times, period) / period
    return float(np.mod(np.angle(np.exp(1j * angles).mean()) / (2 * np.pi) * period, period))


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def eye(env, runs, aperture_centre):
    """Eye at the slicer input over the bursts of every deck in runs, a list of (burst, waves), and
    where each slicer samples it: its own clock crossing plus the slicer's aperture centre.

    The decks are pooled on their own time axes, which line up because every deck's burst starts
    at the same instant after its read command.
    """
    if not runs:
        raise SimulationError("no lane deck to take the eye from")
    inside, spacing, paths, stops = [], [], [], []
    samples = {"clk_e": [], "clk_o": []}
    for number, (burst, waves) in enumerate(runs, 1):
        time = waves["time"]
        crossings = measure.crossings(time, waves["slice"], 0.0)
        if not len(crossings):
            raise SimulationError(f"deck {number}: no data at the slicer input")
        path = crossings[0] - burst.bit_time(0)
        start = burst.bit_time(4) + path
        stop = burst.last_edge + path
        inside.append(crossings[(crossings > start) & (crossings < stop)])
        rising = {}
        for clock in ("clk_e", "clk_o"):
            rising[clock] = measure.crossings(time, waves[clock], env.vdd / 2, edge="rising")
            during = rising[clock][(rising[clock] > start) & (rising[clock] < stop)]
            if not len(during):
                raise SimulationError(f"deck {number}: no {clock} edge at the slicers during the burst")
            samples[clock].append(during)
        spacing.append(measure.paired_delays(rising["clk_e"], samples["clk_o"][-1], env.ui))
        paths.append(float(path))
        stops.append(float(stop))

    width, centre = measure.eye_width(np.concatenate(inside), env.ui)
    result = {"width": width, "centre": centre, "paths": paths, "stops": stops}
    for clock in ("clk_e", "clk_o"):
        result[clock] = wrap(circular_mean(np.concatenate(samples[clock]) + aperture_centre, env.ui) - centre, env.ui)
    result["duty"] = float(np.median(np.concatenate(spacing))) - env.ui
    result["sample_phase"] = circular_mean(np.concatenate(samples["clk_e"] + samples["clk_o"]) + aperture_centre,
                                           env.ui)
    result["error"] = max((result["clk_e"], result["clk_o"]), key=abs)
    result["margin"] = width / 2 - abs(result["error"])
    return result


# WORDS
def first_word_edge(clk_e, clk_o, clk_div, start):
    """clk_div edge that loads the burst's first word: the first after the eighth strobe edge,
    which is clk_o's fourth rising edge after clk_e's first in the burst."""
    first = clk_e[clk_e > start]
    if not len(first):
        raise ValueError("no strobe edge in the burst")
    odd = clk_o[clk_o > first[0]]
    if len(odd) < 4:
        raise ValueError("fewer than four clk_o edges in the burst")
    loads = clk_div[clk_div > odd[3]]
    if not len(loads):
        raise ValueError("no clk_div edge after the eighth strobe edge")
    return float(loads[0])


def compare_at(sent, received, window, slip=0):
    """Bit errors over sent[window] with received[k] standing for sent[k + slip]."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    positions = np.asarray(list(window))
    if positions.size == 0:
        raise ValueError("window holds no bits")
    if not np.all((sent == 0) | (sent == 1)) or not np.all((received == 0) | (received == 1)):
        raise ValueError("bits hold a value other than 0 or 1")
    indices = positions - slip
    if indices.min() < 0 or indices.max() >= received.size:
        raise ValueError(f"received stream of {received.size} bits does not cover the window at slip {slip}")
    return int(np.count_nonzero(received[indices] != sent[positions]))


def words(env, burst, waves, slip=0, start=None):
    """Deserialiser words from the edge that loads the burst's first word, against the burst sent at
    the alignment the codes predict (slip bits, 0 when the sampling point is on its own bit)."""
    time = waves["time"]
    start = burst.first_bit if start is None else start
    clocks = {name: measure.crossings(time, waves[name], env.vdd / 2, edge="rising")
              for name in ("clk_e", "clk_o", "clk_div")}
    first = first_word_edge(clocks["clk_e"], clocks["clk_o"], clocks["clk_div"], start)
    received_words = measure.sample_words(time, waves["clk_div"], [waves[f"q{bit}"] for bit in range(8)],
                                          env.vdd / 2, 2 * burst.tck)
    edges = clocks["clk_div"]
    kept = [word for edge, word in zip(edges, received_words) if edge >= first - 1e-12]
    received = np.array([bit for word in kept for bit in word], dtype=int)
    expected = len(burst.bits) // WORD_BITS
    complete = 0
    for index in range(expected):
        begin = index * WORD_BITS - slip
        if 0 <= begin and begin + WORD_BITS <= received.size:
            sent = burst.bits[index * WORD_BITS:(index + 1) * WORD_BITS]
            complete += int(np.array_equal(received[begin:begin + WORD_BITS], sent))
    window = compare_window(len(burst.bits))
    return {
        "bit_errors": compare_at(burst.bits, received, window, slip),
        "bits_compared": len(window),
        "words_expected": expected,
        "words_received": complete,
    }


WORD_COUNTS = ("bit_errors", "bits_compared", "words_expected", "words_received")


def combined_words(records, decks):
    """The word and bit counts of every deck added up. A deck without its record fails the lane,
    because its bits would otherwise drop out of the totals unseen."""
    if len(records) != decks:
        raise ValueError(f"{len(records)} deck records for {decks} decks")
    for number, record in enumerate(records, 1):
        missing = [key for key in WORD_COUNTS if not record or key not in record]
        if missing:
            raise ValueError(f"deck {number} has no {', '.join(missing)}")
    return {key: sum(int(record[key]) for record in records) for key in WORD_COUNTS}


def gate_pre(env, runs, stops):
    """1 when every deck's gate latched DQS_c high, so it opened inside the static preamble."""
    if len(stops) != len(runs):
        raise ValueError(f"{len(stops)} burst ends for {len(runs)} decks")
    levels = [float(np.interp(stop, waves["time"], waves["pre"])) for (_, waves), stop in zip(runs, stops)]
    return int(all(level > env.vdd / 2 for level in levels))


# MODEL ON THE SAME BURST
def model_sampling(params, trained, bursts, tdqsck):
    """The model's eye and margin for the lane's bit between its two aggressors at the trained codes,
    over the bits of every deck.

    The decks are laid end to end with idle bits between them for longer than the channel's pulse
    response, so each starts from an idle bus as it does on transistors. The slip is the slicers'
    own slip plus the shift of the stream by a gate that opens outside the preamble at tdqsck.
    """
    from wandqs import model

    idle = np.zeros(math.ceil(params.pulse_victim.size * params.pulse_dt / params.ui) + 1, dtype=int)
    rows = [[], [], []]
    for burst in bursts:
        aggressors = aggressor_bits(len(burst.bits), burst.first)
        for row, bits in zip(rows, (aggressors[0], burst.bits, aggressors[1])):
            row += [np.asarray(bits, dtype=int), idle]
    patterns = np.array([np.concatenate(row[:-1]) for row in rows])

    byte = model.ByteModel(params, seed=1, bits=3, offsets=np.zeros(3))
    codes = trained_codes(trained)
    byte.set_codes(vcdl_code=codes["code"], trim_base=codes["trim_base"], trim_fs=codes["trim_fs"],
                   gate_code=codes["gate"], vref_code=codes["vref"], skew_code=codes["skew"], rx_trim=codes["trim"])
    result = byte.sampling(1, patterns)
    if result["even"]["slip"] != result["odd"]["slip"]:
        raise RuntimeError("the model predicts different slips for the two slicers")
    result["gate_pre"] = int(byte.preamble(tdqsck))
    result["slip"] = result["even"]["slip"] + byte.gate_shift(tdqsck)
    return result


def main():
    env = Environment()
    spice.use_machine_pool()
    tdqsck = anchoring.dram_tdqsck(env)

    # block figures, the model with its anchors measured at the logic's trims, and the logic's codes
    measured = blocks.measure_blocks(env, data_path=False)
    params, trained, passes = anchoring.trained_model(env, blocks.parameters(env, measured), env.folder / "model",
                                                      tdqsck, figures=measured, first_offsets=True)
    params.to_json(env.folder / "params.json")
    anchoring.check_training(trained)
    codes = trained_codes(trained)
    (env.folder / "codes.json").write_text(json.dumps(codes, indent=1))
    bursts = lane_bursts(env, tdqsck)
    predicted = model_sampling(params, trained, bursts, tdqsck)

    # the transistor lane with those codes, two decks side by side
    runs, energy = run_decks(env, codes, bursts, "lane")
    opening = eye(env, runs, params.aperture_centre)
    try:
        result = combined_words([words(env, burst, waves, slip=predicted["slip"]) for burst, waves in runs],
                                len(bursts))
    except ValueError as error:
        raise SimulationError(f"deserialiser words: {error}") from None
    np.savez(env.folder / "eye.npz", time=runs[0][1]["time"], slice=np.stack([waves["slice"] for _, waves in runs]),
             ui=env.ui, path=np.array(opening["paths"]), first_bit=bursts[0].first_bit, bits=len(bursts[0].bits),
             sample_phase=opening["sample_phase"])

    lane_margin = opening["margin"]
    figures = dict(
        bit_errors=result["bit_errors"], bits_compared=result["bits_compared"],
        words_received=result["words_received"], words_expected=result["words_expected"],
        eye_width_ui=opening["width"] / env.ui, energy_pj_per_bit=energy * 1e12,
        sample_error_ps=abs(opening["error"]) * 1e12,
        sample_error_even_ps=opening["clk_e"] * 1e12, sample_error_odd_ps=opening["clk_o"] * 1e12,
        strobe_duty_ps=opening["duty"] * 1e12,
        margin_ps=lane_margin * 1e12, model_margin_ps=predicted["margin"] * 1e12,
        model_eye_width_ui=predicted["width"] / env.ui,
        margin_error_pct=abs(predicted["margin"] - lane_margin) / abs(lane_margin) * 100,
        vcdl_code=codes["code"], deskew_code=codes["skew"], gate_code=codes["gate"], vref_code=codes["vref"],
        rx_trim=codes["trim"], trim_base=codes["trim_base"], trim_fs=codes["trim_fs"],
        path_offset_rise_ps=params.path_offset * 1e12, path_offset_fall_ps=params.path_offset_fall * 1e12,
        anchor_passes=len(passes),
        predicted_slip=predicted["slip"], gate_pre=gate_pre(env, runs, opening["stops"]),
        model_gate_pre=predicted["gate_pre"], tdqsck_ns=tdqsck * 1e9, lane_decks=len(runs),
        training_time_us=trained["training_time_us"],
        cpu_time_s=cpu_time(),
    )
    report(figures)


if __name__ == "__main__":
    run_bench(main, "lane")
