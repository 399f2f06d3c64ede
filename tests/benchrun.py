import os
import re
import shutil
import subprocess
from pathlib import Path

from skysizer import bitcell, netlist

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def ngspice_run(deck, folder, corner="tt", temp=None, cell=None):
    """Run a copy of a bench in folder on a fresh schematic netlist, at a corner of cornerMOSlv.lib."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"{SPICEINIT} is missing"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    cell = netlist.write(folder / "sram6t_cell.spice", cell or bitcell.bitcell())

    text = deck if isinstance(deck, str) else deck.read_text()
    text = text.replace(".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib mos_{corner}")
    text = text.replace(".include ../build/spice/sram6t_cell.spice", f".include {cell}")
    if temp is not None:
        text = re.sub(r"(?m)^\.end\s*$", f".temp {temp}\n.end", text)
    (folder / "deck.sp").write_text(text)

    environment = os.environ | {"PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr
