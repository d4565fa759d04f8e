import numpy as np
import pytest

from wandqs import lane, measure
from wandqs.spice import Environment, SimulationError, pwl

UI = 625e-12


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
        "SIGNOFF_BITRATE": "1.6e9", "SIGNOFF_VDRV": "0.667",
    }
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


# ENVIRONMENT
@pytest.mark.parametrize("name", ["SIGNOFF_BITRATE", "SIGNOFF_VDRV", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_variable_fails(tmp_path, name):
    with pytest.raises(SystemExit, match=name):
        Environment(environment(tmp_path, **{name: None}))


def test_missing_netlist_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing file"):
        Environment(environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))


def test_environment_reads_the_corner(tmp_path):
    env = Environment(environment(tmp_path, SIGNOFF_BITRATE="1.866e9", SIGNOFF_VDRV="0.633"))
    assert env.ui == pytest.approx(1 / 1.866e9)
    assert env.vdrv == 0.633


# SAMPLING
def test_circular_mean_across_the_ui_boundary():
    times = np.array([10 * UI - 10e-12, 20 * UI + 30e-12])
    assert lane.circular_mean(times, UI) == pytest.approx(10e-12, abs=1e-15)
    assert lane.circular_mean(times[::-1], UI) == pytest.approx(10e-12, abs=1e-15)


def test_wrap_keeps_sign():
    assert lane.wrap(0.4 * UI, UI) == pytest.approx(0.4 * UI)
    assert lane.wrap(0.6 * UI, UI) == pytest.approx(-0.4 * UI)
    assert lane.wrap(-0.6 * UI, UI) == pytest.approx(0.4 * UI)


class EyeBurst:
    first_bit = 5e-9
    bits = list(range(64))

    def bit_time(self, index):
        return self.first_bit + index * UI

    @property
    def last_edge(self):
        return self.bit_time(len(self.bits))


def eye_waves(early_even, late_odd, centre=UI / 2, aperture=0.0, data_shift=0.0):
    """Slicer input crossing at every bit boundary, and clocks whose sampling points sit early_even
    and late_odd from the eye centre; data_shift moves the data alone."""
    time = np.arange(0, 60e-9, 2e-12)
    burst = EyeBurst()
    path = 1.0e-9
    data = burst.first_bit + path + data_shift
    slice_wave = np.where(time < data, -1.0, np.sign(np.sin(np.pi * (time - data) / UI)))
    even = burst.first_bit + path + centre - aperture - early_even
    odd = burst.first_bit + path + centre - aperture + UI + late_odd
    clock = lambda first: 1.8 * ((np.mod(time - first, 2 * UI) < UI) & (time >= first))
    return burst, {"time": time, "slice": slice_wave, "clk_e": clock(even), "clk_o": clock(odd)}


@pytest.mark.parametrize("even, odd", [(10e-12, 30e-12), (30e-12, 10e-12)])
def test_eye_takes_the_worse_slicer(even, odd):
    burst, waves = eye_waves(even, odd, aperture=20e-12)
    env = type("Env", (), {"vdd": 1.8, "ui": UI})()
    opening = lane.eye(env, [(burst, waves)], aperture_centre=20e-12)
    assert opening["clk_e"] == pytest.approx(-even, abs=2e-12)
    assert opening["clk_o"] == pytest.approx(odd, abs=2e-12)
    assert abs(opening["error"]) == pytest.approx(max(even, odd), abs=2e-12)
    assert opening["duty"] == pytest.approx(even + odd, abs=2e-12)
    assert opening["margin"] == pytest.approx(opening["width"] / 2 - max(even, odd), abs=2e-12)


def test_eye_without_data_fails():
    burst, waves = eye_waves(0.0, 0.0)
    waves["slice"] = np.full_like(waves["time"], -1.0)
    env = type("Env", (), {"vdd": 1.8, "ui": UI})()
    with pytest.raises(Exception):
        lane.eye(env, [(burst, waves)], 0.0)


def test_eye_pools_the_decks():
    """Deck two's data 40 ps late: the pooled eye is 40 ps narrower and its centre 20 ps later."""
    env = type("Env", (), {"vdd": 1.8, "ui": UI})()
    runs = [eye_waves(10e-12, 30e-12), eye_waves(10e-12, 30e-12, data_shift=40e-12)]
    opening = lane.eye(env, runs, 0.0)
    assert opening["width"] == pytest.approx(UI - 40e-12, abs=3e-12)
    assert opening["clk_e"] == pytest.approx(-10e-12 - 20e-12, abs=2e-12)
    assert opening["clk_o"] == pytest.approx(30e-12 - 20e-12, abs=2e-12)
    assert opening["duty"] == pytest.approx(40e-12, abs=2e-12)
    assert len(opening["stops"]) == 2
    assert opening["paths"][1] - opening["paths"][0] == pytest.approx(40e-12, abs=3e-12)


def test_eye_needs_a_deck():
    env = type("Env", (), {"vdd": 1.8, "ui": UI})()
    with pytest.raises(SimulationError):
        lane.eye(env, [], 0.0)


def test_eye_fails_on_a_deck_without_data():
    env = type("Env", (), {"vdd": 1.8, "ui": UI})()
    burst, waves = eye_waves(0.0, 0.0)
    waves["slice"] = np.full_like(waves["time"], -1.0)
    with pytest.raises(SimulationError, match="deck 2"):
        lane.eye(env, [eye_waves(0.0, 0.0), (burst, waves)], 0.0)


def test_trained_codes_take_the_lane_bit():
    result = {"vref": 27, "trim": [16, 17] + [0] * 6, "skew": [30, 33] + [0] * 6, "gate": 7, "code": 41,
              "trim_base": 108, "trim_fs": 146}
    assert lane.trained_codes(result, bit=1) == {"vref": 27, "trim": 17, "skew": 33, "gate": 7, "code": 41,
                                                 "trim_base": 108, "trim_fs": 146}


# WORDS
def deserialiser_waves(bits, skip, start=1e-9):
    """Strobe edges from start, and words of eight bits on q0..q7, each loaded by the clk_div edge
    after the eighth strobe edge; one junk word is loaded before the burst."""
    stream = np.concatenate([[0] * skip, bits, [0] * 8])
    words = [stream[i:i + 8] for i in range(0, len(stream) - 7, 8)]
    loads = [start - 2 * UI] + [start + (8 * index + 7) * UI + 150e-12 for index in range(len(words))]
    words = [np.ones(8, dtype=int)] + words
    stop = loads[-1] + 16 * UI
    time = np.arange(0, stop, 5e-12)
    clock = lambda first, period: 1.8 * ((np.mod(time - first, period) < period / 2) & (time >= first))
    waves = {"time": time, "clk_e": clock(start, 2 * UI) * (time < loads[-1]),
             "clk_o": clock(start + UI, 2 * UI) * (time < loads[-1]), "clk_div": np.zeros_like(time)}
    for load in loads:
        waves["clk_div"][(time >= load) & (time < load + 4 * UI)] = 1.8
    for bit in range(8):
        level = np.zeros_like(time)
        for index, word in enumerate(words):
            level[time >= loads[index] + 100e-12] = 1.8 * word[bit]
        waves[f"q{bit}"] = level
    return waves


class WordBurst:
    def __init__(self, bits):
        self.bits = bits
        self.tck = 2 * UI
        self.first_bit = 0.9e-9


ENV = type("Env", (), {"vdd": 1.8})()


def test_words_counts_every_word_when_aligned():
    bits = lane.burst_bits()
    result = lane.words(ENV, WordBurst(bits), deserialiser_waves(bits, 0))
    assert result["bit_errors"] == 0
    assert result["bits_compared"] == 128
    assert result["words_received"] == result["words_expected"] == 20


def test_words_shifted_by_one_bit_show_as_errors():
    bits = lane.burst_bits()
    result = lane.words(ENV, WordBurst(bits), deserialiser_waves(bits, 1))
    assert result["bit_errors"] > 20
    assert result["words_received"] < 3


def test_words_at_the_predicted_slip_match():
    bits = lane.burst_bits()
    result = lane.words(ENV, WordBurst(bits), deserialiser_waves(bits, 1), slip=-1)
    assert result["bit_errors"] == 0
    assert result["words_received"] == 20


def test_words_count_an_injected_error():
    bits = lane.burst_bits()
    damaged = bits.copy()
    damaged[40] ^= 1
    result = lane.words(ENV, WordBurst(bits), deserialiser_waves(damaged, 0))
    assert result["bit_errors"] == 1
    assert result["words_received"] == 19


def deck_records(skips=(0, 0)):
    return [lane.words(ENV, WordBurst(lane.burst_bits(first, lane.DECK_BITS)),
                       deserialiser_waves(lane.burst_bits(first, lane.DECK_BITS), skip))
            for first, skip in zip((0, lane.DECK_BITS), skips)]


def test_two_decks_add_up_to_the_whole_burst():
    records = deck_records()
    assert [record["bits_compared"] for record in records] == [64, 64]
    total = lane.combined_words(records, 2)
    assert total == {"bit_errors": 0, "bits_compared": 128, "words_expected": 24, "words_received": 24}


def test_a_slipped_word_in_deck_two_counts_in_the_total():
    records = deck_records(skips=(0, 1))
    total = lane.combined_words(records, 2)
    assert records[0]["words_received"] == 12
    assert total["words_received"] < 15
    assert total["bit_errors"] == records[1]["bit_errors"] > 10
    assert total["bits_compared"] == 128


def test_an_injected_error_in_deck_one_counts_once():
    bits = lane.burst_bits(0, lane.DECK_BITS)
    damaged = bits.copy()
    damaged[20] ^= 1
    first = lane.words(ENV, WordBurst(bits), deserialiser_waves(damaged, 0))
    total = lane.combined_words([first, deck_records()[1]], 2)
    assert total["bit_errors"] == 1
    assert total["words_received"] == 23


@pytest.mark.parametrize("change", ["short", "none", "empty", "partial"])
def test_a_missing_deck_record_fails(change):
    records = deck_records()
    if change == "short":
        records = records[:1]
    elif change == "none":
        records[1] = None
    elif change == "empty":
        records[1] = {}
    else:
        del records[1]["bits_compared"]
    with pytest.raises(ValueError):
        lane.combined_words(records, 2)


def test_gate_pre_needs_every_deck():
    env = type("Env", (), {"vdd": 1.8})()
    time = np.linspace(0, 10e-9, 11)
    high = {"time": time, "pre": np.full(11, 1.8)}
    low = {"time": time, "pre": np.zeros(11)}
    assert lane.gate_pre(env, [(None, high), (None, high)], [5e-9, 5e-9]) == 1
    assert lane.gate_pre(env, [(None, high), (None, low)], [5e-9, 5e-9]) == 0
    with pytest.raises(ValueError):
        lane.gate_pre(env, [(None, high), (None, high)], [5e-9])


def test_compare_at_refuses_a_short_stream():
    with pytest.raises(ValueError):
        lane.compare_at([0, 1, 1, 0], [0, 1], range(4))


def test_first_word_edge_needs_the_eighth_strobe_edge():
    with pytest.raises(ValueError):
        lane.first_word_edge(np.array([1e-9]), np.array([1.6e-9, 2.9e-9]), np.array([3e-9]), 0.0)


# STIMULUS
def test_burst_has_lead_in_prbs_and_a_spare_word():
    bits = lane.burst_bits()
    assert len(bits) == 16 + 128 + 16
    assert list(bits[:16]) == lane.LEAD_IN
    assert list(bits[16:16 + 127]) == list(measure.prbs7(127, lane.VICTIM_SEED))


def test_decks_carry_the_prbs_bits_in_turn():
    env = type("Env", (), {"ui": UI})()
    bursts = lane.lane_bursts(env, 2.5e-9)
    victim = measure.prbs7(lane.PRBS_BITS + lane.SPARE_BITS, lane.VICTIM_SEED)
    assert len(bursts) == 2
    compared = []
    for burst in bursts:
        assert list(burst.bits[:16]) == lane.LEAD_IN
        assert len(burst.bits) == 16 + lane.DECK_BITS + lane.SPARE_BITS
        compared += list(burst.bits[list(lane.compare_window(len(burst.bits)))])
    assert compared == list(victim[:128])
    assert list(bursts[1].bits[-16:]) == list(victim[128:144])
    assert bursts[0].first_bit == bursts[1].first_bit


def test_deck_two_keeps_the_neighbours_of_one_long_burst():
    whole = lane.aggressor_bits(len(lane.burst_bits()))
    second = lane.aggressor_bits(16 + lane.DECK_BITS + lane.SPARE_BITS, lane.DECK_BITS)
    # victim bit 64 + j sits at index 16 + 64 + j of the long burst and 16 + j of deck two
    for long, deck in zip(whole, second):
        assert list(deck[16:80]) == list(long[80:144])


def test_burst_follows_the_tdqsck():
    env = type("Env", (), {"ui": UI})()
    early = lane.Burst(env, lane.burst_bits(0, 64), 1.5e-9)
    late = lane.Burst(env, lane.burst_bits(0, 64), 3.5e-9)
    assert late.first_bit - early.first_bit == pytest.approx(2e-9)
    assert early.preamble == pytest.approx(lane.T_COMMAND + 1.5e-9)


def test_lane_deck_saves_only_the_probes_and_the_supply(tmp_path):
    env = Environment(environment(tmp_path))
    codes = {"vref": 25, "trim": 16, "skew": 17, "gate": 5, "code": 33, "trim_base": 109, "trim_fs": 90}
    burst = lane.Burst(env, lane.burst_bits(0, 64), 2.5e-9)
    deck = lane.lane_deck(env, codes, burst, list(lane.PROBES.values()), "lane_2")
    saves = [line for line in deck.splitlines() if line.startswith(".save")]
    assert saves == [".save " + " ".join(lane.PROBES.values()) + " i(vdd)"]
    assert deck.index(".save") < deck.index(".control")
    assert "integ i(vdd)" in deck
    assert "wrdata lane_2.txt" in deck


@pytest.mark.parametrize("tdqsck", [1.5e-9, 2.5e-9, 3.5e-9])
def test_gate_shift_matches_the_model_read_path(tdqsck):
    from wandqs import model

    byte = model.ByteModel(model.Parameters.nominal("tt"), seed=1, bits=3, offsets=np.zeros(3))
    marks = np.tile(np.arange(1, 41, dtype=np.int8), (3, 1))
    slips = set()
    for code in range(model.GATE_CODES):
        byte.set_codes(gate_code=code)
        shifted = byte._gate(marks, tdqsck)
        slip = byte.gate_shift(tdqsck)
        assert int(shifted[0, 2]) - int(marks[0, 2]) == slip
        slips.add(slip)
    assert {-1, 0} <= slips and max(slips) > 1
    byte.set_codes(gate_code=byte.gate_in_preamble(tdqsck))
    assert byte.gate_shift(tdqsck) == 0


def test_pwl_holds_each_level_until_the_next_edge():
    text = pwl([0.0, 1e-9, 2e-9], [0, 1, 0], 50e-12)
    points = [float(value) for value in text[4:-1].split()]
    assert points == pytest.approx([0, 0, 1e-9, 0, 1.05e-9, 1, 2e-9, 1, 2.05e-9, 0])


# SOLVER ATTEMPTS
def test_attempts_drop_the_fast_options_then_start_from_the_node_set():
    from wandqs import spice

    deck = f"* deck\n{spice.FAST_SOLVER}\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    texts = spice.attempts(deck, "first.nodeset")
    assert len(texts) == 3
    assert texts[0] == deck
    assert ".option" not in texts[1]
    assert ".include first.nodeset\n.control" in texts[2] and ".option" not in texts[2]
    small = deck.replace(spice.FAST_SOLVER, spice.BYPASS)
    assert [(spice.BYPASS in text) for text in spice.attempts(small)] == [True, False]


def test_recal_burst_is_short_and_whole_words():
    from wandqs import recal

    bits = recal.short_burst()
    assert len(bits) % 16 == 0
    assert len(bits) < len(lane.burst_bits())
    assert list(bits[:16]) == lane.LEAD_IN
