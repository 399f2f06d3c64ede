import re

import pytest

from skysizer.benches import reduction, reduction_write, tiledecks
from skysizer.benches.reduction_write import WriteStepError


def test_deck_takes_one_microvolt_steps_and_counts_at_the_release():
    text = reduction_write.deck_text()
    assert re.findall(r"(?m)^\.tran .*$", text) == [".tran 1u 1220u 0 1u"]
    assert re.findall(r"(?m)^let start = \d+$", text) == [f"let start = {tiledecks.SETTLE_US}"]
    # the own run reaches the reduced netlist's flattened names
    assert "xdut.xr7c7_q" in text and "xdut.xr7c7.q" not in text


def test_step_that_does_not_divide_the_settling_time_fails():
    with pytest.raises(WriteStepError):
        reduction_write.deck_text(3)


def test_void_or_missing_figures_fail():
    assert reduction_write.figures("margin_mv = 420.5\ncrossing_mv = 421.1\n") == {"margin_mv": 420.5,
                                                                                    "crossing_mv": 421.1}
    with pytest.raises(WriteStepError, match="voided"):
        reduction_write.figures("void: the tile did not start in its set state\n")
    with pytest.raises(WriteStepError):
        reduction_write.figures("crossing_mv = 421.1\n")


@pytest.mark.parametrize("reduced, passed", [(421.99, True), (422.01, False), (418.01, True), (417.99, False)])
def test_two_millivolt_limit_both_ways(reduced, passed):
    assert reduction.absolute("ff_m40", "write_margin", 420.0, reduced, 2.0).passed is passed


def test_section_is_replaced_not_repeated():
    rows = [reduction.absolute("tt", "write_margin", 433.68, 434.77, 2.0)]
    crossings = {("tt", "full"): 433.7, ("tt", "reduced"): 434.8}
    first = reduction_write.section(rows, crossings, "make reduction-write", "abc")
    text = reduction_write.replace_section("# Report\n\n## Static benches\n\nrows\n", first)
    second = reduction_write.section(rows, crossings, "make reduction-write", "def")
    again = reduction_write.replace_section(text + "\n## Later\n\nmore\n", second)
    assert again.count(reduction_write.HEADING) == 1
    assert "at commit def" in again and "at commit abc" not in again
    assert "## Later" in again and "## Static benches" in again
    with pytest.raises(WriteStepError):
        reduction_write.replace_section(first + "\n" + first, second)
