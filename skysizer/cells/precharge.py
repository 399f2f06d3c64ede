"""Bit line precharge and equaliser of one column."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import rules as r
from ..model import Cell, Device, Port
from ..sizing import spicerun
from ..sizing.cell_sizes import Sizes
from . import draw, floorplan, periphery
from .column import (BENCHES, CORNERS, PMOS, RESTORE_FRACTION, SIZING_CORNER, VDD, current, grown_pad, rail_via,
                     run_corners, standby)
from .layout import Geometry, up5

NAME = "sram6t_precharge"

PORTS = [
    Port("BL", "INOUT", layer="Metal1"),
    Port("BLB", "INOUT", layer="Metal1"),
    Port("PRE_N", "INPUT", layer="Metal2"),
    Port("VDD", "INOUT", "POWER", layer="Metal2"),
]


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


def plan(sizes: dict[str, float], bitcell: Sizes | None = None) -> Plan:
    s = checked(sizes)
    if s["equaliser_w"] != s["pullup_w"]:
        raise periphery.PeripheryError(f"{NAME}: the layout draws the equaliser at the pull-up width")
    column, _ = floorplan.frames(bitcell)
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


def geometry(sizes: dict[str, float], bitcell: Sizes | None = None) -> Geometry:
    p = plan(sizes, bitcell)
    column, _ = floorplan.frames(bitcell)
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

RESTORE_DECK = BENCHES / "sram6t_precharge_restore.sp"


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
