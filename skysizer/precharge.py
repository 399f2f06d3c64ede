"""Bit line precharge and equaliser of one column, and the bit line load shared with the write driver."""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import draw, floorplan, periphery, rules as r, spicerun, tables
from .layout import Geometry, up5
from .model import Cell, Device, Port

NAME = "sram6t_precharge"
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

PORTS = [
    Port("BL", "INOUT", layer="Metal1"),
    Port("BLB", "INOUT", layer="Metal1"),
    Port("PRE_N", "INPUT", layer="Metal2"),
    Port("VDD", "INOUT", "POWER", layer="Metal2"),
]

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


def wire_ff_per_um(extracted: Path) -> float:
    """Wiring capacitance of the bitcell's BL per um of cell height, from the Magic extraction."""
    total = 0.0
    for line in Path(extracted).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C") and "BL" in fields[1:3]:
            total += float(fields[3])
    if total <= 0:
        raise periphery.PeripheryError(f"{extracted} has no wiring capacitance on BL")
    return total * 1e15 / (floorplan.frames()[1].pitch / 1000)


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
def load(corner: str = SIZING_CORNER, folder: Path = periphery.ROOT / "build" / "periphery" / "load") -> Load:
    extracted = periphery.extract(["sram6t_cell"])["sram6t_cell"]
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
                wire_ff_per_um=wire_ff_per_um(extracted))


# sizing

def restore_ns(pullup_w: float, load_ff: float, corner: str = SIZING_CORNER, steps: int = 200) -> float:
    """Time for one pull-up to lift the bit line from 0 V to 95 % of VDD, the equaliser left out."""
    volts = np.linspace(0, RESTORE_FRACTION * VDD, steps + 1)
    middle = (volts[:-1] + volts[1:]) / 2
    amps = -current("pmos", corner, pullup_w, 0.0, middle, VDD, VDD)
    return float(np.sum(load_ff * 1e-15 * np.diff(volts) / amps) * 1e9)


def on_resistance_ohm(pullup_w: float, corner: str, steps: int = 200) -> float:
    """A pull-up's Vds / I from the table, averaged over the restore swing."""
    vds = np.linspace((1 - RESTORE_FRACTION) * VDD, VDD, steps)
    amps = -current("pmos", corner, pullup_w, 0.0, VDD - vds, VDD, VDD)
    return float(np.mean(vds / amps))


def average_rc_restore_ns(pullup_w: float, load_ff: float, corner: str) -> float:
    return on_resistance_ohm(pullup_w, corner) * load_ff * 1e-15 * math.log(1 / (1 - RESTORE_FRACTION)) * 1e9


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


def size() -> dict[str, float]:
    from . import write_driver
    widths = write_driver.column_widths()
    # the equaliser takes the pull-up width, so all three devices share one diffusion and the
    # equaliser is as strong as either pull-up
    return {"pullup_w": widths["pullup_w"], "equaliser_w": widths["pullup_w"], "length": LENGTH_UM,
            "load_ff": widths["restore_ff"]}


# schematic

KEYS = ("pullup_w", "equaliser_w", "length")


def checked(sizes: dict[str, float]) -> dict[str, float]:
    return periphery.checked_sizes(NAME, sizes, KEYS)


def cell(sizes: dict[str, float]) -> Cell:
    s = checked(sizes)
    devices = [Device("PUL", PMOS, "BL", "PRE_N", "VDD", "VDD", s["pullup_w"], s["length"]),
               Device("EQ", PMOS, "BL", "PRE_N", "BLB", "VDD", s["equaliser_w"], s["length"]),
               Device("PUR", PMOS, "BLB", "PRE_N", "VDD", "VDD", s["pullup_w"], s["length"])]
    return Cell(NAME, list(PORTS), devices)


# layout

RAIL = r.M2_WIDTH


@dataclass(frozen=True)
class Plan:
    center: int
    width: int
    length: int
    pre_rail: int           # rail centre
    stack_bottom: int
    nwell_bottom: int


