import json

import numpy as np

from wandqs import blocks, measure
from wandqs.spice import Environment, SimulationError, bus_nodes, cpu_time, includes, pwl, report, run, run_bench

# BURST
LEAD_IN = [1, 0] * 8
PRBS_BITS = 128
SPARE_BITS = 16
AGGRESSOR_SEEDS = (0x35, 0x4B)
VICTIM_SEED = 0x7F
T_COMMAND = blocks.T_COMMAND  # read command, on a ck800 rising edge
T_DQSCK = 2.5e-9            # DQS behind the command, middle of 1.5 to 3.5 ns
PREAMBLE_TCK = 2
POSTAMBLE_TCK = 1.5
EDGE = blocks.EDGE
LANE_STEP = 5e-12           # output grid
MAX_STEP = 30e-12
LANE_BIT = 0                # the byte's bit whose codes the transistor lane takes
WORD_BITS = 8
R_SHUNT = 1e9               # ohm, every node to ground in the lane decks


def burst_bits():
    return np.concatenate([LEAD_IN, measure.prbs7(PRBS_BITS + SPARE_BITS, VICTIM_SEED)]).astype(int)


def aggressor_bits(count):
    return [measure.prbs7(count, seed) for seed in AGGRESSOR_SEEDS]


def compare_window():
    return range(len(LEAD_IN), len(LEAD_IN) + PRBS_BITS)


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


