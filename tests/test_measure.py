import shutil
import subprocess

import numpy as np
import pytest

from wandqs.measure import (bit_margins, burst_edges, compare_bits, crossings, eye_width, largest_magnitude, prbs7,
                            read_wrdata, sample_words, sampled_bits, smallest, strobe_spacing, transitions, wrap)

UI = 625e-12


# PRBS7

def test_prbs7_prefix_from_all_ones():
    expected = "00000010000011000010100011110010001011001110101001111101"
    assert "".join(map(str, prbs7(len(expected)))) == expected


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:126], bits[1:127])


def test_prbs7_recurrence():
    bits = prbs7(300, seed=0x35)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_other_seed_is_a_shift():
    reference = np.tile(prbs7(127), 2)
    other = prbs7(127, seed=0x01)
    shifts = [k for k in range(127) if np.array_equal(reference[k:k + 127], other)]
    assert len(shifts) == 1 and shifts[0] != 0


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5])
def test_prbs7_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_prbs7_negative_length_raises():
    with pytest.raises(ValueError):
        prbs7(-1)


# WRDATA READER

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path / "run.txt",
                 " time v(a) v(b)\n 0.0 1.0 -1.0\n 1e-9 2.0 -2.0\n 2e-9 3.0 -3.0\n")
    data = read_wrdata(path, ["v(b)", "V(A)"])
    assert np.allclose(data["time"], [0, 1e-9, 2e-9])
    assert np.allclose(data["v(b)"], [-1, -2, -3])
    assert np.allclose(data["V(A)"], [1, 2, 3])


def test_read_wrdata_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "ramp.sp"
    deck.write_text(
        "wrdata check\n"
        "v1 a 0 pwl(0 0 1n 1)\n"
        "r1 a b 1k\n"
        "r2 b 0 1k\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 10p 1n\n"
        f"wrdata {tmp_path / 'ramp.txt'} v(a) v(b)\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    data = read_wrdata(tmp_path / "ramp.txt", ["v(a)", "v(b)"])
    assert data["time"][-1] == pytest.approx(1e-9)
    assert np.allclose(data["v(a)"], data["time"] / 1e-9, atol=1e-6)
    assert np.allclose(data["v(b)"], data["v(a)"] / 2, atol=1e-6)


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9 1 2\n",
    " time v(a)\n 0 1\n 0 2\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
    " time v(a)\n 0 1\n",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(a) v(a)\n 0 1 1\n 1 2 2\n",
    "",
])
def test_read_wrdata_garbled_raises(tmp_path, text):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_read_wrdata_missing_name_raises(tmp_path):
    path = write(tmp_path / "run.txt", " time v(a)\n 0 1\n 1e-9 2\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(a)", "v(c)"])


# CROSSINGS

def test_crossings_of_a_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25), [0.25, 1.75, 2.25, 3.75])
    assert np.allclose(crossings(t, v, 0.25, edge="rising"), [0.25, 2.25])
    assert np.allclose(crossings(t, v, 0.25, edge="falling"), [1.75, 3.75])


def test_crossings_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.3 + np.sin(2 * np.pi * 1e9 * t + 0.1)
    rising = crossings(t, v, 0.3, edge="rising")
    expected = (np.arange(1, 11) - 0.1 / (2 * np.pi)) * 1e-9
    assert np.allclose(rising, expected, atol=1e-15)


def test_crossings_bad_input_raises():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, edge="up")


# EYE WIDTH

def nrz(bits, jitter, phase, ui=UI, edge=20e-12, step=1e-12):
    """NRZ waveform of +-1 whose transitions are moved by jitter[k] at bit k."""
    t = np.arange(0, (len(bits) + 1) * ui, step)
    v = np.full(t.size, 2.0 * bits[0] - 1)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = k * ui + phase + jitter[k]
            ramp = np.clip((t - centre) / edge + 0.5, 0, 1)
            v = np.where(t >= centre - edge / 2, (2.0 * bits[k - 1] - 1) + 2 * (bits[k] - bits[k - 1]) * ramp, v)
    return t, v


