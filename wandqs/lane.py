import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from wandqs import anchoring, blocks, decks, measure, spice
from wandqs.spice import Environment, SimulationError, bus_nodes, cpu_time, includes, pwl, report, run_bench

# BURST
PRBS_BITS = 128
DECK_BITS = 64              # PRBS7 bits a lane deck
SPARE_BITS = 16
FIRST_BIT = 30              # PRBS7 position of deck one's first bit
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


def burst_bits(first=FIRST_BIT, count=PRBS_BITS):
    """The victim's bits in one deck: PRBS7 bits first to first + count from the burst's first bit,
    and a spare word on which the sequence runs on."""
    bits = prbs_segment(VICTIM_SEED, first, count + SPARE_BITS).astype(int)
    if bits[0] != 1:
        raise ValueError(f"a burst must open on a 1 after the idle bus; PRBS7 bit {first} is a 0")
    return bits


def aggressor_bits(count, first=FIRST_BIT):
    """The aggressors over a deck of count bits that starts at PRBS7 bit first. They start first
    bits into their sequences, so each bit sees the neighbours it has in one long burst."""
    return [prbs_segment(seed, first, count) for seed in AGGRESSOR_SEEDS]


def compare_window(count):
    """Positions of the compared bits in a deck of count bits: all but the spare word."""
    return range(0, count - SPARE_BITS)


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
    """The PRBS7 bits in decks of DECK_BITS, each its own read burst from the idle bus. With
    FIRST_BIT at 30 both decks open on a lone 1, the narrowest first bit."""
    return [Burst(env, burst_bits(FIRST_BIT + offset, DECK_BITS), tdqsck, FIRST_BIT + offset)
            for offset in range(0, PRBS_BITS, DECK_BITS)]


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
FIRST_WORD = 16             # bits of the burst's first word, as the widen and the FIFO hand it on


def deck_timing(env, burst, waves, aperture_centre, number):
    """One deck's slicer-input crossings mapped onto its bit boundaries, and each slicer's sampling
    instants (rising mid-rail crossing plus the slicer's aperture centre) on the bits they fall in."""
    time = waves["time"]
    crossings = measure.crossings(time, waves["slice"], 0.0)
    crossings = crossings[crossings > burst.first_bit]
    if crossings.size < 2:
        raise SimulationError(f"deck {number}: no data at the slicer input")
    try:
        deck = measure.burst_edges(crossings, burst.bits, env.ui)
    except ValueError as error:
        raise SimulationError(f"deck {number}: {error}") from None
    deck["crossings"] = crossings

    count = len(burst.bits)
    samples = np.full(count, np.nan)
    for clock in ("clk_e", "clk_o"):
        instants = measure.crossings(time, waves[clock], env.vdd / 2, edge="rising") + aperture_centre
        bits = measure.sampled_bits(instants, deck["origin"], env.ui, count)
        inside = bits >= 0
        if not np.any(inside):
            raise SimulationError(f"deck {number}: no {clock} edge samples the burst")
        for bit, instant in zip(bits[inside], instants[inside]):
            if not np.isnan(samples[bit]):
                raise SimulationError(f"deck {number}: bit {bit} is sampled twice")
            samples[bit] = instant
        deck[clock] = instants[inside]
        deck[f"{clock}_all"] = instants
    deck["samples"] = samples
    deck["left"], deck["right"] = measure.bit_margins(deck["edges"], samples)
    try:
        deck["spacing"] = measure.strobe_spacing(deck["clk_e"], deck["clk_o_all"])
    except ValueError as error:
        raise SimulationError(f"deck {number}: {error}") from None
    return deck


