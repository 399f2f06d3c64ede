"""Write driver of one column: an inverter on D and two NMOS stacks that pull BL or BLB low while WE is high."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import rules as r
from ..model import Cell, Device, Port
from ..sizing import spicerun, tables
from ..sizing.cell_sizes import SIZES_FILE, Sizes, read_sizes as bitcell_sizes
from . import draw, floorplan, periphery
from .column import (BENCHES, CORNERS, NMOS, PMOS, SIZING_CORNER, VDD, WRITE_FRACTION, current, grown_pad,
                     rail_via, run_corners, standby)
from .layout import Geometry, up5

NAME = "sram6t_write_driver"
# D settles before WE rises, so the inverter is off the write path and drawn at the narrowest stack
INVERTER_W_UM = draw.STACK_WIDTH_MIN / 1000

PORTS = [
    Port("BL", "INOUT", layer="Metal1"),
    Port("BLB", "INOUT", layer="Metal1"),
    Port("D", "INPUT", layer="Metal3"),
    Port("WE", "INPUT", layer="Metal2"),
    Port("VDD", "INOUT", "POWER", layer="Metal2"),
    Port("VSS", "INOUT", "GROUND", layer="Metal2"),
]

KEYS = ("driver_w", "inverter_n_w", "inverter_p_w", "length")


# sizing

def stack_current(driver_w: float, bit_line, corner: str = SIZING_CORNER, rounds: int = 40) -> np.ndarray:
    """Current of the WE device over the data device, both on, found by bisection on their middle node."""
    bit_line = np.asarray(bit_line, dtype=float)
    low, high = np.zeros_like(bit_line), bit_line.copy()
    for _ in range(rounds):
        middle = (low + high) / 2
        upper = current("nmos", corner, driver_w, VDD, bit_line, middle, 0.0)
        lower = current("nmos", corner, driver_w, VDD, middle, 0.0, 0.0)
        low, high = np.where(upper > lower, middle, low), np.where(upper > lower, high, middle)
    return current("nmos", corner, driver_w, VDD, (low + high) / 2, 0.0, 0.0)


def flip_level(corner: str, sizes_file: Path = SIZES_FILE) -> float:
    """Bit line voltage at which the cell flips, the optimiser's predicted write margin at that corner."""
    data = tomllib.loads(Path(sizes_file).read_text())
    return data["predicted"][corner]["write_margin_mv"] / 1000


def fight_current(bit_line, corner: str = SIZING_CORNER, sizes_file: Path = SIZES_FILE) -> np.ndarray:
    """Bound on what the cell being overwritten returns to the bit line until it flips.

    Its pull-up is taken fully on with Q at the bit line voltage. A balance of pull-up and
    access device alone gave a pull time a third short of the extracted column's.
    """
    s = bitcell_sizes(sizes_file)
    pull_up = tables.tables()["pmos"].sized(corner, s.pu_w, s.pu_l)
    bit_line = np.asarray(bit_line, dtype=float)
    return np.where(bit_line > flip_level(corner, sizes_file), -pull_up.current(0.0, bit_line, VDD, VDD), 0.0)


def pull_ns(driver_w: float, load_ff: float, corner: str = SIZING_CORNER, steps: int = 200,
            sizes_file: Path = SIZES_FILE) -> float:
    """Time for one stack to take the bit line from VDD to 10 % of VDD against the cell's pull-up."""
    volts = np.linspace(WRITE_FRACTION * VDD, VDD, steps + 1)
    middle = (volts[:-1] + volts[1:]) / 2
    amps = stack_current(driver_w, middle, corner) - fight_current(middle, corner, sizes_file)
    if np.any(amps <= 0):
        return float("inf")
    return float(np.sum(load_ff * 1e-15 * np.diff(volts) / amps) * 1e9)


