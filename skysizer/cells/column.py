"""What the column cells share: devices, lengths and corners, the bit line load, the width grid,
rail vias and the column benches."""

from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import rules as r
from ..sizing import spicerun, tables
from ..sizing.cell_sizes import Sizes
from . import draw, floorplan, periphery
from .layout import Geometry, up5

PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"
VDD = 1.2
ROWS = floorplan.ROWS
LENGTH_UM = 0.13
SIZING_CORNER = "ss_m40"
RESTORE_FRACTION = 0.95
WRITE_FRACTION = 0.10
# the widest table entry of each device; wider devices scale its current per width
TABLE_W_MAX = {"pmos": 0.3, "nmos": 0.6}
W_MIN_UM = draw.STACK_WIDTH_MIN / 1000
W_MAX_UM = 2.0

# drawn lengths along the bit line of a contacted diffusion node, end and interior, in um
END_NODE_UM = (r.CONT_ACTIV_ENCLOSURE + r.CONT + r.CONT_GATE_SPACE) / 1000
INNER_NODE_UM = (2 * r.CONT_GATE_SPACE + r.CONT) / 1000
BENCHES = periphery.ROOT / "benches"


def current(kind: str, corner: str, w_um: float, vg, vd, vs, vb) -> np.ndarray:
    """Table current into the drain; above the widest entry, its current per width is scaled."""
    widest = TABLE_W_MAX[kind]
    device = tables.tables()[kind].sized(corner, min(w_um, widest), LENGTH_UM)
    scale = w_um / widest if w_um > widest else 1.0
    return device.current(vg, vd, vs, vb) * scale


# bit line load

@dataclass(frozen=True)
class Load:
    """Charge per volt on one bit line, in fF, from the load run; periphery terms per um of width."""

    array_ff: float             # 16 extracted bitcells, restore swing
    array_write_ff: float       # the same, write swing
    pmos_ff_per_um: float
    pmos_ff: float
    nmos_ff_per_um: float
    nmos_ff: float
    wire_ff_per_um: float       # the bitcell's own bit line wiring per um of height

    def restore_ff(self, pullup_w: float, driver_w: float, height_um: float) -> float:
        return (self.array_ff + self.pmos_ff + self.pmos_ff_per_um * pullup_w + self.nmos_ff
                + self.nmos_ff_per_um * driver_w + self.wire_ff_per_um * height_um)

    def write_ff(self, pullup_w: float, driver_w: float, height_um: float) -> float:
        return self.restore_ff(pullup_w, driver_w, height_um) - self.array_ff + self.array_write_ff


def wire_ff_per_um(extracted: Path, bitcell: Sizes | None = None) -> float:
    """Wiring capacitance of the bitcell's BL per um of cell height, from the Magic extraction."""
    total = 0.0
    for line in Path(extracted).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C") and "BL" in fields[1:3]:
            total += float(fields[3])
    if total <= 0:
        raise periphery.PeripheryError(f"{extracted} has no wiring capacitance on BL")
    return total * 1e15 / (floorplan.frames(bitcell)[1].pitch / 1000)


def load_deck() -> str:
    """Ramps on three nodes: the array's bit line, and off devices of two widths per kind on their own nodes."""
    lines = ["bit line load of one column by charge over a slow ramp",
             ".param vdd=1.2", ".lib cornerMOSlv.lib mos_tt", ".include ../build/extracted/sram6t_cell.spice", "",
             "vsupply vdd 0 {vdd}",
             "vramp ramp 0 pwl(0 0 2n {vdd})"]
    for node in ("bl", "p1", "p2", "n1", "n2"):
        lines.append(f"v{node} ramp {node} 0")
    for row in range(ROWS):
        lines.append(f"xc{row} bl blbx 0 vdd 0 sram6t_cell")
    lines.append("vblbx blbx 0 {vdd}")
    # pull-up and equaliser share the bit line node; the write driver's bit line node ends its stack
    for node, w in (("p1", 1.0), ("p2", 0.5)):
        area, perimeter = w * INNER_NODE_UM, 2 * (w + INNER_NODE_UM)
        lines.append(f"xpu{node} {node} vdd vdd vdd {PMOS} w={w}u l={LENGTH_UM}u ng=1 ad={area:.4f}p pd={perimeter:.4f}u as=0 ps=0")
        lines.append(f"xeq{node} {node} vdd vdd vdd {PMOS} w={w}u l={LENGTH_UM}u ng=1 ad=0 pd=0 as=0 ps=0")
    for node, w in (("n1", 1.0), ("n2", 0.5)):
        area, perimeter = w * END_NODE_UM, 2 * (w + END_NODE_UM)
        lines.append(f"xwe{node} {node} 0 0 0 {NMOS} w={w}u l={LENGTH_UM}u ng=1 ad={area:.4f}p pd={perimeter:.4f}u as=0 ps=0")
    lines.append("")
    lines.append(".ic " + " ".join(f"v(xc{row}.q)={'{vdd}' if row % 2 else 0} v(xc{row}.qb)={0 if row % 2 else '{vdd}'}"
                                   for row in range(ROWS)))
    lines.append(".tran 5p 2n")
    low, high = 2e-9 * WRITE_FRACTION, 2e-9 * RESTORE_FRACTION
    for node in ("bl", "p1", "p2", "n1", "n2"):
        lines.append(f".meas tran q_{node}_restore integ i(v{node}) from=0 to={high:g}")
        lines.append(f".meas tran q_{node}_write integ i(v{node}) from={low:g} to=2n")
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


