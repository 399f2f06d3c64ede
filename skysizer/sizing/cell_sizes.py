"""First sizes of the bitcell from the classic read and write constraints.

The read constraint bounds the rise of the '0' storage node while the access
transistor fights the pull-down (cell ratio).  The write constraint asks the
access transistor to pull the '1' node below the other inverter's threshold
against the pull-up (pull-up ratio).  Both are the long-channel forms with
velocity saturation of the classic 6T analysis.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..model import L_MIN_UM, W_MIN_UM, snap_up

SIZES_FILE = Path(__file__).resolve().parents[2] / "data" / "sizes.toml"


@dataclass(frozen=True)
class Inputs:
    # supply and thresholds: constant-current VT (100 nA x W/L, |VDS| = 1.2 V) of
    # 1/0.13 um devices at tt, 27 C, from benches/device_vt.sp
    vdd: float = 1.2
    vtn: float = 0.377
    vtp: float = 0.382
    vdsat_n: float = 0.30
    vdsat_p: float = 0.40
    # saturation current per um, p over n, from the same run (211 / 400 uA/um)
    mobility_ratio: float = 0.53
    # largest allowed rise of the '0' node during a read, as a share of VTn
    read_bump_share: float = 0.4
    # the '1' node must fall this far below VTn during a write
    write_headroom_v: float = 0.10
    access_w_um: float = 0.20
    length_um: float = L_MIN_UM
    ratio_step: float = 0.25


def read_bump(cell_ratio: float, p: Inputs) -> float:
    """Voltage of the '0' node with WL and the bit line at VDD."""
    overdrive = p.vdd - p.vtn
    root = math.sqrt(p.vdsat_n ** 2 * (1 + cell_ratio) + cell_ratio ** 2 * overdrive ** 2)
    return (p.vdsat_n + cell_ratio * overdrive - root) / cell_ratio


def write_level(pull_up_ratio: float, p: Inputs) -> float:
    """Voltage of the '1' node with the bit line at 0 V; nan where the access device loses."""
    overdrive = p.vdd - p.vtn
    pull_up = 2 * p.mobility_ratio * pull_up_ratio * ((p.vdd - p.vtp) * p.vdsat_p - p.vdsat_p ** 2 / 2)
    if overdrive ** 2 < pull_up:
        return math.nan
    return overdrive - math.sqrt(overdrive ** 2 - pull_up)


def least_cell_ratio(p: Inputs) -> float:
    ratio = 1.0
    while read_bump(ratio, p) > p.read_bump_share * p.vtn:
        ratio = round(ratio + p.ratio_step, 6)
        if ratio > 10:
            raise ValueError("no cell ratio up to 10 meets the read bump")
    return ratio


def greatest_pull_up_ratio(p: Inputs) -> float:
    ratio, found = p.ratio_step, None
    while ratio <= 10:
        level = write_level(ratio, p)
        if math.isnan(level) or level > p.vtn - p.write_headroom_v:
            break
        found, ratio = ratio, round(ratio + p.ratio_step, 6)
    if found is None:
        raise ValueError("no pull-up ratio meets the write level")
    return found


@dataclass(frozen=True)
class Sizes:
    pd_w: float
    pd_l: float
    pg_w: float
    pg_l: float
    pu_w: float
    pu_l: float
    cell_ratio: float
    pull_up_ratio: float


def inputs_from_tables(corner: str = "tt", length_um: float = L_MIN_UM) -> Inputs:
    """Thresholds and the saturation-current ratio read from the device tables, in place of device_vt.sp."""
    from . import tables

    found = {}
    for kind in ("nmos", "pmos"):
        table = tables.tables()[kind]
        width = float(table.widths[-1])
        device = table.sized(corner, width, length_um)
        vgs = np.linspace(0, 1.2, 1201)
        current = device.channel(vgs, 1.2)
        level = tables.VT_CURRENT_A * width / length_um
        found[kind] = (float(np.interp(math.log(level), np.log(current), vgs)), float(device.channel(1.2, 1.2)) / width)
    (vtn, idsat_n), (vtp, idsat_p) = found["nmos"], found["pmos"]
    return replace(Inputs(), vtn=round(vtn, 3), vtp=round(vtp, 3), mobility_ratio=round(idsat_p / idsat_n, 3))


def first_sizes(p: Inputs = Inputs()) -> Sizes:
    cell_ratio = least_cell_ratio(p)
    pull_up_limit = greatest_pull_up_ratio(p)
    pd_w = snap_up(cell_ratio * p.access_w_um)

    # the weakest pull-up that the model allows; its ratio must stay under the limit
    pu_w = W_MIN_UM
    if pu_w / p.access_w_um > pull_up_limit:
        raise ValueError(f"a {pu_w} um pull-up exceeds the pull-up ratio limit {pull_up_limit}")
    return Sizes(pd_w, p.length_um, p.access_w_um, p.length_um, pu_w, p.length_um,
                 round(pd_w / p.access_w_um, 4), round(pu_w / p.access_w_um, 4))


def read_sizes(path: Path = SIZES_FILE) -> Sizes:
    """The optimiser's chosen sizes, as make size wrote them."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file; run make size")
    try:
        data = tomllib.loads(path.read_text())["sizes"]
        values = {key: float(data[key]) for key in ("pd_w", "pd_l", "pg_w", "pg_l", "pu_w", "pu_l")}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error!r}") from None
    return Sizes(**values, cell_ratio=round(values["pd_w"] / values["pg_w"], 4),
                 pull_up_ratio=round(values["pu_w"] / values["pg_w"], 4))
