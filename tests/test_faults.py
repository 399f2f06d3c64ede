import hashlib
from pathlib import Path

import pytest

from skysizer.benches import faults, march_description
from skysizer.benches.faults import FaultError

TILE = Path(__file__).parent / "cases" / "faults" / "tile3.spice"


def text():
    return TILE.read_text()


def added(base: str, patched: str) -> tuple[list[str], list[str]]:
    """Lines only in the patched copy and lines only in the base, each in order."""
    before, after = base.splitlines(), patched.splitlines()
    return [line for line in after if line not in before], [line for line in before if line not in after]


def unchanged_elsewhere(base: str, patched: str, dropped: int = 0):
    new, gone = added(base, patched)
    assert len(gone) == dropped
    kept = [line for line in patched.splitlines() if line not in new]
    assert kept == [line for line in base.splitlines() if line not in gone]
    return new, gone


# each class on the small netlist

def test_resistive_open_in_a_device_terminal():
    patched = faults.apply(text(), faults.fault("pd_source", "open_resistive", "X0.s"))
    new, gone = unchanged_elsewhere(text(), patched, dropped=1)
    assert gone == ["X0 xr7c7_q xr7c7_qb VSS__X0_2 VSS sg13_lv_nmos w=0.22u l=0.13u"]
    assert new == [f"* fault pd_source (open_resistive X0.s 1e+07) on base sha256 "
                   f"{hashlib.sha256(text().encode()).hexdigest()}",
                   "X0 xr7c7_q xr7c7_qb VSS__X0_2__open_pd_source VSS sg13_lv_nmos w=0.22u l=0.13u",
                   "Rfault_pd_source VSS__X0_2__open_pd_source VSS__X0_2 1e+07"]


def test_capacitive_open_in_a_wire():
    patched = faults.apply(text(), faults.fault("cell_supply", "open_capacitive", "Rr6"))
    new, gone = unchanged_elsewhere(text(), patched, dropped=1)
    assert gone == ["Rr6 VDD_CELL VDD_CELL__X1_2 12.5"]
    assert new[1:] == ["Rr6 VDD_CELL VDD_CELL__X1_2__open_cell_supply 12.5",
                       "Cfault_cell_supply VDD_CELL__X1_2__open_cell_supply VDD_CELL__X1_2 1e-17"]


@pytest.mark.parametrize("pair, other", [("g-s", "bl7"), ("g-d", "xr7c7_q"), ("g-b", "VSS")])
def test_gate_oxide_short(pair, other):
    patched = faults.apply(text(), faults.fault("oxide", "gate_oxide_short", "X2." + pair))
    assert added(text(), patched)[0][-1] == f"Rfault_oxide wl7 {other} 5000"


def test_gate_oxide_short_adds_one_element_only():
    patched = faults.apply(text(), faults.fault("oxide", "gate_oxide_short", "X2.g-d"))
    new, gone = unchanged_elsewhere(text(), patched)
    assert len(new) == 2 and new[0].startswith("* fault oxide ")


def test_bridge_between_neighbours():
    patched = faults.apply(text(), faults.fault("lines", "bridge", "bl7~bl8"))
    new, _ = unchanged_elsewhere(text(), patched)
    assert new[1] == "Rfault_lines bl7 bl8 1000"


def test_disturb_in_the_same_column_and_the_same_row():
    patched = faults.apply(text(), faults.fault("column", "disturb", "xr7c7_q>xr8c7_q"))
    new, _ = unchanged_elsewhere(text(), patched)
    assert new[1] == "Xfault_column xr7c7_q xr7c7_q xr8c7_q VSS sg13_lv_nmos w=0.15u l=0.13u"
    patched = faults.apply(text(), faults.fault("row", "disturb", "xr7c8_qb>xr7c7_qb"))
    assert unchanged_elsewhere(text(), patched)[0][1].startswith("Xfault_row xr7c8_qb xr7c8_qb xr7c7_qb VSS ")


def test_element_goes_inside_the_subcircuit_and_the_mark_before_it():
    lines = faults.apply(text(), faults.fault("lines", "bridge", "bl7~bl8")).splitlines()
    assert lines[-2].startswith("Rfault_lines") and lines[-1] == ".ends tile3"
    assert lines[2].startswith("* fault lines") and lines[3].startswith(".subckt")