def hand_pull_ns(driver_w: float, load_ff: float, corner: str) -> float:
    """C dV / I, with the stack current at the middle of the swing."""
    swing = (1 - WRITE_FRACTION) * VDD
    amps = float(stack_current(driver_w, np.array(VDD * (1 + WRITE_FRACTION) / 2), corner))
    return load_ff * 1e-15 * swing / amps * 1e9


# schematic

def checked(sizes: dict[str, float]) -> dict[str, float]:
    return periphery.checked_sizes(NAME, sizes, KEYS)


def cell(sizes: dict[str, float]) -> Cell:
    s = checked(sizes)
    w, l = s["driver_w"], s["length"]
    devices = [Device("INVP", PMOS, "DB", "D", "VDD", "VDD", s["inverter_p_w"], l),
               Device("INVN", NMOS, "DB", "D", "VSS", "VSS", s["inverter_n_w"], l),
               Device("WEL", NMOS, "BL", "WE", "MIDL", "VSS", w, l),
               Device("DL", NMOS, "MIDL", "DB", "VSS", "VSS", w, l),
               Device("DR", NMOS, "VSS", "D", "MIDR", "VSS", w, l),
               Device("WER", NMOS, "MIDR", "WE", "BLB", "VSS", w, l)]
    return Cell(NAME, list(PORTS), devices)


# layout

RAIL = r.M2_WIDTH
# the write stack's gates all reach left to a WE spine, one poly space past the data gates' endcaps
SPINE_OFFSET = draw.GATE_ENDCAP + r.POLY_SPACE + r.POLY_WIDTH
PAD_OFFSET = r.POLY_CONT_ACTIV_SPACE + r.CONT // 2
TIE_WIDTH = 2 * up5(r.ACTIV_AREA / draw.STACK_WIDTH_MIN / 2)
TIE_FROM_PAD = r.M1_WIDTH // 2 + r.M1_SPACE


@dataclass(frozen=True)
class Plan:
    width: int
    inverter_n: int
    inverter_p: int
    length: int
    inverter_x: int
    stack_x: int
    pad_x: int              # gate pads right of the write stack, and the DB line
    d_x: int                # the D line on Metal3