def test_eye_width_of_jittered_nrz():
    bits = prbs7(127)
    jitter = np.where(np.arange(127) % 2, 12e-12, -12e-12)
    t, v = nrz(bits, jitter, phase=100e-12)
    times = crossings(t, v, 0.0)
    assert times.size == np.count_nonzero(np.diff(bits))
    width, centre = eye_width(times, UI)
    assert width == pytest.approx(UI - 24e-12, abs=0.05e-12)
    assert centre == pytest.approx(100e-12 + UI / 2, abs=0.05e-12)


@pytest.mark.parametrize("early, late", [(3e-12, 7e-12), (7e-12, 3e-12)])
def test_eye_width_unequal_spread(early, late):
    times = np.array([10 * UI + 200e-12 - early, 20 * UI + 200e-12 + late, 30 * UI + 200e-12])
    width, centre = eye_width(times, UI)
    assert width == pytest.approx(UI - early - late, abs=1e-16)
    assert centre == pytest.approx(200e-12 + (late - early) / 2 + UI / 2, abs=1e-16)
    assert eye_width(times[::-1], UI) == pytest.approx((width, centre), abs=1e-16)


def test_eye_width_wraps_at_the_ui():
    times = np.array([3 * UI + 620e-12, 5 * UI + 5e-12, 8 * UI + 1e-12])
    width, centre = eye_width(times, UI)
    assert width == pytest.approx(UI - 10e-12, abs=1e-16)
    assert centre == pytest.approx(5e-12 + width / 2, abs=1e-16)


def test_eye_centre_wraps_into_range():
    times = np.array([UI + 300e-12, 2 * UI + 320e-12])
    width, centre = eye_width(times, UI)
    assert width == pytest.approx(UI - 20e-12, abs=1e-16)
    assert centre == pytest.approx(UI - 2.5e-12, abs=1e-16)
    assert 0 <= centre < UI


def test_eye_width_bad_input_raises():
    with pytest.raises(ValueError):
        eye_width([1e-9], UI)
    with pytest.raises(ValueError):
        eye_width([], UI)
    with pytest.raises(ValueError):
        eye_width([1e-9, 2e-9], 0.0)
    with pytest.raises(ValueError):
        eye_width([1e-9, np.inf], UI)


# WORD SAMPLING

def square_clock(t, period, high=1.8, edge=50e-12, first=1e-9):
    phase = np.mod(t - first, period)
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - period / 2) / edge + 0.5, 0, 1)
    wave = high * np.where(phase < period / 2 + edge, rise, 1 - fall)
    return np.where(t < first - edge / 2, 0.0, wave)


def held_bits(t, edges, words, high=1.8, delay=200e-12):
    """Bit waveforms that take words[k] at edges[k] + delay."""
    words = np.asarray(words)
    index = np.searchsorted(edges + delay, t, side="right") - 1
    values = np.where(index[:, None] >= 0, words[np.clip(index, 0, None)], 0)
    return [high * values[:, bit] for bit in range(words.shape[1])]


def test_sample_words_order_and_edge():
    period = 2.5e-9
    t = np.arange(0, 10.5e-9, 5e-12)
    clock = square_clock(t, period)
    edges = 1e-9 + period * np.arange(4)
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0],
             [1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 0, 0, 1, 0, 1, 1]]
    bits = held_bits(t, edges, words)

    # Sampling 1.2 ns after the rising edge sees the word launched at that edge.
    got = sample_words(t, clock, bits, 0.9, 1.2e-9)
    assert got == words

    # Sampling just before the next rising edge still sees the same word.
    assert sample_words(t, clock, bits, 0.9, 0.15e-9) == [[0] * 8] + words[:3]


def test_sample_words_undecided_raises():
    t = np.linspace(0, 4e-9, 401)
    clock = square_clock(t, 2e-9)
    with pytest.raises(ValueError):
        sample_words(t, clock, [np.full(t.size, 1.8), np.full(t.size, 0.9)], 0.9, 0.5e-9)


