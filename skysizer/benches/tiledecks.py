"""Bench decks of the 16x16 tile: standby, butterfly and write, with every cell's state set.

The decks name nodes as the schematic does (xdut.xr7c7.q), which the sign-off
maps onto the extracted netlist. Every storage node and every output latch
carries a .nodeset and a holder, a behavioural current source that pulls the
node to its set level through 1 kohm until the measurement starts. ngspice
drops the .nodeset values when it falls back on gmin stepping, which it does on
the tile from the first iteration, and then solves every cell at its metastable
point. The holders carry the state through that first operating point. The
standby deck lets them go in a short DC sweep, the butterfly and write decks
over the first 10 us of a slow transient. Each deck counts the cells and
latches less than 0.9 of their supply apart at the start and those that flipped
by the end, and gives its figures only when both counts are zero.
"""

from __future__ import annotations

import re
from dataclasses import dataclass

from .decks import Deck, DeckError

ROWS = COLUMNS = 16
INNER = (7, 7)
SET_GAP = 0.9
ACCESSED_GAP = 0.5
# The tile's sweeps take at most 5 us (5 mV) a step. With 20 us ngspice stepped over the
# holders' release in one step, and on the reduced netlist one cell of the read sweep on
# mismatch sample 8 at tt (r7c14) came out flipped and the read sweep at ss -40 C stopped
# on a time step too small at 65 us; with 5 us both ran clean in the same CPU time.
SWEEP_STEP_MV = 5
STEP_MV = 10
RELEASE_MV = 40             # s runs from -40 mV, the holders are fully on below -30 mV
FULL_HOLD_MV = 30
RELEASE_POINTS = RELEASE_MV // STEP_MV
HOLD_SIEMENS = "1e-3"


@dataclass(frozen=True)
class Pattern:
    """A stored bit for every cell: all 0, all 1 or a checkerboard."""

    kind: str

    def __post_init__(self):
        if self.kind not in ("zero", "one", "checker"):
            raise DeckError(f"no cell pattern {self.kind}")

    def bit(self, row: int, column: int) -> int:
        if self.kind == "checker":
            return (row + column) % 2
        return int(self.kind == "one")


def cells(skip=()) -> list[tuple[int, int]]:
    return [(row, column) for row in range(ROWS) for column in range(COLUMNS) if (row, column) not in skip]


def cell_node(instance: str, row: int, column: int, node: str) -> str:
    return f"{instance}.xr{row}c{column}.{node}"


def tile_instance(instance: str, supplies: tuple[str, str], outputs: str, driven=()) -> str:
    """The tile with its ports in the netlist's order; inputs not driven by a source are tied low."""
    def net(name):
        return name if name in driven else "0"
    nets = [net(f"a{bit}") for bit in range(4)]
    nets += [net(f"d{bit}") for bit in range(COLUMNS)]
    nets += [f"{outputs}{bit}" for bit in range(COLUMNS)]
    nets += [net(name) for name in ("pre_n", "wlen", "we", "sae")]
    nets += [*supplies, "0"]
    return f"{instance} {' '.join(nets)} sram6t_16x16"


def sources(values: dict[str, str]) -> list[str]:
    return [f"v{name} {name} 0 {value}" for name, value in values.items()]


def address(row: int) -> dict[str, str]:
    """Sources of the address bits that are high for a word line."""
    if not 0 <= row < ROWS:
        raise DeckError(f"no word line {row}")
    return {f"a{bit}": "{vdd}" for bit in range(4) if row >> bit & 1}


def set_nodes(instance: str, outputs: str, pattern: Pattern, supply: str, skip=()) -> list[tuple[str, str]]:
    """(node, level) of both storage nodes of every cell and of every output latch (Q low, QN high)."""
    high = f"v({supply})"
    found = []
    for row, column in cells(skip):
        one = pattern.bit(row, column)
        found += [(cell_node(instance, row, column, "q"), high if one else "0"),
                  (cell_node(instance, row, column, "qb"), "0" if one else high)]
    for column in range(COLUMNS):
        found += [(f"{outputs}{column}", "0"), (f"{instance}.xsa{column}.qn", "v(vdd_periphery)")]
    return found