def lane_deck(env, codes, burst, probes):
    tck = burst.tck
    read_high = (len(burst.bits) / 2 + PREAMBLE_TCK) * tck
    read_times = [0.0, T_COMMAND + 0.1e-9, T_COMMAND + 0.1e-9 + read_high]
    reset_at = burst.preamble + 0.5 * tck
    reset_times = [0.0, reset_at, reset_at + 0.5e-9]
    aggressors = aggressor_bits(len(burst.bits))
    window = (burst.first_bit, burst.last_edge + 2e-9)
    text = [
        "* lane: PRBS7 through the channel into the transistor lane",
        includes(env, channel=True, driver=True),
        # 1 Tohm from every node to ground: with the deskew at code 30 at ff, KLU met a singular matrix
        # in the operating point and the run fell back to the default solver
        f".option rshunt={R_SHUNT:.0e}",
        f"vdd vdd 0 {env.vdd}",
        lane_instance(),
        blocks.code_sources(env, codes),
        "vcal cal_s 0 0\nrcal cal_s cal 200",
        f"vodt odt_s 0 {env.vdd}\nrodt odt_s odt_en 200",
        blocks.clock_source(env, 0.0),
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
        ".control",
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


def run_lane(env, codes, bits, name):
    burst = Burst(env, bits)
    deck, window = lane_deck(env, codes, burst, list(PROBES.values()))
    values, _, _ = run(deck, name, env.folder)
    (env.folder / "lane.txt").rename(env.folder / f"{name}.txt")
    waves = measure.read_wrdata(env.folder / f"{name}.txt", list(PROBES.values()))
    waves = {key: waves[probe] for key, probe in PROBES.items()} | {"time": waves["time"]}
    waves["slice"] = waves["slice_p"] - waves["slice_n"]
    energy = -env.vdd * values["charge"] / ((window[1] - window[0]) * env.bitrate)
    return burst, waves, energy


# EYE AND SAMPLING
def circular_mean(times, period):
    angles = 2 * np.pi * np.mod(times, period) / period
    return float(np.mod(np.angle(np.exp(1j * angles).mean()) / (2 * np.pi) * period, period))


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def eye(env, burst, waves, aperture_centre):
    """Eye at the slicer input over the burst, and where each slicer samples it: its own clock
    crossing plus the slicer's aperture centre."""
    time = waves["time"]
    crossings = measure.crossings(time, waves["slice"], 0.0)
    if not len(crossings):
        raise SimulationError("no data at the slicer input")
    path = crossings[0] - burst.bit_time(0)
    start = burst.bit_time(4) + path
    stop = burst.last_edge + path
    inside = crossings[(crossings > start) & (crossings < stop)]
    width, centre = measure.eye_width(inside, env.ui)
    result = {"width": width, "centre": centre, "path": path, "stop": stop}
    edges = {}
    for clock in ("clk_e", "clk_o"):
        rising = measure.crossings(time, waves[clock], env.vdd / 2, edge="rising")
        edges[clock] = rising
        samples = rising[(rising > start) & (rising < stop)] + aperture_centre
        if not len(samples):
            raise SimulationError(f"no {clock} edge at the slicers during the burst")
        result[clock] = wrap(circular_mean(samples, env.ui) - centre, env.ui)
    strobe = edges["clk_e"][edges["clk_e"] > burst.first_bit]
    odd = edges["clk_o"][(edges["clk_o"] > start) & (edges["clk_o"] < stop)]
    result["duty"] = float(np.median(blocks.paired_delays(edges["clk_e"], odd, env.ui))) - env.ui
    result["sample_phase"] = circular_mean(np.concatenate([edges["clk_e"][(edges["clk_e"] > start) & (edges["clk_e"] < stop)],
                                                           odd]) + aperture_centre, env.ui)
    result["first_strobe"] = float(strobe[0])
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
    return {
        "bit_errors": compare_at(burst.bits, received, compare_window(), slip),
        "bits_compared": len(compare_window()),
        "words_expected": expected,
        "words_received": complete,
    }


# MODEL ON THE SAME BURST
def model_sampling(params, trained, bits):
    """The model's eye and margin for the lane's bit between its two aggressors, trained codes."""
    from wandqs import model

    patterns = np.array([aggressor_bits(len(bits))[0], bits, aggressor_bits(len(bits))[1]])
    byte = model.ByteModel(params, seed=1, bits=3, offsets=np.zeros(3))
    codes = trained_codes(trained)
    byte.set_codes(vcdl_code=codes["code"], trim_base=codes["trim_base"], trim_fs=codes["trim_fs"],
                   gate_code=codes["gate"], vref_code=codes["vref"], skew_code=codes["skew"], rx_trim=codes["trim"])
    return byte.sampling(1, patterns)


def main():
    from wandqs import training

    env = Environment()
    figures = {}

    # block figures, the model and the logic's codes
    measured = blocks.measure_blocks(env)
    params = blocks.parameters(env, measured)
    params.to_json(env.folder / "params.json")
    # the transistor lane carries no mismatch, so the model is trained with zero receiver offsets
    trained = training.train(params, env.folder / "train", offsets=[0.0] * 8)
    flags = [name for name in training.FLAGS if trained.get(name)]
    if not trained.get("finished") or not trained.get("trained") or flags:
        raise RuntimeError(f"training on the model failed: finished {trained.get('finished')}, flags {flags}")
    codes = trained_codes(trained)
    (env.folder / "codes.json").write_text(json.dumps(codes, indent=1))
    predicted = model_sampling(params, trained, burst_bits())
    if predicted["even"]["slip"] != predicted["odd"]["slip"]:
        raise RuntimeError("the model predicts different slips for the two slicers")

    # one transistor lane run with those codes
    burst, waves, energy = run_lane(env, codes, burst_bits(), "lane")
    opening = eye(env, burst, waves, params.aperture_centre)
    try:
        result = words(env, burst, waves, slip=predicted["even"]["slip"])
    except ValueError as error:
        raise SimulationError(f"deserialiser words: {error}") from None
    pre = float(np.interp(opening["stop"], waves["time"], waves["pre"])) > env.vdd / 2
    np.savez(env.folder / "eye.npz", time=waves["time"], slice=waves["slice"], ui=env.ui,
             path=opening["path"], first_bit=burst.first_bit, bits=len(burst.bits),
             sample_phase=opening["sample_phase"])

    lane_margin = opening["margin"]
    figures.update(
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
        predicted_slip=predicted["even"]["slip"], gate_pre=int(pre),
        training_time_us=trained["training_time_us"],
        cpu_time_s=cpu_time(),
    )
    report(figures)


if __name__ == "__main__":
    run_bench(main, "lane")
