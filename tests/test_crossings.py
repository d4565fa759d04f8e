import os

import pytest

from wandqs import model
from wandqs.corner import corners
from wandqs.crossings import (CROSSINGS, RANGE_TRIM, TRIM_FIGURES, benches, crossing, crossing_environment,
                              crossing_header, figures, last_trims, library_cells, line_limits, problems,
                              trim_figures, trim_misses, verdict, write_headers)

LOCKED = corners()
KIT = "KIT"


def entry(name):
    return next(item for item in CROSSINGS if item["name"] == name)


def lines(text):
    return set(text.splitlines())


# HEADERS

def test_slow_cold_header():
    text = lines(crossing_header(entry("ss_cold"), KIT, LOCKED))
    combined = f"{KIT}/sky130A/libs.tech/combined"
    assert f".include {combined}/continuous/parameters_fet_ss.spice" in text
    assert f".include {combined}/corners/ss.spice" in text
    assert f".include {combined}/continuous/parameters_res_high.spice" in text
    assert f".include {combined}/continuous/parameters_cap_high.spice" in text
    assert f".include {combined}/rescap/res_high__cap_high.spice" in text
    assert ".temp -20" in text
    assert ".param vdd=1.71" in text


def test_skewed_process_at_nominal():
    text = lines(crossing_header(entry("fs"), KIT, LOCKED))
    combined = f"{KIT}/sky130A/libs.tech/combined"
    assert f".include {combined}/continuous/parameters_fet_fs.spice" in text
    assert f".include {combined}/corners/fs/specialized_cells.spice" in text
    assert f".include {combined}/continuous/parameters_res_nom.spice" in text
    assert f".include {combined}/rescap/res_typical__cap_typical.spice" in text
    assert ".temp 25" in text
    assert ".param vdd=1.8" in text


def test_driver_level_follows_supply_not_process():
    fast_low = lines(crossing_header(entry("ff_hot_low"), KIT, LOCKED))
    fast_high = lines(crossing_header(entry("ff_rc_high"), KIT, LOCKED))
    assert ".param vdrv=0.633" in fast_low and ".param vdd=1.71" in fast_low
    assert ".param vdrv=0.7" in fast_high and ".param vdd=1.89" in fast_high
    assert ".temp 105" in fast_low
    assert f".include {KIT}/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice" in fast_low


def test_every_crossing_differs_from_the_locked_corners():
    def point(item):
        return (item["process"], item["vdd"], item["temp"],
                item.get("res", "typical"), item.get("cap", "typical"))
    locked = {point(item) for item in LOCKED.values()}
    for item in CROSSINGS:
        crossing(item, LOCKED)
        assert point(item) not in locked


@pytest.mark.parametrize("change", [
    {"process": "nokit"},
    {"process": None},
    {"res": "medium"},
    {"vdd": 1.6},
    {"temp": 125},
    {"name": "ss"},
])
def test_bad_crossing_fails(change):
    item = {**entry("ss_cold"), **change}
    if item["process"] is None:
        del item["process"]
    with pytest.raises(ValueError):
        crossing(item, LOCKED)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        write_headers(tmp_path / "corner", tmp_path, [entry("sf")])
    assert not (tmp_path / "corner" / "sf.spice").exists()


# FIGURES

def test_figures_known_answer():
    text = ("Circuit: x\nline_delay = 6.07e+02\ncode 3 delay 5 dcd 1\nline_delay = 1228\nlate = 0\n"
            "iavg                =  -2.37e-04 from=  5.0e-10 to=  1.75e-09\n")
    assert figures(text) == {"line_delay": [607.0, 1228.0], "late": 0.0, "iavg": -2.37e-04}


def test_figure_with_several_numbers_keeps_them_all():
    text = "ss_cold_steps = 19.5 20.1 32.7\nsteps_one = 4.5\n"
    assert figures(text) == {"ss_cold_steps": [19.5, 20.1, 32.7], "steps_one": 4.5}


def test_figure_with_a_word_among_its_numbers_fails():
    with pytest.raises(ValueError):
        figures("trim_low_mv = 12.0 nan-ish\n")
    with pytest.raises(ValueError):
        figures("trim_low_mv = nan\n")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        figures("deskew_range_ps = $&range\n")
    with pytest.raises(ValueError):
        figures("deskew_range_ps = \n")


