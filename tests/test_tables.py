import math
import os
import re
import shutil
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from skysizer.sizing import tables
from skysizer.sizing.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/tables"
FIXTURES = ROOT / "tests/fixtures/tables"
KIT_MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
CORNERS = tables.specification_corners()
VDD = 1.2
SIZE = {"nmos": (0.225, 0.13), "pmos": (0.175, 0.13)}


class Point(NamedTuple):
    kind: str
    w: float
    l: float
    vg: float
    vd: float
    vs: float
    vb: float


def biased(kind, vgs, vds, vsb=0.0, size=None, swapped=False):
    """Terminal voltages of a device from its source-referred bias, magnitudes for the pmos."""
    w, l = size or SIZE[kind]
    if kind == "nmos":
        vs, vb = vsb, 0.0
        vg, vd = vs + vgs, vs + vds
    else:
        vs, vb = VDD - vsb, VDD
        vg, vd = vs - vgs, vs - vds
    if swapped:
        vd, vs = vs, vd
    return Point(kind, w, l, round(vg, 6), round(vd, 6), round(vs, 6), round(vb, 6))


# name, source-referred bias and tolerance of every off-grid point
BIASES = {
    "saturation": (0.83, 0.97, 0.0, 0.03),
    "linear": (1.07, 0.085, 0.0, 0.03),
    "near threshold": (0.4375, 0.63, 0.0, 0.03),
    "body bias": (0.77, 0.55, 0.45, 0.03),
    "off": (0.0, 1.2, 0.0, 0.10),
}
GM_BIASES = {"strong": (0.79, 0.64), "weak": (0.2375, 0.6)}
GM_STEP = 1e-3

POINTS = {}
for kind in tables.MODELS:
    for name, (vgs, vds, vsb, _) in BIASES.items():
        if vsb == 0 or kind == "nmos":
            POINTS[kind, name] = biased(kind, vgs, vds, vsb)
    POINTS[kind, "swapped"] = biased(kind, *BIASES["saturation"][:2], swapped=True)
    for name, (vgs, vds) in GM_BIASES.items():
        POINTS[kind, f"gm {name} high"] = biased(kind, vgs + GM_STEP, vds)
        POINTS[kind, f"gm {name} low"] = biased(kind, vgs - GM_STEP, vds)
POINTS["nmos", "between lengths"] = biased("nmos", 0.4375, 0.63, size=(0.225, 0.155))
POINTS["nmos", "between widths"] = biased("nmos", 0.4375, 0.63, size=(0.5, 0.13))
POINTS["nmos", "gate below source"] = biased("nmos", -0.1, 1.2)
CHECKED = [(corner.name, kind, name) for corner in CORNERS for (kind, name) in POINTS if name in BIASES]