def test_sample_words_past_the_end_raises():
    t = np.linspace(0, 4e-9, 401)
    clock = square_clock(t, 2e-9)
    with pytest.raises(ValueError):
        sample_words(t, clock, [np.full(t.size, 1.8)], 0.9, 1.5e-9)


def test_sample_words_without_clock_raises():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        sample_words(t, np.zeros(t.size), [np.full(t.size, 1.8)], 0.9, 0.1e-9)


# BIT COMPARISON

def test_compare_bits_finds_offset_and_errors():
    sent = prbs7(127)
    received = np.concatenate([[1, 0, 1, 1, 0], sent, [0, 1]])
    for position in (2, 30, 90):
        received[5 + position] ^= 1
    result = compare_bits(sent, received, slice(16, 127))
    assert result == {"bit_errors": 2, "bits_compared": 111, "offset": 5}


def test_compare_bits_window_as_range():
    sent = prbs7(40)
    received = np.concatenate([np.zeros(3, dtype=int), sent])
    received[3 + 12] ^= 1
    assert compare_bits(sent, received, range(10, 20)) == {"bit_errors": 1, "bits_compared": 10, "offset": 3}


@pytest.mark.parametrize("first_errors, second_errors, best", [(3, 1, 60), (1, 3, 0)])
def test_compare_bits_picks_the_better_copy(first_errors, second_errors, best):
    sent = prbs7(60, seed=0x2B)
    first, second = sent.copy(), sent.copy()
    first[[5, 17, 40][:first_errors]] ^= 1
    second[[8, 22, 51][:second_errors]] ^= 1
    received = np.concatenate([first, second])
    result = compare_bits(sent, received, slice(None))
    assert result["offset"] == best
    assert result["bit_errors"] == min(first_errors, second_errors)


def test_compare_bits_bad_input_raises():
    sent = prbs7(20)
    with pytest.raises(ValueError):
        compare_bits(sent, sent[:15], slice(0, 20))
    with pytest.raises(ValueError):
        compare_bits(sent, sent, slice(5, 5))
    with pytest.raises(ValueError):
        compare_bits(sent, np.where(sent, 1.8, 0.0), slice(0, 10))
    with pytest.raises(ValueError):
        compare_bits(sent, sent, [0, 25])


# BURST FROM THE IDLE BUS

def test_transitions_count_the_idle_bus_on_both_sides():
    assert list(transitions([1, 0, 0, 1, 1])) == [0, 1, 3, 5]
    assert list(transitions([1, 1, 0])) == [0, 2]
    with pytest.raises(ValueError):
        transitions([1, 2, 0])


def test_wrap_keeps_the_sign():
    assert wrap(0.4 * UI, UI) == pytest.approx(0.4 * UI)
    assert wrap(0.6 * UI, UI) == pytest.approx(-0.4 * UI)
    assert wrap(-0.6 * UI, UI) == pytest.approx(0.4 * UI)
    assert wrap(-0.1 * UI, UI) == pytest.approx(-0.1 * UI)


START = 3.1e-9               # boundary 0's slot


def burst_crossings(bits, late_first=0.0, shifts=None):
    """Crossing times at each transition of bits, boundary k at START + k UI plus shifts[k]; the
    first edge out of the idle bus late_first later."""
    bounds = transitions(bits)
    shifts = np.zeros(len(bits) + 1) if shifts is None else np.asarray(shifts)
    times = START + bounds * UI + shifts[bounds]
    times[0] += late_first
    return bounds, times


def test_burst_edges_map_a_late_first_edge_to_boundary_zero():
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    bounds, times = burst_crossings(bits, late_first=0.4 * UI)
    result = burst_edges(times, bits, UI)
    assert list(result["slots"]) == list(bounds)
    assert np.allclose(result["edges"][bounds], times)
    assert np.all(np.isnan(np.delete(result["edges"], bounds)))
    assert result["missing"] == result["extra"] == 0
    # the crossings fill 0 to 0.4 UI, so their middle lies 0.2 UI after boundary 0's slot
    assert result["origin"] == pytest.approx(START + 0.2 * UI, abs=1e-15)


