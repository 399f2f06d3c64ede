"""Sense amplifier sizes from the device tables, and its characterisation on the extracted column."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..model import snap_up
from ..sizing import spicerun, tables
from ..sizing.cell_sizes import Sizes
from . import periphery
from .floorplan import frames
from .sense_amp import NAME, STACK_WIDTH_UM, SizingError, checked
from .sense_amp_layout import Across, latch_x, logic_x

VDD = 1.2

# The required split, |mean| + 3 sigma + SENSE_MARGIN_MV, then stays near 80 mV, which the
# slowest cell (39 uA at ss 125 C) puts on a 20 fF bit line in about 40 ps of WLEN.
OFFSET_SIGMA_MV = 18.0
# the pair keeps at least 1 V of gate drive when SAE fires with S = SB = VDD
TAIL_NODE_MAX_V = 0.2
# the latch PMOS must not hold up the falling node against a pair device
PMOS_SHARE_MAX = 0.5
# the Q pull-down must overcome the keeper by this much at every corner, with mismatch
KEEPER_RATIO_MIN = 2.0
# Q's set PMOS against the reset stack's net current, because the set edge has one gate more
SET_DRIVE_RATIO = 2.0


def pair_size(sigma_mv: float = OFFSET_SIGMA_MV, lengths=tables.LENGTHS_UM) -> tuple[float, float]:
    """W and L of each pair device for a pair sigma of sqrt(2) sigma_vt.

    The Pelgrom estimate holds for any W x L, but the tail and PMOS rules look the pair up in
    the device tables, which interpolate in 1/L between 0.13 and 0.18 um (22 to 67 % off near
    threshold midway, by the tables' own note) and refuse longer devices. The length is
    therefore the shortest table length at which the width stays inside the tables.
    """
    a_vt = tables.mismatch().a_vt["nmos"]
    area = (a_vt * math.sqrt(2) / (sigma_mv * 1e-3)) ** 2
    widest = tables.WIDTHS_UM["nmos"][-1]
    for length in sorted(lengths):
        width = max(STACK_WIDTH_UM, snap_up(area / length))
        if width <= widest:
            return width, length
    raise SizingError(f"a pair sigma of {sigma_mv} mV needs {area:.3f} um2, wider than {widest} um at every table length")


def pair_sigma_mv(width: float, length: float) -> float:
    return math.sqrt(2) * tables.mismatch().sigma_vt("nmos", width, length) * 1e3


def tail_node(pair_w: float, pair_l: float, tail_w: float, tail_l: float, corner: str = "tt") -> float:
    """Tail node at the instant SAE fires: both pair devices at S = SB = VDD against both tail halves."""
    table = tables.tables()["nmos"]
    pair, tail = table.sized(corner, pair_w, pair_l), table.sized(corner, tail_w, tail_l)
    node = np.linspace(0, VDD / 2, 1201)
    excess = pair.channel(VDD - node, VDD - node, node) - tail.channel(VDD, node)
    return float(node[np.argmax(excess <= 0)])


def tail_size(pair_w: float, pair_l: float, limit: float = TAIL_NODE_MAX_V) -> tuple[float, float]:
    """Each tail half shares its pair device's diffusion and width; the length is the longest of
    the tables that keeps the tail node within the limit, because the tail carries the latch's
    standby leakage."""
    for length in sorted(tables.LENGTHS_UM, reverse=True):
        if tail_node(pair_w, pair_l, pair_w, length) <= limit:
            return pair_w, length
    raise SizingError(f"no tail length holds the tail node at {limit} V with {pair_w} um halves")


def pmos_share(pair_w: float, pair_l: float, pmos_w: float, pmos_l: float, corner: str = "tt") -> float:
    t = tables.tables()
    # pmos widths past the table scale from its widest row
    widest = tables.WIDTHS_UM["pmos"][-1]
    pmos = t["pmos"].sized(corner, min(pmos_w, widest), pmos_l).channel(VDD, VDD) * max(1.0, pmos_w / widest)
    return float(pmos / t["nmos"].sized(corner, pair_w, pair_l).channel(VDD, VDD))


def pmos_width(pair_w: float, pair_l: float, pmos_l: float, share_limit: float = PMOS_SHARE_MAX,
               bitcell: Sizes | None = None) -> float:
    """The widest isolation and latch PMOS, on a 10 nm step, whose share of the pair's current at tt
    stays within the limit and whose stack the column holds; at the slow and fast corners the share
    is larger.

    S follows BL through the isolation device until SAE turns it off, and the latch starts from the
    split that S and SB have reached by then. A probe of the column bench at ss -40 C, with SAE fired
    at a 30 mV split, found S and SB 6.5 mV apart at SAE's half-supply crossing with 0.30 um devices,
    so the isolation's resistance against the latch node sets much of the resolution time.
    """
    width = STACK_WIDTH_UM
    if pmos_share(pair_w, pair_l, width, pmos_l) > share_limit:
        raise SizingError(f"a {width} um PMOS carries {pmos_share(pair_w, pair_l, width, pmos_l):.2f} of the "
                          f"pair's current, above {share_limit}")
    across = Across.of(frames(bitcell)[0])
    while pmos_share(pair_w, pair_l, round(width + 0.01, 3), pmos_l) <= share_limit:
        try:
            latch_x(int(round((width + 0.01) * 1000)), across)
        except ValueError:
            break
        width = round(width + 0.01, 3)
    return width


def size(sigma_mv: float = OFFSET_SIGMA_MV, tail_limit: float = TAIL_NODE_MAX_V,
         share_limit: float = PMOS_SHARE_MAX, keeper_limit: float = KEEPER_RATIO_MIN,
         bitcell: Sizes | None = None) -> dict[str, float]:
    """Sizes in um: the pair from the offset target, the tail from the tail node, the isolation
    and latch PMOS at the widest within their share, the logic on either read edge at the widest that fits,
    with the set PMOS in fingers of it, and the logic that only restores or holds at the narrowest
    stack. Each latch node's precharge shares the diffusion of its buffer's PMOS and takes its
    width. The keeper is the narrowest and longest of the tables, checked against the pull-down.
    All but the pair and the keeper are at the shortest length."""
    pair_w, pair_l = pair_size(sigma_mv)
    tail_w, tail_l = tail_size(pair_w, pair_l, tail_limit)
    pmos_l = tables.LENGTHS_UM[0]
    pmos_w = pmos_width(pair_w, pair_l, pmos_l, share_limit, bitcell)
    logic_w, logic_l = logic_width(bitcell), tables.LENGTHS_UM[0]
    keeper_w, keeper_l = STACK_WIDTH_UM, tables.LENGTHS_UM[-1]
    ratio = min(keeper_ratio(logic_w, logic_l, keeper_w, keeper_l, corner.name) for corner in tables.specification_corners())
    if ratio < keeper_limit:
        raise SizingError(f"the Q pull-down carries only {ratio:.2f} times the keeper's current, below {keeper_limit}")
    return {"pair_w": pair_w, "pair_l": pair_l, "tail_w": tail_w, "tail_l": tail_l,
            "pmos_w": pmos_w, "pmos_l": pmos_l, "logic_w": logic_w, "logic_l": logic_l,
            "keeper_w": keeper_w, "keeper_l": keeper_l, "restore_w": STACK_WIDTH_UM,
            "set_fingers": set_fingers(logic_w, logic_l, keeper_w, keeper_l),
            "precharge_w": logic_w}


def set_fingers(logic_w: float, logic_l: float, keeper_w: float, keeper_l: float,
                ratio: float = SET_DRIVE_RATIO) -> int:
    """Fingers of the PMOS that sets Q, each logic_w wide.

    Q's set edge passes the SETN gate ahead of this PMOS, one gate more than the reset edge, so
    the PMOS is given ratio times the reset stack's current net of the keeper, at the corner
    where that asks most.
    """
    t = tables.tables()
    widest = tables.WIDTHS_UM["pmos"][-1]
    needed = 0.0
    for corner in tables.specification_corners():
        stack = series_current(t["nmos"].sized(corner.name, logic_w, logic_l), VDD / 2)
        keeper = series_current(t["pmos"].sized(corner.name, keeper_w, keeper_l), VDD / 2)
        # pmos widths past the table scale from its widest row
        finger = float(t["pmos"].sized(corner.name, min(logic_w, widest), logic_l).channel(VDD, VDD / 2))
        finger *= max(1.0, logic_w / widest)
        needed = max(needed, ratio * (stack - keeper) / finger)
    return max(1, math.ceil(needed))


def keeper_ratio(logic_w: float, logic_l: float, keeper_w: float, keeper_l: float, corner: str = "tt") -> float:
    """Current of the Q pull-down stack against the keeper's PMOS pair, both at Q = VDD / 2, with
    each device 3 sigma of threshold mismatch toward the keeper."""
    t, spread = tables.tables(), tables.mismatch()
    nmos = t["nmos"].sized(corner, logic_w, logic_l).shifted(3 * spread.sigma_vt("nmos", logic_w, logic_l))
    keeper = t["pmos"].sized(corner, keeper_w, keeper_l).shifted(-3 * spread.sigma_vt("pmos", keeper_w, keeper_l))
    return series_current(nmos, VDD / 2) / series_current(keeper, VDD / 2)


def series_current(device: tables.SizedDevice, vds: float) -> float:
    """Two equal devices in series, both gates at full drive; the pmos table has no body effect."""
    middle = np.linspace(0, vds, 601)
    upper = device.channel(VDD - middle, vds - middle, middle)
    lower = device.channel(VDD, middle)
    return float(upper[np.argmax(upper <= lower)])


def logic_width(bitcell: Sizes | None = None) -> float:
    """The widest logic devices, in um, that the two mirrored logic columns hold.

    The logic drives mostly wire (2.4 to 2.8 fF a net in the extraction), so its delay falls
    with width all the way to this limit, and the resolution target is not met at 0.30 um.
    """
    across = Across.of(frames(bitcell)[0])
    width = 1000 * STACK_WIDTH_UM
    # the stacks are centred on their columns, so their widths keep to 10 nm
    while True:
        try:
            logic_x(int(width + 10), across)
        except ValueError:
            return round(width / 1000, 3)
        width += 10


# characterisation

BENCHES = Path(__file__).resolve().parents[2] / "benches"
OFFSET_DECK = BENCHES / "sram6t_sense_amp_offset.sp"
RESOLVE_DECK = BENCHES / "sram6t_sense_amp_resolve.sp"
HOLD_DECK = BENCHES / "sram6t_sense_amp_hold.sp"
STANDBY_DECK = BENCHES / "sram6t_sense_amp_standby.sp"
OFFSET_SAMPLES = 200
CORNER_OFFSET_SAMPLES = 40
FIRST_SEED = 1
# the SAE trigger is moved until the split at SAE's 50 % crossing lies within this of the target
SPLIT_TOLERANCE_MV = 2.0


def with_split(deck: str, split_mv: float) -> str:
    text, found = re.subn(r"(?m)^\.param split=.*$", f".param split={split_mv / 1000:.5f}", deck)
    if found != 1:
        raise ValueError("the deck has no '.param split=' line")
    return text


def _run(job) -> str:
    deck, folder, netlists, process, temp, seed = job
    return spicerun.run_deck(deck, folder, netlists, process, temp, seed)


def offset_samples(folder: Path, netlist: Path, corner: tables.Corner, seeds, workers: int) -> list[float]:
    """Input offset of each seed in mV; positive when BL must lie above BLB for Q = 1."""
    deck = OFFSET_DECK.read_text()
    jobs = [(deck, Path(folder) / f"seed_{seed}", {NAME: netlist}, corner.process, corner.temp, seed) for seed in seeds]
    return [spicerun.figure(log, "offset_mv") for log in spicerun.run_all(_run, jobs, workers)]


@dataclass(frozen=True)
class OffsetStatistics:
    samples: int
    mean_mv: float
    sigma_mv: float
    worst_mv: float

    @property
    def low_mv(self) -> float:
        return self.mean_mv - 3 * self.sigma_mv

    @property
    def high_mv(self) -> float:
        return self.mean_mv + 3 * self.sigma_mv

    @property
    def required_split_mv(self) -> float:
        return abs(self.mean_mv) + 3 * self.sigma_mv + periphery.SENSE_MARGIN_MV


def statistics(values: list[float]) -> OffsetStatistics:
    if len(values) < 2:
        raise ValueError("an offset sigma needs two samples at least")
    data = np.asarray(values, dtype=float)
    return OffsetStatistics(len(data), float(data.mean()), float(data.std(ddof=1)), float(data[np.argmax(np.abs(data))]))


def column_run(deck_path: Path, folder: Path, netlists: dict, corner: tables.Corner, split_mv: float,
               rounds: int = 3) -> tuple[str, float]:
    """A resolve bench with the SAE trigger moved until the split at SAE's 50 % crossing is split_mv.

    A log without split_mv, or a split still off by more than SPLIT_TOLERANCE_MV after the rounds,
    raises ValueError: a read at another split would not hold the target.
    """
    deck = deck_path.read_text()
    trigger = split_mv
    for attempt in range(rounds):
        log = spicerun.run_deck(with_split(deck, trigger), Path(folder) / f"round_{attempt}", netlists,
                                corner.process, corner.temp)
        reached = spicerun.figure(log, "split_mv")
        if abs(reached - split_mv) <= SPLIT_TOLERANCE_MV:
            return log, reached
        trigger = max(1.0, trigger - (reached - split_mv))
    raise ValueError(f"{folder}: the split at SAE is {reached:.1f} mV after {rounds} rounds, not {split_mv:.1f} mV")


def hold_run(folder: Path, netlists: dict, corner: tables.Corner, split_mv: float) -> str:
    """The hold bench with SAE triggered at split_mv; it measures Q, not the split."""
    return spicerun.run_deck(with_split(HOLD_DECK.read_text(), split_mv), folder, netlists, corner.process, corner.temp)


def standby_estimate_na(sizes: dict[str, float], corner: str = "tt") -> float:
    """Standby current from the device tables, the larger of the Q = 1 and Q = 0 states: the off
    devices at full VDS, the tail at its floating node, and the gate current of the NMOS whose
    gates sit at VDD. Two off devices in series are left out."""
    s = checked(sizes)
    t = tables.tables()
    widest_p = tables.WIDTHS_UM["pmos"][-1]

    def pmos_off(w, l):
        # pmos widths past the table scale from its widest row
        return float(t["pmos"].sized(corner, min(w, widest_p), l).channel(0, VDD)) * max(1.0, w / widest_p)

    logic_p = pmos_off(s["logic_w"], s["logic_l"])
    restore_p = pmos_off(s["restore_w"], s["logic_l"])
    restore_n = t["nmos"].sized(corner, s["restore_w"], s["logic_l"])
    pair = t["nmos"].sized(corner, s["pair_w"], s["pair_l"])
    tail = t["nmos"].sized(corner, s["tail_w"], s["tail_l"])
    node = np.linspace(0, VDD, 1201)
    balance = 2 * tail.channel(0, node) - 2 * pair.channel(VDD - node, VDD - node, node)
    tail_node_v = node[np.argmax(balance >= 0)]

    # buffer pmos and tail in both states, then the output stage's own off devices
    common = 2 * logic_p + 2 * float(tail.channel(0, tail_node_v)) + 4 * float(restore_n.gate_current(VDD, 0))
    one = common + float(restore_n.channel(0, VDD)) + restore_p
    zero = common + float(restore_n.channel(0, VDD)) + int(s["set_fingers"]) * logic_p
    return max(one, zero) * 1e9


def characterise(folder: Path, jobs: int) -> tuple[list[periphery.Figure], list[str]]:
    folder = Path(folder)
    paths = periphery.extract([NAME, "sram6t_cell"])
    netlists = {NAME: paths[NAME], "sram6t_cell": paths["sram6t_cell"]}
    corners = tables.specification_corners()
    typical = next(c for c in corners if c.process == "tt")
    figures, notes = [], []

    def figure(name, corner, value, unit, limit=None, sense=""):
        figures.append(periphery.Figure(NAME, name, corner, value, unit, limit, sense))

    # offset
    offsets = {}
    for corner in corners:
        count = OFFSET_SAMPLES if corner is typical else CORNER_OFFSET_SAMPLES
        seeds = range(FIRST_SEED, FIRST_SEED + count)
        offsets[corner.name] = statistics(offset_samples(folder / "offset" / corner.name, paths[NAME], corner, seeds,
                                                         min(jobs, 3)))
    for corner in corners:
        o = offsets[corner.name]
        figure("offset_mean_mv", corner.name, o.mean_mv, "mV")
        figure("offset_sigma_mv", corner.name, o.sigma_mv, "mV")
        figure("offset_mean_minus_3sigma_mv", corner.name, o.low_mv, "mV")
        figure("offset_mean_plus_3sigma_mv", corner.name, o.high_mv, "mV")
        figure("offset_worst_mv", corner.name, o.worst_mv, "mV")
        figure("required_split_mv", corner.name, o.required_split_mv, "mV")
    s = periphery.read_sizes("sense_amp")
    estimate = pair_sigma_mv(s["pair_w"], s["pair_l"])
    tt = offsets[typical.name]
    notes.append(f"The offset is the BL minus BLB split about VDD at which the latch decides the other way, found by "
                 f"16 bisection steps between -150 and 150 mV in one ngspice run for each seed, with ideal bit line "
                 f"sources behind the isolation devices. {tt.samples} seeds ({FIRST_SEED} to {FIRST_SEED + tt.samples - 1}) "
                 f"were run at {typical.name} and {CORNER_OFFSET_SAMPLES} at each other corner.")
    notes.append(f"The Pelgrom estimate of the pair alone, sqrt(2) x {tables.mismatch().a_vt['nmos'] * 1e3:.2f} mV um "
                 f"/ sqrt(W L), is {estimate:.1f} mV; the measured sigma at {typical.name} is {tt.sigma_mv:.1f} mV "
                 f"({tt.sigma_mv / estimate:.2f} of it).")

    # resolution and hold on a column of 16 bitcells
    resolve_jobs = []
    for corner in corners:
        split = offsets[corner.name].required_split_mv
        log, reached = column_run(RESOLVE_DECK, folder / "resolve" / corner.name, netlists, corner, split)
        if spicerun.figure(log, "read_ok") != 1:
            raise periphery.PeripheryError(f"{NAME}: the read at {corner.name} gave the wrong Q or a cell lost its state")
        figure("resolve_ns", corner.name, spicerun.figure(log, "resolve_ns"), "ns", periphery.SENSE_RESOLVE_NS, "max")
        resolve_jobs.append((corner.name, split, reached, spicerun.figure(log, "resolve_1_ns"), spicerun.figure(log, "resolve_0_ns")))
        log = hold_run(folder / "hold" / corner.name, netlists, corner, split)
        figure("hold_ok", corner.name, spicerun.figure(log, "hold_ok"), "", 1, "min")
        figure("hold_droop_mv", corner.name, spicerun.figure(log, "droop_mv"), "mV")
    notes.append("The resolution time runs from SAE's 50 % crossing to Q's, reading a 1 and then a 0 from a column of "
                 "16 extracted bitcells (even rows store 1), with SAE triggered once the split reaches the corner's "
                 "required split and rising through a 15 ps RC. resolve_ns is the slower of the two reads. A 1 "
                 "passes the SBN buffer, the SETN gate and the set PMOS, and a 0 the SN buffer and the pull-down stack.")
    notes.append("Split at SAE and the two reads: " + "; ".join(
        f"{name} {reached:.1f} mV for {split:.1f} mV, 1 in {one:.3f} ns, 0 in {zero:.3f} ns"
        for name, split, reached, one, zero in resolve_jobs) + ".")
    notes.append("Q held: after each read the bit line on Q's side is pulled to 0 V for 0.4 ns with SAE low and then "
                 "precharged; hold_ok is 1 when Q stays within 10 % of its rail throughout, and hold_droop_mv is the "
                 "largest excursion.")

    # standby
    log = spicerun.run_deck(STANDBY_DECK, folder / "standby", {NAME: paths[NAME]}, typical.process, typical.temp)
    if spicerun.figure(log, "state_gap_v") < 0.9 * VDD:
        raise periphery.PeripheryError(f"{NAME}: the output latch lost its state in the standby run")
    standby = spicerun.figure(log, "standby_na")
    figure("standby_na", typical.name, standby, "nA")
    notes.append(f"Standby is SAE and PRE_N low with both bit lines at VDD, the larger of the Q = 1 and Q = 0 operating points; "
                 f"the table estimate (off devices, floating tail, NMOS gate current) is "
                 f"{standby_estimate_na(s):.3f} nA against {standby:.3f} nA simulated.")
    return figures, notes
