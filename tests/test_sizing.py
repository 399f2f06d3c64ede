import math
from dataclasses import replace

import pytest

from skysizer.sizing import cell_sizes
from skysizer.sizing.cell_sizes import Inputs


def test_read_bump_matches_hand_value():
    # CR 1.5, VDD 1.2, VTn 0.377, Vdsat 0.30:
    # (0.30 + 1.5 x 0.823 - sqrt(0.09 x 2.5 + 2.25 x 0.823^2)) / 1.5 = (1.5345 - 1.32249) / 1.5
    assert cell_sizes.read_bump(1.5, Inputs()) == pytest.approx(0.14134, abs=2e-5)


def test_read_bump_falls_with_cell_ratio():
    p = Inputs()
    assert cell_sizes.read_bump(2.0, p) < cell_sizes.read_bump(1.5, p) < cell_sizes.read_bump(1.0, p)


def test_write_level_matches_hand_value():
    # PR 0.75: 0.823 - sqrt(0.823^2 - 2 x 0.53 x 0.75 x (0.818 x 0.40 - 0.08)) = 0.823 - sqrt(0.677329 - 0.196524)
    assert cell_sizes.write_level(0.75, Inputs()) == pytest.approx(0.823 - math.sqrt(0.677329 - 0.196524), abs=1e-5)


def test_write_level_is_nan_where_the_access_device_loses():
    assert math.isnan(cell_sizes.write_level(5.0, Inputs()))


def test_first_sizes_of_the_budget_cell():
    sizes = cell_sizes.first_sizes()
    assert (sizes.pd_w, sizes.pg_w, sizes.pu_w) == (0.30, 0.20, 0.15)
    assert sizes.cell_ratio == 1.5 and sizes.pull_up_ratio == 0.75


def test_cell_ratio_just_past_the_limit_takes_the_next_step():
    p = Inputs()
    bump = cell_sizes.read_bump(1.5, p)
    assert cell_sizes.least_cell_ratio(replace(p, read_bump_share=bump / p.vtn + 1e-6)) == 1.5
    assert cell_sizes.least_cell_ratio(replace(p, read_bump_share=bump / p.vtn - 1e-6)) == 1.75


def test_pull_up_ratio_just_past_the_limit_takes_the_step_below():
    p = Inputs()
    level = cell_sizes.write_level(1.25, p)
    assert cell_sizes.greatest_pull_up_ratio(replace(p, write_headroom_v=p.vtn - level - 1e-6)) == 1.25
    assert cell_sizes.greatest_pull_up_ratio(replace(p, write_headroom_v=p.vtn - level + 1e-6)) == 1.0


def test_impossible_inputs_fail():
    with pytest.raises(ValueError):
        cell_sizes.least_cell_ratio(replace(Inputs(), read_bump_share=0.0))
    with pytest.raises(ValueError):
        cell_sizes.first_sizes(replace(Inputs(), write_headroom_v=0.377))
