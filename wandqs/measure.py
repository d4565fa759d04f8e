import math
from pathlib import Path

import numpy as np


# INPUT CHECKS

def _vector(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} points, expected {length}")
    return array


def _time(t):
    t = _vector("time", t)
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size and not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return array.astype(np.int8)


# PATTERN

def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1), each the feedback bit shifted into the state."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < 128:
        raise ValueError(f"seed must be a nonzero 7-bit state, got {seed:#x}")

    state = int(seed)
    bits = np.empty(n, dtype=np.int8)
    for k in range(n):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[k] = feedback
    return bits


# SIMULATOR OUTPUT

def read_wrdata(path, names):
    """Vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file at {path}")
    if isinstance(names, str):
        names = [names]

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise ValueError(f"{path} does not start with a time column")
    if len(set(header)) != len(header):
        raise ValueError(f"{path} repeats a vector name")

    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} has fewer than two rows")
    table = np.empty((len(rows), len(header)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number} has {len(fields)} columns, expected {len(header)}")
        try:
            table[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path} has time that does not increase")

    result = {"time": table[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path} has no vector {name}")
        result[name] = table[:, header.index(name.lower())]
    return result


# EDGES AND EYE

def crossings(t, v, level, edge="both"):
    """Times where v crosses level, linearly interpolated; edge is both, rising or falling."""
    t = _time(t)
    v = _vector("waveform", v, t.size)
    if edge not in ("both", "rising", "falling"):
        raise ValueError(f"edge must be both, rising or falling, got {edge!r}")

    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rising":
        index = index[above[index + 1]]
    elif edge == "falling":
        index = index[~above[index + 1]]

    # A sample exactly on the level counts as high.
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def eye_width(times, ui):
    """Largest circular gap between crossings folded at the UI, and its centre phase."""
    times = _vector("crossing times", times)
    if times.size < 2:
        raise ValueError("an eye needs at least two crossings")
    if not (math.isfinite(ui) and ui > 0):
        raise ValueError(f"UI must be positive, got {ui!r}")

    phase = np.sort(np.mod(times, ui))
    gaps = np.append(np.diff(phase), phase[0] + ui - phase[-1])
    widest = int(np.argmax(gaps))
    width = float(gaps[widest])
    centre = float(np.mod(phase[widest] + width / 2, ui))
    return width, centre


def paired_delays(starts, ends, expected):
    """Each end crossing less the start crossing nearest to it minus the expected delay."""
    starts = np.sort(np.asarray(starts, dtype=float))
    ends = np.asarray(ends, dtype=float)
    if starts.size == 0 or ends.size == 0:
        raise ValueError("no crossings to pair")
    delays = []
    for end in ends:
        index = int(np.argmin(np.abs(starts - (end - expected))))
        delays.append(end - starts[index])
    return np.array(delays)


# DELAY TABLES

def steps(delays):
    difference = np.diff(delays)
    return float(delays[-1] - delays[0]), float(difference.max()), int((difference < 0).sum())


# BURST FROM THE IDLE BUS

def wrap(value, period):
    """value folded into [-period / 2, period / 2)."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def transitions(bits):
    """Boundaries at which the level changes, the idle bus (0) taken before and after the bits.
    Boundary k begins bit k and ends bit k - 1; boundary len(bits) ends the last bit."""
    bits = _bits("bits", bits)
    return np.flatnonzero(np.diff(np.concatenate([[0], bits, [0]])) != 0)


def burst_edges(times, bits, ui):
    """The slicer-input crossing at each bit boundary of a burst that leaves the idle bus on a 1.

    times are the crossings from the burst's first edge on. Each goes to the boundary nearest to it
    in the frame of the burst's own eye, because its crossings fill less than a UI however late the
    first edge is, and the first crossing is boundary 0. Returns edges (one a boundary, NaN where none
    landed), slots (each crossing's boundary), origin (where boundary 0's crossings centre), missing
    (transitions with no crossing) and extra (crossings on a boundary with no transition, or a second
    crossing on one).
    """
    bits = _bits("bits", bits)
    if bits.size == 0 or bits[0] != 1:
        raise ValueError("a burst from the idle bus must open on a 1")
    times = _vector("crossing times", times)
    if np.any(np.diff(times) <= 0):
        raise ValueError("crossing times do not increase")
    width, centre = eye_width(times, ui)

    middle = centre + ui / 2
    slots = np.round((times - middle) / ui).astype(int)
    origin = middle + slots[0] * ui
    slots -= slots[0]

    expected = np.zeros(bits.size + 1, dtype=bool)
    expected[transitions(bits)] = True
    edges = np.full(bits.size + 1, np.nan)
    extra = 0
    for time, slot in zip(times, slots):
        if slot > bits.size or not expected[slot] or not np.isnan(edges[slot]):
            extra += 1
            continue
        edges[slot] = time
    missing = int(np.count_nonzero(expected & np.isnan(edges)))
    return {"edges": edges, "slots": slots, "origin": float(origin), "missing": missing, "extra": extra}