def plan(sizes: dict[str, float], bitcell: Sizes | None = None) -> Plan:
    s = checked(sizes)
    column, _ = floorplan.frames(bitcell)
    width, length = round(s["driver_w"] * 1000), round(s["length"] * 1000)
    inverter_n, inverter_p = round(s["inverter_n_w"] * 1000), round(s["inverter_p_w"] * 1000)
    half_pad = draw.VIA1_PAD // 2 + 20

    # the inverter's supply via pads keep M1.b from the BL track
    inverter_x = up5(column.bl[1] + r.M1_SPACE + half_pad)
    if min(inverter_n, inverter_p) // 2 > inverter_x - column.bl[1]:
        raise periphery.PeripheryError(f"{NAME}: the inverter is too wide for its place")
    # the WE spine keeps half of Gat.b from the edge, which a mirrored neighbour shares,
    # and the DB line clears the inverter's via pads
    stack_left = column.left + r.POLY_SPACE // 2 + SPINE_OFFSET
    pad_x = max(stack_left + width + PAD_OFFSET, inverter_x + half_pad + r.M1_SPACE + r.M1_WIDTH // 2)
    stack_x = pad_x - PAD_OFFSET - width + width // 2
    if stack_x - draw.VIA1_PAD // 2 < column.bl[1] + r.M1_SPACE:
        pad_x += column.bl[1] + r.M1_SPACE + draw.VIA1_PAD // 2 - stack_x
        stack_x = pad_x - PAD_OFFSET - width + width // 2
    d_x = pad_x + r.M1_WIDTH // 2 + r.M1_SPACE + half_pad
    # room for the ties right of the DB line, clear of the BLB track
    tie_right = pad_x + TIE_FROM_PAD + TIE_WIDTH
    if tie_right + r.M1_SPACE > column.blb[0]:
        raise periphery.PeripheryError(f"{NAME}: a {width} nm driver leaves no room for the substrate tie")
    return Plan(width, inverter_n, inverter_p, length, inverter_x, stack_x, pad_x, d_x)


def via_stack(g: Geometry, x: int, y: int, net: str) -> None:
    """Contact pad's Metal1 up to Metal3; the Metal2 pad is drawn tall to M2.d."""
    grown_pad(g, x, y, net, 0)
    g.add("Via1", x - r.VIA1 // 2, y - r.VIA1 // 2, x + r.VIA1 // 2, y + r.VIA1 // 2, net)
    tall = 2 * up5(draw.M2_AREA / draw.VIA1_PAD / 2) + 10
    g.add("Metal2", x - draw.VIA1_PAD // 2, y - tall // 2, x + draw.VIA1_PAD // 2, y + tall // 2, net)
    draw.via2(g, x, y, net)


def poly_contact(g: Geometry, x: int, y: int, net: str) -> None:
    g.add("GatPoly", x - draw.POLY_PAD // 2, y - draw.POLY_PAD // 2, x + draw.POLY_PAD // 2, y + draw.POLY_PAD // 2, net)
    g.add("Cont", x - r.CONT // 2, y - r.CONT // 2, x + r.CONT // 2, y + r.CONT // 2, net)


def geometry(sizes: dict[str, float], bitcell: Sizes | None = None) -> Geometry:
    p = plan(sizes, bitcell)
    column, _ = floorplan.frames(bitcell)
    left, right = column.left, column.right
    g = Geometry(NAME, (left, 0, right, 0))
    gate_d = draw.Gate("D", p.length, pad="none")
    half = r.M1_WIDTH // 2
    tie_left = p.pad_x + TIE_FROM_PAD
    tie_x = tie_left + TIE_WIDTH // 2

    # inverter, pmos in the well on the bottom edge, nmos above it
    pmos = draw.stack(g, "p", p.inverter_x, r.NWELL_PMOS_ENCLOSURE, p.inverter_p, ["VDD", gate_d, "DB"])
    draw.p_implant(g, [pmos])
    well_top = pmos.top + r.NWELL_PMOS_ENCLOSURE
    nmos = draw.stack(g, "n", p.inverter_x, well_top + r.NWELL_NPLUS_SPACE, p.inverter_n, ["DB", gate_d, "VSS"])
    g.add("NWell", left, 0, right, well_top, "VDD")
    (vdd_y,), (pmos_db,) = pmos.node_y("VDD"), pmos.node_y("DB")
    (nmos_db,), (vss_y,) = nmos.node_y("DB"), nmos.node_y("VSS")
    g.add("Metal1", p.inverter_x - half, pmos_db, p.inverter_x + half, nmos_db, "DB")

    # inverter gates joined by a spine, with the D contact out at the D line
    spine = pmos.right + r.POLY_ACTIV_SPACE
    g.add("GatPoly", spine, pmos.gates[0][1], spine + r.POLY_WIDTH, nmos.gates[0][2], "D")
    gap_y = (pmos.top + nmos.bottom) // 2
    g.add("GatPoly", spine, gap_y - r.POLY_WIDTH // 2, p.d_x, gap_y + r.POLY_WIDTH // 2, "D")
    poly_contact(g, p.d_x, gap_y, "D")
    via_stack(g, p.d_x, gap_y, "D")

    # ties right of the DB line
    draw.tap(g, "well", tie_left, vdd_y - draw.STACK_WIDTH_MIN // 2, tie_left + TIE_WIDTH, vdd_y + draw.STACK_WIDTH_MIN // 2, "VDD")
    draw.tap(g, "sub", tie_left, vss_y - draw.STACK_WIDTH_MIN // 2, tie_left + TIE_WIDTH, vss_y + draw.STACK_WIDTH_MIN // 2, "VSS")
    # pSD.k: the tie's own implant is short of the minimum area
    implant_height = draw.STACK_WIDTH_MIN + 2 * r.PSD_TIE_ENCLOSURE
    g.add("pSD", tie_left - r.PSD_TIE_ENCLOSURE, vss_y - implant_height // 2,
          tie_left - r.PSD_TIE_ENCLOSURE + 2 * up5(r.PSD_AREA / implant_height / 2) + 10, vss_y + implant_height // 2, "VSS")
    for x, y, net in ((p.inverter_x, vdd_y, "VDD"), (tie_x, vdd_y, "VDD"), (p.inverter_x, vss_y, "VSS"), (tie_x, vss_y, "VSS")):
        rail_via(g, x, y, net, 0)

    # write stacks in one diffusion, sharing the VSS row
    gate_we = draw.Gate("WE", p.length, pad="none")
    terminals = ["BL", gate_we, None, draw.Gate("DB", p.length, pad="right"), "VSS",
                 draw.Gate("D", p.length, pad="right"), None, gate_we, "BLB"]
    bottom = nmos.top + r.ACTIV_SPACE
    s = draw.stack(g, "n", p.stack_x, bottom, p.width, terminals)
    (bl_y,), (stack_vss,), (blb_y,) = s.node_y("BL"), s.node_y("VSS"), s.node_y("BLB")
    g.add("Metal1", column.bl[0], bl_y - half, p.stack_x, bl_y + half, "BL")
    g.add("Metal1", p.stack_x, blb_y - half, column.blb[1], blb_y + half, "BLB")

    # WE spine on the left, contact above the stack
    we_y = s.top + r.POLY_CONT_ACTIV_SPACE + r.CONT // 2 + r.M1_SPACE
    spine = s.left - SPINE_OFFSET
    for net, low, high in s.gates:
        if net == "WE":
            g.add("GatPoly", spine, low, s.left, high, "WE")
    g.add("GatPoly", spine, s.gates[0][1], spine + r.POLY_WIDTH, we_y + r.POLY_WIDTH // 2, "WE")
    g.add("GatPoly", spine, we_y - r.POLY_WIDTH // 2, p.stack_x, we_y + r.POLY_WIDTH // 2, "WE")
    poly_contact(g, p.stack_x, we_y, "WE")
    rail_via(g, p.stack_x, we_y, "WE", 0)

    # DB line up the right side; D over to its line
    (_, _, db_pad_y), (_, _, d_pad_y) = [pad for pad in s.pads]
    g.add("Metal1", p.pad_x - half, gap_y - half, p.pad_x + half, db_pad_y, "DB")
    g.add("Metal1", p.inverter_x - half, gap_y - half, p.pad_x + half, gap_y + half, "DB")
    g.add("Metal1", p.pad_x, d_pad_y - half, p.d_x, d_pad_y + half, "D")
    via_stack(g, p.d_x, d_pad_y, "D")

    # the stack's VSS row reaches the rail on a Metal2 spine
    # a narrow, tall Metal1 pad, because the gate pads sit close on the right
    via_half = r.VIA1 // 2
    g.add("Via1", p.stack_x - via_half, stack_vss - via_half, p.stack_x + via_half, stack_vss + via_half, "VSS")
    narrow = r.VIA1 + 2 * r.M1_VIA1_ENCLOSURE
    tall = 2 * up5(r.M1_AREA / narrow / 2) + 10
    g.add("Metal1", p.stack_x - narrow // 2, stack_vss - tall // 2, p.stack_x + narrow // 2, stack_vss + tall // 2, "VSS")
    g.add("Metal2", p.stack_x - draw.VIA1_PAD // 2, stack_vss - draw.VIA1_PAD // 2,
          p.stack_x + draw.VIA1_PAD // 2, stack_vss + draw.VIA1_PAD // 2, "VSS")
    g.add("Metal2", p.stack_x - draw.VIA1_PAD // 2, vss_y, p.stack_x + draw.VIA1_PAD // 2, stack_vss, "VSS")

    top = we_y + RAIL // 2 + r.M2_SPACE // 2
    draw.pin(g, "Metal2", "VDD", (left, vdd_y - RAIL // 2, right, vdd_y + RAIL // 2))
    draw.pin(g, "Metal2", "VSS", (left, vss_y - RAIL // 2, right, vss_y + RAIL // 2))
    draw.pin(g, "Metal2", "WE", (left, we_y - RAIL // 2, right, we_y + RAIL // 2))
    draw.pin(g, "Metal3", "D", (p.d_x - draw.M3_WIDTH // 2, gap_y, p.d_x + draw.M3_WIDTH // 2, top))
    draw.pin(g, "Metal1", "BL", (column.bl[0], 0, column.bl[1], top))
    draw.pin(g, "Metal1", "BLB", (column.blb[0], 0, column.blb[1], top))
    g.boundary = (left, 0, right, top)
    g.add("prBoundary", left, 0, right, top)
    return g


# characterisation

WRITE_DECK = BENCHES / "sram6t_write_driver_write.sp"


def characterise(folder: Path, jobs: int):
    sizes = periphery.read_sizes("write_driver")
    logs = run_corners(WRITE_DECK, Path(folder) / "write", CORNERS, jobs)
    figures = []
    for corner, log in logs.items():
        if spicerun.figure(log, "unset_cells") != 0:
            raise periphery.PeripheryError(f"{folder}: a cell starts unset at {corner}, so the run is void")
        for value in ("0", "1"):
            if spicerun.figure(log, f"written{value}_v") < 0.9 * VDD:
                raise periphery.PeripheryError(f"{folder}: the cell was not written to {value} at {corner}")
            figures.append(periphery.Figure(NAME, f"write{value}_pull_ns", corner,
                                            spicerun.figure(log, f"write{value}_pull_ns"), "ns",
                                            periphery.WRITE_PULL_NS, "max"))
            figures.append(periphery.Figure(NAME, f"write{value}_flip_ns", corner,
                                            spicerun.figure(log, f"write{value}_flip_ns"), "ns"))
        figures.append(periphery.Figure(NAME, "free_pull_ns", corner, spicerun.figure(log, "free_pull_ns"), "ns"))
    current = standby(Path(folder) / "standby")
    figures.append(periphery.Figure(NAME, "standby_na", "tt", current["write_driver_na"], "nA"))

    width, load_ff = sizes["driver_w"], sizes["load_ff"]
    free = spicerun.figure(logs[SIZING_CORNER], "free_pull_ns")
    fought = spicerun.figure(logs[SIZING_CORNER], "write0_pull_ns")
    notes = [
        f"The write is measured from WE at half VDD, with the precharge off and both bit lines at VDD, on one column "
        f"of 16 extracted bitcells. Row 8's word line rises with WE and that cell holds the value opposite to the one "
        f"written. writeN_pull_ns ends at the pulled line at 10 % of VDD and writeN_flip_ns where the cell's Q and QB "
        f"cross. free_pull_ns is the same pull of 0 with every word line low.",
        f"The two devices of each stack are {width:.2f}/{sizes['length']:.2f} um, sized at the slower of "
        f"{' and '.join(periphery.SLOW_CORNERS)} for {load_ff:.2f} fF (found at {SIZING_CORNER}) by integrating C dV / I over the series current of the NMOS tables, less the selected "
        f"cell's pull-up taken fully on until the bit line reaches the cell's predicted write margin. The inverter "
        f"on D is {sizes['inverter_n_w']:.2f} um wide in both devices, because D settles before WE rises.",
        f"At {SIZING_CORNER} the hand estimate C dV / I, with the stack current from the tables at the middle of the "
        f"swing, gives {hand_pull_ns(width, load_ff, SIZING_CORNER):.3f} ns against {free:.3f} ns simulated with no "
        f"cell fighting. The selected cell lengthens the pull to {fought:.3f} ns, and the sizing's bound on that "
        f"gives {pull_ns(width, load_ff):.3f} ns.",
    ]
    return figures, notes
