"""Sense amplifier of one column: a latch fired by SAE, PMOS isolation from the bit lines, a precharge of the latch
nodes and an output stage with a keeper."""

from __future__ import annotations

import math
from dataclasses import replace

from ..model import Cell, Device, Port

NAME = "sram6t_sense_amp"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# narrowest diffusion that draw.stack can contact
STACK_WIDTH_UM = 0.30

KEYS = ("pair_w", "pair_l", "tail_w", "tail_l", "pmos_w", "pmos_l", "logic_w", "logic_l", "keeper_w", "keeper_l",
        "restore_w", "set_fingers", "precharge_w")


class SizingError(ValueError):
    pass


def checked(sizes: dict[str, float]) -> dict[str, float]:
    missing = [key for key in KEYS if key not in sizes]
    if missing:
        raise SizingError(f"{NAME}: no size {', '.join(missing)}")
    extra = set(sizes) - set(KEYS)
    if extra:
        raise SizingError(f"{NAME}: unknown size {', '.join(sorted(extra))}")
    for key in KEYS:
        value = sizes[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{NAME}: {key} = {value!r}")
    if sizes["tail_w"] != sizes["pair_w"]:
        raise SizingError(f"{NAME}: the tail halves share the pair's diffusion, so tail_w must equal pair_w")
    if sizes["set_fingers"] != int(sizes["set_fingers"]):
        raise SizingError(f"{NAME}: set_fingers = {sizes['set_fingers']} is not a whole number")
    for key in ("pmos_w", "logic_w", "keeper_w", "restore_w", "precharge_w"):
        if sizes[key] < STACK_WIDTH_UM:
            raise SizingError(f"{NAME}: {key} = {sizes[key]} um is narrower than a contacted stack")
    return dict(sizes)


PORTS = [
    Port("BL", "INOUT", layer="Metal1"),
    Port("BLB", "INOUT", layer="Metal1"),
    Port("PRE_N", "INPUT", layer="Metal2"),
    Port("SAE", "INPUT", layer="Metal2"),
    Port("Q", "OUTPUT", layer="Metal3"),
    Port("VDD", "INOUT", "POWER", layer="Metal2"),
    Port("VSS", "INOUT", "GROUND", layer="Metal2"),
]


def _nand(prefix: str, out: str, a: str, b: str, middle: str, w: float, l: float) -> list[Device]:
    """a drives the upper NMOS (at the output), b the lower one (at VSS)."""
    return [Device(f"{prefix}PA", PMOS, out, a, "VDD", "VDD", w, l),
            Device(f"{prefix}PB", PMOS, out, b, "VDD", "VDD", w, l),
            Device(f"{prefix}NA", NMOS, out, a, middle, "VSS", w, l),
            Device(f"{prefix}NB", NMOS, middle, b, "VSS", "VSS", w, l)]


def cell(sizes: dict[str, float]) -> Cell:
    s = checked(sizes)
    pw, pl, tw, tl = s["pair_w"], s["pair_l"], s["tail_w"], s["tail_l"]
    mw, ml, lw, ll = s["pmos_w"], s["pmos_l"], s["logic_w"], s["logic_l"]
    rw, fingers = s["restore_w"], int(s["set_fingers"])
    devices = [
        # latch
        Device("MNL", NMOS, "S", "SB", "TAIL", "VSS", pw, pl),
        Device("MNR", NMOS, "SB", "S", "TAIL", "VSS", pw, pl),
        Device("MTL", NMOS, "TAIL", "SAE", "VSS", "VSS", tw, tl),
        Device("MTR", NMOS, "TAIL", "SAE", "VSS", "VSS", tw, tl),
        Device("MPL", PMOS, "S", "SB", "VDD", "VDD", mw, ml),
        Device("MPR", PMOS, "SB", "S", "VDD", "VDD", mw, ml),
        # isolation
        Device("MIL", PMOS, "S", "SAE", "BL", "VDD", mw, ml),
        Device("MIR", PMOS, "SB", "SAE", "BLB", "VDD", mw, ml),
        # A read leaves one latch node at 0 V, and through its isolation device alone it comes back
        # only after its bit line, which then starts the next read with the old word's split.
        Device("MCL", PMOS, "S", "PRE_N", "VDD", "VDD", s["precharge_w"], ml),
        Device("MCR", PMOS, "SB", "PRE_N", "VDD", "VDD", s["precharge_w"], ml),
        # buffers, equal loads on S and SB
        Device("MBNL", NMOS, "SN", "S", "VSS", "VSS", rw, ll),
        Device("MBPL", PMOS, "SN", "S", "VDD", "VDD", lw, ll),
        Device("MBNR", NMOS, "SBN", "SB", "VSS", "VSS", rw, ll),
        Device("MBPR", PMOS, "SBN", "SB", "VDD", "VDD", lw, ll),
    ]
    # a low SB sets Q through SETN, a low S pulls Q down directly
    devices += _nand("MS", "SETN", "SBN", "SAE", "XS", lw, ll)
    # its pmos only restore SETN
    devices[-4:-2] = [replace(device, w_um=rw) for device in devices[-4:-2]]
    devices += [Device("MRNA", NMOS, "Q", "SN", "XR", "VSS", lw, ll),
                Device("MRNB", NMOS, "XR", "SAE", "VSS", "VSS", lw, ll)]
    # output stage: Q = NAND(SETN, QN) with a weak QN pull-up, which the pull-down overrides
    stage = _nand("MQ", "Q", "SETN", "QN", "XQ", rw, ll)
    stage[:2] = [Device(f"MQPA{index}", PMOS, "Q", "SETN", "VDD", "VDD", lw, ll) for index in range(fingers)]
    stage[fingers:fingers] = [Device("MQPB", PMOS, "Q", "QN", "XK", "VDD", s["keeper_w"], s["keeper_l"]),
                              Device("MQPC", PMOS, "XK", "QN", "VDD", "VDD", s["keeper_w"], s["keeper_l"])]
    devices += stage
    devices += [Device("MKN", NMOS, "QN", "Q", "VSS", "VSS", rw, ll),
                Device("MKP", PMOS, "QN", "Q", "VDD", "VDD", rw, ll)]
    return Cell(NAME, list(PORTS), devices)
