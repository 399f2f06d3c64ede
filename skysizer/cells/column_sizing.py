"""Widths of the precharge pull-ups and the write driver's stacks, sized together on one bit line."""

from __future__ import annotations

from pathlib import Path

from ..sizing.cell_sizes import SIZES_FILE, Sizes, read_sizes
from . import column, periphery, precharge, write_driver
from .column import LENGTH_UM, narrowest


def column_widths(load: column.Load | None = None, restore_target: float = periphery.PRECHARGE_RESTORE_NS,
                  pull_target: float = periphery.WRITE_PULL_NS, sizes_file: Path = SIZES_FILE) -> dict[str, float]:
    """Pull-up and driver widths together, since each one's drains load the other's bit line."""
    load = load or column.load()
    height = column_height_um(read_sizes(sizes_file))
    pullup_w = driver_w = column.W_MIN_UM
    for _ in range(20):
        restore_ff = load.restore_ff(pullup_w, driver_w, height)
        new_pullup = narrowest(lambda w: max(precharge.restore_ns(w, restore_ff + load.pmos_ff_per_um * (w - pullup_w), corner)
                                             for corner in periphery.SLOW_CORNERS) <= restore_target)
        write_ff = load.write_ff(new_pullup, driver_w, height)
        new_driver = narrowest(lambda w: max(write_driver.pull_ns(w, write_ff + load.nmos_ff_per_um * (w - driver_w), corner,
                                                                  sizes_file=sizes_file)
                                             for corner in periphery.SLOW_CORNERS) <= pull_target)
        if (new_pullup, new_driver) == (pullup_w, driver_w):
            break
        pullup_w, driver_w = new_pullup, new_driver
    else:
        raise periphery.PeripheryError("the column widths did not settle")
    return {"pullup_w": pullup_w, "driver_w": driver_w,
            "restore_ff": round(load.restore_ff(pullup_w, driver_w, height), 3),
            "write_ff": round(load.write_ff(pullup_w, driver_w, height), 3)}


def column_height_um(bitcell: Sizes | None = None) -> float:
    """Bit line length through both periphery cells; neither height depends on the widths."""
    narrow = column.W_MIN_UM
    pre = precharge.geometry({"pullup_w": narrow, "equaliser_w": narrow, "length": LENGTH_UM}, bitcell).boundary
    own = write_driver.geometry({"driver_w": narrow, "inverter_n_w": narrow, "inverter_p_w": narrow,
                                 "length": LENGTH_UM}, bitcell).boundary
    return (pre[3] - pre[1] + own[3] - own[1]) / 1000


def precharge_size(load: column.Load | None = None, sizes_file: Path = SIZES_FILE) -> dict[str, float]:
    widths = column_widths(load, sizes_file=sizes_file)
    # the equaliser takes the pull-up width, so all three devices share one diffusion and the
    # equaliser is as strong as either pull-up
    return {"pullup_w": widths["pullup_w"], "equaliser_w": widths["pullup_w"], "length": LENGTH_UM,
            "load_ff": widths["restore_ff"]}


def write_driver_size(load: column.Load | None = None, sizes_file: Path = SIZES_FILE) -> dict[str, float]:
    widths = column_widths(load, sizes_file=sizes_file)
    return {"driver_w": widths["driver_w"], "inverter_n_w": write_driver.INVERTER_W_UM,
            "inverter_p_w": write_driver.INVERTER_W_UM, "length": LENGTH_UM, "load_ff": widths["write_ff"]}
