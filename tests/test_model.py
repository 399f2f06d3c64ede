import pytest

from skysizer import netlist
from skysizer.cells import bitcell
from skysizer.model import Device, Port, snap_up
from skysizer.sizing import cell_sizes


def test_device_outside_the_model_range_fails():
    with pytest.raises(ValueError):
        Device("M1", "sg13_lv_nmos", "d", "g", "s", "b", 0.10, 0.13)
    with pytest.raises(ValueError):
        Device("M1", "sg13_lv_nmos", "d", "g", "s", "b", 0.30, 0.12)


def test_device_off_grid_fails():
    with pytest.raises(ValueError):
        Device("M1", "sg13_lv_nmos", "d", "g", "s", "b", 0.302, 0.13)


def test_device_of_another_kit_fails():
    with pytest.raises(ValueError):
        Device("M1", "nokit_nmos", "d", "g", "s", "b", 0.30, 0.13)


def test_bad_port_fails():
    with pytest.raises(ValueError):
        Port("A", "SIDEWAYS")


def test_snap_up():
    assert snap_up(0.3) == 0.3
    assert snap_up(0.3001) == 0.305


def test_bitcell_netlist():
    text = netlist.spice_text(bitcell.bitcell(cell_sizes.first_sizes()))
    assert ".subckt sram6t_cell BL BLB WL VDD_CELL VSS" in text
    assert text.count("sg13_lv_nmos") == 4 and text.count("sg13_lv_pmos") == 2
    assert "XPGL BL WL Q VSS sg13_lv_nmos w=0.200u l=0.130u" in text


def test_array_repeats_instances_without_multiplier():
    cell = bitcell.bitcell()
    text = netlist.spice_text(bitcell.array2x2(cell).as_cell(), cell)
    instances = [line for line in text.splitlines() if line.startswith("Xr")]
    assert len(instances) == 4
    assert not any(" m=" in line.lower() for line in instances)
    assert "Xr1c0 BL0 BLB0 WL1 VDD_CELL VSS sram6t_cell" in instances
