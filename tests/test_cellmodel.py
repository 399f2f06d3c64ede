import math

import numpy as np
import pytest

from skysizer.cells import bitcell
from skysizer.sizing import agreement, cellmodel, snm, spicerun, tables
from skysizer.sizing.cell_sizes import read_sizes

CORNERS = tuple(corner.name for corner in tables.all_corners())
MARGINS = {name: agreement.MARGIN_LIMIT_MV for name in ("hold_snm_mv", "read_snm_mv", "write_margin_mv")}


@pytest.fixture(scope="module")
def sizes():
    return read_sizes()


@pytest.fixture(scope="module")
def spice(sizes, tmp_path_factory):
    """ngspice figures of the schematic cell at every corner of the tables."""
    cell = bitcell.bitcell(sizes)
    found = {}
    for corner in CORNERS:
        folder = tmp_path_factory.mktemp(corner)
        f = spicerun.corner_figures(cell, corner, folder)
        found[corner] = {"hold_snm_mv": f.hold_snm_mv, "read_snm_mv": f.read_snm_mv,
                         "write_margin_mv": f.write_margin_mv,
                         "leakage_pa": spicerun.leakage_pa(cell, corner, folder / "leakage")}
    return found


def model_figures(c: cellmodel.CellAtCorner) -> dict:
    return {"hold_snm_mv": cellmodel.butterfly(c, read=False).snm * 1e3,
            "read_snm_mv": cellmodel.butterfly(c, read=True).snm * 1e3,
            "write_margin_mv": cellmodel.write_margin(c) * 1e3,
            "leakage_pa": cellmodel.leakage(c).total_a * 1e12}


class Scaled:
    """A device whose current is multiplied by a factor."""

    def __init__(self, device, factor):
        self.device, self.factor = device, factor

    def current(self, *voltages):
        return self.factor * self.device.current(*voltages)

    def gate_into(self, *voltages):
        return self.device.gate_into(*voltages)


class GateOnDrain:
    """A device whose gate is wired to its own drain in place of the other storage node."""

    def __init__(self, device):
        self.device = device

    def current(self, vg, vd, vs, vb):
        return self.device.current(vd, vd, vs, vb)

    def gate_into(self, *voltages):
        return self.device.gate_into(*voltages)


def replaced(c, make, names):
    devices = dict(c.devices)
    for name in names:
        devices[name] = make(devices[name])
    return cellmodel.CellAtCorner(c.corner, devices, c.vdd)


@pytest.mark.parametrize("corner", CORNERS)
def test_table_model_agrees_with_ngspice(sizes, spice, corner):
    model = model_figures(cellmodel.cell(sizes, corner))
    assert agreement.disagreements(model, spice[corner]) == []
    assert agreement.disagreements(model, spice[corner], absolute=MARGINS) == []


def test_a_table_swept_at_the_wrong_temperature_fails_the_check(sizes, spice, monkeypatch):
    right = cellmodel._sized
    monkeypatch.setattr(cellmodel, "_sized", lambda kind, corner, w, l: right(kind, "ff_m40" if corner == "ff_125" else corner, w, l))
    model = model_figures(cellmodel.cell(sizes, "ff_125"))
    failed = {gap.figure for gap in agreement.disagreements(model, spice["ff_125"], absolute=MARGINS)}
    assert "read_snm_mv" in failed


def test_ignoring_vsb_of_the_access_devices_fails_the_check(sizes, spice):
    model = model_figures(cellmodel.cell(sizes, "tt", ignore_vsb=True))
    failed = {gap.figure for gap in agreement.disagreements(model, spice["tt"])}
    assert "write_margin_mv" in failed


def test_a_doubled_pull_down_current_fails_the_check(sizes, spice):
    c = replaced(cellmodel.cell(sizes, "tt"), lambda d: Scaled(d, 2.0), ("PDL", "PDR"))
    assert agreement.disagreements(model_figures(c), spice["tt"])


def test_a_pull_up_gate_on_the_wrong_node_fails_the_check(sizes, spice):
    c = replaced(cellmodel.cell(sizes, "tt"), GateOnDrain, ("PUL", "PUR"))
    # the butterfly loses its lobes, so the figure cannot even be formed
    with pytest.raises(snm.CurveError):
        model_figures(c)


def test_read_spread_agrees_with_forty_ngspice_samples(sizes, tmp_path):
    spread = cellmodel.read_spread(sizes, "tt")
    values = np.array(spicerun.read_snm_samples(bitcell.bitcell(sizes), 40, tmp_path))
    sampled = values.mean() - 3 * values.std(ddof=1)
    assert spread.three_sigma_mv == pytest.approx(sampled, rel=agreement.TOLERANCE)


