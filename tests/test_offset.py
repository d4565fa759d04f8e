import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wandqs import offset
from wandqs.offset_cal import MID_SCALE, OffsetCal, search

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "offset_cal_tb.sv"
RTL = ROOT / "rtl" / "wandqs_offset_cal.sv"


# MIRROR

@pytest.mark.parametrize("threshold", range(0, 33))
def test_search_finds_last_code_that_reads_low(threshold):
    trim, fail, trials, cycles = search(lambda code: [int(code >= threshold)] * 16)
    assert trim == min(max(threshold - 1, 0), 31)
    assert fail == (trim in (0, 31))
    assert [code for code, _ in trials][0] == MID_SCALE
    assert len(trials) == 5
    assert cycles == 1 + 5 * (8 + 16)


def test_search_sense_more_trim_reads_high():
    # a receiver that reads high at every code must end at the bottom with fail raised
    trim, fail, _, _ = search(lambda code: [1] * 16)
    assert (trim, fail) == (0, True)
    trim, fail, _, _ = search(lambda code: [0] * 16)
    assert (trim, fail) == (31, True)


@pytest.mark.parametrize("votes, ones, kept", [(16, 7, True), (16, 8, False), (5, 2, True), (5, 3, False),
                                               (4, 1, True), (4, 2, False)])
def test_vote_threshold(votes, ones, kept):
    trim, _, trials, _ = search(lambda code: [1] * ones + [0] * (votes - ones) if code == 16 else [1] * votes,
                                settle=2, votes=votes)
    assert (trials[1][0] == 24) == kept


def test_search_rejects_wrong_vote_count():
    with pytest.raises(ValueError):
        search(lambda code: [0] * 4, settle=2, votes=5)


def test_mirror_rejects_bad_inputs():
    with pytest.raises(ValueError):
        OffsetCal(settle=0)
    logic = OffsetCal()
    with pytest.raises(ValueError):
        logic.clock(1, 2)


def test_start_ignored_while_busy():
    quiet, pulsed = OffsetCal(settle=2, votes=3), OffsetCal(settle=2, votes=3)
    for logic in (quiet, pulsed):
        logic.clock(1, 0)
    for cycle in range(20):
        quiet.clock(0, cycle % 2)
        pulsed.clock(1, cycle % 2)
        assert vars(quiet) == vars(pulsed)


def run_rtl(tmp_path, settle, votes, stimulus):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to check the mirror against the RTL")
    program = tmp_path / "offset_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), f"-Poffset_cal_tb.SETTLE={settle}",
                    f"-Poffset_cal_tb.VOTES={votes}", str(BENCH), str(RTL)], check=True, capture_output=True)
    (tmp_path / "stimulus.txt").write_text("".join(f"{start} {decision}\n" for start, decision in stimulus))
    subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, check=True, capture_output=True)
    lines = (tmp_path / "response.txt").read_text().splitlines()
    return [tuple(int(field) for field in line.split()) for line in lines]


@pytest.mark.parametrize("settle, votes, seed", [(8, 16, 1), (2, 5, 2), (1, 1, 3), (4, 5, 4)])
def test_mirror_equals_rtl_cycle_by_cycle(tmp_path, settle, votes, seed):
    generator = random.Random(seed)
    stimulus = []
    for _ in range(3):
        stimulus += [(1, generator.randint(0, 1))]
        stimulus += [(int(generator.random() < 0.05), generator.randint(0, 1))
                     for _ in range(5 * (settle + votes) + 6)]
    logic = OffsetCal(settle, votes)
    expected = [(logic.trim, int(logic.busy), int(logic.done), int(logic.fail))]
    for start, decision in stimulus:
        logic.clock(start, decision)
        expected.append((logic.trim, int(logic.busy), int(logic.done), int(logic.fail)))
    assert run_rtl(tmp_path, settle, votes, stimulus) == expected


# MEASUREMENTS

def ramp(offset_v, delay, split=0.0):
    """Pad ramp up then down through zero, and a receiver output that crosses offset_v one delay late."""
    time = np.linspace(0, 10e-9, 4001)
    pad = np.where(time < 5e-9, -0.04 + 0.016e9 * time, 0.04 - 0.016e9 * (time - 5e-9))
    late = np.interp(time - delay, time, pad)
    threshold = np.where(time < 5e-9, offset_v + split / 2, offset_v - split / 2)
    return time, pad, (late - threshold) * 100


@pytest.mark.parametrize("offset_v", [0.004, -0.007, 0.0])
def test_ramp_offset_cancels_delay(offset_v):
    time, pad, difference = ramp(offset_v, 400e-12)
    value, split = offset.ramp_offset(time, pad, difference, (0, 5e-9), (5e-9, 10e-9))
    assert value == pytest.approx(offset_v, abs=0.2e-3)
    assert split == pytest.approx(2 * 0.016e9 * 400e-12, rel=0.05)


