import pytest

from wandqs import trim_bench

VREF = 0.2
UNIT = 2e-3


def table(weight):
    """Switching points of a trim whose MSB weighs `weight` unit steps, falling from VREF + 30 mV."""
    return {code: VREF + 0.03 - UNIT * (code % 16 + weight * (code // 16)) for code in trim_bench.CODES}


def test_even_trim_has_no_carry_error():
    figures = trim_bench.carry_figures(table(16), VREF)
    assert figures["trim_step_mv"] == pytest.approx(2.0)
    assert figures["carry_step_mv"] == pytest.approx(2.0)
    assert figures["carry_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_msb_at_twice_its_weight():
    # the fit over codes 0, 8, 15, 16, 24, 31 of steps 0, 8, 15, 32, 40, 47 has a slope of 745/457 units
    figures = trim_bench.carry_figures(table(32), VREF)
    assert figures["trim_step_mv"] == pytest.approx(2.0 * 745 / 457)
    assert figures["carry_step_mv"] == pytest.approx(34.0)
    assert figures["carry_error_lsb"] == pytest.approx(17 * 457 / 745 - 1)


def test_short_msb_gives_the_size_of_the_error():
    # MSB at 14 units: the carry steps back one unit against a fitted step of 421/457 units
    figures = trim_bench.carry_figures(table(14), VREF)
    assert figures["trim_step_mv"] == pytest.approx(2.0 * 421 / 457)
    assert figures["carry_step_mv"] == pytest.approx(-2.0)
    assert figures["carry_error_lsb"] == pytest.approx(457 / 421 + 1)


def test_missing_code_fails():
    points = table(16)
    del points[15]
    with pytest.raises(ValueError, match="15"):
        trim_bench.carry_figures(points, VREF)


def test_points_that_are_not_finite_fail():
    points = table(16)
    points[24] = float("nan")
    with pytest.raises(ValueError):
        trim_bench.carry_figures(points, VREF)


def test_trim_of_the_wrong_polarity_fails():
    points = {code: 2 * VREF - level for code, level in table(16).items()}
    with pytest.raises(ValueError, match="does not fall"):
        trim_bench.carry_figures(points, VREF)
