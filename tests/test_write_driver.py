import numpy as np
import pytest

from benchrun import shapes
from skysizer import netlist
from skysizer.cells import bitcell, column, floorplan, periphery, write_driver
from skysizer.cells.write_driver import NAME
from skysizer.sizing import spicerun, tables

SIZES = periphery.read_sizes("write_driver")
COLUMN, _ = floorplan.frames()


def test_sized_driver_meets_the_target_at_the_sizing_corner():
    assert write_driver.pull_ns(SIZES["driver_w"], SIZES["load_ff"]) <= periphery.WRITE_PULL_NS


def test_driver_is_the_narrowest_that_meets_the_target():
    narrower = SIZES["driver_w"] - column.WIDTH_STEP_UM
    assert write_driver.pull_ns(narrower, SIZES["load_ff"]) > periphery.WRITE_PULL_NS


def test_fighting_cell_slows_the_pull_and_stops_once_flipped():
    volts = np.array([1.2, 0.8, 0.2])
    fight = write_driver.fight_current(volts)
    assert fight[1] > 0 and fight[2] == 0
    alone = write_driver.stack_current(SIZES["driver_w"], volts)
    assert np.all(alone > 0)


def test_stack_current_lies_below_one_device():
    one = column.current("nmos", "ss_m40", SIZES["driver_w"], 1.2, 1.2, 0.0, 0.0)
    two = write_driver.stack_current(SIZES["driver_w"], np.array(1.2))
    assert 0.5 * one < two < one


def test_missing_size_fails():
    garbled = {key: value for key, value in SIZES.items() if key != "driver_w"}
    with pytest.raises(periphery.PeripheryError):
        write_driver.cell(garbled)
    with pytest.raises(periphery.PeripheryError):
        write_driver.geometry(garbled)


def test_too_wide_a_driver_is_refused():
    with pytest.raises(periphery.PeripheryError):
        write_driver.plan(SIZES | {"driver_w": 1.5})


def test_schematic_stacks():
    cell = write_driver.cell(SIZES)
    gates = {d.name: d.gate for d in cell.devices}
    assert gates == {"INVP": "D", "INVN": "D", "WEL": "WE", "DL": "DB", "DR": "D", "WER": "WE"}
    assert "m=" not in cell.subckt()


def test_bit_lines_enter_at_the_bottom_edge_on_the_bitcell_tracks():
    geometry = write_driver.geometry(SIZES)
    top = geometry.boundary[3]
    for net, track in (("BL", COLUMN.bl), ("BLB", COLUMN.blb)):
        assert (track[0], 0, track[1], top) in shapes(geometry, "Metal1", net)


def test_well_starts_on_the_bottom_edge_across_the_cell():
    geometry = write_driver.geometry(SIZES)
    (well,) = shapes(geometry, "NWell", "VDD")
    assert (well[0], well[1], well[2]) == (COLUMN.left, 0, COLUMN.right)


def test_data_reaches_the_top_edge_on_metal3():
    geometry = write_driver.geometry(SIZES)
    assert max(box[3] for box in shapes(geometry, "Metal3", "D")) == geometry.boundary[3]


def test_every_port_is_labelled_on_its_metal():
    geometry = write_driver.geometry(SIZES)
    labelled = {(layer, text) for layer, text, _, _ in geometry.labels}
    assert labelled == {(port.layer, port.name) for port in write_driver.PORTS}
    for net in ("WE", "VDD", "VSS"):
        assert any(box[0] == COLUMN.left and box[2] == COLUMN.right for box in shapes(geometry, "Metal2", net))


@pytest.fixture(scope="module")
def write_log(tmp_path_factory):
    netlists = periphery.extract(list(column.CELLS))
    process, temp = spicerun.process_of(column.SIZING_CORNER)
    return spicerun.run_deck(write_driver.WRITE_DECK, tmp_path_factory.mktemp("write"), netlists, process, temp)