def test_missing_figure_fails_in_either_order():
    def run(name, found):
        return {"bench": "slicer", "crossing": name, "status": 0, "figures": found, "fatal": []}
    full = {"slicer_aperture_ps": 37.8, "slicer_c2q_ps": 215.0}
    short = {"slicer_c2q_ps": 230.0}
    for results in ([run("sf", full), run("fs", short)], [run("sf", short), run("fs", full)]):
        reasons = verdict(results)
        assert len(reasons) == 1 and "slicer_aperture_ps" in reasons[0]
    assert verdict([run("sf", full), run("fs", full)]) == []


def test_failed_measure_is_listed_apart_from_errors():
    text = ("Error: measure  found  when(WHEN) : out of interval\n"
            " meas tran found when v(out)=9.000000e-01 rise=10 failed!\n"
            "Error: measure  eo  when(WHEN) : out of interval\n"
            'Error: RHS "(eo - ec - 625p)*1e12" invalid\n'
            "line_delay = 1.2e+03\n")
    fatal, failed = problems(text)
    assert len(failed) == 3
    assert fatal == ['Error: RHS "(eo - ec - 625p)*1e12" invalid']


def test_headers_against_the_kit(tmp_path):
    write_headers(tmp_path, os.environ["PDK_ROOT"])
    assert sorted(path.stem for path in tmp_path.glob("*.spice")) == sorted(
        item["name"] for item in CROSSINGS)


# RANGE TRIM

LIMITS = {"span": (562.5, 687.5), "step": 25}

GOOD = {"range_fail": 0, "trim_base": 112, "trim_fs": 90, "t0_ps": 627.0, "t63_ps": 1248.0, "span_ps": 621.0,
        "step_max_ps": 20.7, "path_offset_rise_ps": 33.2, "path_offset_fall_ps": 29.6,
        "path_offset_moved_rise_ps": 0.4, "path_offset_moved_fall_ps": -0.8,
        "cmp_offset_rise_ps": -31.0, "cmp_offset_fall_ps": -32.0, "rise_error_ps": 0.2, "fall_error_ps": -1.0,
        "rise_trim_step_ps": 4.1, "fall_trim_step_ps": 2.6, "t63_trim_base_0_ps": 1610.0,
        "t63_trim_base_255_ps": 890.0, "t0_trim_fs_0_ps": 800.0, "t0_trim_fs_255_ps": 400.0,
        "negative_steps": 0, "anchor_passes": 1, "last_trim_shift": 0}


def trim_run(found, name="sf"):
    return {"bench": RANGE_TRIM, "crossing": name, "status": 0, "figures": found, "fatal": []}


def test_range_trim_runs_in_place_of_the_trial_deck():
    assert benches()[-1] == RANGE_TRIM
    assert "trim" not in benches() and "trim_search" not in benches()


def test_limits_come_from_the_vcdl_rows():
    assert line_limits() == LIMITS


def test_good_range_trim_passes():
    assert trim_misses(GOOD, LIMITS) == []
    assert verdict([trim_run(GOOD), trim_run(GOOD, "fs")], LIMITS) == []


@pytest.mark.parametrize("change, word", [
    ({"range_fail": 1}, "range_fail"),
    ({"span_ps": 883.0}, "span"),
    ({"span_ps": 512.0}, "span"),
    ({"step_max_ps": 32.7}, "largest step"),
    ({"rise_error_ps": -8.5}, "rise anchor"),
    ({"fall_error_ps": 5.3}, "fall anchor"),
])
def test_range_trim_miss_fails(change, word):
    misses = trim_misses({**GOOD, **change}, LIMITS)
    assert len(misses) == 1 and word in misses[0]
    reasons = verdict([trim_run({**GOOD, **change})], LIMITS)
    assert len(reasons) == 1 and word in reasons[0]


@pytest.mark.parametrize("name", TRIM_FIGURES)
def test_missing_range_trim_figure_fails(name):
    found = {key: value for key, value in GOOD.items() if key != name}
    reasons = verdict([trim_run(found)], LIMITS)
    assert len(reasons) == 1 and name in reasons[0]


def test_repeated_range_trim_figure_fails():
    assert "more than once" in trim_misses({**GOOD, "span_ps": [600.0, 610.0]}, LIMITS)[0]


def test_failed_range_trim_run_fails():
    run = {**trim_run({}), "status": 1}
    reasons = verdict([run], LIMITS)
    assert any("exit status 1" in reason for reason in reasons)
    assert any("no figures" in reason for reason in reasons)
    assert any("missing" in reason for reason in reasons)