def start_level(level: str, cell_high: str) -> str:
    """A holder's level as a start value: a cell's high node at cell_high, a latch's at {vdd}."""
    if level == "0":
        return "0"
    return "{vdd}" if level == "v(vdd_periphery)" else cell_high


def state_lines(instance: str, outputs: str, pattern: Pattern, supply: str, periphery: str, skip=(),
                sweep: str = "s", per_line: int = 8, in_time: bool = False, cell_high: str = "{vdd}") -> list[str]:
    """.nodeset lines and one holder a node, released as the sweep passes from -30 mV to 0 V,
    or in a transient over the first RELEASE_TIME."""
    found = set_nodes(instance, outputs, pattern, supply, skip)
    terms = [f"v({node})={start_level(level, cell_high)}" for node, level in found]
    nodes = [(node, level.replace("vdd_periphery", periphery)) for node, level in found]
    lines = [".nodeset " + " ".join(terms[start:start + per_line]) for start in range(0, len(terms), per_line)]
    grip = f"{HOLD_SIEMENS} * min(1, max(0, -v({sweep}) / {FULL_HOLD_MV / 1000:g}))"
    if in_time:
        grip = f"{HOLD_SIEMENS} * max(0, 1 - time / {RELEASE_TIME})"
    for index, (node, level) in enumerate(nodes):
        lines.append(f"bhold_{instance}_{index} 0 {node} i = {grip} * ({level} - v({node}))")
    return lines


def ic_lines(instance: str, outputs: str, pattern: Pattern, skip=(), per_line: int = 8,
             cell_high: str = "{vdd}") -> list[str]:
    """.ic of both storage nodes of every cell and of every output latch, for transients."""
    terms = [f"v({node})={start_level(level, cell_high)}"
             for node, level in set_nodes(instance, outputs, pattern, "vdd_cell", skip)]
    return [".ic " + " ".join(terms[start:start + per_line]) for start in range(0, len(terms), per_line)]


def unset_count(instance: str, outputs: str, supply: str, periphery: str, skip=(), name: str = "unset_cells",
                at: str = "start", accessed: int | None = None, cell_gap: float = SET_GAP) -> list[str]:
    """Control lines that count cells less than cell_gap and output latches less than SET_GAP of their
    supply apart at index at.

    Cells on an accessed row sit on the read bump with their bit lines at VDD, so they are
    held to half the supply instead, as the write bench holds its cell.
    """
    lines = [f"let {name} = 0"]
    for row, column in cells(skip):
        q, qb = cell_node(instance, row, column, "q"), cell_node(instance, row, column, "qb")
        gap = ACCESSED_GAP if row == accessed else cell_gap
        lines.append(f"let {name} = {name} + (abs(v({q})[{at}] - v({qb})[{at}]) lt {gap:g} * v({supply})[{at}])")
    for column in range(COLUMNS):
        lines.append(f"let {name} = {name} + (abs(v({outputs}{column})[{at}] - v({instance}.xsa{column}.qn)[{at}])"
                     f" lt {SET_GAP} * v({periphery})[{at}])")
    return lines


