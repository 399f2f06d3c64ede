import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from skysizer.cells import tile
from skysizer.model import Cell, Port
from skysizer.views import symbol

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "views" / "xschem" / f"{tile.NAME}.sym"
LEF = ROOT / "views" / "lef" / f"{tile.NAME}.lef"
NETLIST = ROOT / "views" / "spice" / f"{tile.NAME}.spice"
XSCHEM_TIMEOUT_S = 120


def table() -> Cell:
    return Cell(tile.NAME, tile.ports())


# xschem symbol

def xschem(folder: Path, *arguments: str) -> str:
    """One batch run of xschem in folder, with no X display and a HOME of its own, so no settings
    of the user's are read."""
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["xschem", "--no_x", "--quit", "--no_readline", "--pipe", "--no_rcload", *arguments],
                          capture_output=True, text=True, timeout=XSCHEM_TIMEOUT_S, cwd=folder,
                          env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL)
    return done.stdout


def placed(sym: Path, folder: Path) -> Path:
    """A schematic holding one instance x1 of the symbol and nothing else."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "top.sch"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                    f"C {{{Path(sym).resolve()}}} 0 0 0 0 {{name=x1}}\n")
    return path


def xschem_pins(sym: Path, folder: Path) -> list[tuple[str, str]]:
    """(name, dir) of every pin of an instance of the symbol, in the order of its pin list."""
    script = 'foreach pin [xschem instance_pins x1] {puts "pin $pin [xschem getprop instance_pin x1 $pin dir]"}; puts done'
    output = xschem(folder, "--command", script, str(placed(sym, folder)))
    lines = output.splitlines()
    if "done" not in lines:
        raise RuntimeError(f"xschem stopped before the end of its script:\n{output}")
    found = []
    for line in lines[:lines.index("done")]:
        match = re.fullmatch(r"pin (\S+) (\S*)", line)
        if match:
            found.append(match.groups())
    return found


LABEL = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=label
format="*.alias @lab"
template="name=l1 lab=xxx"
}
V {}
S {}
E {}
B 5 -1.25 -1.25 1.25 1.25 {name=p dir=inout}
"""