def nearest_trims(params):
    """Trims that leave both anchors' errors on the model smallest, searched over every trim."""
    line = model.ByteModel(params, seed=1)
    offsets = params.path_offset + params.cmp_offset
    rise = [abs(float(line.line_delay(63, trim_base=trim, trim_fs=128)) + offsets - 2 * params.ui)
            for trim in range(256)]
    base = rise.index(min(rise))
    offsets = params.path_offset_fall + params.cmp_offset_fall
    fall = [abs(float(line.line_delay(0, trim_base=base, trim_fs=trim)) + offsets - params.ui)
            for trim in range(256)]
    return base, fall.index(min(fall))


def test_search_that_ends_far_from_its_target_fails():
    params = model.Parameters.nominal("tt")
    base, full = nearest_trims(params)
    assert 0 < base < 255 and 0 < full < 255
    found = trim_figures(params, {"trim_base": base, "trim_fs": full, "range_fail": False})
    assert abs(found["rise_error_ps"]) <= found["rise_trim_step_ps"]
    assert not any("anchor" in miss for miss in trim_misses(found, LIMITS))

    # three steps short of the rising anchor's flip, inside the trim, with no range_fail
    found = trim_figures(params, {"trim_base": base - 3, "trim_fs": full, "range_fail": False})
    assert found["range_fail"] == 0
    assert any("rise anchor" in miss for miss in trim_misses(found, LIMITS))
    found = trim_figures(params, {"trim_base": base, "trim_fs": full + 3, "range_fail": False})
    assert any("fall anchor" in miss for miss in trim_misses(found, LIMITS))


def test_window_figures_come_from_the_ends_of_each_trim():
    params = model.Parameters.nominal("tt")
    line = model.ByteModel(params, seed=1)
    found = trim_figures(params, {"trim_base": 100, "trim_fs": 80, "range_fail": True})
    assert found["range_fail"] == 1
    assert found["t63_trim_base_0_ps"] == pytest.approx(float(line.line_delay(63, trim_base=0, trim_fs=80)) * 1e12)
    assert found["t0_trim_fs_255_ps"] == pytest.approx(float(line.line_delay(0, trim_base=100, trim_fs=255)) * 1e12)
    assert found["t63_trim_base_0_ps"] > found["t63_ps"] > found["t63_trim_base_255_ps"]


def build_tree(folder, cells):
    (folder / "corner").mkdir(parents=True)
    (folder / "xschem").mkdir()
    (folder / "corner" / "ss_cold.spice").write_text("* ss_cold\n")
    for cell in cells:
        (folder / "xschem" / f"{cell}.spice").write_text(f".subckt {cell} a b\n.ends\n")
    return folder


def test_crossing_environment(tmp_path):
    build = build_tree(tmp_path / "build", library_cells())
    env = crossing_environment("ss_cold", tmp_path / "run", build)
    assert (env.corner, env.vdd, env.temp, env.bitrate, env.vdrv) == ("ss_cold", 1.71, -20.0, 1.6e9, 0.633)
    assert env.header == build / "corner" / "ss_cold.spice"
    netlist = env.netlist.read_text()
    assert all(f".subckt {cell} a b" in netlist for cell in library_cells())


def test_missing_cell_netlist_fails(tmp_path):
    build = build_tree(tmp_path / "build", library_cells()[1:])
    with pytest.raises(FileNotFoundError):
        crossing_environment("ss_cold", tmp_path / "run", build)


def test_unknown_crossing_fails(tmp_path):
    with pytest.raises(ValueError):
        crossing_environment("ss", tmp_path / "run", build_tree(tmp_path / "build", library_cells()))


def test_offsets_that_moved_at_the_final_trims_count_in_the_error():
    params = model.Parameters.nominal("tt")
    base, full = nearest_trims(params)
    moved = params.copy(path_offset=params.path_offset + 30e-12)
    found = trim_figures(moved, {"trim_base": base, "trim_fs": full, "range_fail": False}, params)
    assert found["path_offset_moved_rise_ps"] == pytest.approx(30.0)
    assert found["path_offset_moved_fall_ps"] == pytest.approx(0.0)
    assert any("rise anchor" in miss for miss in trim_misses(found, LIMITS))


def test_stopped_run_says_where_the_last_range_trim_ended(tmp_path, capsys):
    for name, trims in (("train_0", (206, 138)), ("train_1", (198, 131))):
        (tmp_path / name).mkdir()
        (tmp_path / name / "result.json").write_text(
            f'{{"trim_base": {trims[0]}, "trim_fs": {trims[1]}, "range_fail": false}}')
    os.utime(tmp_path / "train_0" / "result.json", (1e9, 1e9))
    last_trims(tmp_path)
    output = capsys.readouterr().out
    assert "train_1 ended at trim_base 198, trim_fs 131, range_fail 0" in output
    assert figures(output) == {}