def flipped_count(instance: str, outputs: str, pattern: Pattern, skip=(), name: str = "flipped_cells",
                  gap: float | None = None, supply: str = "vdd_cell", periphery: str = "vdd",
                  accessed: int | None = None) -> list[str]:
    """Control lines that count cells and output latches not holding their bit at the last point of a sweep.

    Without gap, a node pair counts when it holds the other bit. With gap, it counts unless it holds
    its own bit at least gap of its supply apart (half the supply on an accessed row), so a cell left
    near its metastable point counts too.
    """
    lines = [f"let {name} = 0", f"let last = length(v({cell_node(instance, 0, 0, 'q')})) - 1"]
    for row, column in cells(skip):
        q, qb = cell_node(instance, row, column, "q"), cell_node(instance, row, column, "qb")
        high, low = (q, qb) if pattern.bit(row, column) else (qb, q)
        need = "0" if gap is None else f"{ACCESSED_GAP if row == accessed else gap:g} * v({supply})[last]"
        lines.append(f"let {name} = {name} + ((v({high})[last] - v({low})[last]) le {need})")
    for column in range(COLUMNS):
        need = "0" if gap is None else f"{gap:g} * v({periphery})[last]"
        lines.append(f"let {name} = {name} + ((v({instance}.xsa{column}.qn)[last] - v({outputs}{column})[last]) le {need})")
    return lines


HEAD = """
.param vdd=1.2
.param vdd_cell={vdd}
.lib cornerMOSlv.lib mos_tt
.include ../build/spice/sram6t_16x16.spice
* KLU solves the tile's operating point about 20 times faster than the default solver
.options klu
"""

# A sweep's first operating point on the extracted tile does not converge at the cold
# corners without a path to ground at every node: with 1 gohm the write deck still failed at
# ff -40 C on one extraction, with 100 mohm and gmin at 1e-10 S it converged. 100 mohm draws
# at most 12 nA a node, a thousandth of the cells' read and write currents but not small
# beside a standby current, so the standby deck goes without it.
SHUNT = """
.options rshunt=1e8 gmin=1e-10
"""

RELEASE = f"""
* s runs up from -{RELEASE_MV} mV; the holders let go between -{FULL_HOLD_MV} mV and 0 V, and the
* measurement starts at s = 0, point {RELEASE_POINTS}
"""


def standby() -> Deck:
    zero, one = Pattern("zero"), Pattern("one")
    return Deck("tile_standby", "sram6t_16x16 standby current, every word line low, cells at 0 and at 1", (
        HEAD,
        """
* two copies on their own supplies, one holding 0 and one holding 1; PRE_N low
* holds the bit lines at VDD, and WLEN, WE and SAE are low
vdd0 vdd0 0 {vdd}
vcell0 vcell0 0 {vdd_cell}
vdd1 vdd1 0 {vdd}
vcell1 vcell1 0 {vdd_cell}
""",
        [tile_instance("xzero", ("vdd0", "vcell0"), "qz"), tile_instance("xone", ("vdd1", "vcell1"), "qo"), ""],
        RELEASE,
        [f"vs s 0 -{RELEASE_MV}m", f".dc vs -{RELEASE_MV}m 0 {STEP_MV}m"],
        state_lines("xzero", "qz", zero, "vcell0", "vdd0", cell_high="{vdd_cell}"),
        state_lines("xone", "qo", one, "vcell1", "vdd1", cell_high="{vdd_cell}"),
        ["", ".control", "run", "let end = length(v(s)) - 1"],
        unset_count("xzero", "qz", "vcell0", "vdd0", at="end"),
        [line.replace("unset_cells", "unset_one") for line in unset_count("xone", "qo", "vcell1", "vdd1", at="end")],
        flipped_count("xzero", "qz", zero, gap=SET_GAP, supply="vcell0", periphery="vdd0"),
        [line.replace("flipped_cells", "flipped_one")
         for line in flipped_count("xone", "qo", one, gap=SET_GAP, supply="vcell1", periphery="vdd1")],
        """
let unset_cells = unset_cells + unset_one
let flipped_cells = flipped_cells + flipped_one
let cell0 = -1e9 * i(vcell0)[end]
let periphery0 = -1e9 * i(vdd0)[end]
let cell1 = -1e9 * i(vcell1)[end]
let periphery1 = -1e9 * i(vdd1)[end]
let total0 = cell0 + periphery0
let total1 = cell1 + periphery1
let zero_q = v(xzero.xr0c0.q)[end]
let one_q = v(xone.xr0c0.q)[end]
echo "zero_q_v = $&zero_q"
echo "one_q_v = $&one_q"
echo "unset_cells = $&unset_cells"
echo "flipped_cells = $&flipped_cells"
let bad = unset_cells + flipped_cells
if bad eq 0
  echo "total0_na = $&total0"
  echo "total1_na = $&total1"
  if total1 gt total0
    echo "total_na = $&total1"
    echo "cell_na = $&cell1"
    echo "periphery_na = $&periphery1"
  else
    echo "total_na = $&total0"
    echo "cell_na = $&cell0"
    echo "periphery_na = $&periphery0"
  end
else
  echo "void: the tile left its set state"
end
.endc

.end
"""))


