import numpy as np
import pytest

from wandqs import logic, training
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
