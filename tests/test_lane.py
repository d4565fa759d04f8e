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


# CENTRING
def inverse_current_line(t0=625e-12):
    """Line delay of the anchored DAC: t(c) = t0 * 126 / (126 - c), so t63 = 2 t0."""
    return t0 * 126 / (126 - np.arange(64))


LINEAR_SKEW = 600e-12 + 11e-12 * np.arange(64)


def first_pass(offset, centre_shift=0.0):
    """A first pass whose clk_e lands `offset` after bit 0 reaches the slicers."""
    path = 2.0e-9
    strobe = path + offset
    return {"strobe": strobe, "path": path, "sample_phase": strobe % UI,
            "centre": (path + UI / 2 + centre_shift) % UI, "edge_phase": (path + centre_shift) % UI}


def test_centring_uses_the_delay_table_not_the_code_count():
    code, skew, offset = lane.centring(first_pass(0.0), inverse_current_line(), LINEAR_SKEW, UI)
    assert offset == pytest.approx(0.0)
    # half a UI beyond code 0 is 937.5 ps, code 42 on this table, not the code midpoint 31.5
    assert (code, skew) == (42, 32)


def test_centring_moves_a_late_dq_path_earlier_with_deskew():
    line = inverse_current_line()
    code, skew, offset = lane.centring(first_pass(-0.4 * UI), line, LINEAR_SKEW, UI)
    assert offset == pytest.approx(-0.4 * UI)
    earlier = LINEAR_SKEW[32] - LINEAR_SKEW[skew]
    assert earlier == pytest.approx(0.4 * UI, abs=5.5e-12)
    assert line[code] - line[0] + earlier == pytest.approx(0.9 * UI, abs=10e-12)


def test_centring_moves_an_early_dq_path_later_with_deskew():
    line = inverse_current_line()
    code, skew, offset = lane.centring(first_pass(0.3 * UI), line, LINEAR_SKEW, UI)
    earlier = LINEAR_SKEW[32] - LINEAR_SKEW[skew]
    assert earlier < 0
    assert line[code] - line[0] + earlier == pytest.approx(0.2 * UI, abs=10e-12)


def test_centring_follows_an_eye_centre_off_the_nominal():
    line = inverse_current_line()

    def total(first):
        code, skew, _ = lane.centring(first, line, LINEAR_SKEW, UI)
        return line[code] - line[0] + LINEAR_SKEW[32] - LINEAR_SKEW[skew]

    assert total(first_pass(0.0, centre_shift=60e-12)) - total(first_pass(0.0)) == pytest.approx(60e-12, abs=12e-12)


def test_circular_mean_across_the_ui_boundary():
    times = np.array([10 * UI - 10e-12, 20 * UI + 30e-12])
    assert lane.circular_mean(times, UI) == pytest.approx(10e-12, abs=1e-15)
    assert lane.circular_mean(times[::-1], UI) == pytest.approx(10e-12, abs=1e-15)


def test_wrap_keeps_sign():
    assert lane.wrap(0.4 * UI, UI) == pytest.approx(0.4 * UI)
    assert lane.wrap(0.6 * UI, UI) == pytest.approx(-0.4 * UI)
    assert lane.wrap(-0.6 * UI, UI) == pytest.approx(0.4 * UI)


# GATE
class FakeBurst:
    tck = 2 * UI
    preamble = 5e-9


def test_gate_code_subtracts_the_gate_latency():
    early = lane.gate_code(FakeBurst, arrival=0.6e-9, latency=0.2e-9)
    late = lane.gate_code(FakeBurst, arrival=0.6e-9, latency=0.8e-9)
    assert early - late == round(0.6e-9 / UI)
    opening = lane.T_COMMAND + late * UI + 0.8e-9
    assert FakeBurst.preamble + 0.6e-9 < opening < FakeBurst.preamble + 0.6e-9 + 2 * FakeBurst.tck


# WORDS
def deserialiser_waves(bits, skip):
    """Words of eight bits on q0..q7, each presented after a clk_div rising edge."""
    period = 8 * UI
    stream = np.concatenate([[0] * skip, bits, [0] * 8])
    words = [stream[i:i + 8] for i in range(0, len(stream) - 7, 8)]
    time = np.arange(0, (len(words) + 1) * period, 5e-12)
    clock = 1.8 * (np.mod(time - 0.5e-9, period) < period / 2)
    waves = {"time": time, "clk_div": clock}
    for bit in range(8):
        level = np.zeros_like(time)
        for index, word in enumerate(words):
            level[(time >= index * period + 100e-12) & (time < (index + 1) * period + 100e-12)] = 1.8 * word[bit]
        waves[f"q{bit}"] = level
    return waves


class WordBurst:
    def __init__(self, bits):
        self.bits = bits
        self.tck = 2 * UI


def test_words_counts_every_word_when_aligned():
    bits = lane.burst_bits()
    env = type("Env", (), {"vdd": 1.8})()
    result = lane.words(env, WordBurst(bits), deserialiser_waves(bits, 0))
    assert result["bit_errors"] == 0
    assert result["word_offset"] == 0
    assert result["words_received"] == result["words_expected"] == 20


def test_words_shifted_by_one_bit_lose_a_word():
    bits = lane.burst_bits()
    env = type("Env", (), {"vdd": 1.8})()
    result = lane.words(env, WordBurst(bits), deserialiser_waves(bits, 1))
    assert result["word_offset"] == 1
    assert result["words_received"] == 19
    assert result["bit_errors"] == 0


def test_words_count_an_injected_error():
    bits = lane.burst_bits()
    damaged = bits.copy()
    damaged[40] ^= 1
    env = type("Env", (), {"vdd": 1.8})()
    result = lane.words(env, WordBurst(bits), deserialiser_waves(damaged, 0))
    assert result["bit_errors"] == 1
    assert result["words_received"] == 19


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
