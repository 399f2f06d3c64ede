"""The tile's butterfly bench as a sign-off command: python3 -m skysizer.tilebench.

The sign-off runs the butterfly at every corner and 40 mismatch samples at tt,
and only the read SNM is judged on the samples. A mismatch sample therefore
runs benches/tile_butterfly_read.sp, which sweeps the read curves alone, and a
corner runs benches/tile_butterfly.sp. The deck's own models and netlist give
way to the sign-off's header and netlist, and the schematic's node names are
written as the flat extracted netlist names them (xdut.xr7c7.q as
xdut.xr7c7_q) unless the netlist is the hierarchical schematic.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from ..sizing import snm, spicerun
from . import tiledecks

ROOT = Path(__file__).resolve().parents[2]
DECKS = {False: ROOT / "benches" / "tile_butterfly.sp", True: ROOT / "benches" / "tile_butterfly_read.sp"}
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Warning from checkvalid", re.M)
COUNT = re.compile(r"^(unset_cells|flipped_cells) = (\S+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def is_sample(seed: str) -> bool:
    return bool(seed.strip())


def body(deck: str) -> str:
    """The deck without its title, model library, netlist include and supply parameters."""
    lines = deck.splitlines()[1:]
    kept = [line for line in lines if not re.match(r"\s*(\.lib\s|\.include\s+\.\./build/|\.param vdd(_cell)?=)", line)]
    return "\n".join(kept) + "\n"


def flat_names(text: str) -> str:
    """Node names two instances deep as the flat extraction writes them."""
    return tiledecks.flat_nodes(text)


def is_hierarchical(netlist: str) -> bool:
    return ".subckt sram6t_cell" in netlist.lower()


def compose(deck: str, header_path: Path, netlist_path: Path) -> str:
    header = Path(header_path).read_text()
    netlist = Path(netlist_path).read_text()
    if ".subckt sram6t_16x16" not in netlist.lower():
        raise BenchError(f"{netlist_path} holds no sram6t_16x16")
    text = body(deck)
    if not is_hierarchical(netlist):
        text = flat_names(text)
    # VDD_CELL follows vdd unless the corner gives it
    default = "" if re.search(r"(?m)^\.param vdd_cell=", header) else ".param vdd_cell={vdd}\n"
    return f"* tile butterfly\n{header}\n{default}.include \"{netlist_path}\"\n{text}"


def counts(log: str) -> dict[str, float]:
    found = {name: float(value) for name, value in COUNT.findall(log)}
    missing = [name for name in ("unset_cells", "flipped_cells") if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    return found


def run(folder: Path, header: Path, netlist: Path, seed: str, vdd: float) -> dict[str, float]:
    sample = is_sample(seed)
    deck = compose(DECKS[sample].read_text(), header, netlist)
    folder = Path(folder)
    (folder / "tile_butterfly.sp").write_text(deck)
    spicerun.write_spiceinit(folder)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", "tile_butterfly.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    log = done.stdout + done.stderr
    (folder / "tile_butterfly.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'tile_butterfly.log'}")
    errors = ERROR.findall(log)
    if errors:
        raise BenchError(f"ngspice reported errors; see {folder / 'tile_butterfly.log'}")
    figures = counts(log)
    if figures["unset_cells"] or figures["flipped_cells"]:
        raise BenchError(f"the tile left its set state: {figures['unset_cells']:g} unset and "
                         f"{figures['flipped_cells']:g} flipped cells")
    kinds = ("read",) if sample else ("hold", "read")
    for kind in kinds:
        figures[f"{kind}_snm_mv"] = 1e3 * snm.butterfly(folder, kind, vdd, release=True,
                                                        max_step=tiledecks.SWEEP_STEP_MV / 1e3).snm
    return figures


def main(argv=None) -> int:
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd = float(os.environ.get("SIGNOFF_VDD_CELL") or os.environ["SIGNOFF_VDD"])
        figures = run(Path(folder), Path(header), Path(netlist), os.environ.get("SIGNOFF_SEED", ""), vdd)
    except KeyError as missing:
        print(f"error: {missing} is not set; the sign-off sets it", file=sys.stderr)
        return 1
    except (BenchError, snm.CurveError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if name.endswith("_mv") else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