def deck(corner):
    lines = [f"off-grid sg13_lv_nmos and sg13_lv_pmos against the device tables at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temp:g}"]
    for index, point in enumerate(POINTS.values()):
        lines += [f"vg{index} g{index} 0 {point.vg:g}", f"vd{index} d{index} 0 {point.vd:g}",
                  f"vs{index} s{index} 0 {point.vs:g}", f"vb{index} b{index} 0 {point.vb:g}",
                  f"xm{index} d{index} g{index} s{index} b{index} {tables.MODELS[point.kind]} "
                  f"w={point.w:g}u l={point.l:g}u ng=1"]
    lines += [".control", "op", "print " + " ".join(f"i(vd{index})" for index in range(len(POINTS))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Current into the drain of every point at every corner of the specification, from ngspice."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    currents = {}
    for corner in CORNERS:
        folder = tables.run_deck((corner.name, deck(corner), tmp_path_factory.mktemp(corner.name)))
        log = (folder / "run.log").read_text()
        found = {int(index): float(value) for index, value in re.findall(r"(?m)^i\(vd(\d+)\)\s*=\s*(\S+)\s*$", log)}
        assert sorted(found) == list(range(len(POINTS))), f"{folder / 'run.log'} lacks drain currents"
        # ngspice counts a source's current from its positive node through the source, out of the drain
        currents[corner.name] = {key: -found[index] for index, key in enumerate(POINTS)}
    return currents


def device(corner, point):
    return tables.tables()[point.kind].sized(corner, point.w, point.l)


def table_current(corner, point):
    return float(device(corner, point).current(point.vg, point.vd, point.vs, point.vb))


def near(expected, **tolerance):
    # pytest.approx would also allow 1e-12 absolute, which is more than a leakage current
    return pytest.approx(expected, **({"abs": 0} | tolerance))


def write_npz(path, source, drop):
    with np.load(source) as data:
        arrays = {key: data[key] for key in data.files if key != drop}
    np.savez(path, **arrays)
    return path


# stored tables

def test_size_cap_and_provenance():
    paths = [tables.DATA / f"{model}.npz" for model in tables.MODELS.values()] + [tables.DATA / "mismatch.npz"]
    assert sum(path.stat().st_size for path in paths) < tables.SIZE_CAP_BYTES
    for path in paths:
        with np.load(path) as data:
            assert "make tables" in str(data["generator"]), path
            if path.stem != "mismatch":
                assert data["drain"].dtype == np.float32 and data["gate"].dtype == np.float32, path


def _index(grid, value):
    found = np.flatnonzero(np.isclose(grid, value, rtol=0, atol=1e-6))
    assert len(found) == 1, f"{value} is not on the grid {grid}"
    return int(found[0])


@pytest.mark.parametrize("kind, corner, w, l, vgs, vds, vsb", [
    ("nmos", "tt", 0.2, 0.18, 0.5, 0.3, 0.6),
    ("nmos", "ff_m40", 0.15, 0.13, 0.0, 1.2, 0.0),
    ("nmos", "ss_125", 0.6, 0.13, 1.2, 1.2, 1.2),
    ("pmos", "tt", 0.15, 0.13, 0.45, 0.05, 0.0),
    ("pmos", "ff_125", 0.3, 0.18, 1.2, 1.2, 0.0),
])
def test_grid_point_returns_the_stored_value(kind, corner, w, l, vgs, vds, vsb):
    table = tables.tables()[kind]
    stored = table.drain[table.corner_index(corner), _index(table.widths, w), _index(table.lengths, l),
                         _index(table.vsb, vsb), _index(table.vgs, vgs), _index(table.vds, vds)]
    assert stored > 0
    assert float(table.sized(corner, w, l).channel(vgs, vds, vsb)) == near(stored, rel=1e-9)


def test_grid_points_match_a_separate_run():
    vgs = np.array([0.0, 0.3, 0.6, 0.9, 1.2])
    drain = tables.read_wrdata(FIXTURES / "nmos_tt_iv.txt", 2, len(vgs))[:, 0]
    assert tables.tables()["nmos"].sized("tt", 0.2, 0.13).channel(vgs, 1.2) == near(drain, rel=1e-3)


# second simulation

@pytest.mark.parametrize("corner, kind, name", CHECKED)
def test_off_grid_current_matches_ngspice(simulated, corner, kind, name):
    point = POINTS[kind, name]
    assert table_current(corner, point) == near(simulated[corner][kind, name], rel=BIASES[name][3])


@pytest.mark.parametrize("kind", tables.MODELS)
def test_exchanged_drain_and_source(simulated, kind):
    forward, backward = POINTS[kind, "saturation"], POINTS[kind, "swapped"]
    assert table_current("tt", backward) == near(-table_current("tt", forward), rel=1e-12)
    assert table_current("tt", backward) == near(simulated["tt"][kind, "swapped"], rel=0.03)

    # a pmos that sources current takes a negative current into its drain
    sign = 1 if kind == "nmos" else -1
    assert sign * table_current("tt", forward) > 0
    assert sign * simulated["tt"][kind, "saturation"] > 0


@pytest.mark.parametrize("kind", tables.MODELS)
@pytest.mark.parametrize("region", GM_BIASES)
def test_gm_matches_ngspice(simulated, kind, region):
    sign = 1 if kind == "nmos" else -1
    high, low = (sign * simulated["tt"][kind, f"gm {region} {end}"] for end in ("high", "low"))
    expected = (high - low) / (2 * GM_STEP)
    assert expected > 0
    found = tables.tables()[kind].sized("tt", *SIZE[kind]).gm(*GM_BIASES[region])
    assert float(found) == near(expected, rel=0.05)


@pytest.mark.parametrize("kind", tables.MODELS)
def test_weak_inversion_gm_over_id(kind):
    # 1 / (n kT/q) at 27 C is 29.7 1/V for a slope factor n of 1.3 and 15.4 1/V for 2.5
    found = float(tables.tables()[kind].sized("tt", *SIZE[kind]).gm_over_id(*GM_BIASES["weak"]))
    assert 15 < found < 30


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="only 0.13 and 0.18 um are tabulated, and the linear blend in 1/L overstates the "
                          "subthreshold current at 0.155 um by 22 % at tt and 67 % at ss_m40")
@pytest.mark.parametrize("corner", ["tt", "ss_m40"])
def test_length_between_grid_lengths(simulated, corner):
    point = POINTS["nmos", "between lengths"]
    assert table_current(corner, point) == near(simulated[corner]["nmos", "between lengths"], rel=0.03)


def test_width_between_widest_grid_widths(simulated):
    point = POINTS["nmos", "between widths"]
    assert table_current("ss_m40", point) == near(simulated["ss_m40"]["nmos", "between widths"], rel=0.03)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="below VGS = 0 the table extends the slope of its first interval and misses the "
                          "leakage floor of the model, so the off current at VGS = -0.1 V is half of ngspice's")
def test_gate_below_source(simulated):
    point = POINTS["nmos", "gate below source"]
    assert table_current("tt", point) == near(simulated["tt"]["nmos", "gate below source"], rel=0.10)


# bad inputs

