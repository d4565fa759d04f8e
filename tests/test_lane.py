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


# EYE AND SAMPLING
ENV = type("Env", (), {"vdd": 1.8, "ui": UI})()
BITS = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0])
PATH = 1.0e-9               # DRAM to slicer input
HIGH = 0.8                  # clock high time in UI, so a falling edge folds elsewhere than a rising one
APERTURE = 20e-12


class DeckBurst:
    first_bit = 5e-9

    def __init__(self, bits):
        self.bits = np.asarray(bits)


def ramps(time, steps, low, high, edge=40e-12):
    """A wave from low that moves linearly to each step's level over edge, centred on its time."""
    wave = np.full(time.size, float(low))
    level = float(low)
    for when, target in steps:
        target = high if target else low
        wave = np.where(time >= when - edge / 2, level + (target - level) * np.clip((time - when) / edge + 0.5, 0, 1),
                        wave)
        level = target
    return wave


def synthetic_deck(bits=BITS, late_first=0.0, shifts=None, even=0.0, odd=0.0, even_edges=None, odd_edges=None):
    """A deck whose slicer input crosses at START + k UI for each transition at boundary k (plus
    shifts[k]), the first edge out of the idle bus late_first later, and whose slicers sample bit k at
    START + (k + 0.5) UI plus even or odd (plus that clock's own edge shifts) once the aperture
    centre is added."""
    burst = DeckBurst(bits)
    start = burst.first_bit + PATH
    bounds = measure.transitions(bits)
    shifts = np.zeros(len(bits) + 1) if shifts is None else np.asarray(shifts)
    times = start + bounds * UI + shifts[bounds]
    times[0] += late_first
    levels = np.concatenate([[0], bits, [0]])[bounds + 1]
    time = np.arange(0, start + (len(bits) + 6) * UI, 1e-12)

    def clock(offset, count, extra):
        extra = np.zeros(count) if extra is None else np.asarray(extra)
        rises = start + (2 * np.arange(count) + offset + 0.5) * UI - APERTURE + extra
        steps = sorted([(rise, 1) for rise in rises] + [(rise + HIGH * UI, 0) for rise in rises])
        return ramps(time, steps, 0.0, 1.8)

    # one edge beyond the burst on each clock, as the postamble gives
    periods = len(bits) // 2 + 1
    waves = {"time": time, "slice": ramps(time, zip(times, levels), -0.2, 0.2),
             "clk_e": clock(0, periods, even + (np.zeros(periods) if even_edges is None else even_edges)),
             "clk_o": clock(1, periods, odd + (np.zeros(periods) if odd_edges is None else odd_edges))}
    return burst, waves