def test_ramp_offset_reports_hysteresis():
    time, pad, difference = ramp(0.002, 0.0, split=0.006)
    value, split = offset.ramp_offset(time, pad, difference, (0, 5e-9), (5e-9, 10e-9))
    assert value == pytest.approx(0.002, abs=0.2e-3)
    assert split == pytest.approx(0.006, abs=0.2e-3)


def test_ramp_offset_swapped_windows_fail():
    time, pad, difference = ramp(0.004, 400e-12)
    with pytest.raises(offset.BenchError):
        offset.ramp_offset(time, pad, difference, (5e-9, 10e-9), (0, 5e-9))


def test_ramp_offset_without_crossing_fails():
    time, pad, difference = ramp(0.06, 0.0)
    with pytest.raises(offset.BenchError):
        offset.ramp_offset(time, pad, difference, (0, 5e-9), (5e-9, 10e-9))


def test_ramp_offset_garbled_input_fails():
    time, pad, difference = ramp(0.004, 0.0)
    difference[100] = np.nan
    with pytest.raises(offset.BenchError):
        offset.ramp_offset(time, pad, difference, (0, 5e-9), (5e-9, 10e-9))
    with pytest.raises(offset.BenchError):
        offset.ramp_offset(time[::-1], pad, difference, (0, 5e-9), (5e-9, 10e-9))


def test_decision_levels():
    assert offset.decision(1.8, 0.0, 1.8) == 1
    assert offset.decision(0.0, 1.8, 1.8) == 0
    assert offset.decision(1.0, 0.8, 1.8) is None
    with pytest.raises(offset.BenchError):
        offset.decision(float("nan"), 0.0, 1.8)


def test_wrong_decisions_counts_unresolved_and_errors():
    assert offset.wrong_decisions([1, 0, 1, 0], [1, 0, 1, 0]) == 0
    assert offset.wrong_decisions([0, 0, None, 1], [1, 0, 1, 0]) == 3
    with pytest.raises(offset.BenchError):
        offset.wrong_decisions([1, 0], [1, 0, 1])
    with pytest.raises(offset.BenchError):
        offset.wrong_decisions([], [])


def test_pattern_puts_opposite_full_swing_before_each_test_bit():
    vref, high = 0.2, 0.4
    levels, tested, expected = offset.pattern_levels(vref, high)
    assert len(tested) == 2 * offset.GROUPS and expected.count(1) == expected.count(0)
    for index, want in zip(tested, expected):
        before, level = levels[index - 1], levels[index]
        assert level == pytest.approx(vref + offset.SWING if want else vref - offset.SWING)
        assert before == (0.0 if want else high)
    assert all(b - a == 2 for a, b in zip(tested, tested[1:]))


def test_vref_code():
    assert offset.vref_code(0.08, 0.332, 0.2) == 30
    assert offset.vref_code(0.08, 0.332, 0.0) == 0
    assert offset.vref_code(0.08, 0.332, 1.0) == 63
    with pytest.raises(offset.BenchError):
        offset.vref_code(0.3, 0.1, 0.2)


def test_read_columns(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(" time v(pad) v(rx_p)\n 0 0.1 0.2\n 1e-9 0.2 0.3\n 2e-9 0.3 0.4\n")
    data = offset.read_columns(path, ["time", "v(rx_p)"])
    assert list(data["v(rx_p)"]) == [0.2, 0.3, 0.4]
    with pytest.raises(offset.BenchError):
        offset.read_columns(path, ["v(rx_n)"])
    path.write_text(" time v(pad)\n 0 0.1\n 1e-9 x\n 2e-9 0.3\n")
    with pytest.raises(offset.BenchError):
        offset.read_columns(path, ["v(pad)"])
    with pytest.raises(offset.BenchError):
        offset.read_columns(tmp_path / "missing.txt", ["v(pad)"])


def test_first_sample():
    assert offset.first_sample(1) and offset.first_sample(70001)
    assert not offset.first_sample(2) and not offset.first_sample(10002)


class Corner:
    ui = 625e-12
    vdd = 1.8


def test_vote_edges_follow_the_logic():
    corner = Corner()
    first, second = offset.trial_edges(corner, 0), offset.trial_edges(corner, 1)
    period = 2 * corner.ui
    assert np.allclose(np.diff(first), period)
    assert second[0] - first[-1] == pytest.approx((offset.SETTLE + 1) * period)
    assert first[0] == pytest.approx(offset.logic_edge(corner, offset.START_EDGE + offset.SETTLE + 1))


def test_environment_missing_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        offset.main()
