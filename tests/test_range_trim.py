import types

import pytest

from wandqs import range_trim
from wandqs.spice import SimulationError

ENV = types.SimpleNamespace(vdd=1.8, ui=625e-12)


def search_log(decisions, votes=4, final=None, failed=None):
    """A deck's log of a search that decided as given, with its final lines from the mirror."""
    trials, trims, fail = range_trim.replay(decisions)
    lines = []
    for number, (trial, late) in enumerate(zip(trials, decisions)):
        ones = votes if late else 0
        lines.append(f"range trial {number} anchor {trial['anchor']} trim_base {trial['trim_base']} "
                     f"trim_fs {trial['trim_fs']} votes {ones} late {int(late)}")
    final = trims if final is None else final
    values = {f"range_{key}": float(value) for key, value in final.items()}
    values["range_fail"] = float(fail if failed is None else failed)
    return "\n".join(lines) + "\n", values


# MIRROR
def test_replay_keeps_a_bit_while_late():
    trials, trims, failed = range_trim.replay([True] * 16)
    assert [trial["trim_base"] for trial in trials[:8]] == [128, 192, 224, 240, 248, 252, 254, 255]
    assert trims["trim_base"] == 255 and failed
    assert len(trials) == 8     # the falling anchor is not searched after a failed rising one


def test_replay_searches_the_falling_anchor_at_128():
    decisions = [True, False, True, True, False, False, True, False] + [False, True] * 4
    trials, trims, failed = range_trim.replay(decisions)
    assert trims["trim_base"] == 0b10110010 and not failed
    assert trials[8] == {"trim_base": trims["trim_base"], "trim_fs": 128, "anchor": 1}
    assert trims["trim_fs"] == 0b01010101


def test_replay_with_too_few_or_too_many_decisions_fails():
    with pytest.raises(ValueError):
        range_trim.replay([True, False] * 4)
    with pytest.raises(ValueError):
        range_trim.replay([True, False] * 9)


# DECK
def test_control_alters_every_trim_bit_and_resumes():
    lines = "\n".join(range_trim.control(ENV, settle=4, votes=3))
    for bit in range(8):
        assert f"alter vtb{bit} dc = $&level" in lines and f"alter vtf{bit} dc = $&level" in lines
    assert "resume" in lines and "meas tran late_v find v(late) at=$&tvote" in lines
    assert "if ones < 1.5\nlet decision = 0" in lines      # two of three votes keep the bit


# READING A RUN
def test_a_run_that_follows_the_sequencer_passes():
    decisions = [True, False, True, True, False, False, True, False] + [False, True] * 4
    log, values = search_log(decisions)
    trials = range_trim.read_trials(log, 4)
    trims, failed = range_trim.check_trials(trials, values)
    assert trims == {"trim_base": 0b10110010, "trim_fs": 0b01010101} and not failed


def test_a_trial_off_the_sequencer_fails():
    decisions = [True, False, True, True, False, False, True, False] + [False, True] * 4
    log, values = search_log(decisions)
    assert "range trial 3 anchor 0 trim_base 176 " in log
    log = log.replace("range trial 3 anchor 0 trim_base 176 ", "range trial 3 anchor 0 trim_base 177 ")
    with pytest.raises(SimulationError):
        range_trim.check_trials(range_trim.read_trials(log, 4), values)


def test_a_final_trim_off_the_sequencer_fails():
    decisions = [True, False, True, True, False, False, True, False] + [False, True] * 4
    log, values = search_log(decisions, final={"trim_base": 0b10110010, "trim_fs": 0b01010100})
    with pytest.raises(SimulationError):
        range_trim.check_trials(range_trim.read_trials(log, 4), values)


def test_a_run_that_stopped_early_fails():
    decisions = [True, False, True, True, False, False, True, False] + [False, True] * 4
    log, values = search_log(decisions)
    short = "".join(log.splitlines(keepends=True)[:12])
    with pytest.raises(SimulationError):
        range_trim.check_trials(range_trim.read_trials(short, 4), values)


def test_votes_decide_by_a_majority():
    log = "range trial 0 anchor 0 trim_base 128 trim_fs 128 votes 2 late 0\nrange trial 1 anchor 0 trim_base 64 " \
          "trim_fs 128 votes 3 late 1\n"
    trials = range_trim.read_trials(log, 4)
    assert [trial["late"] for trial in trials] == [False, True]
    with pytest.raises(SimulationError):
        range_trim.read_trials("range trial 0 anchor 0 trim_base 128 trim_fs 128 votes 5 late 1\n", 4)
    # a tie reads early, as in the sequencer
    with pytest.raises(SimulationError):
        range_trim.read_trials("range trial 0 anchor 0 trim_base 128 trim_fs 128 votes 2 late 1\n", 4)
