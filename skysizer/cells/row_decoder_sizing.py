"""Row decoder sizes from the device tables, and its characterisation on the extracted decoder."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..sizing import spicerun, tables
from ..sizing.cell_sizes import Sizes
from . import periphery, row_decoder_layout
from .row_decoder import KEYS, LENGTH_UM, NAME, WIDTH_GRID_UM, WIDTH_MIN_UM, _checked

# measured: 16 extracted sram6t_cell on one word line, bit lines at VDD, charged by
# 10 uA in ngspice, gave 29.84 fF at ss_m40, 29.91 fF at tt and ff_125
WORD_LINE_LOAD_FF = 30.0
# In the tile a word line also couples to its neighbours' rows and to the bit lines, which the
# cells alone lack. A driver sized for the cells alone rose in 0.254 ns on the tile at ss 125 C
# (address bench) against 0.191 ns on 16 extracted cells (decoder_timing bench), so the driver
# is sized for the cells' load times this ratio.
TILE_LOAD_RATIO = 1.33
# the table estimate leaves out the driver's input slope and its own drain junctions,
# so it is held to this share of the rise target; the extracted rise at ss_m40 came out
# 1.32 times the estimate at a share of 0.6
RISE_SHARE = 0.7
SIZING_CORNER = "ss_m40"
FANOUT = 4
SWING = (0.1, 0.9)
VDD = 1.2


# sizing

def _per_width(kind: str, corner: str) -> tuple[tables.SizedDevice, float]:
    """The widest table entry of a kind and its width; wider devices scale its current per width."""
    table = tables.tables()[kind]
    widest = float(table.widths[-1])
    return table.sized(corner, widest, LENGTH_UM), widest


def hand_edge_ns(kind: str, width_um: float, corner: str = SIZING_CORNER, load_ff: float = WORD_LINE_LOAD_FF) -> float:
    """10 % to 90 % edge of the word line driven by one device of the driver, in ns.

    The charge integral t = C * integral of dV / I(V) over the swing, with the device's
    gate fully driven; the constant-current form of the 2.2 RC estimate.
    """
    device, widest = _per_width(kind, corner)
    scale = width_um / widest
    volts = np.linspace(SWING[0] * VDD, SWING[1] * VDD, 193)
    if kind == "pmos":
        current = -device.current(0.0, volts, VDD, VDD) * scale
    else:
        current = device.current(VDD, volts, 0.0, 0.0) * scale
    seconds = load_ff * 1e-15 * np.trapezoid(1.0 / current, volts)
    return float(seconds * 1e9)


def effective_resistance_ohm(kind: str, width_um: float, corner: str = SIZING_CORNER) -> float:
    """R of the 2.2 R C form that gives the same edge as hand_edge_ns."""
    return hand_edge_ns(kind, width_um, corner) * 1e-9 / (math.log(9) * WORD_LINE_LOAD_FF * 1e-15)


def _snap(width_um: float) -> float:
    """Up to the width grid, at least the stack width."""
    steps = math.ceil(round(max(WIDTH_MIN_UM, width_um) / WIDTH_GRID_UM, 6))
    return round(steps * WIDTH_GRID_UM, 3)


def slowest_corner(kind: str) -> str:
    """The corner with the slowest word line edge by the tables; ss_125 for both kinds with these tables."""
    names = [corner.name for corner in tables.specification_corners()]
    return max(names, key=lambda name: hand_edge_ns(kind, 1.0, name))


def _width_for(kind: str, target_ns: float, load_ff: float = WORD_LINE_LOAD_FF) -> float:
    device_ns = hand_edge_ns(kind, 1.0, slowest_corner(kind), load_ff)
    return _snap(device_ns / target_ns)


def size(load_ff: float = WORD_LINE_LOAD_FF, bitcell: Sizes | None = None) -> dict[str, float]:
    # equal fall, so that on an address change the old word line is down by the time the new one is up
    target = RISE_SHARE * periphery.WORD_LINE_RISE_NS
    driver_p = _width_for("pmos", target, TILE_LOAD_RATIO * load_ff)
    driver_n = _width_for("nmos", target, TILE_LOAD_RATIO * load_ff)

    # fan-out rule for the row NAND2, split as the driver
    nand_p = _snap(driver_p / FANOUT)
    nand_n = _snap(2 * driver_n / FANOUT)
    sizes = {"driver_p_w": driver_p, "driver_n_w": driver_n, "nand_p_w": nand_p, "nand_n_w": nand_n,
             "gate_p_w": WIDTH_MIN_UM, "gate_n_w": WIDTH_MIN_UM, "l": LENGTH_UM}
    width = predecode_width(sizes, bitcell)
    sizes |= {"predecode_p_w": width, "predecode_n_w": width}
    return {key: sizes[key] for key in KEYS}


def predecode_width(sizes: dict[str, float], bitcell: Sizes | None = None) -> float:
    """The widest predecode inverter, PMOS and NMOS alike, that a predecoder H row holds beside its NAND3.

    Each predecoded line carries 21 to 33 fF of Metal3 in the tile's extraction besides four NAND2
    inputs, more than a word line, and its edges start and end every word line's. Four inputs
    at a fan-out of 4 gave 0.60/0.32 um and 0.65 ns from WLEN to the word line at ss 125 C, with the
    word line still high after PRE_N fell. The gates ahead of it stay at the narrowest stack, so
    that the row's width goes to the inverter.
    """
    found = None
    width = WIDTH_MIN_UM
    while True:
        trial = sizes | {"predecode_p_w": width, "predecode_n_w": width}
        try:
            row_decoder_layout.arrange(_checked(trial), bitcell)
        except ValueError:
            break
        found = width
        width = round(width + WIDTH_GRID_UM, 3)
    if found is None:
        raise ValueError(f"{NAME}: no predecode inverter fits beside the predecoder's NAND3")
    return found



# characterisation

BENCHES = spicerun.BENCHES
TIMING = ("wl_rise_ns", "wlen_to_wl_ns", "wl_fall_ns", "unselected_peak_mv")


def _run(job: tuple[str, str, Path, tuple[str, ...]]) -> tuple[str, str, dict[str, float]]:
    bench, corner, folder, names = job
    process, temp = spicerun.process_of(corner)
    netlists = {NAME: periphery.EXTRACTED / f"{NAME}.spice"}
    if bench != "standby":
        netlists["sram6t_cell"] = periphery.EXTRACTED / "sram6t_cell.spice"
    log = spicerun.run_deck(BENCHES / f"row_decoder_{bench}.sp", folder / bench / corner, netlists, process, temp)
    return bench, corner, {name: spicerun.figure(log, name) for name in names}


def characterise(folder: Path, jobs: int) -> tuple[list[periphery.Figure], list[str]]:
    periphery.extract([NAME, "sram6t_cell"])
    corners = [corner.name for corner in tables.specification_corners()]
    work = [("timing", corner, Path(folder), TIMING + ("unset_cells",)) for corner in corners]
    work += [("function", corner, Path(folder), ("wrong_lines", "unset_cells")) for corner in corners]
    work.append(("standby", "tt", Path(folder), ("standby_na",)))
    results = {(bench, corner): values for bench, corner, values in spicerun.run_all(_run, work, jobs)}
    for (bench, corner), values in results.items():
        if values.get("unset_cells", 0) != 0:
            raise periphery.PeripheryError(f"{NAME}: a cell starts unset in the {bench} run at {corner}, so the run is void")

    figures = []
    for corner in corners:
        timing = results["timing", corner]
        figures += [
            periphery.Figure(NAME, "word line rise, far end, 10-90 %", corner, timing["wl_rise_ns"], "ns",
                             periphery.WORD_LINE_RISE_NS, "max"),
            periphery.Figure(NAME, "WLEN to word line, 50 %", corner, timing["wlen_to_wl_ns"], "ns"),
            periphery.Figure(NAME, "unselected word line peak", corner, timing["unselected_peak_mv"], "mV",
                             periphery.WORD_LINE_LOW_MV, "max"),
            periphery.Figure(NAME, "wrong word lines over 16 addresses", corner,
                             results["function", corner]["wrong_lines"], "lines", 0, "max"),
        ]
    figures.append(periphery.Figure(NAME, "standby current, WLEN low", "tt", results["standby", "tt"]["standby_na"], "nA"))

    sizes = periphery.read_sizes("row_decoder")
    hand = {corner: hand_edge_ns("pmos", sizes["driver_p_w"], corner) for corner in corners}
    comparison = ", ".join(f"{corner} {results['timing', corner]['wl_rise_ns']:.3f} against {hand[corner]:.3f}"
                           for corner in corners)
    notes = [
        "The row decoder is characterised on its extracted netlist with 16 extracted bitcells on every word line, "
        "joined by the Metal2 resistance of one cell pitch (1.18 ohm) and set to a checkerboard by .ic, bit lines at VDD. "
        "Rise, WLEN delay and the unselected peak come from one transient that selects row 5, moves to row 6 while WLEN "
        "is low and to row 7 while it is high. The function run steps through all 16 addresses with a WLEN pulse each "
        "and counts, with WLEN high and after it falls, the lines that differ from the decoded address.",
        f"Word line rise in ns, extracted against the table estimate C times the integral of dV/I of the driver PMOS "
        f"({WORD_LINE_LOAD_FF:g} fF, no input slope): {comparison}.",
    ]
    return figures, notes
