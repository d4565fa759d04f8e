import re

import numpy as np
import pytest

from wandqs import logic, tracking, training
from wandqs.measure import prbs7
from wandqs.model import ByteModel, Parameters


# HARNESS HELPERS
def test_signed8_both_signs():
    assert training.signed8(0xFF) == -1
    assert training.signed8(0x80) == -128
    assert training.signed8(0x7F) == 127
    assert training.signed8(5) == 5


def test_line_table_follows_the_model_in_ps():
    model = ByteModel(Parameters.nominal("tt"), seed=1)
    table = training.line_table(model, 108, 143)
    delays = model.line_delay(np.arange(64), 108, 143) * 1e12
    assert len(table) == 64
    assert np.max(np.abs(np.array(table) - delays)) <= 0.5
    assert 550 < table[0] < 680 and 1150 < table[63] < 1300
    assert np.all(np.diff(table) > 0), "code 63 must be the slowest"


def test_skew_table_from_code_zero():
    params = Parameters.nominal("tt")
    table = training.skew_table(params)
    assert table[0] == 0
    assert table[63] == pytest.approx(418, abs=1)
    assert np.all(np.diff(table) >= 0)



def test_table_entries_the_table_cannot_hold_fail():
    assert training.table_entries(np.array([0.0, 2047e-12])) == [0, 2047]
    with pytest.raises(ValueError):
        training.table_entries(np.array([600e-12, 2048e-12]))
    with pytest.raises(ValueError):
        training.table_entries(np.array([-1e-12, 600e-12]))

def test_training_pattern_is_each_bit_own_prbs7():
    pattern = training.training_pattern(2)
    assert pattern.shape == (8, 32)
    for bit, seed in enumerate(training.SEEDS):
        assert np.array_equal(pattern[bit], prbs7(32, seed))
    assert not np.array_equal(pattern[0], pattern[1])


def test_stream_continues_across_bursts():
    stream = training.Stream()
    first = stream.take(100)
    second = stream.take(160)
    joined = np.concatenate([first, second], axis=1)
    for bit, seed in enumerate(training.SEEDS):
        period = prbs7(127, seed)
        assert np.array_equal(joined[bit], np.tile(period, 3)[:260])


# BENCH PARSING
STAT = """
=== wandqs_byte ===

        500 cells
         12   $_DLATCH_P_
          3   $_DLATCH_N_
        400   $_DFF_PN0_
"""


def test_stat_counts_latches_and_cells():
    path_stat = {"cells": 500, "latch_cells": 15}
    assert logic.parse_stat_text(STAT) == path_stat
    assert logic.parse_stat_text(STAT.replace("12   $_DLATCH_P_", "12   $_DFF_P_")) == {"cells": 500,
                                                                                     "latch_cells": 3}


def test_stat_without_cells_fails():
    with pytest.raises(ValueError):
        logic.parse_stat_text("=== wandqs_byte ===\n  12 $_DLATCH_P_\n")