def test_agreement_just_inside_and_just_past_the_tolerance():
    assert agreement.disagreements({"x": 109.99}, {"x": 100.0}) == []
    assert agreement.disagreements({"x": 90.01}, {"x": 100.0}) == []
    assert [g.figure for g in agreement.disagreements({"x": 110.01}, {"x": 100.0})] == ["x"]
    assert [g.figure for g in agreement.disagreements({"x": 89.99}, {"x": 100.0})] == ["x"]


def test_absolute_limit_just_inside_and_just_past():
    limit = {"x": 5.0}
    assert agreement.disagreements({"x": 104.99}, {"x": 100.0}, absolute=limit) == []
    assert agreement.disagreements({"x": 95.01}, {"x": 100.0}, absolute=limit) == []
    assert [g.figure for g in agreement.disagreements({"x": 105.01}, {"x": 100.0}, absolute=limit)] == ["x"]
    assert [g.figure for g in agreement.disagreements({"x": 94.99}, {"x": 100.0}, absolute=limit)] == ["x"]
    with pytest.raises(agreement.AgreementError):
        agreement.disagreements({"x": 1.0}, {"x": 1.0}, absolute={"y": 5.0})


def test_agreement_refuses_missing_and_garbled_figures():
    with pytest.raises(agreement.AgreementError):
        agreement.disagreements({"x": 1.0}, {"x": 1.0, "y": 2.0})
    with pytest.raises(agreement.AgreementError):
        agreement.disagreements({"x": "1.0"}, {"x": 1.0})
    with pytest.raises(agreement.AgreementError):
        agreement.disagreements({"x": math.nan}, {"x": 1.0})
    with pytest.raises(agreement.AgreementError):
        agreement.disagreements({"x": 1.0}, {"x": 0.0})
    with pytest.raises(agreement.AgreementError):
        agreement.disagreements({}, {})


def test_least_of_two_equal_independent_normals():
    # E[min] = -sigma / sqrt(pi) and Var[min] = sigma^2 (1 - 1/pi) for two iid normals
    mean, sigma = cellmodel.least_of_two(0.0, 1.0, 0.0, 1.0, 0.0)
    assert mean == pytest.approx(-1 / math.sqrt(math.pi), abs=1e-9)
    assert sigma == pytest.approx(math.sqrt(1 - 1 / math.pi), abs=1e-9)


@pytest.mark.parametrize("order", [(0.2, 0.01, 0.1, 0.02), (0.1, 0.02, 0.2, 0.01)])
def test_least_of_two_takes_the_lower_lobe_in_either_order(order):
    mean, sigma = cellmodel.least_of_two(*order, 0.0)
    assert mean == pytest.approx(0.1, abs=1e-6)
    assert sigma == pytest.approx(0.02, rel=1e-3)


def test_least_of_two_against_samples():
    rng = np.random.default_rng(7)
    draws = rng.multivariate_normal([0.2, 0.21], [[1e-4, -4e-5], [-4e-5, 2.25e-4]], size=400_000)
    mean, sigma = cellmodel.least_of_two(0.2, 0.01, 0.21, 0.015, -4e-5)
    least = draws.min(axis=1)
    assert mean == pytest.approx(least.mean(), abs=2e-4)
    assert sigma == pytest.approx(least.std(), rel=0.01)


def test_a_cell_that_never_flips_has_no_write_margin(sizes):
    c = replaced(cellmodel.cell(sizes, "tt"), lambda d: Scaled(d, 0.01), ("PGL", "PGR"))
    with pytest.raises(cellmodel.ModelError):
        cellmodel.write_margin(c)


def test_an_unknown_corner_fails(sizes):
    with pytest.raises(tables.TableError):
        cellmodel.cell(sizes, "nokit_tt")


def test_symmetric_cell_gives_equal_lobes(sizes):
    lobes = cellmodel.butterfly(cellmodel.cell(sizes, "tt"), read=True)
    assert lobes.q_low == pytest.approx(lobes.q_high, abs=1e-9)


def test_a_weaker_left_pull_down_opens_one_lobe_and_closes_the_other(sizes):
    c = cellmodel.cell(sizes, "tt")
    lobes = cellmodel.butterfly(c.shifted({"PDL": 0.05}), read=True)
    nominal = cellmodel.butterfly(c, read=True)
    assert min(lobes.q_low, lobes.q_high) < nominal.snm < max(lobes.q_low, lobes.q_high)


def test_leakage_grows_with_temperature(sizes):
    cold = cellmodel.leakage(cellmodel.cell(sizes, "ss_m40")).total_a
    hot = cellmodel.leakage(cellmodel.cell(sizes, "ff_125")).total_a
    assert 100 * cold < hot