OPEN, SHUT = "1e15", "1e-3"

# The butterfly and write sweeps run as slow transients whose holders let go over the
# first 10 us. The sweep moves 1 mV a microsecond, so a cell with a nanosecond time
# constant lags it by a microvolt and every point is a DC point, and a failed Newton step
# is cut in time instead of restarting from gmin stepping, which lost the other cells'
# states in a DC sweep. A hard .ic in place of the holders did not converge at ff -40 C.
SETTLE_US = 20
SETTLE = f"{SETTLE_US}u"    # the swept value rises from -20 mV to 0 V while the holders let go
# the set count is taken at 20 us, once the holders are off: linearize puts the run on a
# grid of one step in a plot of its own
AFTER_RELEASE = ("linearize", f"let start = {SETTLE_US // SWEEP_STEP_MV}")
RELEASE_TIME = "10u"
END = "1220u"               # 1 mV a microsecond up to 1.2 V
STEP = f"{SWEEP_STEP_MV}u"
# A 5 us step across the release asks one Newton solve to carry every cell from held to
# free. On the reduced netlist that solve stopped on a time step too small at 6.4 us, or
# left a cell between its states, on 20 of the 40 mismatch samples at tt. Each corner of
# a PWL source is a breakpoint, so the swept source gets a corner every microsecond of the
# settling time, which keeps the steps there at 1 us or less. With breakpoints every
# microsecond there, the read sweeps of six of those samples ran clean. The write deck's swept
# source has none: with them its run at ss 125 C stopped on a time step too small as the cell
# flipped (760 us). Its PRE_N ramp has them, because PRE_N also lets the latch node pull-ups go
# over the settling time, and with one straight ramp the runs at ff -40 C and ss -40 C stopped
# on a time step too small at 6.4 and 8.5 us.
BREAK_US = 1


def settling(first_mv: float, last_mv: float) -> str:
    """PWL corners every BREAK_US up to SETTLE on the line from first_mv to last_mv."""
    points = []
    for time_us in range(0, SETTLE_US + 1, BREAK_US):
        value = f"{first_mv + (last_mv - first_mv) * time_us / SETTLE_US:g}m"
        points.append(f"{time_us}u {value}" if time_us else f"0 {value}")
    return " ".join(points)


def release_ramp() -> str:
    """PRE_N from 0 V to VDD over the settling time, with a corner every BREAK_US."""
    points = [f"{time_us}u {{vdd*{time_us / SETTLE_US:g}}}" if time_us else "0 0"
              for time_us in range(0, SETTLE_US + 1, BREAK_US)]
    return f"pwl({' '.join(points)})"


