import os

import pytest

from wandqs.corner import corners
from wandqs.crossings import (CROSSINGS, crossing, crossing_header, figures, problems, verdict,
                              write_headers)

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
