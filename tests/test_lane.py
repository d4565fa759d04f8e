import numpy as np
import pytest

from wandqs import lane, measure
from wandqs.spice import Environment, pwl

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


def eye_waves(early_even, late_odd, centre=UI / 2, aperture=0.0):
    """Slicer input crossing at every bit boundary, and clocks whose sampling points sit early_even
    and late_odd from the eye centre."""
    time = np.arange(0, 60e-9, 2e-12)
    burst = EyeBurst()
    path = 1.0e-9
    slice_wave = np.where(time < burst.first_bit + path, -1.0, np.sign(np.sin(np.pi * (time - burst.first_bit - path) / UI)))
    even = burst.first_bit + path + centre - aperture - early_even
    odd = burst.first_bit + path + centre - aperture + UI + late_odd
    clock = lambda first: 1.8 * ((np.mod(time - first, 2 * UI) < UI) & (time >= first))
    return burst, {"time": time, "slice": slice_wave, "clk_e": clock(even), "clk_o": clock(odd)}


@pytest.mark.parametrize("even, odd", [(10e-12, 30e-12), (30e-12, 10e-12)])
def test_eye_takes_the_worse_slicer(even, odd):
    burst, waves = eye_waves(even, odd, aperture=20e-12)
    env = type("Env", (), {"vdd": 1.8, "ui": UI})()
    opening = lane.eye(env, burst, waves, aperture_centre=20e-12)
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
        lane.eye(env, burst, waves, 0.0)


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
