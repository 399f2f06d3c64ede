from pathlib import Path

import pytest

from skysizer.benches import faults, iddt, march, march_description, screen

TILE = Path(__file__).parent / "cases" / "faults" / "tile3.spice"


def tile():
    return faults.read_tile(TILE.read_text())


# bitcell devices by schematic name

def test_access_device_is_found_by_its_nets_with_drain_and_source_swapped():
    # X2 is written q, wl7, bl7: the extraction's drain is the schematic's source
    name, terminals = faults.cell_device(tile(), "r7c7.PGL")
    assert name == "X2"
    assert terminals["d"] == "s" and terminals["s"] == "d"


def test_pull_down_is_found_in_the_schematic_order():
    name, terminals = faults.cell_device(tile(), "r8c7.PDR")
    assert name == "X15"
    assert terminals == {"d": "d", "g": "g", "s": "s", "b": "b"}


def test_open_on_a_schematic_terminal_lands_on_that_net():
    text = faults.apply(TILE.read_text(), faults.fault("contact", "open_resistive", "r7c7.PGL.d"))
    line = next(line for line in text.splitlines() if line.startswith("X2 "))
    assert line.split()[1:4] == ["xr7c7_q", "wl7", "bl7__open_contact"]
    assert "Rfault_contact bl7__open_contact bl7 1e+07" in text


def test_gate_short_to_the_schematic_source():
    text = faults.apply(TILE.read_text(), faults.fault("oxide", "gate_oxide_short", "r7c8.PDL.g-s"))
    assert "Rfault_oxide xr7c8_qb VSS__X6_2 5000" in text


@pytest.mark.parametrize("site", ["r7c9.PDL", "r7c7.PXL", "r9c7.PUL"])
def test_a_cell_device_the_netlist_lacks_is_refused(site):
    with pytest.raises(faults.FaultError):
        faults.cell_device(tile(), site)


# fault list

def item(name, kind, site):
    return faults.fault(name, kind, site)


def test_rows_of_sites():
    assert iddt.site_rows(item("a", "open_resistive", "r0c3.PGL.d")) == {0}
    assert iddt.site_rows(item("b", "bridge", "xr0c10_q~xr1c10_q")) == {0, 1}
    assert iddt.site_rows(item("c", "disturb", "xr15c3_q>xr15c4_q")) == {15}


def test_a_site_without_a_cell_is_refused():
    with pytest.raises(iddt.IddtError):
        iddt.site_rows(item("a", "bridge", "bl3~bl4"))


def test_list_on_two_rows_is_refused():
    found = {"a": item("a", "open_resistive", "r0c3.PGL.d"), "b": item("b", "open_resistive", "r15c3.PGL.d")}
    with pytest.raises(iddt.IddtError, match="spans rows"):
        iddt.list_row(found)


def test_list_on_a_row_the_short_march_skips_is_refused():
    skipped = next(row for row in range(16) if row not in march.load_addresses("short"))
    found = {"a": item("a", "open_resistive", f"r{skipped}c3.PGL.d")}
    with pytest.raises(iddt.IddtError, match="not a row"):
        iddt.list_row(found)


def test_committed_list_has_one_fault_of_each_class_on_one_short_row():
    found = faults.load(iddt.FAULTS)
    assert sorted(item.kind for item in found.values()) == sorted(faults.CLASSES)
    assert iddt.list_row(found) in march.load_addresses("short")


def test_committed_list_applies_to_the_built_tile():
    if not march.NETLIST.is_file():
        pytest.fail(f"{march.NETLIST} is missing; make build writes it")
    text = march.NETLIST.read_text()
    for item_ in faults.load(iddt.FAULTS).values():
        assert f"fault {item_.name} " in faults.apply(text, item_)


# coverage

def verdict(name, pin, quiescent=10.0, wrong=0):
    key = screen.Key(2, 0, 1, "r0")
    return screen.Verdict(name, screen.Move(key, 100.0, pin), screen.Move(key, 10.0, quiescent), wrong)


def test_coverage_counts_iddt_and_iddq_and_not_voltage():
    coverage = iddt.Coverage((("open_resistive", verdict("a", 120.0)), ("bridge", verdict("b", 100.0, 60.0)),
                              ("disturb", verdict("c", 100.0, wrong=3)), ("disturb", verdict("d", 119.0))))
    figures = coverage.figures()
    assert figures["coverage_pct"] == 50.0
    assert figures["coverage_open_resistive_pct"] == 100.0
    assert figures["coverage_bridge_pct"] == 100.0
    assert figures["coverage_disturb_pct"] == 0.0
    assert figures["voltage_detected"] == 1
    assert "coverage_gate_oxide_short_pct" not in figures


@pytest.mark.parametrize("order", [0, 1])
def test_class_coverage_is_independent_of_order(order):
    pair = [("open_capacitive", verdict("a", 80.0)), ("open_capacitive", verdict("b", 81.0))]
    coverage = iddt.Coverage(tuple(pair if order else reversed(pair)))
    assert coverage.percent("open_capacitive") == 50.0


def test_coverage_of_a_class_not_run_fails():
    with pytest.raises(iddt.IddtError):
        iddt.Coverage((("bridge", verdict("b", 100.0)),)).percent("disturb")


# fault drawn into the layout

def test_marked_netlist_rests_on_the_reference(tmp_path):
    reference = tmp_path / "reference.spice"
    reference.write_text(TILE.read_text())
    faulted = tmp_path / "faulted.spice"
    faulted.write_text(TILE.read_text().replace("X0 xr7c7_q xr7c7_qb VSS__X0_2", "X0 xr7c7_q xr7c7_qb open"))
    marked = iddt.mark_layout_fault(faulted, reference, "pulldown_open", tmp_path / "marked.spice")
    own, base, name = march_description.netlist_origin(marked)
    assert base == march_description.digest(reference) and own != base and name == "pulldown_open"
    with pytest.raises(iddt.IddtError, match="already"):
        iddt.mark_layout_fault(marked, reference, "again", tmp_path / "again.spice")


def test_marking_a_netlist_without_subcircuit_fails(tmp_path):
    (tmp_path / "bare.spice").write_text("* nothing\n")
    with pytest.raises(iddt.IddtError):
        iddt.mark_layout_fault(tmp_path / "bare.spice", TILE, "x", tmp_path / "out.spice")


def test_layout_screen_without_its_reference_fails(tmp_path):
    assert iddt.main(["layout", "--name", "pulldown_open", "--reference", str(tmp_path / "none.spice"),
                      "--netlist", str(TILE), "--out", str(tmp_path / "out")]) == 2


# commands

def test_bench_without_the_sign_off_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert iddt.main(["bench"]) == 1


def test_unknown_command_fails():
    assert iddt.main(["campaign"]) == 2


def test_march_refuses_a_row_outside_its_form(tmp_path):
    skipped = next(row for row in range(16) if row not in march.load_addresses("short"))
    with pytest.raises(march.MarchError, match="not rows"):
        march.run("short", "tt", tmp_path, TILE, addresses=(skipped,))


def test_layout_screen_refuses_a_reference_inside_its_run_folder(tmp_path):
    (tmp_path / "out").mkdir()
    reference = tmp_path / "out" / "reference.spice"
    reference.write_text(TILE.read_text())
    with pytest.raises(iddt.IddtError, match="empties"):
        iddt.layout_screen(tmp_path / "out", "pulldown_open", reference, TILE, "tt")
    assert reference.is_file()