def test_hand_estimate_agrees_with_the_free_pull(write_log):
    simulated = spicerun.figure(write_log, "free_pull_ns")
    hand = write_driver.hand_pull_ns(SIZES["driver_w"], SIZES["load_ff"], column.SIZING_CORNER)
    assert hand == pytest.approx(simulated, rel=0.25)


def test_sizing_bound_covers_the_fought_pull(write_log):
    fought = max(spicerun.figure(write_log, f"write{value}_pull_ns") for value in "01")
    bound = write_driver.pull_ns(SIZES["driver_w"], SIZES["load_ff"])
    assert fought < bound < 2 * fought


def test_both_writes_flip_the_cell_before_the_line_settles(write_log):
    for value in "01":
        assert spicerun.figure(write_log, f"written{value}_v") > 0.9 * 1.2
        assert 0 < spicerun.figure(write_log, f"write{value}_flip_ns") < spicerun.figure(write_log, f"write{value}_pull_ns")
    assert spicerun.figure(write_log, "unset_cells") == 0


def _flip_deck(value: int) -> str:
    """One schematic cell written through the schematic driver, each bit line a lumped load."""
    held = 1 - value
    return f"""write of {value} into one schematic cell, bit lines lumped
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/schematic/sram6t_write_driver.spice
.include ../build/schematic/sram6t_cell.spice
vdd vdd 0 {{vdd}}
vd d 0 {{vdd*{value}}}
vwe we 0 pwl(0 0 100p 0 120p {{vdd}})
xd bl blb d we vdd 0 sram6t_write_driver
xs bl blb we vdd 0 sram6t_cell
cbl bl 0 {SIZES["load_ff"]}f
cblb blb 0 {SIZES["load_ff"]}f
bgap gap 0 v = v(xs.q) - v(xs.qb)
.ic v(bl)={{vdd}} v(blb)={{vdd}} v(xs.q)={{vdd*{held}}} v(xs.qb)={{vdd*{value}}}
.tran 1p 2n
.meas tran t_enable when v(we)=0.6 rise=1
.meas tran t_gap when v(gap)=0 {"rise" if value else "fall"}=1
.meas tran flip_ns param='(t_gap - t_enable)*1e9'
.end
"""


@pytest.mark.parametrize("value", [0, 1])
def test_flip_against_a_second_simulation(write_log, tmp_path, value):
    # the extracted column of 16 cells against one schematic cell and driver on the measured load,
    # with the deck's own edges: the cell's Q and QB crossing and WE at 0.6 V
    schematics = {NAME: netlist.write(tmp_path / f"{NAME}.spice", write_driver.cell(SIZES)),
                  "sram6t_cell": netlist.write(tmp_path / "sram6t_cell.spice", bitcell.bitcell())}
    process, temp = spicerun.process_of(column.SIZING_CORNER)
    log = spicerun.run_deck(_flip_deck(value), tmp_path / "run", schematics, process, temp)
    ratio = spicerun.figure(write_log, f"write{value}_flip_ns") / spicerun.figure(log, "flip_ns")
    assert 0.9 < ratio < 1.25


def _standby_by_hand() -> float:
    """Table leakage into the driver's own VDD at tt with D and WE low: the inverter's off NMOS, the gate
    current of its on PMOS and that of the data device that DB holds on."""
    vdd = column.VDD
    table = tables.tables()
    off = table["nmos"].sized("tt", SIZES["inverter_n_w"], SIZES["length"]).current(0, vdd, 0, 0)
    pull_up = table["pmos"].sized("tt", SIZES["inverter_p_w"], SIZES["length"]).gate_into(0, vdd, vdd, vdd)
    data = table["nmos"].sized("tt", SIZES["driver_w"], SIZES["length"]).gate_into(vdd, 0, 0, 0)
    return float(off + abs(pull_up) + abs(data)) * 1e9


def test_standby_against_table_leakage(tmp_path):
    simulated = column.standby(tmp_path)["write_driver_na"]
    assert 0.7 <= simulated / _standby_by_hand() <= 1.4