def test_own_value_with_its_reason():
    item = faults.fault("weak", "bridge", "bl7~bl8", 20e3, "a weak bridge")
    assert faults.apply(text(), item).splitlines()[-2] == "Rfault_weak bl7 bl8 20000"
    with pytest.raises(FaultError, match="reason"):
        faults.fault("weak", "bridge", "bl7~bl8", 20e3)


# refused sites

@pytest.mark.parametrize("kind, site, message", [
    ("open_resistive", "X99.s", "no device X99"),
    ("open_resistive", "X0.x", "TERMINAL"),
    ("open_capacitive", "Rr99", "no element Rr99"),
    ("open_capacitive", "Cr0", "no resistor"),
    ("gate_oxide_short", "X99.g-s", "no device X99"),
    ("gate_oxide_short", "X0.g-q", "TERMINAL"),
    ("bridge", "bl7~bl9", "no net bl9"),
    ("bridge", "bl7~blb8", "no neighbours"),
    ("bridge", "bl7~bl7", "two nets"),
    ("disturb", "xr7c7_q>xr9c7_q", "no storage node xr9c7_q"),
    ("disturb", "xr8c7_q>xr7c8_q", "adjacent"),
    ("disturb", "xr7c7_q>bl7", "storage nodes"),
])
def test_unknown_site_fails(kind, site, message):
    with pytest.raises(FaultError, match=message):
        faults.apply(text(), faults.fault("bad", kind, site))


def test_netlist_that_carries_a_fault_is_refused():
    once = faults.apply(text(), faults.fault("lines", "bridge", "bl7~bl8"))
    with pytest.raises(FaultError, match="already carries"):
        faults.apply(once, faults.fault("oxide", "gate_oxide_short", "X2.g-d"))


def test_garbled_netlist_fails():
    with pytest.raises(FaultError, match="not understood"):
        faults.apply(text().replace("Cr0 bl7 bl8 4.6e-15", "Cr0 bl7 bl8 four"), faults.fault("a", "bridge", "bl7~bl8"))


def test_unknown_class_and_bad_values_fail():
    with pytest.raises(FaultError, match="no fault class"):
        faults.fault("a", "short", "bl7~bl8")
    with pytest.raises(FaultError, match="positive"):
        faults.fault("a", "bridge", "bl7~bl8", -1.0, "negative")
    with pytest.raises(FaultError, match="width, length"):
        faults.fault("a", "disturb", "xr7c7_q>xr8c7_q", 0.15, "one number")


# fault list and copies

def test_fault_list_loads_and_refuses_repeats(tmp_path):
    path = tmp_path / "faults.toml"
    path.write_text('[[fault]]\nname = "a"\nclass = "bridge"\nsite = "bl7~bl8"\n\n'
                    '[[fault]]\nname = "b"\nclass = "disturb"\nsite = "xr7c7_q>xr8c7_q"\nvalue = [0.2, 0.13]\n'
                    'reason = "a stronger path"\n')
    found = faults.load(path)
    assert found["a"].value == faults.BRIDGE_OHM and found["b"].value == (0.2, 0.13)
    path.write_text(path.read_text().replace('name = "b"', 'name = "a"'))
    with pytest.raises(FaultError, match="twice"):
        faults.load(path)


@pytest.mark.parametrize("body, message", [("[[fault]\nname = 1\n", "not TOML"),
                                           ('[[fault]]\nname = "a"\nclass = "bridge"\n', "needs name"),
                                           ("[other]\n", "no list")])
def test_garbled_fault_list_fails(tmp_path, body, message):
    path = tmp_path / "faults.toml"
    path.write_text(body)
    with pytest.raises(FaultError, match=message):
        faults.load(path)


def test_copy_names_its_base_for_the_run_description(tmp_path):
    target = faults.apply_file(TILE, faults.fault("lines", "bridge", "bl7~bl8"), tmp_path / "faulted.spice")
    own, base, name = march_description.netlist_origin(target)
    assert base == march_description.digest(TILE) and own != base and name == "lines"
    assert march_description.netlist_origin(TILE) == (base, base, None)
    with pytest.raises(FaultError, match="copy"):
        faults.apply_file(target, faults.fault("x", "bridge", "bl7~bl8"), target)