def test_eye_of_a_narrow_first_bit():
    """The first edge out of the idle bus 150 ps late: bit 0 is 150 ps narrow, the eye 150 ps
    narrower and its centre 75 ps later than the settled eye's."""
    late = 150e-12
    opening = lane.burst_eye(ENV, [synthetic_deck(late_first=late, even=10e-12, odd=-20e-12)], APERTURE)
    assert opening["width"] == pytest.approx(UI - late, abs=1e-12)
    assert opening["first_word_width"] == pytest.approx(UI - late, abs=1e-12)
    assert opening["first_word_shift"] == pytest.approx(late / 2, abs=1e-12)
    assert opening["clk_e"] == pytest.approx(10e-12 - late / 2, abs=1e-12)
    assert opening["clk_o"] == pytest.approx(-20e-12 - late / 2, abs=1e-12)
    assert opening["error"] == pytest.approx(-20e-12 - late / 2, abs=1e-12)
    assert opening["margin"] == pytest.approx((UI - late) / 2 - 20e-12 - late / 2, abs=1e-12)
    assert opening["left_margin"] == pytest.approx(UI / 2 + 10e-12 - late, abs=1e-12)
    assert (opening["left_bit"], opening["left_deck"]) == (0, 1)
    assert opening["right_margin"] == pytest.approx(UI / 2 - 10e-12, abs=1e-12)
    assert opening["right_bit"] % 2 == 0
    assert opening["spacing"] == pytest.approx(np.full(len(BITS) // 2, UI - 30e-12), abs=1e-12)
    assert opening["spacing_error"] == pytest.approx(-30e-12, abs=1e-12)
    assert opening["missing_edges"] == opening["extra_edges"] == opening["unsampled_bits"] == 0


def test_eye_figures_name_the_bits():
    opening = lane.burst_eye(ENV, [synthetic_deck(late_first=150e-12)], APERTURE)
    figures = lane.eye_figures(ENV, opening)
    assert figures["eye_width_ui"] == pytest.approx(1 - 150e-12 / UI, abs=0.002)
    assert figures["bit_margin_left_ps"] == pytest.approx(312.5 - 150, abs=1)
    assert figures["bit_margin_left_bit"] == 0
    assert figures["first_word_centre_shift_ps"] == pytest.approx(75, abs=1)


def test_first_word_and_settled_eyes_split_at_bit_16():
    """Boundary 20 crosses 100 ps early: the settled eye loses it, the first word does not."""
    shifts = np.zeros(len(BITS) + 1)
    shifts[20] = -100e-12
    opening = lane.burst_eye(ENV, [synthetic_deck(shifts=shifts)], APERTURE)
    assert opening["width"] == pytest.approx(UI - 100e-12, abs=1e-12)
    assert opening["first_word_width"] == pytest.approx(UI, abs=1e-12)
    assert opening["first_word_shift"] == pytest.approx(50e-12, abs=1e-12)


@pytest.mark.parametrize("edge", [0, -1])
def test_worst_slicer_edge_first_or_last(edge):
    periods = len(BITS) // 2
    odd_edges = np.zeros(periods + 1)
    odd_edges[range(periods)[edge]] = 35e-12
    opening = lane.burst_eye(ENV, [synthetic_deck(even=-20e-12, odd=5e-12, odd_edges=odd_edges)], APERTURE)
    assert opening["clk_o"] == pytest.approx(40e-12, abs=1e-12)
    assert opening["clk_e"] == pytest.approx(-20e-12, abs=1e-12)
    assert opening["clk_o_mean"] == pytest.approx(5e-12 + 35e-12 / periods, abs=1e-12)
    assert opening["error"] == pytest.approx(40e-12, abs=1e-12)
    period = range(periods)[edge]
    assert opening["spacing_period"] == period
    assert opening["spacing_error"] == pytest.approx(60e-12, abs=1e-12)


@pytest.mark.parametrize("even, odd", [(10e-12, 30e-12), (30e-12, 10e-12)])
def test_eye_takes_the_worse_slicer(even, odd):
    opening = lane.burst_eye(ENV, [synthetic_deck(even=-even, odd=odd)], APERTURE)
    assert opening["clk_e"] == pytest.approx(-even, abs=1e-12)
    assert opening["clk_o"] == pytest.approx(odd, abs=1e-12)
    assert abs(opening["error"]) == pytest.approx(max(even, odd), abs=1e-12)
    assert opening["margin"] == pytest.approx(UI / 2 - max(even, odd), abs=1e-12)


@pytest.mark.parametrize("boundary, side, bit", [(1, "right", 0), (30, "right", 29), (3, "left", 3), (28, "left", 28)])
def test_worst_bit_margin_first_or_last(boundary, side, bit):
    """One crossing 120 ps early narrows the bit it ends on the right, or 120 ps late the bit it
    begins on the left."""
    shifts = np.zeros(len(BITS) + 1)
    shifts[boundary] = -120e-12 if side == "right" else 120e-12
    opening = lane.burst_eye(ENV, [synthetic_deck(shifts=shifts)], APERTURE)
    assert opening[f"{side}_margin"] == pytest.approx(UI / 2 - 120e-12, abs=1e-12)
    assert opening[f"{side}_bit"] == bit
    other = "left" if side == "right" else "right"
    assert opening[f"{other}_margin"] == pytest.approx(UI / 2, abs=1e-12)


@pytest.mark.parametrize("worse", [1, 2])
def test_decks_pool_and_report_the_worse_deck(worse):
    narrow, wide = synthetic_deck(late_first=150e-12, odd=40e-12), synthetic_deck(late_first=50e-12)
    runs = [narrow, wide] if worse == 1 else [wide, narrow]
    opening = lane.burst_eye(ENV, runs, APERTURE)
    assert opening["width"] == pytest.approx(UI - 150e-12, abs=1e-12)
    assert opening["left_deck"] == worse and opening["left_bit"] == 0
    assert opening["left_margin"] == pytest.approx(UI / 2 - 150e-12, abs=1e-12)
    assert opening["spacing"] == pytest.approx(np.full(len(BITS) // 2, UI + 40e-12), abs=1e-12)
    assert len(opening["stops"]) == 2


def test_a_falling_clock_edge_is_not_a_sampling_instant():
    """The clocks' high time is 0.8 UI, so reading falling edges would move both slicers by 0.3 UI
    against a rising edge one UI later."""
    opening = lane.burst_eye(ENV, [synthetic_deck()], APERTURE)
    assert abs(opening["clk_e"]) < 1e-12 and abs(opening["clk_o"]) < 1e-12
    burst, waves = synthetic_deck()
    waves["clk_e"], waves["clk_o"] = 1.8 - waves["clk_e"], 1.8 - waves["clk_o"]
    inverted = lane.burst_eye(ENV, [(burst, waves)], APERTURE)
    assert inverted["clk_e"] == pytest.approx((HIGH - 1) * UI, abs=1e-12)


def test_a_late_slicer_reads_positive_and_narrows_the_right_margin():
    opening = lane.burst_eye(ENV, [synthetic_deck(even=60e-12, odd=60e-12)], APERTURE)
    assert opening["clk_e"] == pytest.approx(60e-12, abs=1e-12)
    assert opening["right_margin"] == pytest.approx(UI / 2 - 60e-12, abs=1e-12)
    assert opening["left_margin"] == pytest.approx(UI / 2 + 60e-12, abs=1e-12)


def test_a_swallowed_bit_is_counted():
    """Bits 1 and 2 of 1 0 1 ... at the DRAM arrive as one long 1 at the slicer input."""
    bits = BITS.copy()
    bits[:4] = [1, 0, 1, 0]
    burst, waves = synthetic_deck(bits)
    time = waves["time"]
    high = (time > burst.first_bit + PATH + 0.5 * UI) & (time < burst.first_bit + PATH + 2.5 * UI)
    waves["slice"] = np.where(high, 0.2, waves["slice"])
    opening = lane.burst_eye(ENV, [(burst, waves)], APERTURE)
    assert opening["missing_edges"] == 2


def test_eye_needs_a_deck():
    with pytest.raises(SimulationError):
        lane.burst_eye(ENV, [], APERTURE)


def test_eye_fails_on_a_deck_without_data():
    burst, waves = synthetic_deck()
    waves["slice"] = np.full_like(waves["time"], -0.2)
    with pytest.raises(SimulationError, match="deck 2"):
        lane.burst_eye(ENV, [synthetic_deck(), (burst, waves)], APERTURE)


def test_eye_fails_on_a_stopped_clock():
    burst, waves = synthetic_deck()
    waves["clk_o"] = np.zeros_like(waves["time"])
    with pytest.raises(SimulationError, match="clk_o"):
        lane.burst_eye(ENV, [(burst, waves)], APERTURE)


def test_eye_fails_on_a_burst_that_opens_on_a_zero():
    burst, waves = synthetic_deck()
    burst.bits = 1 - burst.bits
    with pytest.raises(SimulationError, match="open on a 1"):
        lane.burst_eye(ENV, [(burst, waves)], APERTURE)


def test_eye_fails_on_a_garbled_wave():
    burst, waves = synthetic_deck()
    waves["slice"][5000] = np.nan
    with pytest.raises(ValueError):
        lane.burst_eye(ENV, [(burst, waves)], APERTURE)


def test_eye_fails_on_decks_of_different_lengths():
    with pytest.raises(SimulationError, match="strobe periods"):
        lane.burst_eye(ENV, [synthetic_deck(), synthetic_deck(BITS[:-2])], APERTURE)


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


def test_words_counts_every_word_when_aligned():
    bits = lane.burst_bits()
    result = lane.words(ENV, WordBurst(bits), deserialiser_waves(bits, 0))
    assert result["bit_errors"] == 0
    assert result["bits_compared"] == 128
    assert result["words_received"] == result["words_expected"] == 18


def test_words_shifted_by_one_bit_show_as_errors():
    bits = lane.burst_bits()
    result = lane.words(ENV, WordBurst(bits), deserialiser_waves(bits, 1))
    assert result["bit_errors"] > 20
    assert result["words_received"] < 3


def test_words_at_the_predicted_slip_match():
    bits = lane.burst_bits()
    result = lane.words(ENV, WordBurst(bits), deserialiser_waves(bits, 1), slip=-1)
    assert result["bit_errors"] == 0
    assert result["words_received"] == 18


def test_words_count_an_injected_error():
    bits = lane.burst_bits()
    damaged = bits.copy()
    damaged[40] ^= 1
    result = lane.words(ENV, WordBurst(bits), deserialiser_waves(damaged, 0))
    assert result["bit_errors"] == 1
    assert result["words_received"] == 17


def deck_records(skips=(0, 0)):
    return [lane.words(ENV, WordBurst(lane.burst_bits(first, lane.DECK_BITS)),
                       deserialiser_waves(lane.burst_bits(first, lane.DECK_BITS), skip))
            for first, skip in zip((lane.FIRST_BIT, lane.FIRST_BIT + lane.DECK_BITS), skips)]


def test_two_decks_add_up_to_the_whole_burst():
    records = deck_records()
    assert [record["bits_compared"] for record in records] == [64, 64]
    total = lane.combined_words(records, 2)
    assert total == {"bit_errors": 0, "bits_compared": 128, "words_expected": 20, "words_received": 20}


def test_a_slipped_word_in_deck_two_counts_in_the_total():
    records = deck_records(skips=(0, 1))
    total = lane.combined_words(records, 2)
    assert records[0]["words_received"] == 10
    assert total["words_received"] < 13
    assert total["bit_errors"] == records[1]["bit_errors"] > 10
    assert total["bits_compared"] == 128


def test_an_injected_error_in_deck_one_counts_once():
    bits = lane.burst_bits(lane.FIRST_BIT, lane.DECK_BITS)
    damaged = bits.copy()
    damaged[20] ^= 1
    first = lane.words(ENV, WordBurst(bits), deserialiser_waves(damaged, 0))
    total = lane.combined_words([first, deck_records()[1]], 2)
    assert total["bit_errors"] == 1
    assert total["words_received"] == 19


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
def test_burst_is_prbs_from_its_first_bit_and_a_spare_word():
    bits = lane.burst_bits()
    assert len(bits) == 128 + 16
    assert bits[0] == 1
    sequence = measure.prbs7(lane.FIRST_BIT + 144, lane.VICTIM_SEED)
    assert list(bits) == list(sequence[lane.FIRST_BIT:])


def test_a_burst_that_would_open_on_a_zero_fails():
    with pytest.raises(ValueError, match="open on a 1"):
        lane.burst_bits(0, 64)


def test_decks_carry_the_prbs_bits_in_turn():
    env = type("Env", (), {"ui": UI})()
    bursts = lane.lane_bursts(env, 2.5e-9)
    victim = measure.prbs7(lane.FIRST_BIT + lane.PRBS_BITS + lane.SPARE_BITS, lane.VICTIM_SEED)[lane.FIRST_BIT:]
    assert len(bursts) == 2
    compared = []
    for burst in bursts:
        assert list(burst.bits[:2]) == [1, 0]
        assert len(burst.bits) == lane.DECK_BITS + lane.SPARE_BITS
        compared += list(burst.bits[list(lane.compare_window(len(burst.bits)))])
    assert compared == list(victim[:128])
    assert sorted(set(np.tile(np.arange(127), 2)[lane.FIRST_BIT:lane.FIRST_BIT + 128])) == list(range(127))
    assert list(bursts[1].bits[-16:]) == list(victim[128:144])
    assert bursts[0].first_bit == bursts[1].first_bit


def test_deck_two_keeps_the_neighbours_of_one_long_burst():
    whole = lane.aggressor_bits(len(lane.burst_bits()))
    second = lane.aggressor_bits(lane.DECK_BITS + lane.SPARE_BITS, lane.FIRST_BIT + lane.DECK_BITS)
    # victim bit 64 + j of the long burst is bit j of deck two
    for long, deck in zip(whole, second):
        assert list(deck[:80]) == list(long[64:144])
        assert not np.array_equal(deck[:80], lane.burst_bits(lane.FIRST_BIT + lane.DECK_BITS, lane.DECK_BITS))


def test_burst_follows_the_tdqsck():
    env = type("Env", (), {"ui": UI})()
    early = lane.Burst(env, lane.burst_bits(lane.FIRST_BIT, 64), 1.5e-9)
    late = lane.Burst(env, lane.burst_bits(lane.FIRST_BIT, 64), 3.5e-9)
    assert late.first_bit - early.first_bit == pytest.approx(2e-9)
    assert early.preamble == pytest.approx(lane.T_COMMAND + 1.5e-9)


def test_lane_deck_saves_only_the_probes_and_the_supply(tmp_path):
    env = Environment(environment(tmp_path))
    codes = {"vref": 25, "trim": 16, "skew": 17, "gate": 5, "code": 33, "trim_base": 109, "trim_fs": 90}
    burst = lane.Burst(env, lane.burst_bits(lane.FIRST_BIT, 64), 2.5e-9)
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
    assert list(bits) == list(lane.burst_bits(lane.FIRST_BIT, recal.RECAL_BITS))
    assert bits[0] == 1


# EYE PLOT
def test_eye_plot_reads_what_the_lane_saves(tmp_path):
    from wandqs import plots

    runs = [synthetic_deck(late_first=150e-12), synthetic_deck()]
    opening = lane.burst_eye(ENV, runs, APERTURE)
    lane.save_eye(ENV, runs, opening, tmp_path / "eye.npz")
    plots.eye(tmp_path, tmp_path / "eye.png")
    assert (tmp_path / "eye.png").stat().st_size > 0

    saved = dict(np.load(tmp_path / "eye.npz"))
    saved["origin"] = saved["origin"][:1]
    np.savez(tmp_path / "eye.npz", **saved)
    with pytest.raises(ValueError, match="origins"):
        plots.eye(tmp_path, tmp_path / "eye.png")