def test_ports_garbled_fails(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text("nothing here\n")
    with pytest.raises(ValueError):
        logic.parse_ports(path)
    path.write_text("wandqs_byte/busy\nwandqs_byte/rx_trim\n")
    assert logic.parse_ports(path) == ["busy", "rx_trim"]


def test_tally_counts_failed_checks_and_missing_cases():
    records = [
        {"case": "a", "checks": [{"pass": True, "what": "x"}, {"pass": False, "what": "y"}], "error": None},
        {"case": "b", "checks": [{"pass": False, "what": "y"}, {"pass": False, "what": "z"}], "error": None},
        {"case": "c", "checks": [], "error": None},
    ]
    failures, cases, missed = logic.tally(records, ["a", "b", "c", "d"])
    assert failures == 1 + 2 + 1 + 1
    assert cases == 3
    assert [name for name, _ in missed] == ["a", "b", "c", "d"]
    assert logic.tally(records[:1], ["a"])[0] == 1


def test_case_names_found():
    names = logic.case_names()
    assert len(names) >= 15
    assert "short_line_range_fail" in names and "prbs_errors_counted" in names


# THE LOGIC ON THE MODEL
def test_training_on_tt(tmp_path):
    result = training.train(Parameters.nominal("tt"), tmp_path, seed=3)
    assert result["trained"] and not result["range_fail"] and not result["gate_timeout"]
    assert 0 < result["cycles"] < 10000
    assert 30 <= result["code"] <= 50
    assert len(result["skew"]) == 8 and len(result["trim"]) == 8
    assert result["trace"]["reads"] and result["trace"]["decisions"]


def trained_byte(params, folder):
    result = training.train(params, folder, seed=3)
    assert result["trained"]
    model = ByteModel(params, seed=1, offsets=[0.0] * 8)
    model.set_codes(vcdl_code=result["code"], trim_base=result["trim_base"], trim_fs=result["trim_fs"],
                    skew_code=result["skew"], vref_code=result["vref"], rx_trim=result["trim"])
    return model


def test_training_centres_on_the_whole_burst(tmp_path):
    """An 80 ps early first clk_o edge takes the earliest instant 80 ps ahead of the settled ones, so
    the settled centring leaves the middle of the instants 40 ps early."""
    params = Parameters.nominal("tt")
    early = params.copy(strobe_edge_error=[0.0, -80e-12])
    settled = trained_byte(params, tmp_path / "settled")
    whole = trained_byte(early, tmp_path / "whole")
    assert abs(training.sampling_offset(settled)) < 8e-12
    settled.params = early
    assert training.sampling_offset(settled) < -30e-12
    assert abs(training.sampling_offset(whole)) < 10e-12


def test_short_line_flagged(tmp_path):
    result = training.train(Parameters.nominal("tt").short_line(), tmp_path, seed=3)
    assert result["range_fail"] and not result["trained"]


def test_pack_loads_orders_bits_and_loads():
    received = np.zeros((8, 16), dtype=np.int8)
    received[0, 0] = 1          # bit 0, first bit of load 0
    received[7, 7] = 1          # bit 7, last bit of load 0
    received[2, 9] = 1          # bit 2, second bit of load 1
    loads = training.pack_loads(received)
    assert loads == [1 | (1 << 63), 1 << (16 + 1)]


# TRACKING FIGURES
def test_sampling_offset_follows_a_data_delay():
    model = ByteModel(Parameters.nominal("tt"), seed=1, offsets=[0.0] * 8)
    model.set_codes(trim_base=108, trim_fs=143)
    model.centre()
    centred = training.sampling_offset(model)
    assert abs(centred) < 6e-12
    params = model.params
    model.params = params.copy(rx_delay_rise=params.rx_delay_rise + 50e-12,
                               rx_delay_fall=params.rx_delay_fall + 50e-12)
    assert training.sampling_offset(model) - centred == pytest.approx(-50e-12, abs=0.5e-12)


def test_sampling_offset_on_a_closed_eye_fails():
    params = Parameters.nominal("tt")
    model = ByteModel(params.copy(vref_levels=np.full(64, 1.0)), seed=1, offsets=[0.0] * 8)
    with pytest.raises(ValueError):
        training.sampling_offset(model)


def ramp_result(windows=3, codes=(33, 34, 34), errors=0, centre=-12e-12, start_code=33, move=1):
    history = [[64 * (index + 1) - 1, 25.0 + index, code, 108, 143] for index, code in enumerate(codes)]
    return {"ramp": {"windows_run": len(history), "history": history, "start_code": start_code,
                     "errors": [errors] + [0] * 7, "bits": 1_003_520, "centre_error_s": centre},
            "final": {"windows": windows, "window_move": move}}


def test_tracking_figures_from_three_runs():
    results = {"track": ramp_result(), "control": ramp_result(0, (), 5, 61e-12, move=0),
               "recentre_off": ramp_result(codes=(33, 33, 33), centre=25e-12, move=0)}
    figures = tracking.figures(results)
    assert figures == {"tracking_errors": 0, "tracking_bits": 1_003_520, "tracking_windows": 3,
                       "tracking_largest_move_codes": 1, "tracking_centre_error_ps": pytest.approx(12.0),
                       "control_errors": 5, "control_centre_error_ps": pytest.approx(61.0),
                       "recentre_off_centre_error_ps": pytest.approx(25.0)}


def test_tracking_figures_missing_or_garbled_fail():
    good = {"track": ramp_result(), "control": ramp_result(0, (), move=0),
            "recentre_off": ramp_result(codes=(33, 33, 33), move=0)}
    untrained = dict(good, control={"trained": False})
    for results in ({"track": good["track"], "control": good["control"]}, untrained):
        with pytest.raises((ValueError, RuntimeError)):
            tracking.figures(results)
    with pytest.raises(RuntimeError):
        tracking.figures(dict(good, track=ramp_result(windows=4)))
    with pytest.raises(RuntimeError):
        tracking.figures(dict(good, track=ramp_result(move=2)))
    with pytest.raises(RuntimeError):
        tracking.figures(dict(good, control=ramp_result(windows=3, codes=(33, 33, 33), move=0)))
    with pytest.raises(RuntimeError):
        tracking.figures(dict(good, recentre_off=ramp_result(codes=(33, 34, 34), move=1)))
    with pytest.raises(ValueError):
        tracking.figures(dict(good, recentre_off=ramp_result(codes=(33, 33, 33), centre=None, move=0)))


def test_largest_move_counts_from_the_trained_code():
    assert tracking.largest_move(33, [33, 35, 34, 34]) == 2
    assert tracking.largest_move(33, [30]) == 3
    assert tracking.largest_move(33, []) == 0


def test_tracking_span_must_reach_the_far_end():
    start = Parameters.nominal("tt")
    tracking.check_span(start, start.copy(temp=105.0))
    tracking.check_span(start, start.copy(temp=-20.0))
    with pytest.raises(ValueError):
        tracking.check_span(start, start.copy(temp=35.0))
    with pytest.raises(ValueError):
        tracking.check_span(start.copy(temp=30.0), start.copy(temp=105.0))


def test_tally_reports_a_listed_miss_without_counting_it():
    records = [
        {"case": "a", "checks": [{"pass": False, "what": "x"}], "error": None},
        {"case": "b", "checks": [{"pass": True, "what": "y"}], "error": None},
    ]
    failures, cases, missed = logic.tally(records, ["a", "b"], listed=["a"])
    assert (failures, cases) == (0, 2)
    assert missed == [("a", "1 of 1 checks, a listed miss")]


def test_tally_counts_a_listed_case_that_passes_or_does_not_exist():
    records = [{"case": "b", "checks": [{"pass": True, "what": "y"}], "error": None}]
    failures, _, missed = logic.tally(records, ["b"], listed=["b", "gone"])
    assert failures == 2
    assert {name for name, _ in missed} == {"b", "gone"}


def test_listed_misses_read_from_the_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("wandqs:spec:ci_time  too long\nlogic_miss_recal_follows_drift  11.6 ps off\n\n")
    assert logic.listed_misses(path) == ["recal_follows_drift"]


def test_case_builds_split_the_cases_by_stage_count(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text("@case\nasync def plain(dut, checks):\n    pass\n\n\n"
                    "@case(sync_stages=3)\nasync def slow_sync(dut, checks):\n    pass\n\n\n"
                    "async def helper(dut, checks):\n    pass\n")
    assert logic.case_builds(path) == {2: ["plain"], 3: ["slow_sync"]}
    assert logic.case_names(path) == ["plain", "slow_sync"]


def test_every_case_runs_in_exactly_one_build():
    builds = logic.case_builds()
    names = [name for group in builds.values() for name in group]
    assert sorted(names) == sorted(logic.case_names())
    assert len(set(names)) == len(names)
    assert logic.DEFAULT_STAGES in builds and 3 in builds


def test_name_filter_takes_whole_case_names():
    pattern = re.compile(logic.name_filter(["back_to_back", "isolated_bl16"]))
    assert pattern.search("cases.back_to_back") and pattern.search("cases.isolated_bl16")
    assert not pattern.search("cases.back_to_back_twice") and not pattern.search("cases.isolated")


def test_flag_names_follow_the_register():
    assert training.FLAGS == ("range_fail", "cal_fail", "gate_timeout", "centre_fail", "vref_fail",
                              "read_timeout", "step_timeout", "fifo_overflow", "fifo_underflow",
                              "deskew_saturated", "recentre_lost", "vref_clipped", "command_dropped")