def butterfly(read_only: bool = False) -> Deck:
    row, column = INNER
    pattern = Pattern("checker")
    inputs = address(row)
    q, qb = cell_node("xdut", row, column, "q"), cell_node("xdut", row, column, "qb")
    runs = ((1, 1), (1, 0)) if read_only else ((0, 1), (0, 0), (1, 1), (1, 0))
    name, kinds = ("tile_butterfly_read", "read") if read_only else ("tile_butterfly", "hold and read")
    total = " + ".join(f"${{kind}}{index}" for index in range(1, len(runs) + 1))
    return Deck(name, f"sram6t_16x16 butterfly curves of cell r{row}c{column}, {kinds}", (
        HEAD, SHUNT,
        f"""
vsupply vdd 0 {{vdd}}
vcell vdd_cell 0 {{vdd_cell}}
* the decoder raises WL{row} while WLEN is high; PRE_N low holds the bit lines at VDD
""",
        sources(inputs),
        [tile_instance("xdut", ("vdd", "vdd_cell"), "q", {*inputs, "wlen"}), ""],
        f"""
* WLEN and the forced node are switched by resistors that alter sets between runs,
* which keeps the circuit loaded once
rwlen_high vdd wlen {OPEN}
rwlen_low wlen 0 {SHUT}

* one storage node of the inner cell follows s through 1 mohm, the other is read
vs s 0 pwl({settling(-20, 0)} {END} {{vdd_cell}})
rforce_q s {q} {SHUT}
rforce_qb s {qb} {OPEN}
.tran {STEP} {END} 0 {STEP}
""",
        state_lines("xdut", "q", pattern, "vdd_cell", "vdd", skip=(INNER,), in_time=True, cell_high="{vdd_cell}"),
        ["", ".control", "* counts pass from plot to plot in shell variables"],
        *[_sweep(index, read, force, pattern) for index, (read, force) in enumerate(runs, 1)],
        f"""
let unset_cells = {total.replace("${kind}", "$unset")}
let flipped_cells = {total.replace("${kind}", "$flips")}
echo "unset_cells = $&unset_cells"
echo "flipped_cells = $&flipped_cells"
* the curves are written only from a tile in its set state; the SNM post script fails without them
let bad = unset_cells + flipped_cells
if bad eq 0""",
        *[_curve(index, read, force) for index, (read, force) in enumerate(runs, 1)],
        """end
.endc

.end
"""))


def _sweep(index: int, read: int, force: int, pattern: Pattern) -> list[str]:
    return ["", f"alter rwlen_high = {SHUT if read else OPEN}", f"alter rwlen_low = {OPEN if read else SHUT}",
            f"alter rforce_q = {SHUT if force else OPEN}", f"alter rforce_qb = {OPEN if force else SHUT}", "run",
            f"set sweep{index} = $curplot", *AFTER_RELEASE,
            *unset_count("xdut", "q", "vdd_cell", "vdd", skip=(INNER,), accessed=INNER[0] if read else None),
            f'set unset{index} = "$&unset_cells"', f"setplot $sweep{index}",
            *flipped_count("xdut", "q", pattern, skip=(INNER,), gap=SET_GAP, accessed=INNER[0] if read else None),
            f'set flips{index} = "$&flipped_cells"']


def _curve(index: int, read: int, force: int) -> list[str]:
    row, column = INNER
    mode = "read" if read else "hold"
    direction = "forward" if force else "reverse"
    other = cell_node("xdut", row, column, "qb" if force else "q")
    return [f"  setplot $sweep{index}", "  let forced = v(s)", "  setscale forced",
            f"  wrdata butterfly_{mode}_{direction}.txt v({other})"]


