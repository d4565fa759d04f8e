import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from wandqs import model
from wandqs.model import ByteModel, Parameters, default_patterns, interpolate

CASES = Path(__file__).resolve().parent / "cases"
UI = 625e-12
TDQSCK = 2.5e-9


def quiet(params, **changes):
    """Nominal parameters without random terms, so answers are exact."""
    return params.copy(jitter_rms=0.0, noise_rms=0.0, cmp_sigma=0.0, **changes)


def centred(corner="tt", seed=1, **changes):
    params = quiet(Parameters.nominal(corner), **changes)
    byte = ByteModel(params, seed, offsets=np.zeros(8))
    byte.set_codes(gate_code=byte.gate_in_preamble(TDQSCK))
    byte.centre()
    return byte


def sar(byte, key, code, sel_fall):
    """Range trim search as the logic runs it: keep the trial bit while the line is late."""
    byte.set_codes(cal_en=1, vcdl_code=code, sel_fall=sel_fall)
    found = 0
    flipped = False
    for position in range(7, -1, -1):
        trial = found | (1 << position)
        byte.set_codes(**{key: trial})
        if byte.late():
            found = trial
        else:
            flipped = True
    byte.set_codes(**{key: found})
    return found, flipped


# LINE TABLE

def test_line_delay_read_in_log_log():
    params = Parameters.nominal("tt").copy(
        line_current=np.array([10e-6, 100e-6]), line_delay=np.array([1000e-12, 100e-12]),
        dac_base=np.array([20e-6, 0.0]), dac_lsb=np.array([1e-6, 0.0]))
    byte = ByteModel(params, 0)
    # 1/I through both points: 500 ps at 20 uA, where a linear table would give 944 ps
    assert byte.line_delay(63) == pytest.approx(500e-12, rel=1e-9)
    # code 3 adds 60 uA of LSB current: 80 uA gives 125 ps
    assert byte.line_delay(3) == pytest.approx(125e-12, rel=1e-9)
    assert byte.line_current(0) == pytest.approx(83e-6)


def test_dac_table_form_equals_coefficients():
    params = Parameters.nominal("ss")
    table = params.copy(dac_base=model.dac_table(params.dac_base), dac_lsb=model.dac_table(params.dac_lsb))
    codes = np.arange(64)
    assert np.allclose(ByteModel(params, 0).line_delay(codes), ByteModel(table, 0).line_delay(codes))


# PAD WAVEFORM

def test_single_bit_gives_the_pulse():
    params = quiet(Parameters.nominal("tt"))
    byte = ByteModel(params, 0, offsets=np.zeros(8))
    patterns = np.zeros((8, 40), dtype=int)
    patterns[3, 10] = 1
    phase = 0.3 * UI
    voltage, _ = byte.pad_levels(patterns, np.full((1, 8, 1), phase))
    time = np.arange(40) * UI + phase - 10 * UI
    grid = np.arange(params.pulse_victim.size) * params.pulse_dt
    victim = np.interp(time, grid, params.pulse_victim, left=0.0, right=0.0)
    aggressor = np.interp(time, grid, params.pulse_aggressor, left=0.0, right=0.0)
    assert np.allclose(voltage[0, 3], params.pad_low + victim)
    assert np.allclose(voltage[0, 2], params.pad_low + aggressor)
    assert np.allclose(voltage[0, 4], params.pad_low + aggressor)
    assert np.allclose(voltage[0, 0], params.pad_low)


def test_pad_sum_across_blocks_equals_direct_sum():
    params = Parameters.nominal("ss")
    byte = ByteModel(params, 0)
    patterns = default_patterns(8, 2 * model.BLOCK + 90)
    phases = np.array([[[0.2 * UI, 1.7 * UI]] * 8, [[-0.6 * UI, 3.1 * UI]] * 8])
    voltage, _ = byte.pad_levels(patterns, phases)
    grid = np.arange(params.pulse_victim.size) * params.pulse_dt
    neighbours = np.zeros(patterns.shape)
    neighbours[1:] += patterns[:-1]
    neighbours[:-1] += patterns[1:]
    for kind in range(2):
        for bit in (0, 5):
            for n in (0, 1, model.BLOCK - 1, model.BLOCK, model.BLOCK + 1, 2 * model.BLOCK + 89):
                time = n * UI + phases[kind, bit, n % 2] - np.arange(patterns.shape[1]) * UI
                victim = np.interp(time, grid, params.pulse_victim, left=0, right=0)
                aggressor = np.interp(time, grid, params.pulse_aggressor, left=0, right=0)
                direct = params.pad_low + np.sum(patterns[bit] * victim) + np.sum(neighbours[bit] * aggressor)
                assert voltage[kind, bit, n] == pytest.approx(direct, abs=1e-12)


def test_long_run_reaches_pad_high():
    params = Parameters.nominal("ff")
    byte = ByteModel(params, 0)
    voltage, slope = byte.pad_levels(np.ones((8, 60), dtype=int), np.full((1, 8, 1), 0.5 * UI))
    assert voltage[0, 3, -1] == pytest.approx(params.pad_high, abs=2e-3)
    assert abs(slope[0, 3, -1]) < 1e6


