import math

import numpy as np
import pytest

from skysizer.sizing.worst import ResultError, Worst, worst, worst_of_row

READ_SNM = {"tt": 234.8, "ff_125": 181.0, "ss_m40": 265.8}


# binding corner

@pytest.mark.parametrize("order", [1, -1])
def test_both_orders_give_the_same_corner(order):
    results = dict(list(READ_SNM.items())[::order])
    assert worst(results, "min") == Worst("ff_125", 181.0)
    assert worst(results, "max") == Worst("ss_m40", 265.8)


@pytest.mark.parametrize("results", [{"tt": 234.8, "ff_125": 181.0}, {"ff_125": 181.0, "tt": 234.8}])
def test_two_corners_in_both_orders(results):
    assert worst(results, "min").corner == "ff_125"
    assert worst(results, "max").corner == "tt"


def test_a_lone_corner_binds():
    assert worst({"tt": 377.62}, "min") == worst({"tt": 377.62}, "max") == Worst("tt", 377.62)


def test_numpy_results_are_numbers():
    assert worst({"tt": np.float64(2.5), "ff_125": np.int64(3)}, "max") == Worst("ff_125", 3.0)


# ties

@pytest.mark.parametrize("sense", ["min", "max"])
def test_a_tie_goes_to_the_first_listed_corner(sense):
    assert worst({"tt": 181.0, "ff_125": 181.0}, sense).corner == "tt"
    assert worst({"ff_125": 181.0, "tt": 181.0}, sense).corner == "ff_125"


def test_a_tie_behind_a_worse_corner_does_not_bind():
    assert worst({"ss_125": 200.0, "tt": 181.0, "ff_125": 181.0}, "min").corner == "tt"


# margin to the bound

def test_just_below_a_minimum_is_missed():
    found = worst_of_row({"tt": 150.0, "ff_125": 119.99}, minimum=120)
    assert found.corner == "ff_125"
    assert found.margin == pytest.approx(-0.01)
    assert found.margin < 0


def test_just_above_a_minimum_is_met():
    found = worst_of_row({"tt": 150.0, "ff_125": 120.01}, minimum=120)
    assert found.margin == pytest.approx(0.01)
    assert found.margin > 0


def test_just_above_a_maximum_is_missed():
    found = worst_of_row({"tt": 80.0, "ss_125": 100.01}, maximum=100)
    assert found.corner == "ss_125"
    assert found.margin == pytest.approx(-0.01)
    assert found.margin < 0


def test_just_below_a_maximum_is_met():
    found = worst_of_row({"tt": 80.0, "ss_125": 99.99}, maximum=100)
    assert found.margin == pytest.approx(0.01)
    assert found.margin > 0


def test_on_the_bound_the_margin_is_zero():
    assert worst_of_row({"tt": 120.0}, minimum=120).margin == 0


def test_without_a_bound_there_is_no_margin():
    assert worst({"tt": 1.0}, "min").margin is None


# bad input

@pytest.mark.parametrize("results", [
    {},
    {"tt": None},
    {"tt": 234.8, "ff_125": None},
    {"tt": "n/a"},
    {"tt": "181.0"},
    {"tt": True},
    {"tt": 234.8, "ff_125": False},
    {"tt": math.nan},
    {"tt": 234.8, "ff_125": np.nan},
    {"tt": math.inf},
    {"tt": 234.8, "ff_125": -math.inf},
    {"tt": [181.0]},
    [("tt", 181.0)],
], ids=repr)
@pytest.mark.parametrize("sense", ["min", "max"])
def test_bad_results_fail(results, sense):
    with pytest.raises(ValueError):
        worst(results, sense)
    with pytest.raises(ResultError):
        worst_of_row(results, **{"minimum" if sense == "min" else "maximum": 0})


@pytest.mark.parametrize("sense", ["least", "MIN", "", None, "minimum"])
def test_an_unknown_sense_fails(sense):
    with pytest.raises(ValueError):
        worst(READ_SNM, sense)


@pytest.mark.parametrize("bounds", [{}, {"minimum": 120, "maximum": 300}])
def test_a_row_needs_exactly_one_bound(bounds):
    with pytest.raises(ValueError):
        worst_of_row(READ_SNM, **bounds)


@pytest.mark.parametrize("bound", [math.nan, math.inf, "120", True])
def test_a_bad_bound_fails(bound):
    with pytest.raises(ValueError):
        worst_of_row(READ_SNM, minimum=bound)