def write() -> Deck:
    row, column = INNER
    pattern = Pattern("checker")
    inputs = {**address(row), "wlen": "{vdd}", "pre_n": release_ramp()}
    q, qb = cell_node("xdut", row, column, "q"), cell_node("xdut", row, column, "qb")
    return Deck("tile_write", f"sram6t_16x16 write margin of cell r{row}c{column} by bit line sweep", (
        HEAD, SHUNT,
        f"""
vsupply vdd 0 {{vdd}}
vcell vdd_cell 0 {{vdd_cell}}
* WL{row} high through the decoder and the write drivers off (WE low); the precharge holds
* the bit lines at the operating point and turns off (PRE_N high) while the clamps let go,
* because floating bit lines kept that operating point from converging at ff -40 C
""",
        sources(inputs),
        [tile_instance("xdut", ("vdd", "vdd_cell"), "q", inputs), ""],
        f"""
* BL{column} stays at VDD while the clamps let go, then falls to 0 V; BLB{column} is held at VDD
vbl xdut.bl{column} 0 pwl(0 {{vdd}} {SETTLE} {{vdd}} {END} 0)
vblb xdut.blb{column} 0 {{vdd}}
.tran {STEP} {END} 0 {STEP}
""",
        state_lines("xdut", "q", pattern, "vdd_cell", "vdd", skip=(INNER,), in_time=True, cell_high="{vdd_cell}"),
        [f".nodeset v({q})={{vdd_cell}} v({qb})=0",
         f"bhold_inner_q 0 {q} i = {HOLD_SIEMENS} * max(0, 1 - time / {RELEASE_TIME}) * (v(vdd_cell) - v({q}))",
         f"bhold_inner_qb 0 {qb} i = {HOLD_SIEMENS} * max(0, 1 - time / {RELEASE_TIME}) * (0 - v({qb}))"],
        ["", ".control", "run", "set sweep = $curplot", *AFTER_RELEASE],
        unset_count("xdut", "q", "vdd_cell", "vdd", skip=(INNER,), accessed=INNER[0]),
        ['set unset = "$&unset_cells"', "setplot $sweep", "let unset_cells = $unset"],
        flipped_count("xdut", "q", pattern, skip=(INNER,), gap=SET_GAP, accessed=INNER[0]),
        f"""
* the inner cell sits on the read bump with both bit lines at VDD, so its state once the
* clamps have let go is held to half the supply, as on the bitcell alone
meas tran q_settled find v({q}) at={SETTLE}
meas tran qb_settled find v({qb}) at={SETTLE}
let start_gap = q_settled - qb_settled
* the margin is the bit line at the first point at which the cell has flipped, which lies at
* most one {SWEEP_STEP_MV} mV step below the flip, so the figure errs low; the interpolated crossing is
* printed beside it
meas tran bl_flip find v(xdut.bl{column}) when v({q})=v({qb}) fall=1
let flipped_bl = v(xdut.bl{column}) * ((v({q}) - v({qb})) lt 0)
let margin = 1000 * vecmax(flipped_bl)
let crossing = 1000 * bl_flip
echo "crossing_mv = $&crossing"
echo "unset_cells = $&unset_cells"
echo "flipped_cells = $&flipped_cells"
echo "start_gap_v = $&start_gap"
let bad = unset_cells + flipped_cells + (start_gap lt 0.5 * v(vdd_cell)[0])
if bad eq 0
  echo "margin_mv = $&margin"
else
  echo "void: the tile did not start in its set state"
end
.endc

.end
"""))


def butterfly_read() -> Deck:
    return butterfly(read_only=True)


DECKS = (standby, butterfly, butterfly_read, write)


def flat_nodes(text: str, instance: str = "xdut") -> str:
    """Node names as the extracted tile has them: xdut.xr7c7.q becomes xdut.xr7c7_q.

    The sign-off renames the nodes of a deck this way, but not those of a bench command's own decks.
    """
    return re.sub(rf"(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                  lambda match: match[1] + match[2].replace(".", "_"), text)


def hold_body(cell_source: str = "vcell", instance: str = "xdut") -> list[str]:
    """A hold butterfly of the inner cell with VDD_CELL on its own source, for a control loop that alters it.

    Every word line is low and PRE_N low holds the bit lines at VDD. Q of the inner cell is forced
    through rforce_q and QB through rforce_qb, and the loop opens one of them with alter.
    """
    q, qb = (cell_node(instance, *INNER, node) for node in ("q", "qb"))
    return [
        "vsupply vdd 0 {vdd}",
        f"{cell_source} vdd_cell 0 {{vdd}}",
        tile_instance(instance, ("vdd", "vdd_cell"), "q"),
        "vs s 0 0",
        f"rforce_q s {q} {SHUT}",
        f"rforce_qb s {qb} {OPEN}",
        *state_lines(instance, "q", Pattern("checker"), "vdd_cell", "vdd", skip=(INNER,)),
    ]