# SAMPLING AND ALIGNMENT

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_nominal_eye_matches_the_lane(corner):
    target = {"tt": 0.813, "ss": 0.700, "ff": 0.815}[corner]
    byte = centred(corner)
    widths = [byte.sampling(bit)["width"] / UI for bit in range(8)]
    assert min(widths) == pytest.approx(target, abs=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_centred_point_reads_without_error(corner):
    byte = centred(corner)
    patterns = default_patterns(8, 2048)
    assert np.array_equal(byte.read_burst(patterns, TDQSCK), patterns)
    for bit in range(8):
        eye = byte.sampling(bit)
        # the two slicers straddle the centre by the duty error, plus code steps
        assert eye["margin"] == pytest.approx(eye["width"] / 2, abs=byte.params.duty_error / 2 + 20e-12)
        assert eye["even"]["slip"] == 0 and eye["odd"]["slip"] == 0


def test_centred_point_with_random_terms_reads_without_error():
    params = Parameters.nominal("ss")
    byte = ByteModel(params, 5, offsets=np.zeros(8))
    byte.set_codes(gate_code=byte.gate_in_preamble(TDQSCK))
    byte.centre()
    patterns = default_patterns(8, 2048)
    assert np.array_equal(byte.read_burst(patterns, TDQSCK), patterns)


@pytest.mark.parametrize("shift, slip", [(UI, 1), (-UI, -1)])
def test_one_ui_shift_slips_the_stream_by_one_bit(shift, slip):
    byte = centred("tt")
    patterns = default_patterns(8, 512)
    received = byte.read_burst(patterns, TDQSCK, shift=shift)
    if slip > 0:
        assert np.array_equal(received[:, :-1], patterns[:, 1:])
        assert np.all(received[:, -1] == 0)
    else:
        assert np.array_equal(received[:, 1:], patterns[:, :-1])
        assert np.all(received[:, 0] == 0)
    assert np.count_nonzero(received != patterns) > 1000


def test_late_gate_loses_leading_bits():
    byte = centred("tt")
    patterns = default_patterns(8, 256)
    first_edge = byte.preamble_start(TDQSCK) + 4 * UI
    late_code = int(np.ceil((first_edge - byte.params.gate_latency) / UI)) + 1
    byte.set_codes(gate_code=late_code)
    lost = int(np.ceil((byte.gate_open() - first_edge) / UI))
    received = byte.read_burst(patterns, TDQSCK)
    assert lost >= 1
    assert np.array_equal(received[:, :-lost], patterns[:, lost:])


def test_bit_skew_moves_only_its_own_eye():
    byte = centred("tt")
    before = [byte.sampling(bit)["even"]["error"] for bit in range(8)]
    byte.skew = np.array([0, 0, 40e-12, 0, 0, 0, 0, 0])
    after = [byte.sampling(bit)["even"]["error"] for bit in range(8)]
    assert after[2] - before[2] == pytest.approx(-40e-12, abs=1e-12)
    assert np.allclose(np.delete(after, 2), np.delete(before, 2))


def test_crossing_in_aperture_decides_at_random():
    params = quiet(Parameters.nominal("tt"), rx_delay_fall=Parameters.nominal("tt").rx_delay_rise,
                   aperture_width=300e-12)
    byte = ByteModel(params, 4, offsets=np.zeros(8))
    byte.set_codes(gate_code=byte.gate_in_preamble(TDQSCK))
    byte.centre()
    patterns = np.tile([0, 1], (8, 512))
    assert np.array_equal(byte.read_burst(patterns, TDQSCK), patterns)
    # half a UI later every sample sits on a crossing
    received = byte.read_burst(patterns, TDQSCK, shift=UI / 2)
    errors = np.count_nonzero(received != patterns)
    assert 0.4 * patterns.size < errors < 0.6 * patterns.size


def test_read_burst_rejects_bad_patterns():
    byte = centred("tt")
    with pytest.raises(ValueError):
        byte.read_burst(np.full((8, 16), 2), TDQSCK)
    with pytest.raises(ValueError):
        byte.read_burst(np.zeros((7, 16), dtype=int), TDQSCK)


# WORST OF TWO SLICERS

@pytest.mark.parametrize("duty, worse", [(60e-12, "odd"), (-60e-12, "even")])
def test_margin_is_the_worse_slicer_in_both_orders(duty, worse):
    byte = centred("tt", duty_error=duty)
    byte.set_codes(vcdl_code=byte.codes["vcdl_code"] + 3)
    eye = byte.sampling(4)
    better = "even" if worse == "odd" else "odd"
    assert eye[better]["margin"] - eye[worse]["margin"] > 30e-12
    assert eye["margin"] == eye[worse]["margin"]


@pytest.mark.parametrize("duty", [60e-12, -60e-12])
def test_bathtub_margin_takes_the_worse_slicer(duty):
    byte = centred("tt", duty_error=duty)
    eye = byte.sampling(1)
    scan = byte.bathtub(1, [0.0, 100e-12], bits=256)
    assert scan["margins"][0] == pytest.approx(eye["margin"])
    expected = min(eye["width"] / 2 - abs(eye[name]["error"] + 100e-12) for name in ("even", "odd"))
    assert scan["margins"][1] == pytest.approx(expected)
    assert scan["errors"][0] == 0


# RANGE TRIM

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_range_trim_anchors_the_line(corner):
    params = quiet(Parameters.nominal(corner))
    byte = ByteModel(params, 0)
    trim_base, flipped_base = sar(byte, "trim_base", 63, 0)
    trim_fs, flipped_fs = sar(byte, "trim_fs", 0, 1)
    assert flipped_base and flipped_fs
    assert 0 < trim_base < 255 and 0 < trim_fs < 255
    anchor = params.path_offset + params.cmp_offset
    assert byte.line_delay(63) + anchor == pytest.approx(2 * UI, abs=6e-12)
    assert byte.line_delay(0) + anchor == pytest.approx(UI, abs=6e-12)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_short_line_ends_the_search_at_a_trim_end(corner):
    byte = ByteModel(quiet(Parameters.nominal(corner).short_line()), 0)
    trim_base, _ = sar(byte, "trim_base", 63, 0)
    trim_fs, flipped = sar(byte, "trim_fs", 0, 1)
    assert 0 < trim_base < 255
    assert trim_fs == 255 and not flipped
    assert byte.line_delay(0) > UI


def test_late_follows_the_anchor_sign():
    params = quiet(Parameters.nominal("tt"), path_offset=0.0, cmp_offset=0.0)
    byte = ByteModel(params, 0)
    byte.set_codes(cal_en=1, sel_fall=0, vcdl_code=63, trim_base=0)
    assert byte.line_delay() > 2 * UI and byte.late() == 1
    byte.set_codes(trim_base=255)
    assert byte.line_delay() < 2 * UI and byte.late() == 0


def test_clk_o_stops_below_its_lowest_current():
    byte = ByteModel(Parameters.nominal("tt"), 0)
    byte.set_codes(cal_en=1, vcdl_code=63, trim_base=100)
    assert byte.clk_o_toggles()
    byte.clk_o_current = float(byte.line_current(63, trim_base=120))
    assert not byte.clk_o_toggles()
    byte.set_codes(trim_base=120)
    assert byte.clk_o_toggles()


def test_falling_anchor_takes_its_own_offsets():
    params = quiet(Parameters.nominal("tt"), path_offset=0.0, cmp_offset=0.0)
    byte = ByteModel(params, 0)
    byte.set_codes(cal_en=1, sel_fall=1, vcdl_code=0)
    for trim_fs in range(256):
        byte.set_codes(trim_fs=trim_fs)
        if byte.late() == 0:
            break
    error = float(byte.line_delay()) - UI
    assert error < 0
    # an offset at the falling anchor larger than the error turns the decision, one at the rising anchor does not
    byte.params = params.copy(path_offset=-2 * error)
    assert byte.late() == 0
    byte.params = params.copy(path_offset_fall=-2 * error)
    assert byte.late() == 1


# PREAMBLE

@pytest.mark.parametrize("tdqsck", [1.5e-9, 3.5e-9])
def test_preamble_seen_only_inside_its_window(tdqsck):
    byte = ByteModel(Parameters.nominal("tt"), 0)
    start = byte.preamble_start(tdqsck)
    opened = np.arange(32) * UI + byte.params.gate_latency
    # up to the end of bit 0, where DQS_c is low
    checked = opened < start + 5 * UI
    seen = []
    for code in np.flatnonzero(checked):
        byte.set_codes(gate_code=int(code))
        seen.append(byte.preamble(tdqsck))
    inside = (opened >= start) & (opened < start + 4 * UI)
    assert np.array_equal(np.array(seen, dtype=bool), inside[checked])
    assert inside.sum() == 4 and not inside[checked][-1]


def test_preamble_window_moves_with_tdqsck():
    byte = ByteModel(Parameters.nominal("ss"), 0)
    first = {}
    for tdqsck in (1.5e-9, 3.5e-9):
        for code in range(32):
            byte.set_codes(gate_code=code)
            if byte.preamble(tdqsck):
                first[tdqsck] = code
                break
    assert first[3.5e-9] - first[1.5e-9] in (3, 4)


def test_no_strobe_shows_no_preamble():
    byte = ByteModel(Parameters.nominal("tt"), 0)
    for code in range(32):
        byte.set_codes(gate_code=code)
        assert byte.preamble(None) == 0


@pytest.mark.parametrize("tdqsck", [1.5e-9, 2.5e-9, 3.5e-9])
def test_missing_preamble_never_seen_on_two_codes_in_a_row(tdqsck):
    """Gate training takes two neighbouring codes that both read `pre`, which the static preamble
    gives and the data's toggling DQS_c never does."""
    byte = ByteModel(Parameters.nominal("tt"), 0)
    seen = {}
    for static in (True, False):
        byte.static_preamble = static
        values = []
        for code in range(32):
            byte.set_codes(gate_code=code)
            values.append(byte.preamble(tdqsck))
        seen[static] = np.array(values)
    pairs = {static: np.flatnonzero(values[1:] & values[:-1]) for static, values in seen.items()}
    assert pairs[True].size >= 2
    assert pairs[False].size == 0
    assert seen[False].sum() >= 8


def test_gate_on_a_missing_preamble_opens_on_the_idle_strobe():
    byte = ByteModel(Parameters.nominal("tt"), 0)
    code = byte.gate_in_preamble(TDQSCK)
    byte.set_codes(gate_code=code)
    assert byte.gate_shift(TDQSCK) == 0
    byte.static_preamble = False
    assert byte.gate_shift(TDQSCK) == -1
    assert byte.preamble(TDQSCK) == 0


def test_strobe_toggles_after_the_preamble():
    byte = ByteModel(Parameters.nominal("tt"), 0)
    start = byte.preamble_start(TDQSCK) + 4 * UI
    values = []
    for code in range(32):
        byte.set_codes(gate_code=code)
        since = byte.gate_open() - start
        if 0 <= since < 16 * UI:
            values.append((int(since // UI) % 2, byte.preamble(TDQSCK)))
    assert values and all(expected == seen for expected, seen in values)


# OFFSET CALIBRATION

@pytest.mark.parametrize("offset, flip", [(20e-3, 22), (-20e-3, 11), (0.0, 17)])
def test_offset_decision_flips_at_the_expected_trim(offset, flip):
    params = quiet(Parameters.nominal("tt"), slicer_offset=0.0)
    byte = ByteModel(params, 0, offsets=np.full(8, offset))
    byte.set_codes(rx_cal=[0, 0, 1, 0, 0, 0, 0, 0])
    decisions = []
    for trim in range(32):
        byte.set_codes(rx_trim=[16, 16, trim, 16, 16, 16, 16, 16])
        decisions.append(byte.offset_decision(2))
    # 3.9 mV a code: the residual offset changes sign between flip - 1 and flip
    assert decisions == [0] * flip + [1] * (32 - flip)


def test_offset_polarity_is_one_constant(monkeypatch):
    monkeypatch.setattr(model, "TRIM_POLARITY", -1)
    byte = ByteModel(quiet(Parameters.nominal("tt")), 0, offsets=np.full(8, -20e-3))
    byte.set_codes(rx_cal=1)
    decisions = []
    for trim in range(32):
        byte.set_codes(rx_trim=trim)
        decisions.append(byte.offset_decision(0))
    assert decisions == [1] * 22 + [0] * 10


def test_offset_without_cal_mode_reads_the_idle_pad():
    byte = ByteModel(quiet(Parameters.nominal("tt")), 0, offsets=np.full(8, -20e-3))
    byte.set_codes(rx_trim=31)
    assert byte.offset_decision(0) == 0


def test_offsets_drawn_from_the_seed():
    params = Parameters.nominal("tt")
    first = ByteModel(params, 11).offsets
    assert np.array_equal(first, ByteModel(params, 11).offsets)
    assert not np.array_equal(first, ByteModel(params, 12).offsets)
    assert np.all(np.abs(first) < 5 * params.rx_offset_sigma)


# PARAMETER FILES

def test_json_round_trip(tmp_path):
    params = Parameters.nominal("ss")
    params.to_json(tmp_path / "ss.json")
    loaded = Parameters.from_json(tmp_path / "ss.json")
    for field in dataclasses.fields(Parameters):
        assert np.array_equal(getattr(loaded, field.name), getattr(params, field.name))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Parameters.from_json(tmp_path / "none.json")


def test_truncated_file_fails():
    with pytest.raises(ValueError, match="not JSON"):
        Parameters.from_json(CASES / "model_truncated.json")


@pytest.mark.parametrize("change", [
    {"drop": "line_delay"},
    {"set": ("extra_gain", 1.0)},
    {"set": ("ui", "625p")},
    {"set": ("noise_rms", None)},
    {"set": ("vref_levels", [0.1] * 63)},
    {"set": ("line_current", [2e-5, 1e-5])},
    {"set": ("jitter_rms", -1e-12)},
    {"set": ("pulse_victim", 0.4)},
    {"set": ("dac_lsb", [1e-6, 2e-9, 3e-9])},
])
def test_garbled_parameters_fail(tmp_path, change):
    path = tmp_path / "p.json"
    Parameters.nominal("tt").to_json(path)
    data = json.loads(path.read_text())
    if "drop" in change:
        del data[change["drop"]]
    else:
        name, value = change["set"]
        data[name] = value
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.from_json(path)


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "p.json"
    Parameters.nominal("tt").to_json(path)
    path.write_text(path.read_text().replace('"noise_rms": 0.002', '"noise_rms": NaN'))
    with pytest.raises(ValueError):
        Parameters.from_json(path)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        Parameters.nominal("nokit")


# INTERPOLATION

def test_interpolate_ends_and_middle():
    cold, hot = Parameters.nominal("ff"), Parameters.nominal("ss")
    middle = interpolate(cold, hot, 0.5)
    assert middle.temp == pytest.approx(42.5)
    assert middle.rx_delay_rise == pytest.approx((cold.rx_delay_rise + hot.rx_delay_rise) / 2)
    for field in dataclasses.fields(Parameters):
        start = getattr(interpolate(cold, hot, 0.0), field.name)
        assert np.allclose(start, getattr(cold, field.name))
    assert np.allclose(interpolate(cold, hot, 1.0).deskew_delay, hot.deskew_delay)


def test_interpolate_resamples_unequal_tables():
    cold = Parameters.nominal("tt")
    current = np.geomspace(20e-6, 200e-6, 7)
    hot = cold.copy(line_current=current, line_delay=1.2 * 6e-14 / current,
                    dac_base=model.dac_table(cold.dac_base))
    mixed = interpolate(cold, hot, 1.0)
    assert np.allclose(mixed.line_delay, 1.2 * 6e-14 / cold.line_current, rtol=1e-9)
    assert mixed.dac_base.size == 256


def test_interpolate_keeps_the_longer_pulse():
    short = Parameters.nominal("tt")
    long = Parameters.nominal("ff")
    assert long.pulse_victim.size > short.pulse_victim.size
    mixed = interpolate(short, long, 1.0)
    tail = np.arange(short.pulse_victim.size, long.pulse_victim.size)
    assert np.allclose(mixed.pulse_victim[tail], long.pulse_victim[tail])


# CODES

@pytest.mark.parametrize("codes", [
    {"vcdl_code": 64}, {"vcdl_code": -1}, {"vcdl_code": 3.0}, {"skew_code": [32] * 7},
    {"rx_trim": 32}, {"gate_code": [1, 2]}, {"trim_base": 256}, {"colour": 1},
])
def test_bad_codes_fail(codes):
    byte = ByteModel(Parameters.nominal("tt"), 0)
    with pytest.raises(ValueError):
        byte.set_codes(**codes)


def test_codes_per_bit_and_shared():
    byte = ByteModel(Parameters.nominal("tt"), 0)
    byte.set_codes(skew_code=np.arange(8) + 20, rx_trim=np.int64(9), cal_en=True, vcdl_code=np.int32(5))
    assert byte.codes["skew_code"].tolist() == list(range(20, 28))
    assert byte.codes["rx_trim"].tolist() == [9] * 8
    assert byte.codes["cal_en"] == 1 and byte.codes["vcdl_code"] == 5


def test_late_without_cal_en_is_random():
    byte = ByteModel(quiet(Parameters.nominal("tt")), 0)
    byte.set_codes(vcdl_code=63, trim_base=0)
    decisions = [byte.late() for _ in range(200)]
    assert 60 < sum(decisions) < 140


# PLOTS

def test_bathtub_plot_from_nominal(tmp_path):
    from wandqs import plots
    scan = plots.bathtub("tt", tmp_path / "bathtub.png", bit=2, bits=256)
    assert (tmp_path / "bathtub.png").stat().st_size > 1000
    centre = np.argmin(np.abs(scan["offsets"]))
    assert scan["errors"][centre] == 0
    assert scan["errors"][0] > 50 and scan["errors"][-1] > 50


def test_bathtub_plot_with_trained_codes(tmp_path):
    from wandqs import plots
    codes = tmp_path / "codes.json"
    codes.write_text(json.dumps({"code": 63, "skew": [32] * 8, "vref": 30, "trim_base": 108, "trim_fs": 143}))
    plots.bathtub("tt", tmp_path / "bathtub.png", bits=128, codes=codes)
    codes.write_text(json.dumps({"skew": [32] * 8}))
    with pytest.raises(ValueError):
        plots.bathtub("tt", tmp_path / "bathtub.png", bits=128, codes=codes)


@pytest.mark.parametrize("case", ["training_trace.json", "training_result.json"])
def test_trace_plot(tmp_path, case):
    from wandqs import plots
    plots.trace(CASES / case, tmp_path / "trace.png")
    assert (tmp_path / "trace.png").stat().st_size > 1000


def test_trace_rows_of_the_harness():
    from wandqs import plots
    records = plots.trace_records(CASES / "training_result.json")
    cycles = [record["cycle"] for record in records]
    assert cycles == sorted(cycles)
    first_read = next(record for record in records if "pre" in record)
    assert first_read == {"cycle": first_read["cycle"], "step": 3, "code": 32, "vref": 30, "gate": 2,
                          "skew": [32] * 8, "pre": 0, "errors": [0] * 8}
    assert records[0]["trim_base"] == 128 and records[0]["late"] == 0


@pytest.mark.parametrize("text", ['{"trace": []}', '[{"step": "gate", "gate": 3}]',
                                  '[{"cycle": 1, "gate": "three"}]', '[{"cycle": 1}]', '{"trace": [1, 2',
                                  '{"trace": {"reads": [[1, 3, 32, 30, 6]], "decisions": []}}',
                                  '{"trace": {"reads": [], "decisions": []}}'])
def test_garbled_trace_fails(tmp_path, text):
    from wandqs import plots
    path = tmp_path / "trace.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.trace(path, tmp_path / "trace.png")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_nominal_offset_d_matches_the_lane(corner):
    params = Parameters.nominal(corner)
    byte = ByteModel(params, 0)
    trims = {"tt": (108, 143), "ss": (65, 136), "ff": (81, 115)}[corner]
    byte.set_codes(vcdl_code=0, trim_base=trims[0], trim_fs=trims[1])
    clock = byte.sample_times(1)[0, 0] - params.aperture_centre
    data = byte.edge_delay + (params.rx_delay_rise + params.rx_delay_fall) / 2
    assert (clock - data) / UI == pytest.approx({"tt": -0.04, "ss": -0.40, "ff": 0.18}[corner], abs=0.005)


@pytest.mark.parametrize("offset", [40e-3, -40e-3, 3e-3])
def test_offset_search_on_the_model_leaves_less_than_a_step(offset):
    params = Parameters.nominal("ss")
    byte = ByteModel(params, 7, offsets=np.full(8, offset))
    byte.set_codes(rx_cal=1)
    found = 0
    # successive approximation from the MSB, 16 votes a trial
    for position in range(4, -1, -1):
        trial = found | (1 << position)
        byte.set_codes(rx_trim=trial)
        ones = sum(byte.offset_decision(5) for _ in range(16))
        if 2 * ones < 16:
            found = trial
    residual = offset - (found - 16) * params.rx_trim_step
    assert 0 < found < 31
    assert abs(residual) <= params.rx_trim_step


@pytest.mark.parametrize("corner, code", [("tt", 6), ("ss", 6), ("ff", 6)])
def test_gate_in_preamble_opens_one_tck_in(corner, code):
    byte = ByteModel(Parameters.nominal(corner), 0)
    assert byte.gate_in_preamble(TDQSCK) == code
    byte.set_codes(gate_code=code)
    into = byte.gate_open() - byte.preamble_start(TDQSCK)
    assert into == pytest.approx(2 * UI, abs=UI / 2)
    assert byte.preamble(TDQSCK) == 1


def test_comparator_wraps_beyond_half_a_period():
    params = quiet(Parameters.nominal("tt"), path_offset=0.0, cmp_offset=0.0)
    byte = ByteModel(params, 0)
    byte.set_codes(cal_en=1, sel_fall=1)
    delays = byte.line_delay(np.arange(64), trim_base=0, trim_fs=0)
    # against T/2, a line between T/2 and T is late, and one beyond T reads as the next edge: early
    for code, delay in enumerate(delays):
        byte.set_codes(vcdl_code=code, trim_base=0, trim_fs=0)
        expected = int(UI < delay < 2 * UI or delay > 3 * UI)
        assert byte.late() == expected


# RANDOM TERMS

def test_same_seed_repeats_and_another_differs():
    patterns = default_patterns(8, 2048)
    runs = []
    for seed in (21, 21, 22):
        params = Parameters.nominal("tt").copy(jitter_rms=40e-12, noise_rms=20e-3)
        byte = ByteModel(params, seed, offsets=np.zeros(8))
        byte.set_codes(gate_code=byte.gate_in_preamble(TDQSCK))
        byte.centre()
        runs.append(byte.read_burst(patterns, TDQSCK, shift=150e-12))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def test_jitter_closes_a_small_margin():
    patterns = default_patterns(8, 2048)
    errors = {}
    for jitter in (0.0, 30e-12):
        byte = centred("tt")
        byte.params = byte.params.copy(jitter_rms=jitter)
        eyes = [byte.sampling(bit) for bit in range(8)]
        right = min(eye["width"] / 2 - eye[name]["error"] for eye in eyes for name in ("even", "odd"))
        # 10 ps left between the aperture's late side and the right eye edge
        shift = right - byte.params.aperture_width / 2 - 10e-12
        received = byte.read_burst(patterns, TDQSCK, shift=shift)
        errors[jitter] = np.count_nonzero(received != patterns)
    assert errors[0.0] == 0
    assert errors[30e-12] > 100


def test_strobe_jitter_has_the_stated_rms():
    params = Parameters.nominal("tt")
    assert params.jitter_rms == pytest.approx(3e-12)
    draws = ByteModel(params, 3).strobe_jitter(200_000)
    assert draws.shape == (200_000,)
    assert np.std(draws) == pytest.approx(3e-12, rel=0.01)
    assert abs(np.mean(draws)) < 0.05e-12


def test_bits_on_one_strobe_edge_share_its_jitter():
    """Eight equal lanes sampled 3 ps after each crossing: the jitter alone decides, so every lane
    must read the same at every edge, and the errors must follow the 3 ps rms."""
    sigma = 3e-12
    count = 4000
    params = quiet(Parameters.nominal("tt"), duty_error=0.0, aperture_width=1e-15)
    params = params.copy(jitter_rms=sigma, pulse_aggressor=np.zeros_like(params.pulse_aggressor),
                         rx_delay_fall=params.rx_delay_rise)
    byte = ByteModel(params, 4, offsets=np.zeros(8))
    byte.set_codes(gate_code=byte.gate_in_preamble(TDQSCK))
    byte.centre()
    byte.set_codes(skew_code=model.MID_CODE)
    patterns = np.tile(np.arange(count) % 2, (8, 1)).astype(np.int8)

    # each sample 3 ps after the crossing that starts its own bit
    crossings = byte.crossings(0, patterns)
    samples = byte.sample_times(count)[0]
    settled = np.arange(16, count - 16)
    starts = np.array([crossings[crossings <= time].max() for time in samples[settled]])
    shift = sigma - np.mean(samples[settled] - starts)
    distance = samples[settled] - starts + shift
    received = byte.read_burst(patterns, TDQSCK, shift=shift)

    assert np.array_equal(received, np.broadcast_to(received[0], received.shape))
    errors = np.count_nonzero(received[0, settled] != patterns[0, settled])
    probability = 0.5 * (1 + np.vectorize(math.erf)(-distance / sigma / math.sqrt(2)))
    expected = probability.sum()
    assert 0.1 < expected / settled.size < 0.25
    assert abs(errors - expected) < 4 * math.sqrt(np.sum(probability * (1 - probability)))


# NOMINAL FIGURES

@pytest.mark.parametrize("corner, trims, line, deskew", [
    ("tt", (108, 143), (607e-12, 1228e-12), (418e-12, 6.9e-12)),
    ("ss", (65, 136), (687e-12, 1336e-12), (703e-12, 11.7e-12)),
    ("ff", (81, 115), (587e-12, 1208e-12), (246e-12, 4.0e-12)),
])
def test_nominal_line_and_deskew_at_the_lane_trims(corner, trims, line, deskew):
    params = Parameters.nominal(corner)
    byte = ByteModel(params, 0)
    byte.set_codes(trim_base=trims[0], trim_fs=trims[1])
    assert byte.line_delay(0) == pytest.approx(line[0], abs=0.5e-12)
    assert byte.line_delay(63) == pytest.approx(line[1], abs=0.5e-12)
    assert np.all(np.diff(byte.line_delay(np.arange(64))) > 0)
    assert params.deskew_delay[-1] - params.deskew_delay[0] == pytest.approx(deskew[0])
    assert np.max(np.diff(params.deskew_delay)) == pytest.approx(deskew[1])
    assert params.deskew_delay[32] == 0.0


@pytest.mark.parametrize("offset, open_eye", [(0.0, True), (0.25, False), (-0.25, False)])
def test_threshold_outside_the_swing_closes_the_eye(offset, open_eye):
    byte = centred("tt")
    byte.set_offsets(np.full(8, offset))
    eye = byte.sampling(0)
    patterns = default_patterns(8, 512)
    errors = np.count_nonzero(byte.read_burst(patterns, TDQSCK) != patterns)
    assert (eye["width"] > 0.5 * UI) == open_eye
    assert (errors == 0) == open_eye
    if not open_eye:
        assert eye["width"] == 0 and eye["margin"] < 0


def test_unmeasured_data_path_lets_only_calibration_decide():
    """A set whose data-path delays are not measured yet (nan) serves the range trim and the offset
    calibration, where every receiver reads VREF, and nothing that reads the pad."""
    params = quiet(Parameters.nominal("tt"), rx_delay_rise=float("nan"), rx_delay_fall=float("nan"))
    byte = ByteModel(params, 1, offsets=np.zeros(8))
    patterns = default_patterns(8, 32)
    byte.set_codes(rx_cal=1)
    decided = byte.read_burst(patterns, TDQSCK)
    assert decided.shape == patterns.shape
    byte.set_codes(rx_cal=[1, 1, 1, 1, 1, 1, 1, 0])
    with pytest.raises(ValueError, match="not measured"):
        byte.read_burst(patterns, TDQSCK)
    with pytest.raises(ValueError, match="not measured"):
        byte.sampling(0)


def test_only_the_data_path_may_be_left_unmeasured():
    with pytest.raises(ValueError, match="not finite"):
        Parameters.nominal("tt").copy(strobe_to_line=float("nan"))
    with pytest.raises(ValueError, match="not finite"):
        Parameters.nominal("tt").copy(rx_delay_rise=float("inf"))


# BURSTS FROM THE IDLE BUS

def test_a_burst_restarts_after_an_idle_bus_only():
    byte = ByteModel(Parameters.nominal("tt"), 0)
    idle = byte.idle_bits()
    assert idle == math.ceil(byte.params.pulse_victim.size * byte.params.pulse_dt / UI)
    patterns = np.zeros((8, 40), dtype=int)
    patterns[:, [2, 3]] = 1
    patterns[2, 4 + idle - 1] = 1                    # one low bit short of idle
    patterns[5, 4 + idle] = 1                        # idle long enough
    starts = byte.lane_starts(patterns)
    assert np.flatnonzero(starts[0]).tolist() == [2]
    assert np.flatnonzero(starts[2]).tolist() == [2]
    assert np.flatnonzero(starts[5]).tolist() == [2, 4 + idle]
    positions = byte.lane_positions(patterns)
    assert positions[0, :4].tolist() == [-1, -1, 0, 1]
    assert positions[5, 4 + idle] == 0 and positions[2, 4 + idle - 1] == idle + 1
    # lane 2's late 1 keeps the byte in its first read, so the strobe restarts nowhere
    assert byte.bursts(patterns) == [(0, 5 + idle)]
    patterns[2, 4 + idle - 1] = 0
    assert byte.bursts(patterns) == [(0, 4), (4 + idle, 5 + idle)]
    # low bits ahead of the first data stay in the first read
    assert byte.bursts(np.roll(patterns, 2 * idle, axis=1)) == [(0, 4 + 2 * idle), (4 + 3 * idle, 5 + 3 * idle)]


def test_reads_laid_end_to_end_split_into_bursts():
    byte = ByteModel(Parameters.nominal("tt"), 0)
    idle = byte.idle_bits()
    burst = default_patterns(8, 33)
    burst[:, -3:] = 0
    patterns = np.concatenate([burst, np.zeros((8, idle + 1), dtype=int), burst], axis=1)
    second = burst.shape[1] + idle + 1
    # the low bits that end the first burst run into the idle bus, and those that end the last
    # are fewer than an idle bus, so they stay in it
    assert byte.bursts(patterns) == [(0, 30), (second, second + 33)]


# RECEIVER DELAY BY POSITION

def test_receiver_table_reads_between_points_and_settles_beyond():
    params = Parameters.nominal("tt").copy(rx_rise_positions=[0, 2, 6], rx_rise_delays=[1.3e-9, 1.1e-9, 1.05e-9])
    delays = model.receiver_delay(params, "rise", [-1, 0, 1, 2, 4, 6, 7, 100])
    expected = [params.rx_delay_rise, 1.3e-9, 1.2e-9, 1.1e-9, 1.075e-9, 1.05e-9, params.rx_delay_rise,
                params.rx_delay_rise]
    assert np.allclose(delays, expected, rtol=0, atol=1e-18)
    assert np.all(model.receiver_delay(params, "fall", [0, 3]) == params.rx_delay_fall)


@pytest.mark.parametrize("bit, first_rise", [(1, 0), (0, 6)])
def test_a_late_first_rising_edge_moves_that_crossing_only(bit, first_rise):
    """Lane 1 (PRBS7 seed 0x35) starts on a 1, lane 0 (seed 0x7F) on six 0s, where the idle bus lasts
    and its first edge begins bit 6."""
    params = quiet(Parameters.nominal("tt"))
    patterns = default_patterns(8, 254)
    assert patterns[bit, first_rise] == 1 and not patterns[bit, :first_rise].any()
    before = ByteModel(params, 1, offsets=np.zeros(8)).crossings(bit, patterns)
    late = params.copy(rx_rise_positions=[0], rx_rise_delays=[params.rx_delay_rise + 100e-12])
    after = ByteModel(late, 1, offsets=np.zeros(8)).crossings(bit, patterns)
    assert after.size == before.size
    assert after[0] - before[0] == pytest.approx(100e-12, abs=1e-16)
    assert np.array_equal(after[1:], before[1:])
    assert before[0] == pytest.approx(first_rise * UI + ByteModel(params, 1).edge_delay + params.rx_delay_rise,
                                      abs=0.3 * UI)


def test_a_late_first_edge_narrows_the_eye_by_the_expected_amount():
    from wandqs.measure import eye_width

    params = quiet(Parameters.nominal("tt"))
    patterns = default_patterns(8, 254)
    byte = ByteModel(params, 1, offsets=np.zeros(8))
    eye = byte.sampling(1, patterns)
    delay = 150e-12
    byte.params = params.copy(rx_rise_positions=[0], rx_rise_delays=[params.rx_delay_rise + delay])
    late = byte.sampling(1, patterns)

    # the first crossing lands inside the old opening, which it splits
    moved = (eye["crossings"][0] + delay) % UI
    into = (moved - eye["left"]) % UI
    assert 0 < into < eye["width"]
    assert late["width"] == pytest.approx(max(into, eye["width"] - into), abs=1e-15)
    assert late["width"] < eye["width"] - 50e-12
    assert late["width"] == pytest.approx(eye_width(late["crossings"], UI)[0], abs=1e-15)


def test_the_position_restarts_at_each_burst():
    params = quiet(Parameters.nominal("tt"))
    byte = ByteModel(params, 1, offsets=np.zeros(8))
    idle = byte.idle_bits()
    burst = default_patterns(8, 32)
    patterns = np.concatenate([burst, np.zeros((8, idle + 1), dtype=int), burst], axis=1)
    before = byte.crossings(1, patterns)
    byte.params = params.copy(rx_rise_positions=[0], rx_rise_delays=[params.rx_delay_rise + 100e-12])
    moved = byte.crossings(1, patterns) - before
    assert np.count_nonzero(np.abs(moved) > 1e-15) == 2
    assert np.allclose(moved[np.abs(moved) > 1e-15], 100e-12, rtol=0, atol=1e-16)


def test_a_first_edge_too_late_for_its_bit_is_read_wrong_in_every_burst():
    params = quiet(Parameters.nominal("tt"))
    byte = ByteModel(params, 1, offsets=np.zeros(8))
    byte.set_codes(gate_code=byte.gate_in_preamble(TDQSCK))
    byte.centre()
    patterns = default_patterns(8, 64)
    assert np.array_equal(byte.read_burst(patterns, TDQSCK), patterns)

    # each lane's first 1 reaches the slicer only after its sampling instant
    byte.params = params.copy(rx_rise_positions=[0], rx_rise_delays=[params.rx_delay_rise + 0.7 * UI])
    first = [int(np.argmax(lane)) for lane in patterns]
    wrong = np.argwhere(byte.read_burst(patterns, TDQSCK) != patterns)
    assert wrong.tolist() == [[lane, bit] for lane, bit in enumerate(first)]
    idle = np.zeros((8, byte.idle_bits() + 1), dtype=int)
    twice = np.concatenate([patterns, idle, patterns], axis=1)
    wrong = np.argwhere(byte.read_burst(twice, TDQSCK) != twice)
    second = 64 + idle.shape[1]
    assert wrong.tolist() == sorted([[lane, bit] for lane, bit in enumerate(first)]
                                    + [[lane, second + bit] for lane, bit in enumerate(first)])


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_single_slots_read_the_pad_as_the_periodic_sum(corner):
    byte = ByteModel(Parameters.nominal(corner), 0)
    patterns = default_patterns(8, model.BLOCK + 40)
    step = UI / model.GRID_STEPS
    slots = np.array([0, 1, 5, model.BLOCK, model.BLOCK + 39])
    for phases, tolerance in ((np.array([[[7 * step, 45 * step]] * 8, [[-19 * step, 99 * step]] * 8]), 1e-12),
                              (np.array([[[0.21 * UI, 1.73 * UI]] * 8, [[-0.61 * UI, 3.09 * UI]] * 8]), 0.5e-3)):
        voltage, slope = byte.pad_levels(patterns, phases)
        single, single_slope = byte.pad_levels_at(patterns, slots, phases[:, :, slots % 2])
        assert np.allclose(single, voltage[:, :, slots], rtol=0, atol=tolerance)
        assert np.allclose(single_slope, slope[:, :, slots], rtol=0, atol=0.05 * np.max(np.abs(slope)))


def test_single_slots_before_and_after_the_pattern():
    byte = ByteModel(Parameters.nominal("tt"), 0)
    patterns = np.ones((8, 4), dtype=int)
    level, slope = byte.pad_levels_at(patterns, np.array([0, 30]), np.full((1, 8, 2), [-0.5 * UI, 0.0]))
    assert np.allclose(level[0, :, 0], byte.params.pad_low) and np.allclose(slope[0, :, 0], 0.0)
    assert np.allclose(level[0, :, 1], byte.params.pad_low, atol=1e-6)


# STROBE EDGES BY PERIOD

def test_strobe_table_moves_its_own_edges_and_restarts_with_each_burst():
    params = quiet(Parameters.nominal("tt"))
    byte = ByteModel(params, 1)
    settled = byte.sample_times(12)[0]
    byte.params = params.copy(strobe_edge_error=[10e-12, -30e-12, 5e-12])
    moved = byte.sample_times(12, starts=[0, 7])[0]
    assert np.allclose((moved - settled)[:7], [10e-12, -30e-12, 5e-12, 0, 0, 0, 0], rtol=0, atol=1e-16)
    # slot 7 starts a burst, so clk_e samples it
    odd_to_even = -params.duty_error
    expected = np.array([10e-12, -30e-12, 5e-12, 0, 0]) + np.array([1, -1, 1, -1, 1]) * odd_to_even
    assert np.allclose((moved - settled)[7:], expected, rtol=0, atol=1e-16)


def centred_with_duty(duty, table=()):
    byte = centred("tt", duty_error=duty)
    byte.params = byte.params.copy(strobe_edge_error=list(table))
    return byte


@pytest.mark.parametrize("table, slicer, shift", [
    ([0.0, -30e-12], "odd", -30e-12),               # the worst edge first
    ([0.0, 0.0, 0.0, -8e-12, 0.0, -30e-12], "odd", -30e-12),     # and last in the table
    ([30e-12], "even", 30e-12),
    ([0.0, 0.0, 8e-12, 0.0, 30e-12], "even", 30e-12),
])
def test_an_early_or_late_first_edge_moves_that_slicer_worst_distance(table, slicer, shift):
    """The duty error puts clk_o 20 ps early and clk_e 20 ps late of the centre, so an early clk_o
    or a late clk_e edge becomes its slicer's worst."""
    settled = centred_with_duty(-40e-12).sampling(4)
    eye = centred_with_duty(-40e-12, table).sampling(4)
    other = "even" if slicer == "odd" else "odd"
    assert np.sign(settled[slicer]["error"]) == np.sign(shift)
    assert eye[slicer]["error"] - settled[slicer]["error"] == pytest.approx(shift, abs=1e-16)
    assert eye[other]["error"] == pytest.approx(settled[other]["error"], abs=1e-16)
    assert eye["width"] == settled["width"]
    assert eye["margin"] == pytest.approx(eye["width"] / 2 - abs(eye[slicer]["error"]), abs=1e-16)
    assert eye[slicer]["earliest"] <= eye[slicer]["mean"] <= eye[slicer]["latest"]


@pytest.mark.parametrize("slicer, table", [("odd", [0.0, 30e-12]), ("even", [-30e-12])])
def test_an_edge_towards_the_centre_leaves_the_worst_settled(slicer, table):
    settled = centred_with_duty(-40e-12).sampling(4)
    eye = centred_with_duty(-40e-12, table).sampling(4)
    assert eye[slicer]["error"] == pytest.approx(settled[slicer]["error"], abs=1e-16)
    assert eye[slicer]["mean"] != pytest.approx(settled[slicer]["mean"], abs=1e-15)


def test_every_strobe_edge_of_the_burst_is_counted():
    byte = centred("tt")
    eye = byte.sampling(2, default_patterns(8, 100))
    assert eye["even"]["edges"] == 50 and eye["odd"]["edges"] == 50


def test_centring_takes_the_middle_of_the_earliest_and_latest_instant():
    byte = centred_with_duty(0.0, [0.0, -60e-12])
    eye = byte.sampling(3)
    earliest = min(eye[name]["earliest"] for name in ("even", "odd"))
    latest = max(eye[name]["latest"] for name in ("even", "odd"))
    assert earliest == pytest.approx(eye["odd"]["error"]) and latest - earliest > 55e-12
    assert model.eye_offset(eye, UI) == pytest.approx((earliest + latest) / 2, abs=1e-16)
    byte.centre()
    assert abs(model.eye_offset(byte.sampling(3), UI)) < 8e-12


def test_without_tables_the_centre_offset_is_the_slicers_mean():
    eye = centred("tt", duty_error=30e-12).sampling(5)
    assert model.eye_offset(eye, UI) == pytest.approx((eye["even"]["error"] + eye["odd"]["error"]) / 2, abs=1e-16)


# START-UP TABLES IN FILES AND RAMPS

def test_tables_survive_the_json_round_trip(tmp_path):
    params = Parameters.nominal("ff").copy(rx_rise_positions=[0, 1, 4], rx_rise_delays=[1.2e-9, 1.1e-9, 1.0e-9],
                                           rx_fall_positions=[1], rx_fall_delays=[1.05e-9],
                                           strobe_edge_error=[42e-12, -32e-12])
    params.to_json(tmp_path / "ff.json")
    loaded = Parameters.from_json(tmp_path / "ff.json")
    for name in ("rx_rise_positions", "rx_rise_delays", "rx_fall_positions", "rx_fall_delays", "strobe_edge_error"):
        assert np.array_equal(getattr(loaded, name), getattr(params, name))


@pytest.mark.parametrize("changes", [
    {"rx_rise_positions": [0, 1], "rx_rise_delays": [1e-9]},
    {"rx_fall_positions": [0, 2, 2], "rx_fall_delays": [1e-9, 1e-9, 1e-9]},
    {"rx_fall_positions": [3, 1], "rx_fall_delays": [1e-9, 1e-9]},
    {"rx_rise_positions": [-1, 0], "rx_rise_delays": [1e-9, 1e-9]},
    {"rx_rise_positions": [0], "rx_rise_delays": [0.0]},
    {"rx_rise_positions": [0], "rx_rise_delays": [float("nan")]},
    {"rx_fall_positions": [float("inf")], "rx_fall_delays": [1e-9]},
    {"strobe_edge_error": [0.0, 0.5 * UI]},
    {"strobe_edge_error": [float("nan")]},
    {"strobe_edge_error": 10e-12},
])
def test_bad_start_up_tables_fail(changes):
    with pytest.raises(ValueError):
        Parameters.nominal("tt").copy(**changes)


@pytest.mark.parametrize("name", ["rx_rise_positions", "rx_fall_delays", "strobe_edge_error"])
def test_a_set_without_a_start_up_table_fails(tmp_path, name):
    path = tmp_path / "p.json"
    Parameters.nominal("tt").to_json(path)
    data = json.loads(path.read_text())
    del data[name]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=name):
        Parameters.from_json(path)


def test_interpolate_reads_both_tables_on_every_point():
    cold = Parameters.nominal("tt").copy(rx_rise_positions=[0, 4], rx_rise_delays=[1.4e-9, 1.2e-9],
                                         strobe_edge_error=[40e-12])
    hot = cold.copy(rx_delay_rise=1.0e-9, rx_rise_positions=[2], rx_rise_delays=[1.6e-9],
                    strobe_edge_error=[20e-12, -10e-12, 6e-12])
    middle = interpolate(cold, hot, 0.5)
    assert middle.rx_rise_positions.tolist() == [0, 2, 4]
    # hot is settled at 0 and 4 (before its first point it reads that point, past its last it settles)
    cold_points = np.array([1.4e-9, 1.3e-9, 1.2e-9])
    hot_points = np.array([1.6e-9, 1.6e-9, 1.0e-9])
    assert np.allclose(middle.rx_rise_delays, (cold_points + hot_points) / 2, rtol=0, atol=1e-18)
    assert np.allclose(middle.strobe_edge_error, [30e-12, -5e-12, 3e-12], rtol=0, atol=1e-18)
    assert middle.rx_fall_positions.size == 0