def burst_eye(env, runs, aperture_centre):
    """The eye at the slicer input over every bit of the bursts in runs, a list of (burst, waves), and
    where the slicers sample it, from the first edge out of the idle bus.

    The decks are pooled on their own time axes, which line up because every deck's burst starts
    at the same instant after its read command. Distances are instants folded at the UI less the
    whole burst's eye centre; the margins are the pooled width's half less the larger distance.
    """
    if not runs:
        raise SimulationError("no lane deck to take the eye from")
    timings = [deck_timing(env, burst, waves, aperture_centre, number)
             for number, (burst, waves) in enumerate(runs, 1)]
    ui = env.ui

    def pooled(pick):
        return np.concatenate([deck["crossings"][pick(deck["slots"])] for deck in timings])

    width, centre = measure.eye_width(pooled(lambda slots: slots >= 0), ui)
    first_width, first_centre = measure.eye_width(pooled(lambda slots: slots <= FIRST_WORD), ui)
    _, settled_centre = measure.eye_width(pooled(lambda slots: slots >= FIRST_WORD), ui)
    result = {"width": width, "centre": centre, "first_word_width": first_width,
              "first_word_shift": float(measure.wrap(first_centre - settled_centre, ui)),
              "missing_edges": sum(deck["missing"] for deck in timings),
              "extra_edges": sum(deck["extra"] for deck in timings),
              "unsampled_bits": sum(int(np.count_nonzero(np.isnan(deck["samples"]))) for deck in timings),
              "origins": [deck["origin"] for deck in timings]}

    # each slicer's distance from the centre, over every edge
    for clock in ("clk_e", "clk_o"):
        distances = measure.wrap(np.concatenate([deck[clock] for deck in timings]) - centre, ui)
        result[clock] = measure.largest_magnitude(distances)[0]
        result[f"{clock}_mean"] = float(np.mean(distances))
        result[f"{clock}_distances"] = [measure.wrap(deck[clock] - centre, ui) for deck in timings]
    result["error"] = max((result["clk_e"], result["clk_o"]), key=abs)
    result["margin"] = width / 2 - abs(result["error"])

    # every bit's own margin
    for side in ("left", "right"):
        worst = [measure.smallest(deck[side]) if np.any(~np.isnan(deck[side])) else (np.inf, -1)
                 for deck in timings]
        number = int(np.argmin([value for value, _ in worst]))
        if worst[number][1] < 0:
            raise SimulationError(f"no bit has a {side} margin")
        result[f"{side}_margin"], result[f"{side}_bit"] = worst[number]
        result[f"{side}_deck"] = number + 1

    # strobe spacing by period, the deck farthest from a UI
    periods = {deck["spacing"].size for deck in timings}
    if len(periods) != 1:
        raise SimulationError(f"the decks hold different numbers of strobe periods: {sorted(periods)}")
    table = np.stack([deck["spacing"] for deck in timings])
    farthest = np.argmax(np.abs(table - ui), axis=0)
    result["spacing"] = table[farthest, np.arange(table.shape[1])]
    result["spacing_error"], result["spacing_period"] = measure.largest_magnitude(result["spacing"] - ui)
    result["stops"] = [deck["origin"] + len(burst.bits) * ui for deck, (burst, _) in zip(timings, runs)]
    return result


def eye_figures(env, opening):
    """The figures that the lane and recal benches print from burst_eye."""
    ps = 1e12
    return {
        "eye_width_ui": opening["width"] / env.ui,
        "first_word_eye_ui": opening["first_word_width"] / env.ui,
        "first_word_centre_shift_ps": opening["first_word_shift"] * ps,
        "bit_margin_left_ps": opening["left_margin"] * ps, "bit_margin_left_bit": opening["left_bit"],
        "bit_margin_left_deck": opening["left_deck"],
        "bit_margin_right_ps": opening["right_margin"] * ps, "bit_margin_right_bit": opening["right_bit"],
        "bit_margin_right_deck": opening["right_deck"],
        "slicer_edges_missing": opening["missing_edges"], "slicer_edges_extra": opening["extra_edges"],
        "bits_unsampled": opening["unsampled_bits"],
    }


def save_eye(env, runs, opening, path):
    """The slicer input of every deck with the eye's frame, for the eye plot."""
    distances = {clock: np.concatenate(opening[f"{clock}_distances"]) for clock in ("clk_e", "clk_o")}
    np.savez(path, time=runs[0][1]["time"], slice=np.stack([waves["slice"] for _, waves in runs]),
             ui=env.ui, origin=np.array(opening["origins"]), bits=len(runs[0][0].bits), first_word=FIRST_WORD,
             centre=opening["centre"], width=opening["width"], even=distances["clk_e"], odd=distances["clk_o"])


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

    byte = model.ByteModel(params, seed=1, bits=3, offsets=np.zeros(3))
    idle = np.zeros(byte.idle_bits() + 1, dtype=int)
    rows = [[], [], []]
    for burst in bursts:
        aggressors = aggressor_bits(len(burst.bits), burst.first)
        for row, bits in zip(rows, (aggressors[0], burst.bits, aggressors[1])):
            row += [np.asarray(bits, dtype=int), idle]
    patterns = np.array([np.concatenate(row[:-1]) for row in rows])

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
    opening = burst_eye(env, runs, params.aperture_centre)
    try:
        result = combined_words([words(env, burst, waves, slip=predicted["slip"]) for burst, waves in runs],
                                len(bursts))
    except ValueError as error:
        raise SimulationError(f"deserialiser words: {error}") from None
    save_eye(env, runs, opening, env.folder / "eye.npz")

    lane_margin = opening["margin"]
    figures = dict(
        bit_errors=result["bit_errors"], bits_compared=result["bits_compared"],
        words_received=result["words_received"], words_expected=result["words_expected"],
        **eye_figures(env, opening),
        energy_pj_per_bit=energy * 1e12,
        sample_error_ps=abs(opening["error"]) * 1e12,
        sample_error_even_ps=opening["clk_e"] * 1e12, sample_error_odd_ps=opening["clk_o"] * 1e12,
        sample_error_even_mean_ps=opening["clk_e_mean"] * 1e12,
        sample_error_odd_mean_ps=opening["clk_o_mean"] * 1e12,
        spacing_error_ps=opening["spacing_error"] * 1e12, spacing_error_period=opening["spacing_period"] + 1,
        **{f"spacing_{period:02d}_ps": spacing * 1e12 for period, spacing in enumerate(opening["spacing"], 1)},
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