@lru_cache(maxsize=2)
def load(corner: str = SIZING_CORNER, folder: Path = periphery.ROOT / "build" / "periphery" / "load",
         extracted: Path | None = None, bitcell: Sizes | None = None) -> Load:
    """The load of a column of the committed cell, or of another cell from its own extraction."""
    extracted = extracted or periphery.extract(["sram6t_cell"])["sram6t_cell"]
    process, temp = spicerun.process_of(corner)
    log = spicerun.run_deck(load_deck(), folder, {"sram6t_cell": extracted}, process, temp)
    restore_v, write_v = RESTORE_FRACTION * VDD, (1 - WRITE_FRACTION) * VDD
    q = {name: spicerun.figure(log, f"q_{name}") * 1e15 for name in
         [f"{node}_{swing}" for node in ("bl", "p1", "p2", "n1", "n2") for swing in ("restore", "write")]}
    p_slope = (q["p1_restore"] - q["p2_restore"]) / restore_v / 0.5
    n_slope = (q["n1_restore"] - q["n2_restore"]) / restore_v / 0.5
    return Load(array_ff=q["bl_restore"] / restore_v, array_write_ff=q["bl_write"] / write_v,
                pmos_ff_per_um=p_slope, pmos_ff=q["p1_restore"] / restore_v - p_slope,
                nmos_ff_per_um=n_slope, nmos_ff=q["n1_restore"] / restore_v - n_slope,
                wire_ff_per_um=wire_ff_per_um(extracted, bitcell))


# stacks are centred on a 5 nm grid point, so their widths keep to 10 nm
WIDTH_STEP_UM = 0.01


def narrowest(meets, low: float = W_MIN_UM, high: float = W_MAX_UM) -> float:
    """The narrowest width on the width grid for which meets(width) holds."""
    if not meets(high):
        raise periphery.PeripheryError(f"no width up to {high} um meets the target")
    if meets(low):
        return low
    low_step, high_step = round(low / WIDTH_STEP_UM), round(high / WIDTH_STEP_UM)
    while high_step - low_step > 1:
        middle = (low_step + high_step) // 2
        if meets(middle * WIDTH_STEP_UM):
            high_step = middle
        else:
            low_step = middle
    return round(high_step * WIDTH_STEP_UM, 3)


# rail vias

def grown_pad(g: Geometry, x: int, y: int, net: str, toward: int) -> None:
    """Metal1 around a via, widened to M1.d; toward 1 grows it rightward, 0 about its centre."""
    height = draw.VIA1_PAD
    width = 2 * up5(r.M1_AREA / height / 2) + 10
    x0 = x - draw.VIA1_PAD // 2 if toward else x - width // 2
    g.add("Metal1", x0, y - height // 2, x0 + width, y + height // 2, net)


def rail_via(g: Geometry, x: int, y: int, net: str, toward: int) -> None:
    """Via1 onto a Metal2 rail, which encloses it along x; no Metal2 pad, to keep the rail's edges straight."""
    half = r.VIA1 // 2
    g.add("Via1", x - half, y - half, x + half, y + half, net)
    grown_pad(g, x, y, net, toward)


# benches

CORNERS = ("tt", "ff_m40", "ff_125", "ss_m40", "ss_125")
CELLS = ("sram6t_cell", "sram6t_precharge", "sram6t_write_driver")
STANDBY_DECK = BENCHES / "sram6t_precharge_standby.sp"


def _run(job) -> str:
    deck, folder, netlists, corner = job
    process, temp = spicerun.process_of(corner)
    return spicerun.run_deck(deck, folder, netlists, process, temp)


def run_corners(deck: Path, folder: Path, corners, jobs: int) -> dict[str, str]:
    """The deck at each corner on the extracted column, one folder and one thread a run."""
    netlists = periphery.extract(list(CELLS))
    work = [(deck, Path(folder) / corner, netlists, corner) for corner in corners]
    return dict(zip(corners, spicerun.run_all(_run, work, jobs)))


def standby(folder: Path) -> dict[str, float]:
    log = run_corners(STANDBY_DECK, folder, ("tt",), 1)["tt"]
    if spicerun.figure(log, "least_gap_v") < 0.9 * VDD:
        raise periphery.PeripheryError(f"{folder}: a cell lost its state, so the standby run is void")
    return {name: spicerun.figure(log, name) for name in ("precharge_na", "write_driver_na", "array_na")}