def test_burst_edges_count_a_swallowed_bit_and_a_glitch():
    bits = [1, 0, 1, 0, 0, 1, 1, 0]
    bounds, times = burst_crossings(bits)
    swallowed = np.delete(times, [2, 3])
    result = burst_edges(swallowed, bits, UI)
    assert result["missing"] == 2 and result["extra"] == 0
    assert np.isnan(result["edges"][2]) and np.isnan(result["edges"][3])
    glitch = np.sort(np.append(times, START + 6 * UI + 10e-12))
    result = burst_edges(glitch, bits, UI)
    assert result["missing"] == 0 and result["extra"] == 1


def test_burst_edges_refuse_bad_input():
    bits = [1, 0, 1, 0]
    _, times = burst_crossings(bits)
    with pytest.raises(ValueError, match="open on a 1"):
        burst_edges(times, [0, 1, 0, 1], UI)
    with pytest.raises(ValueError):
        burst_edges(times[::-1], bits, UI)
    with pytest.raises(ValueError):
        burst_edges(times[:1], bits, UI)
    with pytest.raises(ValueError):
        burst_edges(np.append(times, np.nan), bits, UI)


def test_sampled_bits_follow_the_origin():
    origin = START + 0.2 * UI
    instants = origin + np.array([-0.1, 0.5, 1.5, 7.9, 8.1]) * UI
    assert list(sampled_bits(instants, origin, UI, 8)) == [-1, 0, 1, 7, -1]


def test_bit_margins_of_a_narrow_first_bit():
    # bit 0 begins 150 ps late; each bit sampled 300 ps after its nominal start
    edges = START + np.arange(5) * UI
    edges[0] += 150e-12
    edges[2] = np.nan
    samples = START + np.arange(4) * UI + 300e-12
    left, right = bit_margins(edges, samples)
    assert left[0] == pytest.approx(150e-12) and left[1] == pytest.approx(300e-12)
    assert right[0] == pytest.approx(UI - 300e-12)
    assert np.isnan(left[2]) and np.isnan(right[1])
    assert smallest(left) == (pytest.approx(150e-12), 0)
    with pytest.raises(ValueError):
        bit_margins(edges[:-1], samples)


@pytest.mark.parametrize("values, index", [([-3.0, 5.0, 4.0], 0), ([4.0, 5.0, np.nan, -3.0], 3)])
def test_smallest_in_both_orders(values, index):
    assert smallest(values) == (min(v for v in values if not np.isnan(v)), index)


@pytest.mark.parametrize("values, expected", [([-30.0, 20.0, 5.0], (-30.0, 0)), ([5.0, 20.0, -30.0], (-30.0, 2)),
                                              ([30.0, -20.0], (30.0, 0)), ([-20.0, 30.0], (30.0, 1))])
def test_largest_magnitude_keeps_its_sign_in_both_orders(values, expected):
    assert largest_magnitude(values) == expected


def test_worst_picks_refuse_empty_input():
    with pytest.raises(ValueError):
        smallest([np.nan, np.nan])
    with pytest.raises(ValueError):
        largest_magnitude([])


def test_strobe_spacing_takes_the_next_odd_edge():
    even = np.array([1.0, 2.25, 3.5]) * 1e-9
    odd = np.array([0.4, 1.61, 2.9, 4.2]) * 1e-9
    assert strobe_spacing(even, odd) == pytest.approx(np.array([0.61, 0.65, 0.7]) * 1e-9)
    # swapped clocks give the other half of each period
    assert strobe_spacing(odd[1:3], even) == pytest.approx(np.array([0.64, 0.6]) * 1e-9)
    with pytest.raises(ValueError):
        strobe_spacing(even, odd[:2])
