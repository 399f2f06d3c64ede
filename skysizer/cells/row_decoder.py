"""Row decoder of the 16x16 tile: two 2-to-4 predecoders, 16 NAND2 gates and 16 word line drivers.

Predecoder H folds WLEN into its NAND3 gates, so every word line stays low
while WLEN is low.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..model import Cell, Device, Port
from . import draw
from .floorplan import ROWS

NAME = "sram6t_row_decoder"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
LENGTH_UM = 0.13
WIDTH_MIN_UM = draw.STACK_WIDTH_MIN / 1000
# a stack centres its contacts on its middle, which stays on the 5 nm grid for even 10 nm widths
WIDTH_GRID_UM = 0.01

KEYS = ("driver_p_w", "driver_n_w", "nand_p_w", "nand_n_w", "predecode_p_w", "predecode_n_w",
        "gate_p_w", "gate_n_w", "l")


def _checked(sizes: dict) -> dict[str, float]:
    missing = [key for key in KEYS if key not in sizes]
    if missing:
        raise ValueError(f"{NAME}: sizes lack {', '.join(missing)}")
    extra = sorted(set(sizes) - set(KEYS))
    if extra:
        raise ValueError(f"{NAME}: unknown sizes {', '.join(extra)}")
    for key in KEYS:
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{NAME}: {key} = {value!r} is not a number")
        if key != "l" and value < WIDTH_MIN_UM - 1e-9:
            raise ValueError(f"{NAME}: {key} = {value} um is below the {WIDTH_MIN_UM} um stack width")
        if key != "l" and abs(value / WIDTH_GRID_UM - round(value / WIDTH_GRID_UM)) > 1e-6:
            raise ValueError(f"{NAME}: {key} = {value} um is off the {WIDTH_GRID_UM} um width grid")
    return {key: float(sizes[key]) for key in KEYS}


# logic

@dataclass(frozen=True)
class Gate:
    """One row's gates: a first stage (an inverter, NAND2 or NAND3) and an optional inverting driver."""

    prefix: str
    section: str            # "below" or "slice"
    row: int
    inputs: tuple[str, ...]  # column order, the last one nearest the output
    stage_out: str
    driver_out: str | None
    stage_sizes: tuple[str, str]
    driver_sizes: tuple[str, str] | None
    tracks: tuple[str, ...]  # input track of each column
    out_track: str = "t2"    # output track of a gate without a driver
    align: str = "left"      # "right" puts the gate against the driver's right edge, beside another

    @property
    def output(self) -> str:
        return self.driver_out or self.stage_out

    def chain(self) -> list[str]:
        """NMOS series nodes from VSS up to the stage output."""
        inner = [f"{self.prefix}_s{index}" for index in range(1, len(self.inputs))]
        return ["VSS", *inner, self.stage_out]


# rows below the array, from the bottom up; the predecoder H rows lie next to the
# slices to keep the lines that carry WLEN short
BELOW = (("a0", "a1"), ("pl0",), ("pl1",), ("pl2",), ("pl3",), ("a2", "a3"), ("ph0",), ("ph1",), ("ph2",), ("ph3",))


def below_row(prefix: str) -> int:
    index = next(index for index, row in enumerate(BELOW) if prefix in row)
    return index - len(BELOW)


def gates() -> list[Gate]:
    found = []
    # the odd bits' inverters share a row with the even bits', on the tracks that those leave free
    for bit in range(4):
        second = bit % 2 == 1
        found.append(Gate(f"a{bit}", "below", below_row(f"a{bit}"), (f"A{bit}",), f"A{bit}B", None,
                          ("gate_p_w", "gate_n_w"), None, ("t0",) if second else ("t1",),
                          "t1" if second else "t2", "right" if second else "left"))
    for line in range(4):
        a1 = "A1" if line & 2 else "A1B"
        a0 = "A0" if line & 1 else "A0B"
        found.append(Gate(f"pl{line}", "below", below_row(f"pl{line}"), (a1, a0), f"pl{line}_n", f"PL{line}",
                          ("gate_p_w", "gate_n_w"), ("predecode_p_w", "predecode_n_w"), ("t2", "t1")))
    for line in range(4):
        a3 = "A3" if line & 2 else "A3B"
        a2 = "A2" if line & 1 else "A2B"
        found.append(Gate(f"ph{line}", "below", below_row(f"ph{line}"), (a3, a2, "WLEN"), f"ph{line}_n", f"PH{line}",
                          ("gate_p_w", "gate_n_w"), ("predecode_p_w", "predecode_n_w"), ("t2", "t1", "t0")))
    for row in range(ROWS):
        found.append(Gate(f"row{row}", "slice", row, (f"PL{row % 4}", f"PH{row // 4}"), f"row{row}_n", f"WL{row}",
                          ("nand_p_w", "nand_n_w"), ("driver_p_w", "driver_n_w"), ("t2", "t1")))
    return found


def ports() -> list[Port]:
    found = [Port(f"A{bit}", "INPUT", layer="Metal3") for bit in range(4)]
    found.append(Port("WLEN", "INPUT", layer="Metal3"))
    found += [Port(f"WL{row}", "OUTPUT", layer="Metal2") for row in range(ROWS)]
    found += [Port("VDD", "INOUT", "POWER", layer="Metal2"), Port("VSS", "INOUT", "GROUND", layer="Metal2")]
    return found


def cell(sizes: dict) -> Cell:
    s = _checked(sizes)
    length = s["l"]
    devices = []
    for gate in gates():
        p_w, n_w = (s[key] for key in gate.stage_sizes)
        chain = gate.chain()
        for index, net in enumerate(gate.inputs):
            devices.append(Device(f"{gate.prefix}_p{index}", PMOS, gate.stage_out, net, "VDD", "VDD", p_w, length))
            devices.append(Device(f"{gate.prefix}_n{index}", NMOS, chain[index + 1], net, chain[index], "VSS",
                                  n_w, length))
        if gate.driver_out:
            p_w, n_w = (s[key] for key in gate.driver_sizes)
            devices.append(Device(f"{gate.prefix}_dp", PMOS, gate.driver_out, gate.stage_out, "VDD", "VDD", p_w, length))
            devices.append(Device(f"{gate.prefix}_dn", NMOS, gate.driver_out, gate.stage_out, "VSS", "VSS", n_w, length))
    return Cell(NAME, ports(), devices)



def logic(address: int, wlen: bool) -> dict[str, bool]:
    """Every gate's stage output and output for one address and WLEN, from the gate list."""
    levels = {f"A{bit}": bool((address >> bit) & 1) for bit in range(4)} | {"WLEN": bool(wlen)}
    for gate in gates():
        levels[gate.stage_out] = not all(levels[net] for net in gate.inputs)
        if gate.driver_out:
            levels[gate.driver_out] = not levels[gate.stage_out]
    return levels