def test_read_wrdata_takes_the_y_columns():
    values = tables.read_wrdata(FIXTURES / "nmos_tt_iv.txt", 2, 5)
    assert values.shape == (5, 2)
    assert values[2].tolist() == [5.28462654e-06, -5.51511961e-15]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        tables.read_wrdata(tmp_path / "iv.txt", 2, 5)


@pytest.mark.parametrize("path, columns, rows, message", [
    (CASES / "garbled.txt", 2, 5, r"garbled.txt: .*5.28462654e-O6"),
    (CASES / "ragged.txt", 2, 5, r"ragged.txt: "),
    (CASES / "not_finite.txt", 2, 5, r"not_finite.txt: a value is not finite"),
    (FIXTURES / "nmos_tt_iv.txt", 2, 6, r"5 by 4 values where 6 by 4 were expected"),
    (FIXTURES / "nmos_tt_iv.txt", 3, 5, r"5 by 4 values where 5 by 6 were expected"),
])
def test_read_wrdata_bad_file(path, columns, rows, message):
    with pytest.raises(TableError, match=message):
        tables.read_wrdata(path, columns, rows)


def test_load_missing_file(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        tables.load(tmp_path / "sg13_lv_nmos.npz")


def test_load_missing_array(tmp_path):
    path = write_npz(tmp_path / "sg13_lv_pmos.npz", tables.DATA / "sg13_lv_pmos.npz", "gate")
    with pytest.raises(TableError, match="no gate"):
        tables.load(path)


def test_mismatch_missing_array(tmp_path):
    write_npz(tmp_path / "mismatch.npz", tables.DATA / "mismatch.npz", "a_vt_pmos")
    with pytest.raises(TableError):
        tables.mismatch(tmp_path)


@pytest.mark.parametrize("kind", tables.MODELS)
def test_width_outside_grid(kind):
    table = tables.tables()[kind]
    for width in (0.149, table.widths[-1] + 0.001):
        with pytest.raises(TableError, match="outside the table"):
            table.sized("tt", width, 0.13)


def test_unknown_corner():
    with pytest.raises(TableError, match="no corner nokit_tt"):
        tables.tables()["nmos"].sized("nokit_tt", 0.2, 0.13)


def test_pmos_source_off_bulk():
    pmos = tables.tables()["pmos"].sized("tt", 0.2, 0.13)
    with pytest.raises(TableError, match="source is off the bulk"):
        pmos.current(0.0, 0.0, 1.0, VDD)


# threshold and Pelgrom fit

def test_threshold_of_an_exponential():
    w, l = 0.2, 0.13
    vgs = 0.013 + 0.03 * np.arange(30)
    crossings = np.array([0.4, 0.45])
    current = 1e-7 * w / l * np.exp((vgs[:, None] - crossings) / 0.04)
    # log interpolation is exact on an exponential, where a linear one would be 1.1 and 2.8 mV low
    assert tables.threshold_volts(vgs, current, w, l) == near(crossings, abs=1e-4)


@pytest.mark.parametrize("scale", [1e-6, 1e6])
def test_threshold_outside_sweep(scale):
    # too little current never reaches the level, too much lies above it from the first point
    w, l = 0.2, 0.13
    vgs = 0.013 + 0.03 * np.arange(30)
    current = scale * 1e-7 * w / l * np.exp((vgs[:, None] - 0.4) / 0.04)
    with pytest.raises(TableError, match="never crosses"):
        tables.threshold_volts(vgs, current, w, l)


def test_pelgrom_fit_of_exact_sigmas():
    widths, lengths = zip(*((w, l) for w in tables.WIDTHS_UM["nmos"] for l in tables.LENGTHS_UM))
    sigma = [0.0039 / math.sqrt(w * l) for w, l in zip(widths, lengths)]
    assert tables.fit_pelgrom(widths, lengths, sigma) == near(0.0039, rel=1e-12)


def test_pelgrom_fit_hand_case():
    # x = 1/sqrt(WL) = 1 and 2 for 1 and 0.25 um2, sigma 4 and 10 mV
    #   A = (1 * 4 + 2 * 10) / (1 + 4) = 4.8 mV um, residuals -0.8 and +0.4 mV
    assert tables.fit_pelgrom([1.0, 0.5], [1.0, 0.5], [0.004, 0.010]) == near(0.0048, rel=1e-12)


# mismatch table

@pytest.mark.parametrize("kind", tables.MODELS)
def test_a_vt_against_kit(kind):
    assert KIT_MISMATCH.is_file(), f"{KIT_MISMATCH} is missing"
    found = re.findall(rf"(?m)^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)\s*$", KIT_MISMATCH.read_text())
    assert len(found) == 1, f"{KIT_MISMATCH} gives {len(found)} values of sg13g2_lv_{kind}_delvto_mm"
    # the kit divides delvto_mm by sqrt(W L) in um2, so it reads directly as A_VT in V um
    assert tables.mismatch().a_vt[kind] == near(float(found[0]), rel=0.20)