def plan(sizes: dict[str, float]) -> Plan:
    s = checked(sizes)
    if s["equaliser_w"] != s["pullup_w"]:
        raise periphery.PeripheryError(f"{NAME}: the layout draws the equaliser at the pull-up width")
    column, _ = floorplan.frames()
    width, length = round(s["pullup_w"] * 1000), round(s["length"] * 1000)
    center = (column.bl[0] + column.blb[1]) // 2

    # the gate contact sits on the rail, outside the edge band
    pre_rail = column.edge_band + draw.POLY_PAD // 2
    # the lowest supply row keeps M1.b from the gate's via pad and M2.b from the rail
    via_top = pre_rail + draw.VIA1_PAD // 2
    stack_bottom = up5(max(via_top + r.M1_SPACE + draw.VIA1_PAD // 2 - r.CONT_ACTIV_ENCLOSURE - r.CONT // 2,
                           pre_rail + RAIL // 2 + r.M2_SPACE + draw.VIA1_PAD // 2
                           - r.CONT_ACTIV_ENCLOSURE - r.CONT // 2))
    nwell_bottom = max(column.nwell_from_edge, stack_bottom - r.NWELL_PMOS_ENCLOSURE)
    return Plan(center, width, length, pre_rail, stack_bottom, nwell_bottom)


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


def geometry(sizes: dict[str, float]) -> Geometry:
    p = plan(sizes)
    column, _ = floorplan.frames()
    left, right = column.left, column.right
    g = Geometry(NAME, (left, 0, right, 0))

    # pull-up, equaliser, pull-up in one diffusion, gates joined by a poly spine on the right
    gate = draw.Gate("PRE_N", p.length, pad="none")
    s = draw.stack(g, "p", p.center, p.stack_bottom, p.width, ["VDD", gate, "BL", gate, "BLB", gate, "VDD"])
    implant = draw.p_implant(g, [s])
    spine_left = s.right + r.POLY_ACTIV_SPACE
    spine_right = spine_left + r.POLY_WIDTH
    pad_x = draw.pad_x(s, "right")
    top_gate = s.gates[-1][2]
    g.add("GatPoly", spine_left, p.pre_rail, spine_right, top_gate, "PRE_N")
    g.add("GatPoly", pad_x - draw.POLY_PAD // 2, p.pre_rail - draw.POLY_PAD // 2,
          pad_x + draw.POLY_PAD // 2, p.pre_rail + draw.POLY_PAD // 2, "PRE_N")
    g.add("Cont", pad_x - r.CONT // 2, p.pre_rail - r.CONT // 2, pad_x + r.CONT // 2, p.pre_rail + r.CONT // 2, "PRE_N")
    rail_via(g, pad_x, p.pre_rail, "PRE_N", 1)

    # bit line straps
    (bl_y,), (blb_y,) = s.node_y("BL"), s.node_y("BLB")
    half = r.M1_WIDTH // 2
    g.add("Metal1", column.bl[0], bl_y - half, p.center, bl_y + half, "BL")
    g.add("Metal1", p.center, blb_y - half, column.blb[1], blb_y + half, "BLB")

    # well tie above the stack
    tie_bottom = implant[3] + r.PSD_NPLUS_SPACE
    tie_top = tie_bottom + draw.STACK_WIDTH_MIN
    tie_y = (tie_bottom + tie_top) // 2
    tie_left = column.bl[1] + r.M1_SPACE + r.M1_ENDCAP
    tie_right = column.blb[0] - r.M1_SPACE - r.M1_ENDCAP
    draw.tap(g, "well", tie_left, tie_bottom, tie_right, tie_top, "VDD")
    top = tie_top + r.NWELL_TIE_ENCLOSURE
    g.add("NWell", left, p.nwell_bottom, right, top, "VDD")

    # supply: both source rows and the tie meet on a Metal2 spine
    low_vdd, high_vdd = s.node_y("VDD")
    for y in (low_vdd, high_vdd):
        draw.via1(g, p.center, y, "VDD")
        grown_pad(g, p.center, y, "VDD", 0)
    rail_via(g, p.center, tie_y, "VDD", 0)
    g.add("Metal2", p.center - draw.VIA1_PAD // 2, low_vdd - draw.VIA1_PAD // 2,
          p.center + draw.VIA1_PAD // 2, tie_y, "VDD")

    # ports
    draw.pin(g, "Metal2", "VDD", (left, tie_y - RAIL // 2, right, tie_y + RAIL // 2))
    draw.pin(g, "Metal2", "PRE_N", (left, p.pre_rail - RAIL // 2, right, p.pre_rail + RAIL // 2))
    draw.pin(g, "Metal1", "BL", (column.bl[0], 0, column.bl[1], top))
    draw.pin(g, "Metal1", "BLB", (column.blb[0], 0, column.blb[1], top))
    g.boundary = (left, 0, right, top)
    g.add("prBoundary", left, 0, right, top)
    return g


# characterisation

CORNERS = ("tt", "ff_m40", "ff_125", "ss_m40", "ss_125")
CELLS = ("sram6t_cell", NAME, "sram6t_write_driver")
RESTORE_DECK = BENCHES / "sram6t_precharge_restore.sp"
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


def characterise(folder: Path, jobs: int):
    sizes = periphery.read_sizes("precharge")
    logs = run_corners(RESTORE_DECK, Path(folder) / "restore", CORNERS, jobs)
    figures = []
    for corner, log in logs.items():
        if spicerun.figure(log, "unset_cells") != 0:
            raise periphery.PeripheryError(f"{folder}: a cell starts unset at {corner}, so the run is void")
        figures.append(periphery.Figure(NAME, "precharge_ns", corner, spicerun.figure(log, "precharge_ns"), "ns",
                                        periphery.PRECHARGE_RESTORE_NS, "max"))
        figures.append(periphery.Figure(NAME, "precharge_both_low_ns", corner,
                                        spicerun.figure(log, "precharge_both_low_ns"), "ns"))
    current = standby(Path(folder) / "standby")
    figures.append(periphery.Figure(NAME, "standby_na", "tt", current["precharge_na"], "nA"))

    width, load_ff = sizes["pullup_w"], sizes["load_ff"]
    simulated = spicerun.figure(logs[SIZING_CORNER], "precharge_both_low_ns")
    notes = [
        f"The precharge restore is measured from PRE_N at half VDD to BL at 95 % of VDD, on one column of 16 extracted "
        f"bitcells (checkerboard states by .ic, word lines low) with the extracted precharge and write driver. "
        f"precharge_ns starts from BL at 0 V and BLB at VDD, as after a write. precharge_both_low_ns starts with both "
        f"lines at 0 V, where the equaliser carries no current and one pull-up restores each line.",
        f"The pull-ups are {width:.2f}/{sizes['length']:.2f} um, sized at the slower of {' and '.join(periphery.SLOW_CORNERS)} for a "
        f"bit line load of {load_ff:.2f} fF (found at {SIZING_CORNER}) by integrating C dV / I over the PMOS table current, without the equaliser's help. The "
        f"load is the charge of 16 extracted bitcells over a slow ramp of the bit line in ngspice, plus the drains of "
        f"the periphery devices from the same run and the bitcell's own bit line wiring per um over the periphery's "
        f"height. The equaliser takes the pull-up width, so all three devices share one diffusion.",
        f"At {SIZING_CORNER} the table integral gives {restore_ns(width, load_ff):.3f} ns and the RC estimate "
        f"ln(20) R C, with R the pull-up's Vds / I averaged over the swing from the table, gives "
        f"{average_rc_restore_ns(width, load_ff, SIZING_CORNER):.3f} ns, against {simulated:.3f} ns simulated with both "
        f"lines low. The RC estimate reads high because the pull-up stays saturated over most of the swing.",
        f"Standby at tt with PRE_N, WE and D low: precharge {current['precharge_na']:.3g} nA from its VDD, which "
        f"includes the bit line leakage of the 16 cells and of the write driver's stacks; write driver "
        f"{current['write_driver_na']:.3g} nA from its own VDD; the 16 cells {current['array_na']:.3g} nA from VDD_CELL.",
    ]
    return figures, notes