def xschem_instance(sym: Path, folder: Path) -> tuple[list[str], str]:
    """The nets of x1 in xschem's SPICE netlist when a label named as each pin sits on that pin, and the
    whole netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "label.sym").write_text(LABEL)
    schematic = placed(sym, folder)
    pins = re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) ", Path(sym).read_text())
    with schematic.open("a") as handle:
        for index, (x0, y0, x1, y1, name) in enumerate(pins):
            x, y = (float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2
            handle.write(f"C {{{(folder / 'label.sym').resolve()}}} {x:g} {y:g} 0 0 {{name=l{index} lab={name}}}\n")
    xschem(folder, "--spice", "--netlist", "-o", str(folder), str(schematic))
    netlist = folder / "top.spice"
    if not netlist.is_file():
        raise RuntimeError("xschem wrote no netlist")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(rf"(?m)^x1 (.*) {tile.NAME}$", text)
    if not match:
        raise RuntimeError(f"xschem's netlist has no instance x1 of {tile.NAME}:\n{text}")
    return match.group(1).split(), text


DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}


def test_committed_symbol_is_the_generated_one():
    assert SYMBOL.read_text() == symbol.symbol_text(table()), "run make views"


def test_xschem_finds_every_port_of_the_table_with_its_direction(tmp_path):
    assert xschem_pins(SYMBOL, tmp_path) == [(port.name, DIRECTIONS[port.direction]) for port in tile.ports()]


def test_xschem_netlists_an_instance_in_the_port_order_of_the_committed_netlist(tmp_path):
    committed = re.sub(r"\n\+", " ", NETLIST.read_text())
    ports = re.search(rf"(?m)^\.subckt {tile.NAME} (.*)$", committed).group(1).split()
    nets, text = xschem_instance(SYMBOL, tmp_path)
    assert nets == ports == [port.name for port in tile.ports()]
    # the subcircuit is the committed netlist's, so xschem must not write one of its own
    assert f".subckt {tile.NAME}" not in text.lower()


def test_a_symbol_short_of_a_port_is_seen(tmp_path):
    text = SYMBOL.read_text()
    short = tmp_path / "short" / f"{tile.NAME}.sym"
    short.parent.mkdir()
    short.write_text("\n".join(line for line in text.splitlines() if "name=WLEN " not in line) + "\n")
    found = xschem_pins(short, tmp_path / "run")
    assert len(found) == len(tile.ports()) - 1 and "WLEN" not in [name for name, _ in found]


def test_a_missing_symbol_gives_no_pins(tmp_path):
    assert xschem_pins(tmp_path / "none.sym", tmp_path / "run") == []


def test_symbol_puts_inputs_left_outputs_right_and_supplies_top_and_bottom():
    boxes = re.findall(r"(?m)^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) dir=(\S+)\}$", symbol.symbol_text(table()))
    where = {name: (float(x), float(y)) for x, y, name, _ in boxes}
    xs = {port.name: where[port.name][0] for port in tile.ports()}
    assert all(xs[name] < 0 for name in ("A0", "D15", "PRE_N", "WLEN", "WE", "SAE"))
    assert all(xs[f"Q{bit}"] > 0 for bit in range(16))
    assert where["VDD"][1] < 0 and where["VDD_CELL"][1] < 0 and where["VSS"][1] > 0
    assert len(set(where.values())) == len(where)


@pytest.mark.parametrize("ports, message", [
    ([], "no ports"),
    ([Port("A", "INPUT"), Port("A", "OUTPUT")], "repeats"),
    ([Port("BL", "INOUT")], "inout has no side"),
])
def test_symbol_refuses_a_port_table_it_cannot_draw(ports, message):
    with pytest.raises(ValueError, match=message):
        symbol.symbol_text(Cell("bad", ports))


# LEF of the tile

def lef_pins(text: str) -> dict[str, dict]:
    """Direction, use and rectangles by layer of every PIN of a LEF macro, in file order."""
    found = {}
    for name, body in re.findall(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1$", text):
        if name in found:
            raise ValueError(f"pin {name} twice")
        direction = re.search(r"DIRECTION (\S+) ;", body)
        use = re.search(r"USE (\S+) ;", body)
        rects, layer = {}, None
        for line in body.splitlines():
            line = line.strip()
            if line.startswith("LAYER "):
                layer = line.split()[1]
            elif line.startswith("RECT "):
                x0, y0, x1, y1 = (round(float(value) * 1000) for value in line.split()[1:5])
                rects.setdefault(layer, []).append(db.Box(x0, y0, x1, y1))
        found[name] = {"direction": direction and direction.group(1), "use": use and use.group(1), "rects": rects}
    return found


def pin_problems(text: str) -> list[str]:
    """Ports of the table that are not a pin of their own, with their direction and use."""
    pins = lef_pins(text)
    problems = []
    if list(pins) != [port.name for port in tile.ports()]:
        problems.append(f"pins {list(pins)} are not the ports of the table in order")
    for port in tile.ports():
        pin = pins.get(port.name)
        if pin is None:
            continue
        if (pin["direction"], pin["use"]) != (port.direction, port.use):
            problems.append(f"{port.name} is {pin['direction']} {pin['use']}, not {port.direction} {port.use}")
        if not any(pin["rects"].values()):
            problems.append(f"{port.name} has no shape")
    names = list(pins)
    for index, name in enumerate(names):
        for other in names[index + 1:]:
            for layer, boxes in pins[name]["rects"].items():
                mine = db.Region(boxes)
                theirs = db.Region(pins[other]["rects"].get(layer, []))
                if not mine.interacting(theirs).is_empty():
                    problems.append(f"{name} and {other} touch on {layer}")
    return problems


def test_committed_tile_lef_has_every_port_as_a_pin_on_its_own_net():
    assert pin_problems(LEF.read_text()) == []


def test_a_pin_moved_onto_another_is_seen():
    text = LEF.read_text()
    rects = {name: re.search(rf"(?ms)^  PIN {name}\n.*?(RECT [^;]*;)", text).group(1) for name in ("WE", "SAE")}
    moved = text.replace(rects["SAE"], rects["WE"], 1)
    assert moved != text
    assert pin_problems(moved) == ["WE and SAE touch on Metal2"]


def test_a_missing_pin_or_a_wrong_use_is_seen():
    text = LEF.read_text()
    without = re.sub(r"(?ms)^  PIN WLEN\n.*?^  END WLEN\n", "", text)
    assert any("not the ports of the table" in problem for problem in pin_problems(without))
    wrong = text.replace("  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;", "  PIN VSS\n    DIRECTION INOUT ;\n    USE POWER ;")
    assert pin_problems(wrong) == ["VSS is INOUT POWER, not INOUT GROUND"]