def sampled_bits(instants, origin, ui, count):
    """The bit of a burst that each sampling instant falls in, -1 outside bits 0 to count - 1. Bit k
    runs from origin + k UI to origin + (k + 1) UI, origin being the middle of the first edge's
    crossings as burst_edges gives it."""
    instants = _vector("sampling instants", instants)
    index = np.floor((instants - origin) / ui).astype(int)
    return np.where((index >= 0) & (index < count), index, -1)


def bit_margins(edges, samples):
    """Each bit's left margin (its instant less the crossing that begins it) and right margin (the
    crossing that ends it less its instant); NaN where the boundary has no crossing or the bit no
    instant."""
    edges = np.asarray(edges, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if edges.ndim != 1 or samples.ndim != 1 or edges.size != samples.size + 1:
        raise ValueError(f"{samples.size} bits need {samples.size + 1} boundaries, got {edges.size}")
    return samples - edges[:-1], edges[1:] - samples


def smallest(values):
    """The smallest value that is not NaN, and its index (the first on a tie)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.any(~np.isnan(values)):
        raise ValueError("no value to take the smallest of")
    index = int(np.nanargmin(values))
    return float(values[index]), index


def largest_magnitude(values):
    """The value of largest magnitude with its sign, and its index (the first on a tie)."""
    values = _vector("values", values)
    if values.size == 0:
        raise ValueError("no value to take the largest of")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def strobe_spacing(even, odd):
    """For each even rising edge, the first odd rising edge after it less that edge."""
    even = _vector("even edges", even)
    odd = np.sort(_vector("odd edges", odd))
    after = np.searchsorted(odd, even, side="right")
    if even.size == 0 or np.any(after >= odd.size):
        raise ValueError("an even edge has no odd edge after it")
    return odd[after] - even


# SAMPLING AND COMPARISON

def sample_words(t, clock, bits, threshold, delay):
    """One word per rising clock crossing, sampling every bit waveform at the crossing plus delay."""
    t = _time(t)
    clock = _vector("clock", clock, t.size)
    waves = [_vector(f"bit {k}", wave, t.size) for k, wave in enumerate(bits)]
    if not waves:
        raise ValueError("no bit waveforms given")
    if not (math.isfinite(threshold) and threshold > 0):
        raise ValueError(f"threshold must be positive, got {threshold!r}")
    if not math.isfinite(delay):
        raise ValueError(f"delay must be finite, got {delay!r}")

    edges = crossings(t, clock, threshold, edge="rising")
    if edges.size == 0:
        raise ValueError("the clock never rises through the threshold")

    # Levels between 30 % and 70 % of the swing are undecided.
    low, high = 0.6 * threshold, 1.4 * threshold
    words = []
    for edge in edges:
        when = edge + delay
        if when < t[0] or when > t[-1]:
            raise ValueError(f"sample time {when:.4g} s lies outside the waveform")
        word = []
        for k, wave in enumerate(waves):
            value = float(np.interp(when, t, wave))
            if low < value < high:
                raise ValueError(f"bit {k} is undecided ({value:.3g} V) at {when:.4g} s")
            word.append(int(value >= high))
        words.append(word)
    return words


def compare_bits(sent, received, window):
    """Bit errors over sent[window] at the offset into received that matches best."""
    sent = _bits("sent bits", sent)
    received = _bits("received bits", received)
    if isinstance(window, slice):
        positions = np.arange(sent.size)[window]
    else:
        positions = np.asarray(window)
        if positions.ndim != 1 or not np.issubdtype(positions.dtype, np.integer):
            raise ValueError("window must be a slice or a sequence of bit positions")
        if positions.size and (positions.min() < 0 or positions.max() >= sent.size):
            raise ValueError("window reaches outside the sent bits")
    if positions.size == 0:
        raise ValueError("window holds no bits")

    last = int(positions.max())
    offsets = received.size - last
    if offsets < 1:
        raise ValueError(f"received stream of {received.size} bits is too short for the window")

    errors = [int(np.count_nonzero(received[k + positions] != sent[positions])) for k in range(offsets)]
    best = int(np.argmin(errors))
    return {"bit_errors": errors[best], "bits_compared": int(positions.size), "offset": best}
