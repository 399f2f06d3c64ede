"""The 6T cell solved by current balance on the device tables, with no SPICE call."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

from . import snm, tables
from .cell_sizes import Sizes

DEVICES = ("PDL", "PUL", "PGL", "PDR", "PUR", "PGR")
VDD = 1.2
# input points of a transfer curve, and the output grid on which its root is bracketed
SWEEP_STEP_V = 0.005
OUTPUT_POINTS = 241
WRITE_RESOLUTION_V = 2.5e-4
SENSITIVITY_STEP_V = 0.01


class ModelError(ValueError):
    pass


@lru_cache(maxsize=4096)
def _sized(kind: str, corner: str, w_um: float, l_um: float) -> tables.SizedDevice:
    return tables.tables()[kind].sized(corner, w_um, l_um)


@dataclass(frozen=True)
class CellAtCorner:
    """The six devices of one cell at one corner; each may carry its own threshold shift.

    vdd is VDD_CELL, and lines the level of the word line and the bit lines during an access
    (VDD), which is vdd unless given.
    """

    corner: str
    devices: dict = field(hash=False, compare=False)
    vdd: float = VDD
    lines: float | None = None

    @property
    def access(self) -> float:
        return self.vdd if self.lines is None else self.lines

    def shifted(self, shifts: dict[str, float]) -> "CellAtCorner":
        devices = dict(self.devices)
        for name, volts in shifts.items():
            devices[name] = devices[name].shifted(volts)
        return CellAtCorner(self.corner, devices, self.vdd, self.lines)


def cell(sizes: Sizes, corner: str, vdd: float = VDD, ignore_vsb: bool = False,
         lines: float | None = None) -> CellAtCorner:
    widths = {"PD": (sizes.pd_w, sizes.pd_l), "PU": (sizes.pu_w, sizes.pu_l), "PG": (sizes.pg_w, sizes.pg_l)}
    devices = {}
    for name in DEVICES:
        kind = "pmos" if name.startswith("PU") else "nmos"
        devices[name] = _sized(kind, corner, *widths[name[:2]])
    if ignore_vsb:
        devices = {name: _without_vsb(device) if name.startswith("PG") else device for name, device in devices.items()}
    return CellAtCorner(corner, devices, vdd, lines)


def _without_vsb(device: tables.SizedDevice) -> tables.SizedDevice:
    """The device as a VSB = 0 table would give it, for the test that shows why the axis is needed."""
    return tables.SizedDevice(device.kind, device.corner, device.w_um, device.l_um, device.vgs, device.vds,
                              device.vsb[:1], device.gate_vgs, device.drain[:1], device.gate, device.vt_shift)


def _inverter_root(leaving, vin: np.ndarray, vdd: float) -> np.ndarray:
    """Output voltage at which the current leaving the output node is zero, for every input."""
    grid = np.linspace(0, vdd, OUTPUT_POINTS)
    current = leaving(vin[:, None], grid[None, :])
    above = current > 0
    # the first grid point with current leaving; current rises with the output voltage
    first = np.argmax(above, axis=1)
    none_above = ~above.any(axis=1)
    first = np.where(none_above, len(grid) - 1, np.maximum(first, 1))
    rows = np.arange(len(vin))
    low, high = current[rows, first - 1], current[rows, first]
    share = np.where(high != low, -low / np.where(high != low, high - low, 1), 0.0)
    out = grid[first - 1] + np.clip(share, 0, 1) * (grid[1] - grid[0])
    out = np.where(above[:, 0], 0.0, out)
    return np.where(none_above, vdd, out)


def _half(c: CellAtCorner, side: str, word_line: float, bit_line: float):
    """Current leaving one storage node for an input (the other node) and an output (this node)."""
    pd, pu, pg = (c.devices[f"{kind}{side}"] for kind in ("PD", "PU", "PG"))
    vdd = c.vdd

    def leaving(vin, vout):
        return (pd.current(vin, vout, 0.0, 0.0) + pu.current(vin, vout, vdd, vdd)
                + pg.current(word_line, vout, bit_line, 0.0))
    return leaving


def transfer(c: CellAtCorner, side: str, word_line: float, bit_line: float, vin: np.ndarray) -> np.ndarray:
    return _inverter_root(_half(c, side, word_line, bit_line), vin, c.vdd)


def sweep(vdd: float) -> np.ndarray:
    return np.linspace(0, vdd, snm.least_points(vdd))


def butterfly(c: CellAtCorner, read: bool) -> snm.Lobes:
    """forward: QB against a forced Q (right half); reverse: Q against a forced QB (left half)."""
    vin = sweep(c.vdd)
    word_line = c.access if read else 0.0
    forward = snm.Curve(vin, transfer(c, "R", word_line, c.access, vin))
    if _symmetric(c):
        return snm.lobes(forward, forward)
    reverse = snm.Curve(vin, transfer(c, "L", word_line, c.access, vin))
    return snm.lobes(forward, reverse)


def _symmetric(c: CellAtCorner) -> bool:
    return all(c.devices[f"{kind}L"] is c.devices[f"{kind}R"] for kind in ("PD", "PU", "PG"))


def _bistable(c: CellAtCorner, bit_line: float, qb_of_q: np.ndarray) -> bool:
    """True while Q high and QB low still solve the cell with BL at bit_line, WL and BLB high."""
    vin = sweep(c.vdd)
    q_of_qb = transfer(c, "L", c.access, bit_line, vin)
    # fixed points of Q -> QB -> Q; a stable Q-high root lies above the metastable one
    loop = np.interp(qb_of_q, vin, q_of_qb) - vin
    crossings = np.count_nonzero(np.diff(np.sign(loop)) != 0)
    return crossings >= 3


def write_margin(c: CellAtCorner) -> float:
    """Bit line voltage at which the cell holding Q high flips, by bisection on BL."""
    high, low = c.access, 0.0
    qb_of_q = transfer(c, "R", c.access, c.access, sweep(c.vdd))
    if not _bistable(c, high, qb_of_q):
        raise ModelError(f"{c.corner}: the cell does not hold its state with both bit lines high")
    if _bistable(c, low, qb_of_q):
        raise ModelError(f"{c.corner}: the cell does not flip with BL at 0 V")
    while high - low > WRITE_RESOLUTION_V:
        middle = (high + low) / 2
        if _bistable(c, middle, qb_of_q):
            high = middle
        else:
            low = middle
    return (high + low) / 2


def _node(leaving, start: float, vdd: float) -> float:
    """Scalar root of a node's current by bisection, from the rail nearest the start."""
    low, high = 0.0, vdd
    if leaving(low) > 0:
        return low
    if leaving(high) < 0:
        return high
    for _ in range(60):
        middle = (low + high) / 2
        if leaving(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@dataclass(frozen=True)
class Leakage:
    total_a: float
    vdd_cell_a: float
    bit_lines_a: float
    q: float
    qb: float


def leakage(c: CellAtCorner) -> Leakage:
    """Current from VDD_CELL, BL and BLB with WL low, bit lines high and Q = 0."""
    d, vdd = c.devices, c.vdd

    def node_current(side, other, own_gates):
        pd, pu, pg = d[f"PD{side}"], d[f"PU{side}"], d[f"PG{side}"]
        gate_pd, gate_pu = d[f"PD{own_gates}"], d[f"PU{own_gates}"]

        def leaving(v):
            return float(pd.current(other, v, 0.0, 0.0) + pu.current(other, v, vdd, vdd)
                         + pg.current(0.0, v, vdd, 0.0)
                         + gate_pd.gate_into(v, other, 0.0, 0.0) + gate_pu.gate_into(v, other, vdd, vdd))
        return leaving

    q, qb = 0.0, vdd
    for _ in range(4):
        # Q feeds the gates of the right half, QB those of the left half
        q = _node(lambda v: node_current("L", qb, "R")(v), q, vdd)
        qb = _node(lambda v: node_current("R", q, "L")(v), qb, vdd)

    supply = 0.0
    for side, drain, gate in (("L", q, qb), ("R", qb, q)):
        pu = d[f"PU{side}"]
        supply -= float(pu.current(gate, drain, vdd, vdd) + pu.gate_into(gate, drain, vdd, vdd))
    bit_lines = 0.0
    for name, node in (("PGL", q), ("PGR", qb)):
        pg = d[name]
        bit_lines += float(pg.current(0.0, vdd, node, 0.0))
        # With its gate below both ends the drain table, which starts at VGS = 0, holds none of the
        # tunnelling into the word line, so the gate table adds it.
        if 0.0 - min(vdd, node) < pg.vgs[0]:
            bit_lines -= float(pg.gate_into(0.0, vdd, node, 0.0))
    return Leakage(supply + bit_lines, supply, bit_lines, q, qb)


@dataclass(frozen=True)
class Figures:
    corner: str
    hold_snm_mv: float
    read_snm_mv: float
    write_margin_mv: float


def figures(sizes: Sizes, corner: str, ignore_vsb: bool = False) -> Figures:
    c = cell(sizes, corner, ignore_vsb=ignore_vsb)
    return Figures(corner, butterfly(c, read=False).snm * 1e3, butterfly(c, read=True).snm * 1e3,
                   write_margin(c) * 1e3)


# mismatch

def _phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def _density(x):
    return math.exp(-x * x / 2) / math.sqrt(2 * math.pi)


def least_of_two(mean_a, sigma_a, mean_b, sigma_b, covariance):
    """Mean and sigma of min(A, B) for jointly normal A and B (Clark's moments of the maximum)."""
    theta2 = sigma_a ** 2 + sigma_b ** 2 - 2 * covariance
    if theta2 <= 1e-24:
        return min(mean_a, mean_b), sigma_a if mean_a <= mean_b else sigma_b
    theta = math.sqrt(theta2)
    # min(A, B) = -max(-A, -B)
    alpha = (mean_b - mean_a) / theta
    first = -mean_a * _phi(alpha) - mean_b * _phi(-alpha) + theta * _density(alpha)
    second = ((mean_a ** 2 + sigma_a ** 2) * _phi(alpha) + (mean_b ** 2 + sigma_b ** 2) * _phi(-alpha)
              - (mean_a + mean_b) * theta * _density(alpha))
    return -first, math.sqrt(max(second - first ** 2, 0.0))


@dataclass(frozen=True)
class ReadSpread:
    mean_mv: float
    sigma_mv: float
    sensitivity: dict
    sigma_vt_mv: dict

    @property
    def three_sigma_mv(self) -> float:
        return self.mean_mv - 3 * self.sigma_mv


def read_spread(sizes: Sizes, corner: str = "tt", mismatch: tables.Mismatch | None = None) -> ReadSpread:
    """Read SNM spread from each device's VT sensitivity of both lobes and the table's sigma(VT)."""
    mismatch = mismatch or tables.mismatch()
    c = cell(sizes, corner)
    nominal = butterfly(c, read=True)
    widths = {"PD": (sizes.pd_w, sizes.pd_l), "PU": (sizes.pu_w, sizes.pu_l), "PG": (sizes.pg_w, sizes.pg_l)}
    slopes, sigmas = {}, {}
    for name in DEVICES:
        kind = "pmos" if name.startswith("PU") else "nmos"
        sigmas[name] = mismatch.sigma_vt(kind, *widths[name[:2]])
        up = butterfly(c.shifted({name: SENSITIVITY_STEP_V}), read=True)
        down = butterfly(c.shifted({name: -SENSITIVITY_STEP_V}), read=True)
        slopes[name] = ((up.q_low - down.q_low) / (2 * SENSITIVITY_STEP_V),
                        (up.q_high - down.q_high) / (2 * SENSITIVITY_STEP_V))
    var_low = sum((slopes[n][0] * sigmas[n]) ** 2 for n in DEVICES)
    var_high = sum((slopes[n][1] * sigmas[n]) ** 2 for n in DEVICES)
    covariance = sum(slopes[n][0] * slopes[n][1] * sigmas[n] ** 2 for n in DEVICES)
    mean, sigma = least_of_two(nominal.q_low, math.sqrt(var_low), nominal.q_high, math.sqrt(var_high), covariance)
    return ReadSpread(mean * 1e3, sigma * 1e3, slopes, {n: s * 1e3 for n, s in sigmas.items()})
