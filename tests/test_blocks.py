import os
import types
from pathlib import Path

import numpy as np
import pytest

from wandqs import anchoring, blocks, decks, front_end, measure, spice, strobe_path
from wandqs.spice import MEASURE, SimulationError

UI = 625e-12
VDD = 1.8


def clock(time, first, period, high=None, vdd=VDD, edge=20e-12):
    """Square wave with linear edges, rising at first + k period, high for `high`."""
    high = period / 2 if high is None else high
    phase = np.mod(time - first, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    level = np.where(time < first, 0.0, rising - falling)
    return vdd * level


# PAIRING
def test_paired_delays_takes_the_start_nearest_the_expected_delay():
    starts = np.arange(10) * 1.25e-9
    ends = starts[3:6] + 1.30e-9
    # a 1.3 ns delay is more than one period, and the expected delay picks the right edge
    assert measure.paired_delays(starts, ends, 1.25e-9) == pytest.approx(np.full(3, 1.30e-9))
    assert measure.paired_delays(starts, ends, 0.0) == pytest.approx(np.full(3, 0.05e-9))


def test_paired_delays_without_edges_fails():
    with pytest.raises(ValueError):
        measure.paired_delays([], [1e-9], 0.0)


def test_steps_of_a_line_with_one_backward_step():
    delays = np.array([0.0, 10.0, 30.0, 25.0, 40.0]) * 1e-12
    span, largest, negative = measure.steps(delays)
    assert span == pytest.approx(40e-12)
    assert largest == pytest.approx(20e-12)
    assert negative == 1


# RANGE TRIM
def test_falling_anchor_offset_counts_from_the_edge_that_entered_the_line():
    time = np.arange(0, 12e-9, 2e-12)
    period = 2 * UI
    line = 0.6e-9
    offset = 25e-12
    entered = 0.5e-9 + 0.15e-9
    waves = {"time": time, "clk_e": clock(time, entered + line + offset, period),
             "reference": clock(time, entered + period / 2, period)}
    env = types.SimpleNamespace(vdd=VDD)
    assert strobe_path.anchor_offset(env, waves, line, 3e-9, UI) == pytest.approx(offset, abs=1e-12)
    assert strobe_path.anchor_offset(env, waves, line, 3e-9, 0.0) == pytest.approx(offset - UI, abs=1e-12)


def test_anchor_offset_is_what_lies_beyond_the_line():
    time = np.arange(0, 12e-9, 2e-12)
    period = 2 * UI
    line = 1.2e-9
    offset = 40e-12
    reference = clock(time, 0.5e-9 + 0.15e-9, period)
    clk_e = clock(time, 0.5e-9 + 0.15e-9 + line + offset, period)
    waves = {"time": time, "clk_e": clk_e, "reference": reference}
    assert strobe_path.anchor_offset(types.SimpleNamespace(vdd=VDD), waves, line, 3e-9) == pytest.approx(offset, abs=1e-12)
    # the sign follows the clock, not the order of the arguments
    late_reference = {"time": time, "clk_e": clk_e, "reference": clock(time, 0.5e-9 + 0.15e-9 + 2 * offset, period)}
    assert strobe_path.anchor_offset(types.SimpleNamespace(vdd=VDD), late_reference, line, 3e-9) == pytest.approx(-offset, abs=1e-12)


# RECEIVER PATH
def receiver_record(rise, fall, extra=0.0):
    """PRBS7 at the pad and the slicer input behind it by rise or fall, plus extra for each bit of
    the run before the edge."""
    time = np.arange(0, 100e-9, 2e-12)
    start = 1e-9
    bits = np.concatenate([[0], measure.prbs7(127, 0x7F), [0]])
    pad = np.zeros_like(time)
    slicer = -np.ones_like(time)
    run = 1
    delays = []
    for index in range(1, bits.size):
        edge = start + (index - 1) * UI
        pad[time >= edge] = 0.4 * bits[index]
        if bits[index] == bits[index - 1]:
            run += 1
            continue
        delay = (rise if bits[index] else fall) + extra * run
        slicer[time >= edge + delay] = 1.0 if bits[index] else -1.0
        delays.append((bits[index], edge, delay))
        run = 1
    return {"time": time, "dq": pad, "slice": slicer}, delays


def settled_delays(record, after=5e-9):
    result = front_end.burst_delays(record, 0.2, after, UI)
    return result["rx_delay_rise"], result["rx_delay_fall"]


def test_burst_delays_gives_rise_and_fall_apart():
    record, _ = receiver_record(1.30e-9, 1.42e-9)
    assert settled_delays(record) == pytest.approx((1.30e-9, 1.42e-9), abs=3e-12)
    record, _ = receiver_record(1.42e-9, 1.30e-9)
    assert settled_delays(record) == pytest.approx((1.42e-9, 1.30e-9), abs=3e-12)


def test_burst_delays_is_the_median_over_the_edges_after_the_start():
    record, delays = receiver_record(1.30e-9, 1.42e-9, extra=4e-12)
    after = 5e-9
    rise = np.median([delay for high, edge, delay in delays if high and edge > after])
    fall = np.median([delay for high, edge, delay in delays if not high and edge > after])
    assert settled_delays(record, after) == pytest.approx((rise, fall), abs=3e-12)


def slowed(record, delays, index, extra):
    """The record with the slicer edge of delays[index] moved extra later."""
    time = record["time"]
    _, edge, delay = delays[index]
    level = record["slice"][np.searchsorted(time, edge + delay + 1e-12)]
    record["slice"][(time >= edge + delay) & (time < edge + delay + extra)] = -level
    return record


def test_burst_delays_leaves_a_slow_first_edge_out_of_the_medians_only():
    record, delays = receiver_record(1.30e-9, 1.42e-9)
    assert delays[0][1] < 5e-9
    record = slowed(record, delays, 0, 200e-12)
    result = front_end.burst_delays(record, 0.2, 5e-9, UI)
    assert (result["rx_delay_rise"], result["rx_delay_fall"]) == pytest.approx((1.30e-9, 1.42e-9), abs=3e-12)
    assert result["rx_rise_delays"][0] == pytest.approx(1.50e-9, abs=3e-12)
    assert result["rx_rise_delays"][1:] == pytest.approx([1.30e-9] * (len(result["rx_rise_delays"]) - 1), abs=3e-12)
    assert result["rx_fall_delays"] == pytest.approx([1.42e-9] * len(result["rx_fall_delays"]), abs=3e-12)


@pytest.mark.parametrize("sense, index", [("fall", 0), ("rise", 5), ("fall", 30)])
def test_burst_delays_by_position_from_the_first_bit(sense, index):
    """PRBS7 from seed 0x7F starts on six 0s after the idle line, so its first 1 is position 0.
    One slow edge, early or late in the burst, shows at its own position and nowhere else."""
    record, delays = receiver_record(1.30e-9, 1.42e-9, extra=3e-12)
    bits = np.concatenate([measure.prbs7(127, 0x7F), [0]])
    first = int(np.argmax(bits))
    starts = [position for position in range(first, bits.size) if bits[position] != bits[position - 1]]
    high = 1 if sense == "rise" else 0
    edges = [number for number, (level, _, _) in enumerate(delays) if level == high]
    record = slowed(record, delays, edges[index], 100e-12)
    result = front_end.burst_delays(record, 0.2, 60e-9, UI)
    positions = [position - first for position in starts if bits[position] == high]
    assert result[f"rx_{sense}_positions"] == positions
    expected = [delays[number][2] + (100e-12 if count == index else 0.0) for count, number in enumerate(edges)]
    assert result[f"rx_{sense}_delays"] == pytest.approx(expected, abs=3e-12)


def test_burst_delays_from_a_falling_first_edge_fails():
    record, _ = receiver_record(1.3e-9, 1.3e-9)
    record["dq"] = 0.4 - record["dq"]
    record["slice"] = -record["slice"]
    with pytest.raises(SimulationError, match="does not start"):
        front_end.burst_delays(record, 0.2, 5e-9, UI)


def test_burst_delays_with_a_slow_settled_edge_fails():
    record, delays = receiver_record(1.30e-9, 1.42e-9)
    index = next(number for number, (_, edge, _) in enumerate(delays) if edge > 20e-9)
    with pytest.raises(SimulationError, match="do not agree"):
        front_end.burst_delays(slowed(record, delays, index, 200e-12), 0.2, 5e-9, UI)


def test_burst_delays_with_a_missing_slicer_edge_fails():
    record, delays = receiver_record(1.3e-9, 1.3e-9)
    _, edge, delay = delays[10]
    time = record["time"]
    record["slice"][(time >= edge + delay) & (time < delays[11][1] + delays[11][2])] *= -1
    with pytest.raises(SimulationError):
        front_end.burst_delays(record, 0.2, 5e-9, UI)


def test_burst_delays_with_an_inverted_slicer_fails():
    record, _ = receiver_record(1.3e-9, 1.3e-9)
    record["slice"] = -record["slice"]
    with pytest.raises(SimulationError):
        front_end.burst_delays(record, 0.2, 5e-9, UI)


# CHANNEL
def test_pulse_record_starts_at_the_launch_and_drops_the_baseline():
    time = np.arange(0, 10e-9, 1e-12)
    level = 0.01 + 0.3 * ((time > 1.4e-9) & (time < 2.0e-9))
    step, length = 5e-12, 6e-9
    pulse = front_end.pulse_record({"time": time, "dq": level}, 1e-9, length, step)
    assert pulse.size == round(length / step)
    assert pulse[0] == pytest.approx(0.0)
    assert np.argmax(pulse > 0.15) * step == pytest.approx(0.4e-9, abs=step)


def test_pulse_record_shorter_than_its_window_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(SimulationError):
        front_end.pulse_record({"time": time, "dq": np.zeros_like(time)}, 1e-9, 6e-9, 5e-12)


# DAC AND LINE
def test_dac_fit_leaves_out_the_second_solution():
    codes = np.arange(0, 256, 5)
    currents = 33e-6 + 0.12e-6 * codes
    currents[[3, 17]] = 1.99e-3
    offset, slope = strobe_path.dac_fit(codes, currents)
    assert offset == pytest.approx(33e-6, rel=1e-6)
    assert slope == pytest.approx(0.12e-6, rel=1e-6)


@pytest.mark.parametrize("currents", [
    33e-6 - 0.12e-6 * np.arange(0, 256, 5),                      # falls with the trim
    33e-6 + 1e-9 * np.arange(0, 256, 5) ** 2,                     # bent
    np.where(np.arange(0, 256, 5) % 3 == 0, 33e-6, 1.99e-3),      # mostly the wrong solution
])
def test_dac_fit_refuses_a_bad_table(currents):
    with pytest.raises(SimulationError):
        strobe_path.dac_fit(np.arange(0, 256, 5), currents)


def test_dc_table_garbled_fails(tmp_path):
    (tmp_path / "dac_base.txt").write_text(" v-sweep i(vmeter)\n 0 1e-5\n 5 oops\n")
    with pytest.raises(SimulationError):
        strobe_path.dc_table(types.SimpleNamespace(folder=tmp_path), "dac_base")


def test_dc_table_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        strobe_path.dc_table(types.SimpleNamespace(folder=tmp_path), "dac_base")


def test_anchor_trims_put_the_codes_on_one_and_two_ui():
    base = np.array([30e-6, 0.2e-6])
    lsb = np.array([0.3e-6, 4e-9])
    currents = np.geomspace(20e-6, 400e-6, 30)
    constant = 1250e-12 * 60e-6          # 1/I line: 2 UI at 60 uA
    trim_base, trim_fs = strobe_path.anchor_trims(base, lsb, currents, constant / currents, UI)
    assert trim_base == 150             # 30 + 0.2 * 150 = 60 uA
    full = 30e-6 + 0.2e-6 * trim_base + 63 * (0.3e-6 + 4e-9 * trim_fs)
    assert constant / full == pytest.approx(UI, rel=0.01)


def test_anchor_trims_with_an_offset_hold_the_line_short():
    base = np.array([30e-6, 0.2e-6])
    lsb = np.array([0.3e-6, 4e-9])
    currents = np.geomspace(20e-6, 400e-6, 30)
    constant = 1250e-12 * 60e-6
    offset = 40e-12
    trim_base, trim_fs = strobe_path.anchor_trims(base, lsb, currents, constant / currents + offset, UI)
    assert constant / (30e-6 + 0.2e-6 * trim_base) == pytest.approx(2 * UI - offset, abs=3e-12)
    full = 30e-6 + 0.2e-6 * trim_base + 63 * (0.3e-6 + 4e-9 * trim_fs)
    assert constant / full == pytest.approx(UI - offset, abs=3e-12)


def test_line_table_with_a_slipped_edge_fails():
    currents = np.geomspace(30e-6, 150e-6, 8)
    delays = 75e-15 / currents
    strobe_path.check_line_table(currents, delays)
    delays[2] += 2 * UI
    with pytest.raises(SimulationError):
        strobe_path.check_line_table(currents, delays)


def test_pick_delays_follows_the_line_across_a_slipped_edge():
    period = 2 * UI
    currents = np.geomspace(30e-6, 150e-6, 8)
    delays = 50e-15 / currents
    # the slow end slipped by one edge, so its middle candidate is a period short
    candidates = np.stack([delays - period, delays, delays + period], axis=1)
    candidates[:2] = np.stack([delays[:2] - 2 * period, delays[:2] - period, delays[:2]], axis=1)
    assert strobe_path.pick_delays(currents, candidates, period) == pytest.approx(delays)
    assert strobe_path.pick_delays(currents[::-1], candidates[::-1], period) == pytest.approx(delays[::-1])


def settling_line(step, settle_ps=20.0, tau=1e-9, period=2 * UI, stop=40e-9, before=1000e-12, after=1000e-12):
    """Input edges a period apart from 1 ns and a delay that steps at step and settles exponentially."""
    starts = 1e-9 + np.arange(int((stop - 1e-9) / period)) * period
    delays = np.where(starts < step, before,
                      after + settle_ps * 1e-12 * np.exp(-np.clip(starts - step, 0, None) / tau))
    return starts, delays


def test_settling_time_is_the_first_edge_that_stays_within_a_ps():
    # 20 ps decaying with 1 ns is within 1 ps from 3.0 ns; edges enter 0.25 ns after the step and
    # every 1.25 ns, so the one at 4.0 ns is the first inside the band
    step = 10.75e-9
    starts, delays = settling_line(step)
    settle, settled = strobe_path.settling_time(starts, delays, step, 40e-9)
    assert settle == pytest.approx(4.0e-9)
    assert settled == pytest.approx(1000e-12, abs=1e-15)


def test_settling_time_of_a_line_that_never_leaves_the_band_is_zero():
    starts, delays = settling_line(10e-9, settle_ps=0.5)
    assert strobe_path.settling_time(starts, delays, 10e-9, 40e-9)[0] == 0.0


def test_settling_time_counts_an_edge_that_leaves_the_band_again():
    starts, delays = settling_line(10e-9, settle_ps=0.0)
    delays = delays.copy()
    late = np.flatnonzero(starts > 16e-9)[0]
    delays[late] += 2e-12
    assert strobe_path.settling_time(starts, delays, 10e-9, 40e-9)[0] == pytest.approx(starts[late + 1] - 10e-9)


def test_settling_time_still_moving_at_the_next_step_fails():
    starts, delays = settling_line(10e-9, tau=20e-9)
    with pytest.raises(ValueError):
        strobe_path.settling_time(starts, delays, 10e-9, 30e-9)


def line_record(delays, period=2 * UI, first=1e-9, step=1e-12):
    """Differential input clock and a line output whose k-th rising edge comes delays[k] after the
    input's; falling edges follow the rising ones by half a period."""
    stop = first + len(delays) * period + 2e-9
    time = np.arange(0, stop, step)
    line_in = clock(time, first, period)
    out = np.zeros_like(time)
    for index, delay in enumerate(delays):
        rise = first + index * period + delay
        out += clock(time, rise, 10 * stop, high=period / 2) * ((time >= rise) & (time < rise + period))
    return {"time": time, "in": line_in, "in_b": VDD - line_in, "line_p": out, "line_n": VDD - out}


def test_edge_delays_pairs_the_kth_output_edge_with_the_kth_input_edge():
    # a delay beyond one period must still pair with its own input edge
    delays = np.array([1300, 1300, 1310, 1320, 1330, 1330]) * 1e-12
    starts, read = strobe_path.edge_delays(line_record(delays), "rising")
    assert read == pytest.approx(delays[:read.size], abs=0.2e-12)
    assert starts[0] == pytest.approx(1e-9 + 10e-12, abs=1e-12)


def test_edge_delays_of_a_line_that_stopped_fails():
    record = line_record(np.full(8, 600e-12))
    record["line_p"] = np.where(record["time"] > 5e-9, 0.0, record["line_p"])
    record["line_n"] = VDD - record["line_p"]
    with pytest.raises(SimulationError):
        strobe_path.edge_delays(record, "rising")


def test_sweep_reads_take_the_read_edge_after_each_step():
    period = 2 * UI
    hold = strobe_path.SWEEP_HOLD * period
    times, stop = strobe_path.sweep_schedule(types.SimpleNamespace(ui=UI), [0, 1, 2])
    assert times[1] == pytest.approx(1e-9 + 2 * hold + period / 4)
    starts = 1e-9 + np.arange(int((stop - 1e-9) / period)) * period
    delays = np.full(starts.size, 700e-12)
    delays[starts > times[1]] = 710e-12
    delays[starts > times[2]] = 720e-12
    # the edge right after the second step is still moving, the read edges are not
    delays[np.flatnonzero(starts > times[1])[0]] = 705e-12
    reads, changes = strobe_path.sweep_reads(starts, delays, times, stop, hold)
    assert reads == pytest.approx([700e-12, 710e-12, 720e-12])
    assert changes == pytest.approx([0, 0, 0], abs=1e-18)
    read = np.flatnonzero(starts > times[1])[strobe_path.SWEEP_READ - 1]
    assert starts[read] - times[1] == pytest.approx((strobe_path.SWEEP_READ - 0.25) * period)


def test_trim_fit_sign_and_offset():
    trims = np.array(front_end.RX_TRIMS)
    thresholds = 0.203 - 3.9e-3 * (trims - 16)
    step, offset = front_end.trim_fit(trims, thresholds, 0.2)
    assert step == pytest.approx(3.9e-3)
    assert offset == pytest.approx(3e-3)
    step, _ = front_end.trim_fit(trims, 0.2 + 3.9e-3 * (trims - 16), 0.2)
    assert step == pytest.approx(-3.9e-3)


# STROBE TIMING
def strobe_record(env, schedule, delays):
    """Edges of every stage of the strobe path, each the stage before plus its delay."""
    time = np.arange(0, schedule.stop, 2e-12)
    period = 2 * UI
    record = {"time": time}
    # clock() crosses mid-rail half its 20 ps edge after it starts
    moment = schedule.first_bit + delays["flight"] - 10e-12
    pad = clock(time, moment, period) * (time > moment - 1e-12)
    record["dqs_t"], record["dqs_c"] = pad, VDD - pad
    for stage, delay in (("rx", delays["arrival"]), ("gate", delays["to_line"] - delays["arrival"]),
                         ("line", delays["line"])):
        moment += delay
        wave = clock(time, moment, period)
        record[f"{stage}_p"], record[f"{stage}_n"] = wave, VDD - wave
    moment += delays["c2c"]
    record["clk_e"] = clock(time, moment, period)
    record["clk_o"] = clock(time, moment + UI + delays["duty"], period)
    # calibration: reference replica edges and clk_e behind them by the line and the offset
    calibration = time < schedule.cal_end
    reference = clock(time, 0.2e-9, period)
    record["reference"] = np.where(calibration, reference, 0.0)
    record["clk_e"] = np.where(calibration, clock(time, 0.2e-9 + delays["line_63"] + delays["offset"], period),
                               np.where(time < schedule.first_bit, 0.0, record["clk_e"]))
    opened = schedule.command + strobe_path.STROBE_GATE_CODE * UI + delays["latency"]
    record["gate_open"] = VDD * (time > opened)
    record["pre"] = VDD * (time > opened)
    return record


def test_strobe_figures_recover_every_delay():
    env = types.SimpleNamespace(ui=UI, vdd=VDD)
    schedule = strobe_path.StrobeSchedule(env)
    delays = {"flight": 0.40e-9, "arrival": 0.2e-9, "to_line": 0.42e-9, "line": 0.83e-9, "c2c": 0.35e-9,
              "duty": -40e-12, "line_63": 1.25e-9, "offset": 25e-12, "latency": 0.7e-9}
    record = strobe_record(env, schedule, delays)
    # the DQ edge 70 ps behind the pair's own flight adds to nothing but the strobe delays from the pad
    figures = strobe_path.strobe_figures(env, record, schedule, 1.25e-9, 0.8e-9, edge_delay=0.47e-9)
    assert figures["dqs_flight"] == pytest.approx(0.40e-9, abs=2e-12)
    assert figures["strobe_arrival"] == pytest.approx(0.2e-9 - 70e-12, abs=2e-12)
    assert figures["strobe_to_line"] == pytest.approx(0.42e-9 - 70e-12, abs=2e-12)
    assert figures["line_in_situ"] == pytest.approx(0.83e-9, abs=2e-12)
    assert figures["line_excess"] == pytest.approx(30e-12, abs=2e-12)
    assert figures["c2c_delay"] == pytest.approx(0.35e-9, abs=2e-12)
    assert figures["duty_error"] == pytest.approx(-40e-12, abs=2e-12)
    assert figures["path_offset"] == pytest.approx(25e-12, abs=2e-12)
    assert figures["gate_latency"] == pytest.approx(0.7e-9, abs=2e-12)
    assert figures["gate_pre"] == 1


def pulse_train(time, rises, high, vdd=VDD, edge=20e-12):
    """High pulses of width high from each rise, with clock()'s linear edges."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - high) / edge, 0, 1)
    return vdd * level


STROBE_DELAYS = {"flight": 0.40e-9, "arrival": 0.2e-9, "to_line": 0.42e-9, "line": 0.83e-9, "c2c": 0.35e-9,
                 "duty": -40e-12, "line_63": 1.25e-9, "offset": 25e-12, "latency": 0.7e-9}


@pytest.mark.parametrize("errors", [{0: 50e-12, 1: -30e-12}, {1: 12e-12, 2: -20e-12, 31: 9e-12}])
def test_strobe_figures_give_each_first_edge_against_its_settled_instant(errors):
    env = types.SimpleNamespace(ui=UI, vdd=VDD)
    schedule = strobe_path.StrobeSchedule(env)
    delays = STROBE_DELAYS
    record = strobe_record(env, schedule, delays)
    time = record["time"]
    period = 2 * UI
    # clock() crosses mid-rail 10 ps after it starts, and so does pulse_train
    settled = schedule.first_bit + delays["flight"] + delays["to_line"] + delays["line"] + delays["c2c"] - 10e-12
    for name, shift in (("clk_e", 0.0), ("clk_o", UI + delays["duty"])):
        count = strobe_path.STROBE_BITS // 2 + 2
        edges = [settled + shift + k * period + errors.get(2 * k + (name == "clk_o"), 0.0) for k in range(count)]
        read = time >= schedule.first_bit
        record[name] = np.where(read, pulse_train(time, edges, UI), record[name])
    figures = strobe_path.strobe_figures(env, record, schedule, 1.25e-9, 0.8e-9, edge_delay=0.47e-9)
    expected = [errors.get(k, 0.0) for k in range(2 * strobe_path.STROBE_PERIODS)]
    assert figures["edge_error"] == pytest.approx(expected, abs=2e-12)
    assert figures["c2c_delay"] == pytest.approx(0.35e-9, abs=2e-12)
    assert figures["duty_error"] == pytest.approx(-40e-12, abs=2e-12)


def test_strobe_figures_with_a_missing_first_edge_fail():
    env = types.SimpleNamespace(ui=UI, vdd=VDD)
    schedule = strobe_path.StrobeSchedule(env)
    record = strobe_record(env, schedule, STROBE_DELAYS)
    time = record["time"]
    first = schedule.first_bit + 0.4e-9 + 0.42e-9 + 0.83e-9 + 0.35e-9 + UI - 40e-12
    record["clk_o"] = np.where((time > first - UI / 2) & (time < first + UI + 30e-12), 0.0, record["clk_o"])
    with pytest.raises(SimulationError, match="clk_o"):
        strobe_path.strobe_figures(env, record, schedule, 1.25e-9, 0.8e-9, 0.47e-9)


@pytest.mark.parametrize("latency", [2.8e-9, -1.5e-9])
def test_strobe_figures_with_a_gate_open_outside_the_preamble_fail(latency):
    env = types.SimpleNamespace(ui=UI, vdd=VDD)
    schedule = strobe_path.StrobeSchedule(env)
    record = strobe_record(env, schedule, dict(STROBE_DELAYS, latency=latency))
    with pytest.raises(SimulationError, match="preamble"):
        strobe_path.strobe_figures(env, record, schedule, 1.25e-9, 0.8e-9, 0.47e-9)


def test_strobe_deck_runs_the_lane_preamble_with_the_gate_inside_it():
    """The lane's static preamble is 2 tCK; the gate code at 2.5 ns opens 1.6 to 1.7 ns into it with
    the gate latency, DQS flight and strobe arrival of the parameter sets from the CI run of b7a93b0
    at tt, ss and ff."""
    schedule = strobe_path.StrobeSchedule(types.SimpleNamespace(ui=UI))
    assert schedule.first_bit - schedule.preamble == pytest.approx(4 * UI)
    for latency, arrival in ((1.615e-9, 0.601e-9), (1.726e-9, 0.644e-9), (1.537e-9, 0.560e-9)):
        opened = strobe_path.STROBE_GATE_CODE * UI + latency - (strobe_path.STROBE_TDQSCK + arrival)
        assert 0.25 * 2 * UI < opened < 1.75 * 2 * UI


def test_strobe_figures_with_a_gate_that_never_opens_fails():
    env = types.SimpleNamespace(ui=UI, vdd=VDD)
    schedule = strobe_path.StrobeSchedule(env)
    delays = {"flight": 0.40e-9, "arrival": 0.2e-9, "to_line": 0.42e-9, "line": 0.83e-9, "c2c": 0.35e-9,
              "duty": 0.0, "line_63": 1.25e-9, "offset": 0.0, "latency": 0.7e-9}
    record = strobe_record(env, schedule, delays)
    record["gate_open"] = np.zeros_like(record["time"])
    with pytest.raises(SimulationError, match="gate"):
        strobe_path.strobe_figures(env, record, schedule, 1.25e-9, 0.8e-9, 0.47e-9)


# PARAMETERS
def synthetic_figures():
    victim = np.concatenate([np.zeros(50), np.full(125, 0.3), np.zeros(300)])
    return {
        "temp": 25.0, "pulse": (5e-12, victim, np.zeros_like(victim)), "pad_low": 0.0, "pad_high": 0.39,
        "vref_levels": 0.08 + 0.004 * np.arange(64),
        "receiver": {"thresholds": 0.2 - 3.9e-3 * (np.array(front_end.RX_TRIMS) - 16), "vref": 0.2, "gain": 100.0},
        "slicer": (-8e-12, 38e-12), "comparator": (-2e-12, -1e-12),
        "deskew": 0.6e-9 + 7e-12 * np.arange(64), "rx_delay_rise": 1.39e-9, "rx_delay_fall": 1.41e-9,
        "rx_rise_positions": [0.0, 6.0], "rx_rise_delays": [1.6e-9, 1.42e-9], "rx_fall_positions": [1.0],
        "rx_fall_delays": [1.38e-9],
        "line_current": np.geomspace(33e-6, 150e-6, 16), "dac_base": np.array([33e-6, 0.12e-6]),
        "dac_lsb": np.array([0.32e-6, 4e-9]),
        "strobe": {"strobe_to_line": 0.42e-9, "line_excess": 12e-12, "c2c_delay": 0.35e-9, "duty_error": -50e-12,
                   "path_offset": 15e-12, "gate_latency": 0.7e-9, "strobe_arrival": 0.2e-9,
                   "edge_error": [52e-12, -35e-12, 10e-12]},
    }


def test_parameters_map_the_block_figures():
    pytest.importorskip("wandqs.model")
    figures = synthetic_figures()
    figures["line_delay"] = 53e-15 / figures["line_current"]
    env = types.SimpleNamespace(ui=UI, vdd=VDD)
    params = blocks.parameters(env, figures)
    assert params.aperture_centre == pytest.approx(23e-12)
    assert params.aperture_width == pytest.approx(30e-12)
    assert params.rx_trim_step == pytest.approx(3.9e-3)
    assert params.slicer_offset == pytest.approx(0.0, abs=1e-9)
    assert (params.cmp_offset, params.cmp_offset_fall) == (-2e-12, -1e-12)
    assert params.path_offset == params.path_offset_fall == pytest.approx(15e-12)
    assert params.duty_error == pytest.approx(-50e-12)
    assert params.strobe_to_line == pytest.approx(0.432e-9)
    assert params.temp == 25.0
    assert params.rx_rise_positions.tolist() == [0.0, 6.0] and params.rx_rise_delays.tolist() == [1.6e-9, 1.42e-9]
    assert params.rx_fall_positions.tolist() == [1.0] and params.rx_fall_delays.tolist() == [1.38e-9]
    assert params.strobe_edge_error.tolist() == [52e-12, -35e-12, 10e-12]


def test_parameters_without_the_data_path_leave_it_unmeasured():
    figures = synthetic_figures()
    figures["line_delay"] = 53e-15 / figures["line_current"]
    for name in front_end.RECEIVER_FIELDS:
        del figures[name]
    params = blocks.parameters(types.SimpleNamespace(ui=UI, vdd=VDD), figures)
    assert np.isnan(params.rx_delay_rise) and np.isnan(params.rx_delay_fall)
    assert params.rx_rise_positions.size == params.rx_fall_delays.size == 0


def test_parameters_with_a_missing_figure_fail():
    figures = synthetic_figures()
    with pytest.raises(KeyError):
        blocks.parameters(types.SimpleNamespace(ui=UI, vdd=VDD), figures)


def test_second_temperature_stays_inside_the_range():
    assert blocks.second_temperature(25) == 35
    assert blocks.second_temperature(105) == 95
    assert blocks.second_temperature(-20) == -10


def test_d_offset_is_strobe_less_dq():
    from wandqs import blocks_bench

    params = types.SimpleNamespace(strobe_to_line=0.35e-9, c2c_delay=0.35e-9, rx_delay_rise=1.38e-9,
                                   rx_delay_fall=1.42e-9)
    assert blocks_bench.d_offset(params, 0.6e-9) == pytest.approx(-0.1e-9)
    late = types.SimpleNamespace(**{**vars(params), "strobe_to_line": 0.55e-9})
    assert blocks_bench.d_offset(late, 0.6e-9) == pytest.approx(0.1e-9)


def test_dc_table_reads_each_step_end(tmp_path):
    # each trim code's current is 1 uA a code above 30 uA, and 0 before the second table starts
    start = strobe_path.dac_step_ends(1)[0] + strobe_path.DAC_STEP_TIME / 8 - strobe_path.DAC_STEP_TIME
    time = np.linspace(0, start + strobe_path.DAC_TABLE_TIME + 10e-9, 40001)
    index = np.floor((time - start) / strobe_path.DAC_STEP_TIME).astype(int)
    codes = strobe_path.DAC_CODES[np.clip(index, 0, strobe_path.DAC_CODES.size - 1)]
    current = np.where(index >= 0, 30e-6 + 1e-6 * codes, 0.0)
    rows = "\n".join(f"{t:.9e} {i:.6e}" for t, i in zip(time, current))
    (tmp_path / "dac_currents.txt").write_text("time current\n" + rows + "\n")
    codes_read, currents = strobe_path.dc_table(types.SimpleNamespace(folder=tmp_path), "dac_currents", 1)
    assert np.array_equal(codes_read, strobe_path.DAC_CODES)
    assert currents == pytest.approx(30e-6 + 1e-6 * strobe_path.DAC_CODES, rel=1e-9)


def test_dc_table_short_transient_fails(tmp_path):
    rows = "\n".join(f"{t:.9e} 3e-05" for t in np.linspace(0, 100e-9, 11))
    (tmp_path / "dac_currents.txt").write_text("time current\n" + rows + "\n")
    with pytest.raises(SimulationError):
        strobe_path.dc_table(types.SimpleNamespace(folder=tmp_path), "dac_currents", 0)


def ramp_record(threshold, delay=2e-9, gain_width=0.003):
    time = np.linspace(0, 320e-9, 32001)
    up, fall, stop = 20e-9, 170e-9, 320e-9
    pad = np.interp(time, [0, up, fall, stop], [0.05, 0.05, 0.35, 0.05])
    seen = np.interp(time - delay, time, pad)
    out = 1.8 / (1 + np.exp(-(seen - threshold) / gain_width))
    return {"time": time, "pad_in": pad, "out": out, "out_b": 1.8 - out}, (up, fall), (fall, stop)


def test_ramp_switching_point_cancels_the_delay():
    record, up, down = ramp_record(0.2131)
    threshold, gain = front_end.ramp_switching_point(record, 0.2, up, down)
    assert threshold == pytest.approx(0.2131, abs=2e-4)
    assert gain == pytest.approx(1.8 / (4 * 0.003), rel=0.05)


def test_ramp_switching_point_without_a_crossing_fails():
    record, up, down = ramp_record(0.5)
    with pytest.raises(SimulationError):
        front_end.ramp_switching_point(record, 0.2, up, down)


# BISECTIONS
CASES = Path(__file__).resolve().parent / "cases"


def searched(prefix, low, high, trials, crossing, vdd=VDD):
    """The values of a bisection whose decision reads high above crossing, as a deck echoes them."""
    values = {}
    lower, upper = low, high
    for trial in range(1, trials + 1):
        point = (lower + upper) / 2
        values[f"{prefix}_point_{trial}"] = point
        values[f"{prefix}_level_{trial}"] = vdd if point > crossing else 0.0
        lower, upper = (lower, point) if point > crossing else (point, upper)
    return values


def log_values(name):
    values = {}
    for line in (CASES / name).read_text().splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def replayed(monkeypatch, module, name, vdd):
    """An environment for the module's decks whose ngspice run returns a stored log's values."""
    values = log_values(name)
    monkeypatch.setattr(module, "run", lambda text, deck_name, folder, **options: (values, "", 0))
    return types.SimpleNamespace(vdd=vdd, ui=UI, header="header.spice", netlist="cells.spice", folder=Path("."))


def test_bisection_ends_on_the_trials_around_the_crossing():
    values = searched("cmp_rise", -150e-12, 150e-12, 8, 40e-12)
    lower, upper = decks.bisection(values, "cmp_rise", -150e-12, 150e-12, 8, VDD / 2)
    assert values[f"cmp_rise_point_{lower}"] < 40e-12 < values[f"cmp_rise_point_{upper}"]
    assert values[f"cmp_rise_point_{upper}"] - values[f"cmp_rise_point_{lower}"] == pytest.approx(300e-12 / 2 ** 8)


@pytest.mark.parametrize("crossing, end", [(-200e-12, "lower"), (200e-12, "upper")])
def test_bisection_that_never_brackets_fails(crossing, end):
    values = searched("setup", -150e-12, 150e-12, 12, crossing)
    with pytest.raises(SimulationError, match=f"never brackets.*{end} end"):
        decks.bisection(values, "setup", -150e-12, 150e-12, 12, VDD / 2)


def test_bisection_with_a_missing_trial_fails():
    values = searched("hold", -150e-12, 150e-12, 12, 40e-12)
    del values["hold_level_7"]
    with pytest.raises(SimulationError, match="trial 7"):
        decks.bisection(values, "hold", -150e-12, 150e-12, 12, VDD / 2)


def test_bisection_with_a_stale_point_fails():
    values = searched("hold", -150e-12, 150e-12, 12, 40e-12)
    values["hold_point_5"] = values["hold_point_4"]
    with pytest.raises(SimulationError, match="trial 5.*not the middle"):
        decks.bisection(values, "hold", -150e-12, 150e-12, 12, VDD / 2)


def test_bisection_with_more_trials_than_expected_fails():
    values = searched("hold", -150e-12, 150e-12, 13, 40e-12)
    with pytest.raises(SimulationError, match="more than 12"):
        decks.bisection(values, "hold", -150e-12, 150e-12, 12, VDD / 2)


def test_bisection_without_a_window_fails():
    with pytest.raises(SimulationError, match="no window"):
        decks.bisection({}, "cmp_fall", None, 150e-12, 8, VDD / 2)


def test_slicer_aperture_from_a_log_of_the_tt_deck(monkeypatch):
    env = replayed(monkeypatch, front_end, "slicer_aperture_tt.log", VDD)
    setup, hold = front_end.slicer_aperture(env)
    assert setup == pytest.approx(-35.544e-12, abs=1e-15)
    assert hold == pytest.approx(37.497e-12, abs=1e-15)


def test_slicer_setup_searched_from_zero_fails(monkeypatch):
    # every setup trial read high, and the old deck printed the lower end's lead (-8.3 ps) as setup
    env = replayed(monkeypatch, front_end, "slicer_setup_from_zero_tt.log", VDD)
    with pytest.raises(SimulationError, match="setup search never brackets.*lower end"):
        front_end.slicer_aperture(env, setup_window=(0.0, 150e-12))


def test_comparator_offset_from_a_log_of_the_ss_deck(monkeypatch):
    # the log is of a 150 ps window searched in 10 trials
    env = replayed(monkeypatch, strobe_path, "comparator_ss.log", 1.71)
    rise, fall = strobe_path.comparator_offset(env, window=150e-12, trials=10)
    assert rise == pytest.approx(-1.3185e-12, abs=1e-15)
    assert fall == pytest.approx(-1.3185e-12, abs=1e-15)


def test_comparator_flip_beyond_a_narrow_window_fails(monkeypatch):
    # the flip lies 1.3 ps after the replica edge at ss, outside a window of 1 ps
    env = replayed(monkeypatch, strobe_path, "comparator_window_1ps_ss.log", 1.71)
    with pytest.raises(SimulationError, match="cmp_rise search never brackets"):
        strobe_path.comparator_offset(env, window=1e-12, trials=10)


def search_result(trim_base, trim_fs, failed=0):
    return {"trim_base": trim_base, "trim_fs": trim_fs, "range_fail": failed, "trials": [], "cpu_s": 1.0}


def test_trim_check_passes_within_one_step():
    trims = {"trim_base": 100, "trim_fs": 80}
    assert anchoring.trim_check(None, trims, search_result(101, 79))["misses"] == 0
    assert anchoring.trim_check(None, trims, search_result(102, 80))["misses"] == 1
    assert anchoring.trim_check(None, trims, search_result(97, 83))["misses"] == 2


def test_trim_check_counts_a_failed_search_at_both_anchors():
    trims = {"trim_base": 100, "trim_fs": 80}
    assert anchoring.trim_check(None, trims, search_result(100, 80, failed=1))["misses"] == 2


def test_machine_pool_holds_at_most_its_slots(monkeypatch, tmp_path):
    import threading
    import time

    from wandqs import spice

    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setattr(spice, "MACHINE_SLOTS", 3)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    held, most, lock = [0], [0], threading.Lock()

    def one():
        with spice.machine_slot():
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.05)
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=one) for _ in range(8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 3 and held[0] == 0


# GMIN STEPPING IN THE ANCHOR DECKS
def fake_anchor_run(monkeypatch, log):
    """strobe_path.run stood in for by a run whose log holds log; returns the deck texts run."""
    texts = []

    def run(text, name, folder, **options):
        texts.append(text)
        return {"late": VDD}, log, 0

    monkeypatch.setattr(strobe_path, "run", run)
    monkeypatch.setattr(strobe_path, "calibration_body", lambda env, trims, temp=None: ["* body"])
    return texts


ANCHOR_ENV = types.SimpleNamespace(vdd=VDD, ui=UI, folder=Path("."))
ANCHOR_TRIMS = {"trim_base": 100, "trim_fs": 80}


def test_anchor_decks_leave_gmin_stepping_out_only_when_asked(monkeypatch):
    texts = fake_anchor_run(monkeypatch, "Warning: True gmin stepping failed\n")
    logs = []
    assert strobe_path.anchor_decks(ANCHOR_ENV, ANCHOR_TRIMS, "anchor", logs=logs) == {"rise": True, "fall": True}
    assert len(logs) == 2 and not any(strobe_path.NO_GMIN in text for text in texts)
    strobe_path.anchor_decks(ANCHOR_ENV, ANCHOR_TRIMS, "anchor", gmin=False)
    assert all(strobe_path.NO_GMIN in text for text in texts[2:]) and len(texts) == 4


def test_anchor_deck_without_a_decision_fails(monkeypatch):
    fake_anchor_run(monkeypatch, "")
    monkeypatch.setattr(strobe_path, "run", lambda text, name, folder, **options: ({}, "", 0))
    with pytest.raises(SimulationError, match="no decision"):
        strobe_path.anchor_decks(ANCHOR_ENV, ANCHOR_TRIMS, "anchor")


# FIRST ANCHOR PASS
def test_first_pass_takes_the_corner_offsets_at_its_own_temperature():
    from wandqs import model

    params = model.Parameters.nominal("ff")
    env = types.SimpleNamespace(corner="ff", temp=-20.0)
    first = anchoring.first_pass_offsets(env, params)
    assert (first.path_offset, first.path_offset_fall) == anchoring.FIRST_PASS_OFFSETS["ff"]
    assert anchoring.first_pass_offsets(env, params, temp=25.0) is params


def test_first_pass_keeps_the_offsets_of_a_corner_not_locked():
    from wandqs import model

    params = model.Parameters.nominal("tt")
    env = types.SimpleNamespace(corner="ss_cold", temp=-20.0)
    assert anchoring.first_pass_offsets(env, params) is params


# OPERATING POINT ERRORS
def test_error_before_the_analysis_is_an_operating_point_failure():
    text = ("Error: 1.48709e+163, 2 out of range for ^\n    in line b.xmatch.xrpb.x0.brbody\n"
            "Note: Starting dynamic gmin stepping\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    assert spice.op_search_error(text, "Error: 1.48709e+163, 2 out of range for ^")


def test_error_in_the_transient_is_not_an_operating_point_failure():
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nError: measure tran late_v failed\n"
    assert not spice.op_search_error(text, "Error: measure tran late_v failed")
    assert not spice.op_search_error("Error: no such vector\n", "Error: no such vector")


def test_a_run_with_an_error_in_its_operating_point_search_stops_at_its_analysis(tmp_path):
    import subprocess
    import time

    log = tmp_path / "deck.log"
    script = ("echo 'Error: 2.22206e+157, 2 out of range for ^'; echo 'Doing analysis at TEMP = 25.000000'; "
              "sleep 30")
    began = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["sh", "-c", script], stdout=handle, stderr=subprocess.STDOUT)
        status, _ = spice.wait_for_run(process, log)
    assert time.monotonic() - began < 10
    assert os.waitstatus_to_exitcode(status) != 0


def test_a_clean_run_is_waited_for(tmp_path):
    import subprocess

    log = tmp_path / "deck.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["sh", "-c", "echo 'Doing analysis at TEMP = 25.000000'; sleep 1; echo 'x = 1'"],
                                   stdout=handle, stderr=subprocess.STDOUT)
        status, _ = spice.wait_for_run(process, log)
    assert os.waitstatus_to_exitcode(status) == 0
    assert "x = 1" in log.read_text()

def op_table(rows):
    return ("Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n"
            "----                                   -------\n" + "".join(f"{name:38s} {value}\n" for name, value in rows)
            + "\n\nNo. of Data Rows : 10\n")


def test_a_node_far_outside_the_supply_is_a_false_operating_point():
    text = op_table([("vdd", "1.71"), ("xlane.xdq.xrx.left", "0.950835"), ("xlane.xdq.xrx.high", "10.7356"),
                     ("vdd#branch", "-0.004")])
    assert spice.false_operating_point(text) == ("xlane.xdq.xrx.high", 10.7356)


def test_code_levels_and_branch_currents_are_no_false_operating_point():
    text = op_table([("vdd", "1.8"), ("base", "128"), ("xdac.nb", "0.74"), ("vmeter#branch", "-12.5")])
    assert spice.false_operating_point(text) is None
    assert spice.false_operating_point("no table here") is None
